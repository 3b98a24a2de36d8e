import functools
import math
import re
import sys
from pathlib import Path

import numpy

import measure
import sim

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
EDGE_TIME = 50e-12
SOURCE_OHMS = 100
FIRST_EDGE = 2e-9
STAGE_DELAY = 150e-12  # first guess of the TSPC stage's clock-to-q delay; every run measures it again
REFERENCE_ROUTE = "20f"
DIVIDER_ROUTE = "13f"
INJECTION_ROUTE = "10f"
R1_TEST_CURRENT = 10e-6
DIVIDER_CELLS = ("tspc_div2", "div_buf")

# STATIC PHASE ERROR
POINTS = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
FIRST_OFFSETS = (-20e-12, 20e-12)
MORE_OFFSETS = 4
SEARCH_BOUND = PERIOD / 4
VCTRL_START = 1e-3  # largest distance of vctrl from its point at the start of the run
EDGE_AGREEMENT = 5e-12  # the first and last pin offsets of the window must agree this well
CURRENT_OFFSET = 100e-12
CHARGE_STEP = PERIOD / 200  # at 1/50 of a cycle the PFD's dynamic flip-flops missed a reset in some runs
WARM_CYCLES = 2
CHARGE_CYCLES = 3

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
SLIP_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=1 l=1"  # 2 fF, the logic's input
VARACTOR_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=23 l=23"  # 1.07 pF, the VCO's load on vctrl as the model bench measures it
VCTRL_ROUTE = "20f"
HOLD_SWITCH = ("sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
               "sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16")
HOLD_RELEASE = 0.8e-9
PUMP_UNIT = "sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74"  # the pump's reference diode


def band_nodes(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))


def clock(name, delay, vdd, period=PERIOD):
    """A square wave on NAME with real edges behind the source impedance; delay is where the first rise starts."""
    high = period / 2 - EDGE_TIME
    return [f"v{name} {name}_source 0 pulse(0 {vdd:g} {delay:.6e} {EDGE_TIME:g} {EDGE_TIME:g} {high:.6e} {period:.6e})",
            f"r{name} {name}_source {name} {SOURCE_OHMS}"]


def tail_device():
    """The ILFD's tail device as analog/ilfd_core.spice has it, for a copy of the gate that inj drives."""
    path = sim.ROOT / "analog" / "ilfd_core.spice"
    if not path.is_file():
        raise sim.SimulationError(f"{path} is missing, so inj has no load")
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].lower() == "xtail" and words[2].lower() == "inj":
            return " ".join(words[5:])
    raise sim.SimulationError(f"no tail device driven by inj in {path}")


@functools.cache
def divider_cells():
    """The lines that bring in the divider's last stage and buffer, where the bench's cell list does not."""
    netlist = Path(sim.environment("SIGNOFF_NETLIST"))
    text = netlist.read_text() if netlist.is_file() else ""
    lines = []
    for cell in DIVIDER_CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE):
            print(f"pfdcp: {cell} is not in this bench's cells, so its schematic comes from analog/{cell}.spice")
            lines.append(f'.include "{sim.ROOT / "analog" / (cell + ".spice")}"')
    return tuple(lines)


def hold(point, vdd):
    """A kit transmission gate that holds vctrl at point through the operating point and opens before the
    first clock edge. An .ic on vctrl made Newton fail at ss, and the transient operating point that ngspice
    then falls back to ignores .ic."""
    return [f"vhold hold 0 {point:g}",
            f"vhold_n hold_n 0 pwl(0 {vdd:g} {HOLD_RELEASE:.3e} {vdd:g} {HOLD_RELEASE + EDGE_TIME:.3e} 0)",
            f"vhold_p hold_p 0 pwl(0 0 {HOLD_RELEASE:.3e} 0 {HOLD_RELEASE + EDGE_TIME:.3e} {vdd:g})",
            f"xhold_n hold hold_n vctrl 0 {HOLD_SWITCH[0]}",
            f"xhold_p hold hold_p vctrl vdd {HOLD_SWITCH[1]}"]


def pump_deck(offset, vdd, stage_delay, point, resistor=False):
    """Bias, PFD and pump into the loop filter, with div meant to lag ref_in by offset at the pins.

    div comes from a TSPC stage clocked at twice the rate and the divider's output buffer, as in the chain.
    The stage starts with q low, so its first rising clock edge is placed stage_delay ahead of the div edge.
    The later clock is the one delayed, because the PFD misses an edge in the first 1.3 ns of the run. With
    resistor, a second filter cell carries a test current through R1 alone, its C1 node grounded, so R1 is
    measured in the same deck as the pump current.
    """
    return [f"vsupply vdd 0 {vdd:g}",
            *clock("ref_in", FIRST_EDGE + max(-offset, 0), vdd),
            *clock("div_clock", FIRST_EDGE + max(offset, 0) - stage_delay, vdd, PERIOD / 2),
            *divider_cells(),
            "xdiv_stage vdd 0 div_clock div_stage div_stage_b tspc_div2",
            "xdiv_buf vdd 0 div_stage div div_buf",
            f"cw_ref_in ref_in 0 {REFERENCE_ROUTE}",
            f"cw_div div 0 {DIVIDER_ROUTE}",
            "xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias",
            "xpfd vdd 0 ref_in div up upb dn dnb slip pfd",
            f"xslip_load slip 0 {SLIP_LOAD}",
            "xcp vdd 0 vdd icp_ref up upb dn dnb pump_out cp",
            "vprobe pump_out vctrl 0",
            "xlpf vdd 0 0 vctrl lpf",
            f"xvaractor_load vctrl 0 {VARACTOR_LOAD}",
            f"cw_vctrl vctrl 0 {VCTRL_ROUTE}",
            *hold(point, vdd),
            *([f"ir1_test 0 r1_probe {R1_TEST_CURRENT:g}", "xr1_probe vdd 0 0 r1_probe lpf", "vr1_zero xr1_probe.zero 0 0"]
              if resistor else []),
            f".ic v(xpfd.hold_up)={vdd:g} v(xpfd.hold_dn)={vdd:g} v(xdiv_stage.state)={vdd:g}"]


