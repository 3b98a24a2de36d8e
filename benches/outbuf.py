import cmath
import importlib.util
import math
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))  # the model package, ahead of benches/model.py, which has its name

import numpy  # noqa: E402

import calibration  # noqa: E402
import measure  # noqa: E402
import pfdcp  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402
from model import loop as linear_loop  # noqa: E402

F_REF = 150e6
N = 32
TARGET_HZ = 4.8e9
WINDOW = (0.40, 1.30)  # control-voltage window

# TANK RUNS
# Every VCO run starts from the vco bench's start state, with vctrl, the tail gate and the varactor gates
# set against the jump that a plain start leaves on them, so the tank reads as the settled one from 3 ns.
# A plain start read 1 to 3 % low for 50 to 150 ns and moved the band search up by one or two bands.
SHORT = {"steps": 50, "stop": 6e-9}
SHORT_SETTLED = 3e-9
SECOND_POINT = 0.1  # volts from the preset toward the target for the second point of the fit

# OUTPUT RUNS
# Read over 20 cycles from 6 ns, when the buffer's input coupling (2.7 ns) has settled. 100 steps a
# cycle gave the figures of a run at 200 within 0.05 mV and 0.02 ps, with the tank 0.02 % slower.
# A mismatch sample reads its duty cycle over 12 cycles, which moved it by 0.01 points or less.
LONG = {"steps": 100, "stop": 10.5e-9}
SAMPLE = {"steps": 100, "stop": 8.5e-9}
LONG_SETTLED = 6e-9
LOCK_TOLERANCE = 0.005  # largest distance of the output run's tank from 4.8 GHz, as a share
OUTPUT_FLOOR = 0.05  # volts differential peak, below which the buffer is taken as not toggling
OUTPUT_DRIFT = 0.05

# SUPPLY RIPPLE
# 20 mV is taken as the ripple's amplitude (40 mV peak to peak), the harder reading of the figure.
RIPPLE_V = 0.02
RIPPLE_HZ = 1e6
# One run at each supply gives the buffers' delays from 6 to 10.5 ns and the pushing from 25 to 30 ns.
# From the start state each supply's tank still drifts by 1 to 2 MHz over 30 ns, a large share of
# the 7 MHz that 40 mV moves it, so the pushing is still read late.
PUSH = {"steps": 100, "stop": 30e-9}
PUSH_SETTLED = 25e-9


def load_model_bench():
    """benches/model.py as a module; its name is taken by the model package."""
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load_model_bench()
band_bits = model_bench.band_bits


# MEASUREMENTS

def toggling(time, differential, start, floor=OUTPUT_FLOOR, drift=OUTPUT_DRIFT):
    """Frequency (Hz) and differential peak (V) of a signal that toggles with a steady swing after start."""
    return vco.steady_tone(time, differential, start, floor=floor, drift=drift)


def duty_pct(time, differential, start):
    """Share of each cycle, rise to rise, in which the differential output is positive, in percent."""
    return 100 * measure.duty_cycle(time, differential, 0.0, start)


def swing_pp(time, differential, start):
    """Mean peak-to-peak of the differential output over the whole cycles after start (V)."""
    return 2 * float(numpy.mean(vco.cycle_swings(time, differential, start)[1]))


def crossing_level(time, positive, negative, start):
    """Mean common-mode level (V) of the two sides where they cross, both edges, after start."""
    time, positive = measure._checked(time, positive)
    negative = measure._checked(time, negative)[1]
    places = measure.crossings(time, positive - negative, 0.0, "both")
    places = places[places >= start]
    if places.size < 4:
        raise measure.MeasurementError(f"only {places.size} crossings of the two sides after {start:g} s")
    return float(numpy.mean(numpy.interp(places, time, (positive + negative) / 2)))


