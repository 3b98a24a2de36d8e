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
R1_TEST_CURRENT = 10e-6  # as ir1_test in benches/decks/pfdcp_r1.spice
DIVIDER_CELLS = ("tspc_div2", "div_buf")

# STATIC PHASE ERROR
POINTS = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
FIRST_OFFSETS = (-20e-12, 20e-12)
MORE_OFFSETS = 4
SEARCH_BOUND = PERIOD / 4
VCTRL_START = 1e-3  # largest distance of vctrl from its point at the start of the run
EDGE_AGREEMENT = 5e-12  # the first and last pin offsets of the window must agree this well
CURRENT_OFFSET = 100e-12
# The charge decks run these cycles at CHARGE_STEP and measure ref_in and div at the first and last
# edge of their window. The current deck keeps a third cycle, because two moved icp_ua by up to 0.35 %.
CHARGE_STEP = PERIOD / 200
WARM_CYCLES = 2
CHARGE_CYCLES = {"pfdcp_charge": 2, "pfdcp_current": 3}

# VCO GAIN AND SPUR
LOCK_POINT = 0.85
GAIN_POINTS = (0.80, 0.90)
TARGET_HZ = 4.8e9
VCO_SETTLED = 3e-9  # of the 6 ns that benches/decks/pfdcp_vco.sp runs
BANDS = 8
FIRST_BAND = 4
BAND_TRIES = 3
KICK = 0.01
RIPPLE_WARM_CYCLES = 8  # as benches/decks/pfdcp_ripple.sp runs them
SAMPLES_PER_CYCLE = 256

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


def fragment(name):
    """The element and dot lines of benches/decks/NAME.spice, without comments."""
    path = sim.DECKS / f"{name}.spice"
    if not path.is_file():
        raise sim.SimulationError(f"{path} is missing")
    lines = [line.split("$")[0].rstrip() for line in path.read_text().splitlines()]
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def oscillator_fragment():
    """benches/decks/pfdcp_oscillator.spice, once its copy of the ILFD's tail is seen to match the ILFD."""
    lines = fragment("pfdcp_oscillator")
    copies = [line.split()[5:] for line in lines if line.split()[0].lower() == "xinjection_load"]
    if len(copies) != 1 or " ".join(copies[0]) != tail_device():
        raise sim.SimulationError("xinjection_load in benches/decks/pfdcp_oscillator.spice is not a copy of "
                                  f"xtail in analog/ilfd_core.spice ({tail_device()})")
    return lines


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


def pump_parameters(offset, vdd, stage_delay, point):
    """The .param values of the decks that include benches/decks/pfdcp_pump.spice."""
    return {"supply": vdd, "vctrl": point, "offset": offset, "stage_delay": stage_delay}


def pump_deck(offset, vdd, stage_delay, point, resistor=False):
    """Bias, PFD and pump into the loop filter, with div meant to lag ref_in by offset at the pins, as the lines
    of benches/decks/pfdcp_pump.spice with their parameters set.

    With resistor, a second filter cell carries a test current through R1 alone (benches/decks/pfdcp_r1.spice).
    """
    values = pump_parameters(offset, vdd, stage_delay, point)
    return [*(f".param {name}={value:.6g}" for name, value in values.items()), *divider_cells(),
            *fragment("pfdcp_pump"), *(fragment("pfdcp_r1") if resistor else [])]


def oscillator(band, en):
    """The VCO core with its coil and loads, on the bias cell of pump_deck()."""
    nodes = {"en": en, **{f"band{bit}": node for bit, node in enumerate(band_nodes(band).split())}}
    return [" ".join(nodes.get(word, word) for word in line.split()) for line in oscillator_fragment()]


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
        deck = "pfdcp_current" if resistor else "pfdcp_charge"
        cycles = CHARGE_CYCLES[deck]
        first, last = WARM_CYCLES + 1, WARM_CYCLES + cycles
        name = f"charge_{point:.2f}_{offset * 1e12:+.1f}ps".replace(".", "v")
        log = sim.run_deck(name, deck, pump_parameters(offset, self.vdd, self.stage_delay, point), lines=divider_cells())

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
        return pins, logged(log, "charge") / cycles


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

def frequency(band, vctrl):
    """Oscillation frequency of the loaded core, started by a small kick across the tank."""
    oscillator_fragment()
    name = f"vco_band{band}_{vctrl:.2f}".replace(".", "v")
    sim.run_deck(name, "pfdcp_vco", {**{f"band{bit}": (band >> bit) & 1 for bit in range(3)}, "vctrl": vctrl})
    table = sim.read_table(sim.work_folder() / f"{name}.txt")
    return measure.frequency(table["time"], table["v(tankp)"] - table["v(tankn)"], 0.0, start=VCO_SETTLED, least_edges=10)


def vco_gain():
    """Gain between GAIN_POINTS in the band nearest TARGET_HZ at the lock point, and that band."""
    band, found = FIRST_BAND, {}
    for _ in range(BAND_TRIES):
        found[band] = [frequency(band, vctrl) for vctrl in GAIN_POINTS]
        step = 1 if numpy.mean(found[band]) < TARGET_HZ else -1
        if not 0 <= band + step < BANDS or band + step in found:
            break
        band += step
    band = min(found, key=lambda code: abs(numpy.mean(found[code]) - TARGET_HZ))
    low, high = found[band]
    return (high - low) / (GAIN_POINTS[1] - GAIN_POINTS[0]), band


# SPUR

def ripple(offset, pump):
    """Amplitude of the 150 MHz component of vctrl at the lock point, with the offset of zero net charge."""
    start = FIRST_EDGE + (RIPPLE_WARM_CYCLES - 0.5) * PERIOD
    step = PERIOD / SAMPLES_PER_CYCLE
    sim.run_deck("ripple", "pfdcp_ripple", pump_parameters(offset, pump.vdd, pump.stage_delay, LOCK_POINT),
                 lines=divider_cells())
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
    kvco, band = vco_gain()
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
