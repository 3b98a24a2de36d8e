import math
import sys

import numpy

import measure
import sim

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
POINTS = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
LOCK_POINT = 0.85
FIRST_OFFSETS = (-20e-12, 20e-12)
MORE_OFFSETS = 3
EDGE_TIME = 50e-12
SOURCE_OHMS = 100
FIRST_EDGE = 2e-9
WARM_CYCLES = 3
CHARGE_CYCLES = 4
RIPPLE_CYCLES = 8
SAMPLES_PER_CYCLE = 256
MAX_STEP = PERIOD / 50

VCO_HZ = 4.8e9
VCO_STEP = 1 / VCO_HZ / 50
VCO_POINTS = (0.80, 0.90)
VCO_RUN = 12e-9
VCO_SETTLED = 6e-9
BAND = 4
OUTPUT_LOAD = 100e-15
INJECTION_LOAD = 20e-15
SLIP_LOAD = 2e-15


def band_nodes(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))


def clock(name, node, delay, vdd):
    """A 150 MHz square wave with real edges behind the source impedance."""
    high = PERIOD / 2 - EDGE_TIME
    return [f"v{name} {node}_source 0 pulse(0 {vdd:g} {delay:.6e} {EDGE_TIME:g} {EDGE_TIME:g} {high:.6e} {PERIOD:.6e})",
            f"r{name} {node}_source {node} {SOURCE_OHMS}"]


def pump_copy(tag, point, offset, vdd):
    """PFD and pump into the loop filter."""
    lines = [f"* {point:.2f} V, div {offset * 1e12:+.1f} ps"]
    lines += clock(f"ref_{tag}", f"ref_{tag}", FIRST_EDGE, vdd)
    lines += clock(f"div_{tag}", f"div_{tag}", FIRST_EDGE + offset, vdd)
    lines += [
        f"xbias_{tag} vdd 0 vdd iref_{tag} spare1_{tag} spare2_{tag} spare3_{tag} spare4_{tag} spare5_{tag} icp_{tag} bias",
        f"xpfd_{tag} vdd 0 ref_{tag} div_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} slip_{tag} pfd",
        f"cslip_{tag} slip_{tag} 0 {SLIP_LOAD:g}",
        f"xcp_{tag} vdd 0 vdd icp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} pump_{tag} cp",
        f"vprobe_{tag} pump_{tag} vctrl_{tag} 0",
        f"xlpf_{tag} vdd 0 0 vctrl_{tag} lpf",
    ]
    return lines


# STATIC PHASE ERROR

def net_charge(point, offset, vdd):
    """Net charge per reference cycle that the pump puts into vctrl, from the current at its pin."""
    start = FIRST_EDGE + (WARM_CYCLES - 0.5) * PERIOD
    stop = start + CHARGE_CYCLES * PERIOD
    lines = [f"vsupply vdd 0 {vdd:g}", *pump_copy(0, point, offset, vdd), f".ic v(vctrl_0)={point:g}", ".save i(vprobe_0)",
             ".option method=trap reltol=1e-4", f".tran {MAX_STEP / 4:.6e} {stop:.6e} 0 {MAX_STEP:.6e}", ".control", "run",
             f"meas tran charge integ i(vprobe_0) from={start:.6e} to={stop:.6e}", ".endc"]
    name = f"charge_{point:.2f}_{offset * 1e12:+.1f}ps".replace(".", "v")
    log = sim.run(name, f"* pfdcp bench: pump charge at {point:.2f} V, div {offset * 1e12:+.1f} ps", "\n".join(lines))
    found = [line.split("=")[1].split()[0] for line in log.splitlines() if line.startswith("charge ")]
    if len(found) != 1:
        raise sim.SimulationError(f"{name}: the charge was not measured")
    return float(found[0]) / CHARGE_CYCLES


def static_phase_errors(vdd):
    """The ref-to-div offset at zero net charge for each point, and the pump current from the charge slope."""
    measured = {point: {} for point in POINTS}
    cases = [(point, offset) for point in POINTS for offset in FIRST_OFFSETS]
    for _ in range(1 + MORE_OFFSETS):
        for point, offset in cases:
            measured[point][offset] = net_charge(point, offset, vdd)
        cases = []
        for point, by_offset in measured.items():
            offsets = numpy.array(sorted(by_offset))
            values = numpy.array([by_offset[offset] for offset in offsets])
            if numpy.any(numpy.sign(values[:-1]) != numpy.sign(values[1:])):
                continue

            # No sign change yet: step past the secant estimate from the two offsets nearest to zero charge.
            nearest = numpy.argsort(numpy.abs(values))[:2]
            (x0, x1), (y0, y1) = offsets[nearest], values[nearest]
            if y0 == y1:
                raise sim.SimulationError(f"the pump charge at {point:.2f} V does not move with the offset")
            estimate = x0 - y0 * (x1 - x0) / (y1 - y0)
            beyond = estimate + math.copysign(10e-12, estimate - x0)
            cases.append((point, float(numpy.clip(beyond, -0.9 * FIRST_EDGE, PERIOD / 4))))
        if not cases:
            break
    else:
        raise sim.SimulationError(f"no zero of the pump charge found after {MORE_OFFSETS} more offsets")

    errors = {}
    for point, by_offset in measured.items():
        offsets = sorted(by_offset)
        errors[point] = measure.zero_crossing(offsets, [by_offset[offset] for offset in offsets])
    lock = measured[LOCK_POINT]
    current = (lock[FIRST_OFFSETS[1]] - lock[FIRST_OFFSETS[0]]) / (FIRST_OFFSETS[1] - FIRST_OFFSETS[0])
    return errors, current


