import re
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

# BLIND ZONE
# Time from the edge that resets the PFD to the next edge on the other input, searched on both sides at
# once by copies spread evenly over the interval, narrowed each round.
BLIND_RANGE = (0.0, 1.6e-9)
BLIND_COPIES = 4
BLIND_ROUNDS = 3

# Every switch gate of the pump is driven through two inverters of its own. These are copied from
# analog/cp.spice, with the switches' channels held at the lock point.
PUMP_DRIVERS = re.compile(r"^XM(up|upb|dn|dnb)_(first|gate)_[np]\b|^XM(up_switch|up_dump|down_switch|down_dump)\b", re.IGNORECASE)
PUMP_INPUTS = re.compile(r"^XM(up|upb|dn|dnb)_first_[np]\b", re.IGNORECASE)
HELD = {"up_steer": "steer_up", "down_steer": "steer_down", "vctrl": "control", "dummy": "control", "vss": "0",
        "vdd": "vdd_load"}
GATES = ("upb_gate", "up_gate", "dn_gate", "dnb_gate")

# How far ref_in leads div at the pins. Both pins see the same source, so the PFD's own mismatch
# is measured apart from the input buffers' edge-rate dependence, which slow_ref shows.
CASES = {"lock": 0.0, "ref_lead": 1e-9, "div_lead": -1e-9, "ref_near": 0.2e-9, "div_near": -0.2e-9, "slow_ref": 0.0}


def clock(name, node, delay, edge, vdd):
    """150 MHz with real edges behind the source impedance; delay is that of the 50 % point."""
    start = delay - edge / 2
    return (f"v{name} {node}_source 0 pulse(0 {vdd} {start:.6e} {edge:g} {edge:g} {PERIOD / 2 - edge:.6e} {PERIOD:.6e})\n"
            f"r{name} {node}_source {node} {SOURCE_OHMS}")


def pump_inputs(name, whole=True):
    """The pump's switch drivers and switches, copied from its schematic, on the outputs of copy NAME.

    Without whole, only the first inverter of each driver is copied, the load that the PFD drives itself.
    """
    path = sim.ROOT / "analog" / "cp.spice"
    if not path.is_file():
        raise sim.SimulationError(f"{path} is missing, so the PFD has no load")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not (PUMP_DRIVERS if whole else PUMP_INPUTS).match(words[0]):
            continue
        nodes = [HELD.get(node.lower(), f"{node}_{name}") for node in words[1:5]]
        lines.append(" ".join([f"{words[0]}_{name}", *nodes, *words[5:]]))
    if len(lines) != (20 if whole else 8):
        raise sim.SimulationError(f"{path} gave {len(lines)} switch drivers and switches; {20 if whole else 8} are expected")
    return "\n".join(lines)


def pfd_copy(name, reference, divider, vdd, reference_edge=EDGE, whole=True):
    """One PFD with its own sources and supply, loaded by copies of the pump's input stages."""
    return f"""
vsupply_{name} vdd_{name} 0 {vdd}
{reference(name, reference_edge, vdd)}
{divider(name, EDGE, vdd)}
xpfd_{name} vdd_{name} 0 ref_{name} div_{name} up_{name} upb_{name} dn_{name} dnb_{name} slip_{name} pfd
{pump_inputs(name, whole)}
cslip_{name} slip_{name} 0 {LOGIC_PIN}
.ic v(xpfd_{name}.hold_up)={vdd} v(xpfd_{name}.hold_dn)={vdd}"""


def steady(lead):
    """Sources for a copy whose ref_in leads div by lead at the pins, both from FIRST_EDGE on."""
    return (lambda name, edge, vdd: clock("ref_" + name, "ref_" + name, FIRST_EDGE, edge, vdd),
            lambda name, edge, vdd: clock("div_" + name, "div_" + name, FIRST_EDGE + lead, edge, vdd))