def oscillator(band, en):
    """The VCO core with its coil and loads, on the bias cell of pump_deck()."""
    return [f"xvco vdd 0 {en} vctrl {band_nodes(band)} iref_vco tankp tankn vco_core",
            "xcoil tankp tankn coil_vco",
            "xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf",
            f"xinjection_load 0 inj 0 0 {tail_device()}",
            f"cw_inj inj 0 {INJECTION_ROUTE}",
            "xcml vdd 0 tankp tankn iref_cml outp outn cml_buf",
            f"xoutput_load_p outp 0 {OUTPUT_LOAD}",
            f"xoutput_load_n outn 0 {OUTPUT_LOAD}"]


# STATIC PHASE ERROR

def logged(log, name):
    """The value of one measure in an ngspice log; a measure that is missing or printed twice fails."""
    found = [line.split("=")[1].split()[0] for line in log.splitlines() if re.match(rf"^{name}\s*=", line)]
    if len(found) != 1:
        raise sim.SimulationError(f"{name} was measured {len(found)} times; once is needed")
    try:
        return float(found[0])
    except ValueError as error:
        raise sim.SimulationError(f"{name} reads {found[0]!r}, not a number") from error


class Pump:
    """The pump's charge runs at one corner, with the stage delay learnt from the runs before."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.stage_delay = STAGE_DELAY
        self.r1 = None

    def charge(self, point, offset, resistor=False):
        """The ref_in-to-div offset at the pins and the net charge per reference cycle into vctrl.

        With resistor, R1 is measured in the same run and kept in self.r1.
        """
        start = FIRST_EDGE + (WARM_CYCLES - 0.5) * PERIOD
        stop = start + CHARGE_CYCLES * PERIOD
        level = self.vdd / 2
        first, last = WARM_CYCLES + 1, WARM_CYCLES + CHARGE_CYCLES
        lines = pump_deck(offset, self.vdd, self.stage_delay, point, resistor) + [
            ".save i(vprobe) v(vctrl) v(ref_in) v(div)" + (" v(r1_probe)" if resistor else ""),
            ".option method=trap reltol=1e-4",
            f".tran {CHARGE_STEP:.6e} {stop:.6e} 0 {CHARGE_STEP:.6e}",
            ".control", "run",
            f"meas tran charge integ i(vprobe) from={start:.6e} to={stop:.6e}",
            "meas tran vctrl_start find v(vctrl) at=0",
            *([f"meas tran r1_volts find v(r1_probe) at={start:.6e}"] if resistor else []),
            *[f"meas tran {net}_edge_{edge} when v({net})={level:g} rise={edge}"
              for net in ("ref_in", "div") for edge in (first, last)],
            ".endc"]
        name = f"charge_{point:.2f}_{offset * 1e12:+.1f}ps".replace(".", "v")
        log = sim.run(name, f"* pfdcp bench: pump charge at {point:.2f} V, div {offset * 1e12:+.1f} ps", "\n".join(lines))

        begins = logged(log, "vctrl_start")
        if abs(begins - point) > VCTRL_START:
            raise sim.SimulationError(f"{name}: vctrl starts at {begins:.3f} V, not {point:.2f} V")
        offsets = [logged(log, f"div_edge_{edge}") - logged(log, f"ref_in_edge_{edge}") for edge in (first, last)]
        if abs(offsets[1] - offsets[0]) > EDGE_AGREEMENT:
            raise sim.SimulationError(f"{name}: div moves from {offsets[0] * 1e12:.1f} to {offsets[1] * 1e12:.1f} ps "
                                      "against ref_in over the window; the TSPC stage does not divide evenly")
        pins = float(numpy.mean(offsets))
        if abs(pins - offset) > PERIOD / 8:
            raise sim.SimulationError(f"{name}: div lands {pins * 1e12:.0f} ps from ref_in where {offset * 1e12:.0f} ps "
                                      "was asked; the TSPC stage did not start with q low")
        self.stage_delay += pins - offset
        if resistor:
            self.r1 = logged(log, "r1_volts") / R1_TEST_CURRENT
        return pins, logged(log, "charge") / CHARGE_CYCLES


def zero_search(charge, first=FIRST_OFFSETS, more=MORE_OFFSETS, bound=SEARCH_BOUND):
    """The offset of zero net charge, every (offset, charge) tried, and whether the charge changed sign.

    charge(asked) runs one offset and returns the offset that it measured at the pins with its charge. Where
    the charge keeps its sign after the further offsets and at the bound itself, the bound stands for the
    zero, on the side where the zero would lie.
    """
    asked, measured = [], {}

    def run(offset):
        asked.append(offset)
        found, value = charge(offset)
        if not (math.isfinite(found) and math.isfinite(value)):
            raise measure.MeasurementError(f"the run at {offset * 1e12:.1f} ps gave offset {found!r} and charge {value!r}")
        measured[found] = value

    for offset in first:
        run(offset)

    def bracketed():
        signs = numpy.sign([measured[offset] for offset in sorted(measured)])
        return bool(numpy.any(signs == 0) or numpy.any(signs[:-1] * signs[1:] < 0))

    def toward_zero():
        """Secant estimate from the two offsets nearest zero charge, and the side on which the zero lies."""
        offsets = numpy.array(sorted(measured))
        charges = numpy.array([measured[offset] for offset in offsets])
        nearest = numpy.argsort(numpy.abs(charges))[:2]
        (x0, x1), (y0, y1) = offsets[nearest], charges[nearest]
        if y0 == y1 or x0 == x1:
            raise sim.SimulationError("the pump charge does not move with the offset")
        estimate = x0 - y0 * (x1 - x0) / (y1 - y0)
        return estimate, math.copysign(1.0, estimate - x0)

    for _ in range(more):
        if bracketed():
            break
        estimate, side = toward_zero()
        offset = float(numpy.clip(estimate + side * 10e-12, -bound, bound))
        if offset in asked:
            break
        run(offset)

    # One run at the bound itself before the bound is taken for the zero
    if not bracketed():
        estimate, side = toward_zero()
        if side * bound not in asked:
            run(side * bound)
    offsets = sorted(measured)
    if bracketed():
        return measure.zero_crossing(offsets, [measured[offset] for offset in offsets]), measured, True
    return side * bound, measured, False


def static_phase_errors(pump):
    """The ref_in-to-div offset at zero net charge at each point, positive when div lags, and the charges."""
    errors, charges = {}, {}
    for point in POINTS:
        errors[point], charges[point], found = zero_search(lambda offset: pump.charge(point, offset))
        if not found:
            tried = sorted(charges[point])
            print(f"pfdcp: the pump charge at {point:.2f} V keeps its sign from {tried[0] * 1e12:.1f} to "
                  f"{tried[-1] * 1e12:.1f} ps, so the bound of the search, {errors[point] * 1e12:.1f} ps, "
                  "stands as its static phase error")
    return errors, charges


def pump_current(pump):
    """Mean of the source and sink currents, from the net charge with div 100 ps late and 100 ps early, and R1."""
    late, late_charge = pump.charge(LOCK_POINT, CURRENT_OFFSET, resistor=True)
    resistance = pump.r1
    early, early_charge = pump.charge(LOCK_POINT, -CURRENT_OFFSET, resistor=True)
    if abs(pump.r1 - resistance) > 1e-3 * resistance:
        raise sim.SimulationError(f"R1 reads {resistance:.1f} and {pump.r1:.1f} ohm in two runs at the same corner")
    return (late_charge - early_charge) / (late - early), pump.r1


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

def ripple(offset, pump):
    """Amplitude of the 150 MHz component of vctrl at the lock point, with the offset of zero net charge.

    vctrl carries the filter and a kit capacitor in place of the VCO core, because the core held off made the
    kit varactor's model overflow at the operating point.
    """
    start = FIRST_EDGE + (RIPPLE_WARM_CYCLES - 0.5) * PERIOD
    stop = start + RIPPLE_CYCLES * PERIOD
    step = PERIOD / SAMPLES_PER_CYCLE
    lines = pump_deck(offset, pump.vdd, pump.stage_delay, LOCK_POINT) + [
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
    pump = Pump(vdd)
    errors, charges = static_phase_errors(pump)
    lock = charges[LOCK_POINT]
    early, late = (min(lock, key=lambda offset: abs(offset - first)) for first in FIRST_OFFSETS)
    gain = (lock[late] - lock[early]) / (late - early)
    current, r1 = pump_current(pump)
    kvco, band = vco_gain(vdd)
    amplitude = ripple(errors[LOCK_POINT], pump)

    figures = {f"spe_{point:.2f}".replace(".", "v") + "_ps": errors[point] * 1e12 for point in POINTS}
    figures["spe_max_ps"] = measure.largest_magnitude(list(errors.values())) * 1e12
    figures["icp_ua"] = current * 1e6
    figures["r1_kohm"] = r1 / 1e3
    figures["icp_r1_v"] = current * r1
    figures["lock_gain_ua"] = gain * 1e6
    figures["stage_delay_ps"] = pump.stage_delay * 1e12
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