# VCO GAIN

def vco_deck(vdd):
    lines = [f"vsupply vdd 0 {vdd:g}"]
    for tag, point in enumerate(VCO_POINTS):
        lines += [
            f"* vctrl {point:.2f} V",
            f"vvctrl_{tag} vctrl_{tag} 0 {point:g}",
            f"xbias_{tag} vdd 0 vdd iref0_{tag} iref1_{tag} iref2_{tag} spare3_{tag} spare4_{tag} spare5_{tag} icp_{tag} bias",
            f"xvco_{tag} vdd 0 vdd vctrl_{tag} {band_nodes(BAND)} iref0_{tag} tankp_{tag} tankn_{tag} vco_core",
            f"xcoil_{tag} tankp_{tag} tankn_{tag} coil_vco",
            f"xvco_buf_{tag} vdd 0 tankp_{tag} tankn_{tag} iref1_{tag} inj_{tag} vco_buf",
            f"cinj_{tag} inj_{tag} 0 {INJECTION_LOAD:g}",
            f"xcml_{tag} vdd 0 tankp_{tag} tankn_{tag} iref2_{tag} outp_{tag} outn_{tag} cml_buf",
            f"coutp_{tag} outp_{tag} 0 {OUTPUT_LOAD:g}",
            f"coutn_{tag} outn_{tag} 0 {OUTPUT_LOAD:g}",
            "* A noiseless run holds a symmetric core at its balance point, so 50 fC starts it.",
            f"ikick_{tag} tankp_{tag} tankn_{tag} pulse(0 1m 100p 20p 20p 30p 1)",
        ]
    probes = " ".join(f"v(tankp_{tag}) v(tankn_{tag})" for tag in range(len(VCO_POINTS)))
    lines += [f".save {probes}", ".option method=trap", f".tran {VCO_STEP:.6e} {VCO_RUN:.6e} 0 {VCO_STEP:.6e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata vco.txt {probes}", ".endc"]
    return "\n".join(lines)


def vco_gain(vdd):
    sim.run("vco", "* pfdcp bench: VCO gain at the lock point", vco_deck(vdd))
    table = sim.read_table(sim.work_folder() / "vco.txt")
    time = table["time"]
    frequencies = []
    for tag in range(len(VCO_POINTS)):
        difference = table[f"v(tankp_{tag})"] - table[f"v(tankn_{tag})"]
        frequencies.append(measure.frequency(time, difference, 0.0, start=VCO_SETTLED, least_edges=10))
    return (frequencies[1] - frequencies[0]) / (VCO_POINTS[1] - VCO_POINTS[0]), sum(frequencies) / 2


# SPUR

def ripple(offset, vdd):
    """Amplitude of the 150 MHz component of vctrl at the lock point, with the offset of zero net charge."""
    lines = [f"vsupply vdd 0 {vdd:g}", *pump_copy(0, LOCK_POINT, offset, vdd), f".ic v(vctrl_0)={LOCK_POINT:g}"]
    start = FIRST_EDGE + (WARM_CYCLES - 0.5) * PERIOD
    stop = start + RIPPLE_CYCLES * PERIOD
    step = PERIOD / SAMPLES_PER_CYCLE
    lines += [".save v(vctrl_0)", ".option method=trap", f".tran {step:.6e} {stop:.6e} 0 {PERIOD / 200:.6e}", ".control",
              "set wr_singlescale", "set wr_vecnames", "run", "wrdata ripple.txt v(vctrl_0)", ".endc"]
    sim.run("ripple", "* pfdcp bench: vctrl ripple at the lock point", "\n".join(lines))
    table = sim.read_table(sim.work_folder() / "ripple.txt")
    time, value = table["time"], table["v(vctrl_0)"]
    inside = time >= start
    grid, uniform = measure.resample(time[inside], value[inside], step)
    return measure.tone_amplitude(grid, uniform, REFERENCE_HZ)


def main():
    vdd = sim.vdd()
    errors, current = static_phase_errors(vdd)
    kvco, centre = vco_gain(vdd)
    amplitude = ripple(errors[LOCK_POINT], vdd)

    figures = {f"spe_{point:.2f}".replace(".", "v") + "_ps": errors[point] * 1e12 for point in POINTS}
    figures["spe_max_ps"] = measure.largest_magnitude(list(errors.values())) * 1e12
    figures["icp_ua"] = current * 1e6
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["vco_lock_point_ghz"] = centre / 1e9
    figures["ripple_150m_mv"] = amplitude * 1e3
    figures["spur_dbc"] = measure.fm_sideband_dbc(kvco, amplitude, REFERENCE_HZ)
    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
