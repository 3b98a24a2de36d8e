import math
import sys

import numpy

import measure
import sim

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
EDGE_TIME = 50e-12
SOURCE_OHMS = 100
FIRST_EDGE = 2e-9

# STATIC PHASE ERROR
POINTS = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
FIRST_OFFSETS = (-20e-12, 20e-12)
MORE_OFFSETS = 4
CURRENT_OFFSET = 100e-12
CHARGE_STEP = PERIOD / 200  # at 1/50 of a cycle the PFD's dynamic flip-flops missed a reset in some runs
WARM_CYCLES = 3
CHARGE_CYCLES = 4

# VCO GAIN AND SPUR
LOCK_POINT = 0.85
GAIN_POINTS = (0.80, 0.90)
TARGET_HZ = 4.8e9
VCO_STEP = 1 / TARGET_HZ / 50
VCO_RUN = 6e-9
VCO_SETTLED = 3e-9
BANDS = 8
FIRST_BAND = 4
BAND_TRIES = 3
KICK = 0.01
RIPPLE_WARM_CYCLES = 8
RIPPLE_CYCLES = 8
SAMPLES_PER_CYCLE = 256

OUTPUT_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9"  # 100 fF, the serializer's clock load
INJECTION_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7"  # 30 fF, the ILFD tail gate
SLIP_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=1 l=1"  # 2 fF, the logic's input
PUMP_UNIT = "sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74"  # the pump's reference diode


def band_nodes(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))


def clock(name, delay, vdd):
    """A 150 MHz square wave on NAME with real edges behind the source impedance."""
    high = PERIOD / 2 - EDGE_TIME
    return [f"v{name} {name}_source 0 pulse(0 {vdd:g} {delay:.6e} {EDGE_TIME:g} {EDGE_TIME:g} {high:.6e} {PERIOD:.6e})",
            f"r{name} {name}_source {name} {SOURCE_OHMS}"]


def pump(offset, vdd):
    """Bias, PFD and pump into the loop filter, with div lagging ref_in by offset at the pins.

    The later clock is the one delayed, because the PFD leaves its operating point only about 1.3 ns into
    the run and misses an edge that comes before.
    """
    return [f"vsupply vdd 0 {vdd:g}",
            *clock("ref_in", FIRST_EDGE + max(-offset, 0), vdd),
            *clock("div", FIRST_EDGE + max(offset, 0), vdd),
            "xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias",
            "xpfd vdd 0 ref_in div up upb dn dnb slip pfd",
            f"xslip_load slip 0 {SLIP_LOAD}",
            "xcp vdd 0 vdd icp_ref up upb dn dnb pump_out cp",
            "vprobe pump_out vctrl 0",
            "xlpf vdd 0 0 vctrl lpf"]


def oscillator(band, en):
    """The VCO core with its coil and loads, on the bias cell of pump()."""
    return [f"xvco vdd 0 {en} vctrl {band_nodes(band)} iref_vco tankp tankn vco_core",
            "xcoil tankp tankn coil_vco",
            "xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf",
            f"xinjection_load inj 0 {INJECTION_LOAD}",
            "xcml vdd 0 tankp tankn iref_cml outp outn cml_buf",
            f"xoutput_load_p outp 0 {OUTPUT_LOAD}",
            f"xoutput_load_n outn 0 {OUTPUT_LOAD}"]


# STATIC PHASE ERROR

def net_charge(point, offset, vdd):
    """Net charge per reference cycle that the pump puts into vctrl, from the current at its pin."""
    start = FIRST_EDGE + (WARM_CYCLES - 0.5) * PERIOD
    stop = start + CHARGE_CYCLES * PERIOD
    lines = pump(offset, vdd) + [
        f".ic v(vctrl)={point:g}",
        ".save i(vprobe)",
        ".option method=trap reltol=1e-4",
        f".tran {CHARGE_STEP:.6e} {stop:.6e} 0 {CHARGE_STEP:.6e}",
        ".control", "run", f"meas tran charge integ i(vprobe) from={start:.6e} to={stop:.6e}", ".endc"]
    name = f"charge_{point:.2f}_{offset * 1e12:+.1f}ps".replace(".", "v")
    log = sim.run(name, f"* pfdcp bench: pump charge at {point:.2f} V, div {offset * 1e12:+.1f} ps", "\n".join(lines))
    found = [line.split("=")[1].split()[0] for line in log.splitlines() if line.startswith("charge ")]
    if len(found) != 1:
        raise sim.SimulationError(f"{name}: the charge was not measured")
    return float(found[0]) / CHARGE_CYCLES


def static_phase_errors(vdd):
    """The ref_in-to-div offset at zero net charge at each point, positive when div lags, and the charges."""
    measured = {point: {} for point in POINTS}
    cases = [(point, offset) for point in POINTS for offset in FIRST_OFFSETS]
    for _ in range(1 + MORE_OFFSETS):
        for point, offset in cases:
            measured[point][offset] = net_charge(point, offset, vdd)
        cases = []
        for point, by_offset in measured.items():
            offsets = numpy.array(sorted(by_offset))
            charges = numpy.array([by_offset[offset] for offset in offsets])
            if numpy.any(numpy.sign(charges[:-1]) != numpy.sign(charges[1:])):
                continue

            # No sign change yet: step past the secant estimate from the two offsets nearest to zero charge.
            nearest = numpy.argsort(numpy.abs(charges))[:2]
            (x0, x1), (y0, y1) = offsets[nearest], charges[nearest]
            if y0 == y1:
                raise sim.SimulationError(f"the pump charge at {point:.2f} V does not move with the offset")
            estimate = x0 - y0 * (x1 - x0) / (y1 - y0)
            beyond = estimate + math.copysign(10e-12, estimate - x0)
            cases.append((point, float(numpy.clip(beyond, -PERIOD / 4, PERIOD / 4))))
        if not cases:
            break
    else:
        raise sim.SimulationError(f"no zero of the pump charge found after {MORE_OFFSETS} more offsets")

    errors = {}
    for point, by_offset in measured.items():
        offsets = sorted(by_offset)
        errors[point] = measure.zero_crossing(offsets, [by_offset[offset] for offset in offsets])
    return errors, measured