def edge_delay(time, source, output, start, source_level=0.0, output_level=0.0):
    """Mean delay (s) from each crossing of source after start, both edges, to the next crossing of output in
    the same direction. The delays must agree within a quarter period, so an output that skips or adds edges
    fails."""
    delays = []
    for edge in ("rise", "fall"):
        first = measure.crossings(time, source, source_level, edge)
        first = first[first >= start]
        later = measure.crossings(time, output, output_level, edge)
        if first.size < 2:
            raise measure.MeasurementError(f"only {first.size} {edge} edges of the source after {start:g} s")
        following = numpy.searchsorted(later, first)
        kept = following < later.size
        first, following = first[kept], following[kept]
        if first.size == 0:
            raise measure.MeasurementError(f"no output {edge} edge follows the source's")
        delay = later[following] - first
        period = numpy.median(numpy.diff(measure.crossings(time, source, source_level, edge)))
        if numpy.ptp(delay) > period / 4:
            raise measure.MeasurementError(f"the output's {edge} edges wander {numpy.ptp(delay) * 1e12:.1f} ps "
                                           "against the source's; the output does not follow it edge for edge")
        delays.append(delay)
    return float(numpy.mean(numpy.concatenate(delays)))


def error_transfer(parameters, frequency):
    """1/(1+G) of the phase-domain loop at frequency, the share of a VCO disturbance left at the output."""
    return complex(1 / (1 + linear_loop.open_loop(frequency, parameters)))


def ripple_parts(pushing, error, closed, cml_slope, feedback_slope, amplitude=RIPPLE_V, frequency=RIPPLE_HZ,
                 carrier=TARGET_HZ):
    """Phasors (s, amplitude) of the output's edge-time error for a sinusoidal supply ripple, by part.

    A supply A cos(wt) moves the free-running VCO by pushing A cos(wt) in frequency, so its edges by
    -pushing A sin(wt) / (w f0) in time, of which the loop leaves error = 1/(1+G). The output buffer's delay
    moves the output edges directly. The feedback path's delay moves the divider's edges, and the loop
    moves the VCO the other way by closed = G/(1+G). Positive is later.
    """
    omega = 2 * math.pi * frequency
    return {
        "vco": 1j * pushing * amplitude / (omega * carrier) * error,
        "cml_buf": cml_slope * amplitude + 0j,
        "vco_buf": -feedback_slope * amplitude * closed,
    }


# TANK RUNS

def output_run(name, band, vctrl, run, start, supply=None):
    """Table of one run of the deck, begun from the start state of vco.start_state at the same supply."""
    vctrl = round(vctrl, 4)
    values = band_bits(band) | {"vctrl": vctrl} | run
    if supply is not None:
        values["supply"] = supply
    sim.run_deck(name, "outbuf_output", values, [vco.start_line(start, vctrl)])
    return sim.read_table(sim.work_folder() / f"{name}.txt")


def tank_frequency(band, vctrl, start):
    """Frequency of the tank, from the vco bench's short run and measure."""
    name = f"tank_band{band}_{vctrl:.3f}".replace(".", "v")
    table = output_run(name, band, vctrl, SHORT, start)
    try:
        return vco.steady_tone(table["time"], table["v(tankp)"] - table["v(tankn)"], SHORT_SETTLED)[0]
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"tank in band {band} at {vctrl:.3f} V: {error}") from error


def sequencer_band(count, target=calibration.BAND_TARGET, top=(1 << calibration.BAND_BITS) - 1):
    """Band that the sequencer keeps, the last trial of its successive approximation, and the neighbour counted
    after it. A trial bit is kept while the count is below target. The neighbour lies toward the target (the
    band below from the top band), and the nearer whole count is kept, the last trial on a tie."""
    band = 0
    for bit in reversed(range(1, top.bit_length())):
        if count(band | 1 << bit) < target:
            band |= 1 << bit
    last = band | 1
    neighbour = last + 1 if count(last) < target and last != top else last - 1
    kept = neighbour if abs(count(neighbour) - target) < abs(count(last) - target) else last
    return kept, last, neighbour