def deck(copies, vdd, stop, nets, measured=None):
    """The copies in one transient to stop; measured is the (start, stop) of each copy's supply current."""
    vectors = " ".join(f"v({net}_{name})" for name in copies for net in nets)
    body = [
        "* pump switch channels held at the lock point, and the pump drivers' own supply",
        f"vsteer_up steer_up 0 {vdd - 0.4:.3f}",
        "vsteer_down steer_down 0 0.35",
        "vcontrol control 0 0.85",
        f"vload vdd_load 0 {vdd}",
        "* A symmetric DC solution leaves each hold node at mid-rail, and the edge that resolves it can",
        "* be lost, so every copy starts reset.",
    ]
    body += list(copies.values())
    if measured:
        body += [f".measure tran supply_{name} avg i(vsupply_{name}) from={measured[0]:.6e} to={measured[1]:.6e}"
                 for name in copies]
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


def simulate(name, copies, vdd, stop, nets, measured=None):
    log = sim.run(name, f"* pfd bench: {len(copies)} copies", deck(copies, vdd, stop, nets, measured))
    table = sim.read_table(sim.work_folder() / "pfd.txt")
    # wrdata prints too few digits to separate breakpoints a few attoseconds apart
    later = numpy.concatenate([[True], numpy.diff(table["time"]) > 0])
    table = {vector: values[later] for vector, values in table.items()}
    supply = {}
    for case in copies if measured else ():
        found = [line.split("=")[1].split()[0] for line in log.splitlines() if line.startswith(f"supply_{case} ")]
        if not found:
            raise sim.SimulationError(f"{name}: the supply current of {case} was not measured")
        supply[case] = -float(found[-1])
    return table, supply


def analyse(table, case, vdd, cycles):
    time = table["time"]
    wave = {net: table[f"v({net}_{case})"] for net in ("ref", "div", "up", "upb", "dn", "dnb", "slip") + GATES}
    level = vdd / 2
    reference = measure.crossings(time, wave["ref"], level, "rise")
    centres = reference[cycles - MEASURED:cycles]
    if centres.size != MEASURED:
        raise measure.MeasurementError(f"{case}: {centres.size} reference edges in the measured cycles")
    divider = measure.crossings(time, wave["div"], level, "rise")
    pins = numpy.array([divider[numpy.argmin(numpy.abs(divider - centre))] - centre for centre in centres])
    result = {"lead": pins.mean()}
    for net, high in (("up", True), ("upb", False), ("dn", True), ("dnb", False),
                      ("upb_gate", False), ("up_gate", True), ("dn_gate", True), ("dnb_gate", False)):
        result[net] = per_cycle(pulses(time, wave[net], level, high), centres, f"{case} {net}")
    slips = pulses(time, wave["slip"], level)
    result["slip_count"] = count_per_cycle(slips, centres)
    measured = in_cycles(slips, centres)
    result["slip_width"] = measured[:, 1] - measured[:, 0]
    return result


def width(pairs):
    return float(numpy.mean(pairs[:, 1] - pairs[:, 0]))


# BLIND ZONE

def blind_copy(name, side, delay):
    """A copy whose output on side (up or dn) was set a cycle ago and is reset by the other input's edge,
    which comes delay ahead of the next edge on its own input. The edge is seen when that output is high
    halfway to the following reset."""
    own, other = ("ref", "div") if side == "up" else ("div", "ref")
    start = {own: FIRST_EDGE, other: FIRST_EDGE + PERIOD - delay}
    sources = {net: (lambda name, edge, vdd, net=net: clock(f"{net}_{name}", f"{net}_{name}", start[net], edge, vdd))
               for net in ("ref", "div")}
    return sources["ref"], sources["div"]


