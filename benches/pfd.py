import sys

import numpy

import measure
import sim

PERIOD = 1 / 150e6
FIRST_EDGE = 1e-9
CYCLES = 5
MEASURED = 3
MAX_STEP = 20e-12  # pulse widths need finer steps than 1/50 of a cycle
EDGE = 50e-12
SLOW_EDGE = 200e-12
SOURCE_OHMS = 100
LOGIC_PIN = "5f"

# How far ref_in leads div at the pins. Both pins see the same source, so the PFD's own mismatch
# is measured apart from the input buffers' edge-rate dependence, which slow_ref shows.
CASES = {"lock": 0.0, "ref_lead": 1e-9, "div_lead": -1e-9, "ref_near": 0.2e-9, "div_near": -0.2e-9, "slow_ref": 0.0}


def clock(name, node, delay, edge, vdd):
    """150 MHz with real edges behind the source impedance; delay is that of the 50 % point."""
    start = delay - edge / 2
    return (f"v{name} {node}_source 0 pulse(0 {vdd} {start:.6e} {edge:g} {edge:g} {PERIOD / 2 - edge:.6e} {PERIOD:.6e})\n"
            f"r{name} {node}_source {node} {SOURCE_OHMS}")


def pfd_copy(name, lead, vdd):
    """One PFD with its own sources and supply, loaded by copies of the pump's switch gates."""
    reference_edge = SLOW_EDGE if name == "slow_ref" else EDGE
    return f"""
vsupply_{name} vdd_{name} 0 {vdd}
{clock("ref_" + name, "ref_" + name, FIRST_EDGE, reference_edge, vdd)}
{clock("div_" + name, "div_" + name, FIRST_EDGE + lead, EDGE, vdd)}
xpfd_{name} vdd_{name} 0 ref_{name} div_{name} up_{name} upb_{name} dn_{name} dnb_{name} slip_{name} pfd
Xup_switch_{name} control upb_{name} steer_up vdd_{name} sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xup_dump_{name} control up_{name} steer_up vdd_{name} sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xdown_switch_{name} control dn_{name} steer_down 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xdown_dump_{name} control dnb_{name} steer_down 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cslip_{name} slip_{name} 0 {LOGIC_PIN}
.ic v(xpfd_{name}.hold_up)={vdd} v(xpfd_{name}.hold_dn)={vdd}"""


def deck(cases, vdd, cycles):
    stop = FIRST_EDGE + cycles * PERIOD
    start = FIRST_EDGE + (cycles - MEASURED - 0.5) * PERIOD
    vectors = " ".join(f"v({net}_{name})" for name in cases for net in ("ref", "div", "up", "upb", "dn", "dnb", "slip"))
    body = [
        "* pump switch channels held at the lock point",
        f"vsteer_up steer_up 0 {vdd - 0.4:.3f}",
        "vsteer_down steer_down 0 0.35",
        "vcontrol control 0 0.85",
        "* A symmetric DC solution leaves each hold node at mid-rail, and the edge that resolves it can",
        "* be lost, so every copy starts reset.",
    ]
    body += [pfd_copy(name, lead, vdd) for name, lead in cases.items()]
    body += [f".measure tran supply_{name} avg i(vsupply_{name}) from={start:.6e} to={stop:.6e}" for name in cases]
    body += [".option method=trap", ".control", "set num_threads=1",
             f"tran {MAX_STEP / 4:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
             "set wr_singlescale", "set wr_vecnames", f"wrdata pfd.txt {vectors}", ".endc"]
    return "\n".join(body)


def pulses(time, value, level, high=True):
    """(start, end) of every complete pulse; a low pulse when high is False."""
    starts = measure.crossings(time, value, level, "rise" if high else "fall")
    ends = measure.crossings(time, value, level, "fall" if high else "rise")
    pairs = [(start, ends[ends > start][0]) for start in starts if numpy.any(ends > start)]
    return numpy.array(pairs, dtype=float).reshape(-1, 2)


def per_cycle(pairs, centres, name):
    """The single pulse that starts within half a period of each reference edge."""
    chosen = []
    for centre in centres:
        inside = pairs[numpy.abs(pairs[:, 0] - centre) < PERIOD / 2]
        if len(inside) != 1:
            raise measure.MeasurementError(f"{name}: {len(inside)} pulses in the cycle at {centre * 1e9:.2f} ns")
        chosen.append(inside[0])
    return numpy.array(chosen)