def lock_band(preset, start):
    """The band that the sequencer's band search picks, with each window's count taken from the tank frequency
    of the short run at the preset voltage (div8 is the tank over 16), and the frequencies that it ran."""
    found = {}

    def count(band):
        if band not in found:
            found[band] = tank_frequency(band, preset, start)
        return calibration.window_count(found[band] / 16, calibration.BAND_WINDOW)

    kept, last, neighbour = sequencer_band(count)
    if abs(count(last) - count(neighbour)) < calibration.MOVE_MIN:
        raise sim.SimulationError(f"bands {last} and {neighbour} give counts {count(last)} and {count(neighbour)}; "
                                  "the band bank does not move the tank")
    print("band search at the preset, counts emulated from the tank: "
          + ", ".join(f"band {band} {found[band] / 1e9:.4f} GHz ({count(band)})" for band in sorted(found)))
    return kept, found[kept]


def line_point(band, preset, at_preset, start):
    """The preset and a second point 0.1 V toward the target, and the control voltage of 4.8 GHz on the line
    through them, held inside the control window."""
    second = preset + math.copysign(SECOND_POINT, TARGET_HZ - at_preset)
    points = {preset: at_preset, second: tank_frequency(band, second, start)}
    slope = (points[second] - at_preset) / (second - preset)
    if slope <= 0:
        raise sim.SimulationError(f"band {band} does not rise with vctrl ({slope / 1e6:.1f} MHz/V)")
    return points, float(numpy.clip(preset + (TARGET_HZ - at_preset) / slope, *WINDOW))


def lock_point(band, preset, at_preset, start):
    """Control voltage at which the band runs at 4.8 GHz and the gain there, from a quadratic through the preset
    and two more short runs."""
    points, third = line_point(band, preset, at_preset, start)
    second = preset + math.copysign(SECOND_POINT, TARGET_HZ - at_preset)
    if min(abs(third - preset), abs(third - second)) < 0.02:
        third = float(numpy.clip(preset - math.copysign(SECOND_POINT, TARGET_HZ - at_preset), *WINDOW))
    points[third] = tank_frequency(band, third, start)

    volts = numpy.array(sorted(points))
    curve = numpy.polyfit(volts, [points[v] for v in volts], 2)
    roots = [root.real for root in numpy.roots(curve - numpy.array([0, 0, TARGET_HZ]))
             if abs(root.imag) < 1e-9 and WINDOW[0] <= root.real <= WINDOW[1]
             and volts[0] - 0.15 <= root.real <= volts[-1] + 0.15]
    if len(roots) != 1:
        raise sim.SimulationError(f"band {band} does not reach {TARGET_HZ / 1e9:g} GHz inside the control window "
                                  f"({', '.join(f'{points[v] / 1e9:.4f} GHz at {v:.3f} V' for v in volts)})")
    gain = float(numpy.polyval(numpy.polyder(curve), roots[0]))
    if gain <= 0:
        raise sim.SimulationError(f"band {band} falls with vctrl at its lock point")
    print(f"lock point in band {band}: {roots[0]:.3f} V, {gain / 1e6:.1f} MHz/V, from "
          + ", ".join(f"{points[v] / 1e9:.4f} GHz at {v:.3f} V" for v in volts))
    return roots[0], gain


# OUTPUT

def output_figures(table, what):
    """Tank frequency, duty, swing and crossing point of one output run; a tank or buffer that does not hold
    a steady swing raises."""
    time = table["time"]
    tank = table["v(tankp)"] - table["v(tankn)"]
    output = table["v(outp)"] - table["v(outn)"]
    try:
        frequency = vco.steady_tone(time, tank, LONG_SETTLED)[0]
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{what}, tank: {error}") from error
    try:
        toggling(time, output, LONG_SETTLED)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{what}, output: {error}") from error
    return {"frequency": frequency, "duty": duty_pct(time, output, LONG_SETTLED),
            "swing": swing_pp(time, output, LONG_SETTLED),
            "crossing": crossing_level(time, table["v(outp)"], table["v(outn)"], LONG_SETTLED)}


def until(table, stop):
    """The rows of a table up to stop."""
    kept = numpy.asarray(table["time"]) <= stop
    return {name: numpy.asarray(column)[kept] for name, column in table.items()}