def pump_current(vdd):
    """Mean of the source and sink currents, from the net charge with div 100 ps late and 100 ps early."""
    late = net_charge(LOCK_POINT, CURRENT_OFFSET, vdd)
    early = net_charge(LOCK_POINT, -CURRENT_OFFSET, vdd)
    return (late - early) / (2 * CURRENT_OFFSET)


# VCO GAIN

def frequency(band, vctrl, vdd):
    """Oscillation frequency of the loaded core, started by a small kick across the tank."""
    lines = [f"vsupply vdd 0 {vdd:g}",
             "xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias",
             f"xpump_load icp_ref icp_ref vdd vdd {PUMP_UNIT}",
             f"vvctrl vctrl 0 {vctrl:g}",
             *oscillator(band, "vdd"),
             f".ic v(tankp)={vdd / 2 + KICK:g} v(tankn)={vdd / 2 - KICK:g}",
             ".save v(tankp) v(tankn)",
             ".option method=trap reltol=1e-4",
             f".tran {VCO_STEP:.6e} {VCO_RUN:.6e} 0 {VCO_STEP:.6e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata tank.txt v(tankp) v(tankn)", ".endc"]
    name = f"vco_band{band}_{vctrl:.2f}".replace(".", "v")
    sim.run(name, f"* pfdcp bench: VCO in band {band} at {vctrl:.2f} V", "\n".join(lines))
    table = sim.read_table(sim.work_folder() / "tank.txt")
    return measure.frequency(table["time"], table["v(tankp)"] - table["v(tankn)"], 0.0, start=VCO_SETTLED, least_edges=10)


def vco_gain(vdd):
    """Gain between GAIN_POINTS in the band nearest TARGET_HZ at the lock point, and that band."""
    band, found = FIRST_BAND, {}
    for _ in range(BAND_TRIES):
        found[band] = [frequency(band, vctrl, vdd) for vctrl in GAIN_POINTS]
        step = 1 if numpy.mean(found[band]) < TARGET_HZ else -1
        if not 0 <= band + step < BANDS or band + step in found:
            break
        band += step
    band = min(found, key=lambda code: abs(numpy.mean(found[code]) - TARGET_HZ))
    low, high = found[band]
    return (high - low) / (GAIN_POINTS[1] - GAIN_POINTS[0]), band


# SPUR

def ripple(offset, band, vdd):
    """Amplitude of the 150 MHz component of vctrl at the lock point, with the offset of zero net charge.

    The VCO core loads vctrl but is held off, which keeps the run at the PFD's time step. At tt the ripple
    came out 5 dB lower with the core running, so this side is the pessimistic one.
    """
    start = FIRST_EDGE + (RIPPLE_WARM_CYCLES - 0.5) * PERIOD
    stop = start + RIPPLE_CYCLES * PERIOD
    step = PERIOD / SAMPLES_PER_CYCLE
    lines = pump(offset, vdd) + oscillator(band, "0") + [
        f".ic v(vctrl)={LOCK_POINT:g}",
        ".save v(vctrl)",
        ".option method=trap reltol=1e-4",
        f".tran {CHARGE_STEP:.6e} {stop:.6e} 0 {CHARGE_STEP:.6e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata ripple.txt v(vctrl)", ".endc"]
    sim.run("ripple", "* pfdcp bench: vctrl ripple at the lock point", "\n".join(lines))
    table = sim.read_table(sim.work_folder() / "ripple.txt")
    time, value = table["time"], table["v(vctrl)"]
    inside = time >= start
    grid, uniform = measure.resample(time[inside], value[inside], step)

    # Remove the slow drift of vctrl first, because a ramp across the record leaks into the 150 MHz bin.
    drift = numpy.polyfit(grid - grid[0], uniform, 1)
    return measure.tone_amplitude(grid, uniform - numpy.polyval(drift, grid - grid[0]), REFERENCE_HZ)


def main():
    vdd = sim.vdd()
    errors, charges = static_phase_errors(vdd)
    lock = charges[LOCK_POINT]
    gain = (lock[FIRST_OFFSETS[1]] - lock[FIRST_OFFSETS[0]]) / (FIRST_OFFSETS[1] - FIRST_OFFSETS[0])
    current = pump_current(vdd)
    kvco, band = vco_gain(vdd)
    amplitude = ripple(errors[LOCK_POINT], band, vdd)

    figures = {f"spe_{point:.2f}".replace(".", "v") + "_ps": errors[point] * 1e12 for point in POINTS}
    figures["spe_max_ps"] = measure.largest_magnitude(list(errors.values())) * 1e12
    figures["icp_ua"] = current * 1e6
    figures["lock_gain_ua"] = gain * 1e6
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["band_lock"] = band
    figures["ripple_150m_mv"] = amplitude * 1e3
    figures["spur_dbc"] = measure.fm_sideband_dbc(kvco, amplitude, REFERENCE_HZ)
    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