def in_cycles(pairs, centres):
    """The pulses that start within half a period of any of the reference edges."""
    return pairs[[bool(numpy.any(numpy.abs(start - centres) < PERIOD / 2)) for start in pairs[:, 0]]]


def count_per_cycle(pairs, centres):
    return numpy.array([numpy.sum(numpy.abs(pairs[:, 0] - centre) < PERIOD / 2) for centre in centres])


def simulate(name, cases, vdd, cycles):
    log = sim.run(name, f"* pfd bench: {len(cases)} copies", deck(cases, vdd, cycles))
    table = sim.read_table(sim.work_folder() / "pfd.txt")
    # wrdata prints too few digits to separate breakpoints a few attoseconds apart
    later = numpy.concatenate([[True], numpy.diff(table["time"]) > 0])
    table = {vector: values[later] for vector, values in table.items()}
    supply = {}
    for case in cases:
        found = [line.split("=")[1].split()[0] for line in log.splitlines() if line.startswith(f"supply_{case} ")]
        if not found:
            raise sim.SimulationError(f"{name}: the supply current of {case} was not measured")
        supply[case] = -float(found[-1])
    return table, supply


def analyse(table, case, vdd, cycles):
    time = table["time"]
    wave = {net: table[f"v({net}_{case})"] for net in ("ref", "div", "up", "upb", "dn", "dnb", "slip")}
    level = vdd / 2
    reference = measure.crossings(time, wave["ref"], level, "rise")
    centres = reference[cycles - MEASURED:cycles]
    if centres.size != MEASURED:
        raise measure.MeasurementError(f"{case}: {centres.size} reference edges in the measured cycles")
    divider = measure.crossings(time, wave["div"], level, "rise")
    pins = numpy.array([divider[numpy.argmin(numpy.abs(divider - centre))] - centre for centre in centres])
    result = {"lead": pins.mean()}
    for net, high in (("up", True), ("upb", False), ("dn", True), ("dnb", False)):
        result[net] = per_cycle(pulses(time, wave[net], level, high), centres, f"{case} {net}")
    slips = pulses(time, wave["slip"], level)
    result["slip_count"] = count_per_cycle(slips, centres)
    measured = in_cycles(slips, centres)
    result["slip_width"] = measured[:, 1] - measured[:, 0]
    return result


def width(pairs):
    return float(numpy.mean(pairs[:, 1] - pairs[:, 0]))


def main():
    vdd = sim.vdd()

    table, supply = simulate("cases", CASES, vdd, CYCLES)
    found = {case: analyse(table, case, vdd, CYCLES) for case in CASES}
    lock = found["lock"]
    overlap = numpy.minimum(lock["up"][:, 1], lock["dn"][:, 1]) - numpy.maximum(lock["up"][:, 0], lock["dn"][:, 0])
    skews = numpy.concatenate([lock["up"] - lock["upb"], lock["dn"] - lock["dnb"]])

    figures = {
        "reset_ps": overlap.mean() * 1e12,
        "mismatch_ps": (width(lock["up"]) - width(lock["dn"]) - lock["lead"]) * 1e12,
        "switch_mismatch_ps": (width(lock["upb"]) - width(lock["dn"]) - lock["lead"]) * 1e12,
        "pair_skew_ps": float(numpy.max(numpy.abs(skews))) * 1e12,
        "ref_lead_ps": (width(found["ref_lead"]["up"]) - width(found["ref_lead"]["dn"])) * 1e12,
        "div_lead_ps": (width(found["div_lead"]["up"]) - width(found["div_lead"]["dn"])) * 1e12,
        "slip_1ns": min(float(numpy.mean(found[case]["slip_count"] == 1)) for case in ("ref_lead", "div_lead")),
        "slip_200ps": max(float(numpy.mean(found[case]["slip_count"] > 0)) for case in ("ref_near", "div_near")),
    }
    long_slips = numpy.concatenate([found[case]["slip_width"] for case in ("ref_lead", "div_lead")])
    if long_slips.size:
        figures["slip_ps"] = float(long_slips.min()) * 1e12
    slow = found["slow_ref"]
    figures["slow_ref_ps"] = (width(slow["up"]) - width(slow["dn"]) - slow["lead"]) * 1e12
    figures["pfd_ua"] = supply["lock"] * 1e6
    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