def delays(table):
    """Delay of the output buffer (tank to output) and of the VCO buffer (tank to inj, at inj's mean)."""
    time = table["time"]
    tank = table["v(tankp)"] - table["v(tankn)"]
    inj = table["v(inj)"]
    return (edge_delay(time, tank, table["v(outp)"] - table["v(outn)"], LONG_SETTLED),
            edge_delay(time, tank, inj, LONG_SETTLED, output_level=float(numpy.mean(inj[time >= LONG_SETTLED]))))


# RIPPLE

def loop_at_corner(band, vctrl, gain, vdd):
    """The phase-domain loop with Icp, R1, C1, C2 and the load on vctrl measured here and the VCO gain of the
    lock point."""
    r1, c1, c2_plate = model_bench.filter_values(vctrl)
    load = model_bench.vctrl_load(band, vctrl)[0]
    icp, r1_pump = pfdcp.pump_current(pfdcp.Pump(vdd))
    print(f"pump current {icp * 1e6:.1f} uA (pfdcp_current runs, R1 {r1_pump / 1e3:.3f} k there)")
    return {"icp_a": icp, "kvco_hz_per_v": gain, "r1_ohm": r1, "c1_f": c1, "c2_f": c2_plate + load,
            "n": N, "f_ref_hz": F_REF}


def ripple(band, vctrl, gain, vdd, nominal):
    """Output jitter for the supply ripple, by part, from the output run at vdd - RIPPLE_V and vdd + RIPPLE_V."""
    runs, pushed = {}, {}
    for name, sign in (("low", -1), ("high", 1)):
        supply = vdd + sign * RIPPLE_V
        table = output_run(f"supply_{name}", band, vctrl, PUSH, vco.start_state(supply), supply)
        early = until(table, LONG["stop"])
        output_figures(early, f"output run at {supply:.3f} V")
        runs[name] = dict(zip(("cml", "vco_buf"), delays(early)))
        try:
            pushed[name] = vco.steady_tone(table["time"], table["v(tankp)"] - table["v(tankn)"], PUSH_SETTLED)[0]
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"pushing run at {supply:.3f} V: {error}") from error
    pushing = vco.pushing(pushed["low"], pushed["high"], RIPPLE_V)
    cml_slope = (runs["high"]["cml"] - runs["low"]["cml"]) / (2 * RIPPLE_V)
    feedback_slope = (runs["high"]["vco_buf"] - runs["low"]["vco_buf"]) / (2 * RIPPLE_V)

    loop = loop_at_corner(band, vctrl, gain, vdd)
    error = error_transfer(loop, RIPPLE_HZ)
    closed = 1 - error
    parts = ripple_parts(pushing, error, closed, cml_slope, feedback_slope)
    total = abs(sum(parts.values()))
    free = abs(pushing) * RIPPLE_V / (2 * math.pi * RIPPLE_HZ * TARGET_HZ)
    shape = linear_loop.figures(loop)

    print(f"ripple: {RIPPLE_V * 1e3:g} mV amplitude at {RIPPLE_HZ / 1e6:g} MHz on every supply; jitter as "
          "peak-to-peak edge-time error (rms of the sine beside it)")
    print(f"  (a) VCO pushing {pushing / 1e6:.1f} MHz/V, the vco bench's method at the lock point: the tank from "
          f"{PUSH_SETTLED * 1e9:g} to {PUSH['stop'] * 1e9:g} ns with every supply at {vdd - RIPPLE_V:.3f} and "
          f"{vdd + RIPPLE_V:.3f} V (supply_low, supply_high): {2 * free * 1e12:.2f} ps peak-to-peak free-running")
    print(f"  (b) loop error transfer |1/(1+G)| at {RIPPLE_HZ / 1e6:g} MHz {abs(error):.4f} "
          f"({20 * math.log10(abs(error)):.1f} dB), G from Icp {loop['icp_a'] * 1e6:.1f} uA (pfdcp_current), "
          f"R1 {loop['r1_ohm'] / 1e3:.3f} k, C1 {loop['c1_f'] * 1e12:.3f} pF, C2 {loop['c2_f'] * 1e12:.3f} pF "
          f"(model_filter, model_load), Kvco {gain / 1e6:.1f} MHz/V (tank runs at the lock point); "
          f"fc {shape['fc_mhz']:.2f} MHz, PM {shape['pm_deg']:.1f} deg")
    print(f"  (c) output buffer delay {nominal['cml'] * 1e12:.2f} ps, {cml_slope * 1e12 / 1e3:+.4f} ps/mV; "
          f"VCO buffer delay to inj {nominal['vco_buf'] * 1e12:.2f} ps, {feedback_slope * 1e12 / 1e3:+.4f} ps/mV, "
          f"through |G/(1+G)| {abs(closed):.3f} (supply_low, supply_high, {LONG_SETTLED * 1e9:g} to "
          f"{LONG['stop'] * 1e9:g} ns, static)")
    for name, part in parts.items():
        print(f"  part {name}: {2 * abs(part) * 1e12:.3f} ps peak-to-peak, "
              f"{math.degrees(cmath.phase(part)) if part else 0.0:+.0f} deg")
    print(f"  total {2 * total * 1e12:.3f} ps peak-to-peak, {total / math.sqrt(2) * 1e12:.3f} ps rms; the feedback "
          "path past the VCO buffer (ILFD, TSPC chain, PFD) and the pump and filter are not in it")
    return {
        "ripple_jitter_ps": 2 * total * 1e12,
        "ripple_jitter_rms_ps": total / math.sqrt(2) * 1e12,
        "ripple_vco_ps": 2 * abs(parts["vco"]) * 1e12,
        "ripple_cml_buf_ps": 2 * abs(parts["cml_buf"]) * 1e12,
        "ripple_vco_buf_ps": 2 * abs(parts["vco_buf"]) * 1e12,
        "pushing_mhz_per_v": pushing / 1e6,
        "error_transfer_db": 20 * math.log10(abs(error)),
        "cml_delay_ps": nominal["cml"] * 1e12,
        "cml_delay_ps_per_mv": cml_slope * 1e9,
        "fc_mhz": shape["fc_mhz"],
    }