def seen_edges(table, copies, vdd):
    """For each copy (name, side, delay), whether the edge after the reset set its output."""
    time = table["time"]
    seen = {}
    for name, side, delay in copies:
        check = FIRST_EDGE + PERIOD + (PERIOD - delay) / 2
        if time[-1] < check:
            raise measure.MeasurementError(f"{name}: the record ends at {time[-1] * 1e9:.2f} ns, before its check")
        seen[name] = bool(numpy.interp(check, time, table[f"v({side}_{name})"]) > vdd / 2)
    return seen


def narrowed(delays, seen):
    """The shortest delay seen above every delay missed, and the longest missed below it."""
    delays, seen = numpy.asarray(delays, dtype=float), numpy.asarray(seen, dtype=bool)
    order = numpy.argsort(delays)
    delays, seen = delays[order], seen[order]
    if delays.size == 0 or not seen[-1]:
        raise measure.MeasurementError("the edge is missed even at the longest delay tried")
    first = delays.size - 1
    while first > 0 and seen[first - 1]:
        first -= 1
    return (delays[first - 1] if first > 0 else None), float(delays[first])


def blind_zone(vdd):
    """The blind zone after a reset on each side, in seconds: the shortest delay at which the edge is seen."""
    bounds = {side: BLIND_RANGE for side in ("up", "dn")}
    zone = {}
    for round_ in range(BLIND_ROUNDS):
        copies, texts = [], {}
        for side, (low, high) in bounds.items():
            delays = numpy.linspace(low, high, BLIND_COPIES) if round_ == 0 else numpy.linspace(low, high, BLIND_COPIES + 2)[1:-1]
            for index, delay in enumerate(delays):
                name = f"blind_{side}{index}"
                copies.append((name, side, float(delay)))
                texts[name] = pfd_copy(name, *blind_copy(name, side, float(delay)), vdd, whole=False)
        stop = FIRST_EDGE + 1.5 * PERIOD + MAX_STEP
        table, _ = simulate(f"blind_{round_}", texts, vdd, stop, ("up", "dn"))
        seen = seen_edges(table, copies, vdd)
        for side in bounds:
            mine = [(delay, seen[name]) for name, copy_side, delay in copies if copy_side == side]
            low, high = bounds[side]
            # The bounds of a later round are known, missed below and seen above
            delays = [delay for delay, _ in mine] + ([low, high] if round_ else [])
            flags = [flag for _, flag in mine] + ([False, True] if round_ else [])
            missed, zone[side] = narrowed(delays, flags)
            bounds[side] = (zone[side] if missed is None else missed, zone[side])
    return zone


def main():
    vdd = sim.vdd()

    stop = FIRST_EDGE + CYCLES * PERIOD
    start = FIRST_EDGE + (CYCLES - MEASURED - 0.5) * PERIOD
    copies = {case: pfd_copy(case, *steady(lead), vdd, SLOW_EDGE if case == "slow_ref" else EDGE)
              for case, lead in CASES.items()}
    nets = ("ref", "div", "up", "upb", "dn", "dnb", "slip") + GATES
    table, supply = simulate("cases", copies, vdd, stop, nets, (start, stop))
    found = {case: analyse(table, case, vdd, CYCLES) for case in CASES}
    lock = found["lock"]
    overlap = numpy.minimum(lock["up"][:, 1], lock["dn"][:, 1]) - numpy.maximum(lock["up"][:, 0], lock["dn"][:, 0])
    skews = numpy.concatenate([lock["up"] - lock["upb"], lock["dn"] - lock["dnb"]])
    zone = blind_zone(vdd)

    figures = {
        "reset_ps": overlap.mean() * 1e12,
        "mismatch_ps": (width(lock["up"]) - width(lock["dn"]) - lock["lead"]) * 1e12,
        "switch_mismatch_ps": (width(lock["upb_gate"]) - width(lock["dn_gate"]) - lock["lead"]) * 1e12,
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
    figures["blind_up_ns"] = zone["up"] * 1e9
    figures["blind_dn_ns"] = zone["dn"] * 1e9
    figures["blind_zone_ns"] = max(zone.values()) * 1e9
    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