def main():
    vdd = sim.vdd()
    # A mismatch sample sets SIGNOFF_SEED; a corner run leaves it empty.
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

    # The deck's copy of the ILFD's tail device and its inj route must match the cell and pll_core.
    model_bench.check_copies("outbuf_output")

    # LOCK POINT
    start = vco.start_state()
    preset = calibration.preset_volts()
    band, at_preset = lock_band(preset, start)
    # A sample needs only its duty cycle, so it takes the line's lock point and the output run's tank
    # check holds it within LOCK_TOLERANCE.
    if sample:
        vctrl = line_point(band, preset, at_preset, start)[1]
        print(f"lock point in band {band}: {vctrl:.3f} V on the line through the preset and a second point")
    else:
        vctrl, gain = lock_point(band, preset, at_preset, start)

    # OUTPUT AT THE LOCK POINT
    table = output_run("output", band, vctrl, SAMPLE if sample else LONG, start)
    found = output_figures(table, "output run")
    if abs(found["frequency"] / TARGET_HZ - 1) > LOCK_TOLERANCE:
        raise sim.SimulationError(f"the output run's tank runs at {found['frequency'] / 1e9:.4f} GHz, not at the "
                                  f"lock point")
    figures = {"duty_pct": found["duty"], "swing_mv": found["swing"] * 1e3, "crossing_v": found["crossing"],
               "frequency_ghz": found["frequency"] / 1e9, "band": band, "lock_point_v": vctrl}
    where = f"{corner}, mismatch sample {os.environ['SIGNOFF_SEED']}" if sample else corner
    print(f"duty, swing and crossing point: output run (band {band}, vctrl {vctrl:.3f} V, "
          f"tank {found['frequency'] / 1e9:.4f} GHz, {where})")

    # SUPPLY RIPPLE
    if sample:
        print("mismatch sample: the duty cycle alone, no ripple runs")
    else:
        nominal = dict(zip(("cml", "vco_buf"), delays(table)))
        figures |= ripple(band, vctrl, gain, vdd, nominal)

    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        sys.exit(1)
