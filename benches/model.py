import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the model package, ahead of this script, which has its name

import numpy  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

import calibration  # noqa: E402
import ilfd  # noqa: E402
import measure  # noqa: E402
import pfdcp  # noqa: E402
import sim  # noqa: E402
from model import loop as linear_loop  # noqa: E402
from model import noise as phase_noise  # noqa: E402
from model import parameters as parameter_set  # noqa: E402
from model import response as step  # noqa: E402

F_REF = 150e6
N = 32
PRESET = 0.85
TARGET_HZ = 4.8e9
BANDS = 8
TRIMS = 16

# VCO FIT
VCO_RUN = 6e-9
VCO_SETTLED = 3e-9
SWING_FLOOR = 0.3       # differential peak, V; a tank below it is not oscillating
SWING_DRIFT = 0.1       # largest change of the peak between the halves of the window
TUNE_OHMS = 9.3e3       # vctrl is fed through R1, so the varactor sees the filter's source impedance

# FILTER AND LOAD
LOAD_BAND = (0.3e6, 30e6)  # the loop's band, over which the load on vctrl is averaged
# R1, C1 and C2 are fitted up to about six times fc (3 MHz), past the pole (13.5 MHz), where the loop
# gain has fallen to a few percent. Higher up, R1's own capacitance to the substrate, spread along its
# eight units, takes over the fit for a resistor ten times longer at ss without changing the loop.
FILTER_TOP = 20e6
LEAK_SCALE = 1e-6  # siemens, the unit of the fitted leakage

# ILFD FIT
TRIM_POINTS = (0, 7, 15)

# NOISE
ISF_KICKS = 20
ISF_SPACING = 6          # VCO cycles between kicks, so the swing settles and a line fits either side
ISF_WARM = 8e-9         # the swing still grows at 5 ns at ss, and its frequency with it
ISF_CHARGE = 20e-15      # about 1 % of the tank's charge swing
ISF_KICK_WIDTH = 20e-12
NOISE_PHASES = 8  # points of the cycle at which model_tank_white and model_tank_low hold the tank
GOLDEN = (3 - 5 ** 0.5) / 2


# DECKS

def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(3)}


def check_copies(deck):
    """Fail where a deck's copy of the ILFD's tail device, or of a route of pll_core, differs from the cell or
    the top level it was copied from."""
    text = (sim.DECKS / f"{deck}.sp").read_text()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].lower() == "xinjection_load" and " ".join(words[5:]) != pfdcp.tail_device():
            raise sim.SimulationError(f"{deck}.sp loads inj with {' '.join(words[5:])}, where ilfd_core's tail is "
                                      f"{pfdcp.tail_device()}")
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[1] == words[0][3:]:
            if abs(farads(words[3]) - wire_load(words[1])) > 1e-18:
                raise sim.SimulationError(f"{deck}.sp loads {words[1]} with {words[3]}, where pll_core's route is "
                                          f"{wire_load(words[1]) * 1e15:g}f")


def run_model_deck(name, deck, parameters=None, lines=(), tops=()):
    check_copies(deck)
    return sim.run_deck(name, deck, parameters, lines, tops)


# VCO

def held_frequency(time, tank, start, floor=SWING_FLOOR, drift=SWING_DRIFT):
    """Frequency of a tank that holds its swing over the window after start; a dying or weak tank raises."""
    time, tank = numpy.asarray(time, dtype=float), numpy.asarray(tank, dtype=float)
    window = time >= start
    if numpy.count_nonzero(window) < 10:
        raise measure.MeasurementError("the window after start holds too few samples")
    middle = start + (time[-1] - start) / 2
    first = numpy.max(numpy.abs(tank[window & (time < middle)]))
    second = numpy.max(numpy.abs(tank[time >= middle]))
    if min(first, second) < floor:
        raise measure.MeasurementError(f"the tank swings {min(first, second):.3f} V, under the {floor:g} V floor")
    if abs(second - first) > drift * first:
        raise measure.MeasurementError(f"the tank's swing moves from {first:.3f} to {second:.3f} V in the window")
    return measure.frequency(time, tank, 0.0, start=start, least_edges=10)


def oscillator(band, vctrl):
    """Frequency of the transistor VCO in band at vctrl."""
    name = f"vco_band{band}_{vctrl:.2f}".replace(".", "v")
    run_model_deck(name, "model_vco", band_bits(band) | {"vctrl_source": round(vctrl, 4), "tune_ohms": TUNE_OHMS,
                                                          "stop": VCO_RUN},
                   [calibration.start_line(calibration.start_state(), round(vctrl, 4))])
    table = sim.read_table(sim.work_folder() / f"{name}.txt")
    try:
        return held_frequency(table["time"], table["v(tankp)"] - table["v(tankn)"], VCO_SETTLED)
    except measure.MeasurementError as error:
        raise sim.SimulationError(f"VCO in band {band} at {vctrl:.2f} V: {error}") from error


def band_line(found):
    """1/f^2 against band code, a straight line for a binary MIM bank, through the measured bands."""
    codes = numpy.array(sorted(found), dtype=float)
    return numpy.polyfit(codes, [found[code] ** -2 for code in sorted(found)], 1)


def vco_fit(codes):
    """Frequencies at the preset over the bands, gains, and the lock point in the lock band.

    Calibration gives the lock band and a quadratic of its frequency against vctrl on pll_core. The other
    bands follow a 1/f^2 line through the end bands and the lock band, run here at the preset, and move
    with the lock band onto its fit. Their gains are scaled from the lock band's by the cube of their
    frequency, as a varactor in a tank gives.
    """
    band = codes["band"]
    at_preset = {code: oscillator(code, PRESET) for code in sorted({0, band, BANDS - 1})}
    line = band_line(at_preset)
    worst = max(abs(numpy.polyval(line, code) ** -0.5 / frequency - 1) for code, frequency in at_preset.items())
    if worst > 0.005:
        raise sim.SimulationError(f"the band bank is not linear in 1/f^2 (off by {worst:.2%})")

    volts = numpy.array([codes["v_low"], codes["v_centre"], codes["v_high"]])
    centre, slope, curvature = codes["v_centre"], codes["kvco"], codes["kvco2"]
    curve = numpy.array([curvature, slope - 2 * curvature * centre,
                         codes["f_centre"] - slope * centre + curvature * centre ** 2])

    # every band moves with the lock band to the fit, as calibration moves its own fit to pll_core
    scale = float(numpy.polyval(curve, PRESET)) / at_preset[band]
    bands = [scale * float(numpy.polyval(line, code) ** -0.5) for code in range(BANDS)]
    bands[band] = float(numpy.polyval(curve, PRESET))
    print("VCO at the preset: " + ", ".join(f"{f / 1e9:.4f}" for f in bands) + " GHz over the bands, from bands "
          + ", ".join(str(code) for code in sorted(at_preset)) + f" moved by {(scale - 1) * 100:+.2f} % to the lock band's fit")

    slope = numpy.polyder(curve)
    if numpy.any(numpy.polyval(slope, volts) <= 0):
        raise sim.SimulationError(f"the VCO in band {band} does not rise with vctrl over the fit")
    roots = [root.real for root in numpy.roots(curve - numpy.array([0, 0, TARGET_HZ]))
             if abs(root.imag) < 1e-9 and volts[0] <= root.real <= volts[-1]]
    if len(roots) != 1:
        raise sim.SimulationError(f"band {band} does not reach {TARGET_HZ / 1e9:g} GHz between "
                                  f"{volts[0]:.2f} and {volts[-1]:.2f} V")
    lock_point = roots[0]
    kvco_lock = float(numpy.polyval(slope, lock_point))
    kvco_preset = float(numpy.polyval(slope, PRESET))
    gains = [kvco_preset * (frequency / bands[band]) ** 3 for frequency in bands]
    print(f"VCO lock band {band} (calibration's fit on pll_core): lock point {lock_point:.3f} V, {kvco_lock / 1e6:.1f} MHz/V there")
    return {"band": band, "vco_hz": bands, "kvco_hz_per_v": gains, "kvco_lock": kvco_lock,
            "lock_point": lock_point, "vctrl_min": float(volts[0]), "vctrl_max": float(volts[-1])}


# FILTER

def farads(text):
    """A capacitance as SPICE writes it, in fF or pF or plain."""
    found = re.fullmatch(r"([-+0-9.e]+)([fp]?)", text.lower())
    try:
        return float(found.group(1)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[found.group(2)]
    except (AttributeError, ValueError) as error:
        raise sim.SimulationError(f"{text} is not a capacitance") from error


def wire_load(net):
    """The estimated wire load on a net of pll_core, as the top level states it."""
    text = (ROOT / "analog" / "top" / "pll.spice").read_text()
    found = re.findall(rf"^cw_{net}\s+{net}\s+vss\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise sim.SimulationError(f"pll.spice gives no single wire load on {net}")
    return farads(found[0])


def admittance(name, deck, parameters):
    """Frequencies and the complex current drawn from the deck's AC source vdrive of one volt."""
    run_model_deck(name, deck, parameters)
    table = sim.read_table(sim.work_folder() / f"{name}.txt")
    missing = [column for column in ("frequency", "g", "b") if column not in table]
    if missing:
        raise sim.SimulationError(f"{name}.txt has no {', '.join(missing)} column")
    return table["frequency"], table["g"] + 1j * table["b"]


def fit_filter(frequency, current):
    """R1, C1 and C2 from the admittance at vctrl by least squares on the log of |Y| and its angle, with a shunt
    conductance beside them (the preset switches' leakage), which is printed and left out of the loop."""
    s = 2j * math.pi * numpy.asarray(frequency)
    current = numpy.asarray(current)
    if current.shape != s.shape or current.size < 10 or not numpy.all(numpy.isfinite(current)):
        raise measure.MeasurementError("the filter's admittance is missing or not finite")

    def model(values):
        r1, c1, c2 = numpy.exp(values[:3])
        return 1 / linear_loop.impedance(s, r1, c1, c2) + values[3] * LEAK_SCALE

    def residual(values):
        ratio = model(values) / current
        return numpy.concatenate([numpy.log(numpy.abs(ratio)), numpy.angle(ratio)])

    total = numpy.median(current[:3].imag / s[:3].imag)
    guess = [*numpy.log([1 / numpy.max(current.real), 0.9 * total, 0.1 * total]),
             max(float(current[0].real), 0.0) / LEAK_SCALE]
    found = least_squares(residual, guess, bounds=([-numpy.inf] * 3 + [0], numpy.inf), xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = numpy.exp(found.x[:3])
    worst = numpy.max(numpy.abs(residual(found.x)))
    if not found.success or worst > 0.05:
        raise measure.MeasurementError(f"R1, C1 and C2 do not describe the filter (worst error {worst:.3f})")
    print(f"filter: {found.x[3] * LEAK_SCALE * 1e6:.3f} uS of leakage across vctrl")
    return r1, c1, c2


def filter_values(vctrl, name="filter"):
    frequency, current = admittance(name, "model_filter", {"vctrl": round(vctrl, 4)})
    keep = frequency <= FILTER_TOP
    r1, c1, c2 = fit_filter(frequency[keep], current[keep])
    print(f"filter: R1 {r1 / 1e3:.3f} k, C1 {c1 * 1e12:.3f} pF, C2 plate {c2 * 1e12:.3f} pF")
    return r1, c1, c2


def load_capacitance(name, parameters):
    frequency, current = admittance(name, "model_load", parameters)
    inside = (frequency >= LOAD_BAND[0]) & (frequency <= LOAD_BAND[1])
    if numpy.count_nonzero(inside) < 3:
        raise sim.SimulationError("the load sweep misses the loop's band")
    return numpy.mean(current.imag[inside] / (2 * math.pi * frequency[inside]))


def vctrl_load(band, vctrl, name="load"):
    """Capacitance on vctrl from the varactor, the pump's output and the route at the lock point, and the VCO's
    share alone, which the loop bench's stand-in oscillator carries."""
    parameters = band_bits(band) | {"vctrl": round(vctrl, 4)}
    capacitance = load_capacitance(name, parameters | {"pump_link": 1e-3, "pump_hold": 1e12})
    vco = load_capacitance(f"{name}_vco", parameters | {"pump_link": 1e12, "pump_hold": 1e-3})
    route = wire_load("vctrl")
    print(f"load on vctrl at {vctrl:.3f} V: {capacitance * 1e15:.1f} fF ({vco * 1e15:.1f} fF of it the VCO's), "
          f"and {route * 1e15:.0f} fF of route")
    return capacitance + route, vco


# BANDS THE LOGIC CAN KEEP
# Calibration reads each band window as the floor of its mean count, and the counter in silicon
# reads one edge more with some window phases, so the logic can keep a band beside calibration's.
# Each of them is fitted and judged at its own lock point.
CONTROL_WINDOW = (0.40, 1.30)
KEPT_SPAN = 0.25  # either side of the middle point, as calibration's own fit
KEPT_FITS = 3


def lock_points(oscillator, low, high):
    """Control voltages between low and high where a fit rises through 4.8 GHz."""
    offset = numpy.roots([oscillator["kvco2"], oscillator["kvco"], oscillator["f_centre"] - TARGET_HZ])
    return sorted(oscillator["v_centre"] + root.real for root in offset
                  if abs(root.imag) < 1e-9 and low <= oscillator["v_centre"] + root.real <= high
                  and fitted_gain(oscillator, oscillator["v_centre"] + root.real) > 0)


def fitted_gain(oscillator, volts):
    return oscillator["kvco"] + 2 * oscillator["kvco2"] * (volts - oscillator["v_centre"])


def band_lock(band, codes):
    """Lock point and gain in band from a fit of the transistor VCO whose points bracket the lock point inside
    CONTROL_WINDOW, moved onto the band's own trial on pll_core as calibration moves its fit. The first fit
    is centred where the trial's frequency and calibration's gain put the lock point, and the next on what
    the last fit gives. None where the band does not reach 4.8 GHz inside the window."""
    anchor = codes["trials"][band, codes["trim"]]
    estimate = anchor["preset_v"] + (TARGET_HZ - anchor["tank_hz"]) / codes["kvco"]
    tried = []
    while len(tried) < KEPT_FITS:
        centre = min(max(estimate, CONTROL_WINDOW[0] + KEPT_SPAN), CONTROL_WINDOW[1] - KEPT_SPAN)
        points = tuple(round(centre + step * KEPT_SPAN, 3) for step in (-1, 0, 1))
        if points in tried:
            break
        tried.append(points)
        oscillator = calibration.fit_oscillator(band, points, f"fit_band{band}_{len(tried)}")
        oscillator["f_centre"] += anchor["tank_hz"] - calibration.frequency(oscillator, anchor["preset_v"])
        inside = lock_points(oscillator, points[0], points[-1])
        if inside:
            return inside[0], fitted_gain(oscillator, inside[0]), points
        reached = lock_points(oscillator, *CONTROL_WINDOW)
        if reached:
            estimate = reached[0]
        elif calibration.frequency(oscillator, points[-1]) < TARGET_HZ:
            estimate = CONTROL_WINDOW[1]
        else:
            estimate = CONTROL_WINDOW[0]
    fits = "; ".join(", ".join(f"{volts:g}" for volts in points) for points in tried)
    print(f"kept band {band}: no lock point, the band does not reach {TARGET_HZ / 1e9:g} GHz between "
          f"{CONTROL_WINDOW[0]:.2f} and {CONTROL_WINDOW[1]:.2f} V (fits at {fits} V)")
    return None


def kept_figures(parameters, extra, figures):
    """The bands that the logic can keep, and the lowest and highest fc and the lowest phase margin over them,
    each band at its own lock point with the filter and load measured there. The band that calibration keeps
    takes the bench's own figures. Where a band has no lock point the fc and margin figures go unprinted."""
    spent = sim.cpu_seconds()
    codes = extra["codes"]
    kept = calibration.kept_bands(codes["trim"], codes["trials"])
    if extra["band"] not in kept:
        print(f"kept bands: calibration's band {extra['band']} is on no path of the sequencer's band search")
    found, missing = {}, []
    for band in sorted(kept):
        if band == extra["band"]:
            point, gain = extra["lock_point_v"], parameters["kvco_hz_per_v"][band]
            fc, margin = figures["fc_mhz"] * 1e6, figures["pm_deg"]
            source = "calibration's fit, the bench's own figures"
        else:
            lock = band_lock(band, codes)
            if lock is None:
                missing.append(band)
                continue
            point, gain, points = lock
            r1, c1, c2_plate = filter_values(point, f"filter_band{band}")
            load, _ = vctrl_load(band, point, f"load_band{band}")
            loop = {"icp_a": parameters["icp_a"], "kvco_hz_per_v": gain, "r1_ohm": r1, "c1_f": c1,
                    "c2_f": c2_plate + load, "n": N, "f_ref_hz": F_REF}
            fc, margin = linear_loop.unity_gain_hz(loop), linear_loop.phase_margin_deg(loop)
            source = f"fit at {', '.join(f'{volts:g}' for volts in points)} V"
        found[band] = (fc, margin)
        print(f"kept band {band}: lock point {point:.3f} V, {gain / 1e6:.1f} MHz/V, fc {fc / 1e6:.3f} MHz, "
              f"{margin:.2f} deg ({source}; {len(kept[band])} paths of the band search)")

    result = {"kept_band_low": min(kept), "kept_band_high": max(kept)}
    if missing:
        print(f"fc_kept_min_mhz, fc_kept_max_mhz and pm_kept_min_deg are not printed: band "
              f"{', '.join(map(str, missing))} has no lock point")
    else:
        result |= {"fc_kept_min_mhz": min(fc for fc, _ in found.values()) / 1e6,
                   "fc_kept_max_mhz": max(fc for fc, _ in found.values()) / 1e6,
                   "pm_kept_min_deg": min(margin for _, margin in found.values())}
    print(f"kept bands {', '.join(map(str, sorted(kept)))}: {sim.cpu_seconds() - spent:.1f} CPU-s")
    return result


# ILFD

def ilfd_fit(vdd, searched):
    """Free-running output against trim from a few codes, by 1/f^2 linear in code as a binary MIM bank gives. A
    code that the trim search has run keeps its frequency from there."""
    measured = {code: searched[code] if code in searched else ilfd.free_running(code, vdd) for code in TRIM_POINTS}
    if min(measured.values()) <= 0:
        raise sim.SimulationError("the ILFD does not oscillate at every fitted trim code")
    codes = numpy.array(TRIM_POINTS, dtype=float)
    inverse = numpy.array([measured[code] ** -2 for code in TRIM_POINTS])
    line = numpy.polyfit(codes, inverse, 1)
    worst = numpy.max(numpy.abs(numpy.polyval(line, codes) / inverse - 1)) / 2
    if worst > 0.01:
        raise sim.SimulationError(f"the ILFD's trim bank is not linear in code (fit off by {worst:.1%})")
    free = [float(numpy.polyval(line, code) ** -0.5) for code in range(TRIMS)]
    print("ILFD free-running: " + ", ".join(f"{code}: {measured[code] / 1e9:.4f}" for code in TRIM_POINTS) + " GHz")
    return free


def ilfd_range(vdd, free, code, search=True):
    """Lock edges at the calibrated code as ratios to twice the free-running frequency there. Without search
    they are the ILFD rows' edges, which the ilfd bench shows the divider holds at every corner."""
    low_ghz, high_ghz = ilfd.lock_edges(code, vdd) if search else ilfd.EDGES_GHZ
    print(f"ILFD lock edges at trim {code}: {low_ghz:.4f} to {high_ghz:.4f} GHz" + ("" if search else " (the rows)"))
    return low_ghz * 1e9 / (2 * free[code]), high_ghz * 1e9 / (2 * free[code]), code


# NOISE
# ngspice has no periodic noise analysis and its devices are silent in transient, so each source is an
# estimate: .noise at bias points of the cycle, and for the VCO the phase shift of charge kicks.

def noise_density(name):
    """Frequency and noise density (V^2/Hz) from a table of onoise_spectrum that a noise deck wrote."""
    table = sim.read_table(sim.work_folder() / f"{name}.txt")
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise sim.SimulationError(f"{name}.txt holds no noise spectrum")
    density = table["onoise_spectrum"] ** 2
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise sim.SimulationError(f"{name}.txt: the noise is not a positive number everywhere")
    return table["frequency"], density


def isf_run(band, vctrl):
    """One transient of the VCO with ISF_KICKS small charge kicks spread over the cycle."""
    period = 1 / TARGET_HZ
    # The kicks step through the cycle by the golden ratio, so they stay spread over it when the
    # tank's period is not exactly the nominal one; an even step of 1/ISF_KICKS bunched them.
    kicks = [ISF_WARM + (index + 0.5) * ISF_SPACING * period + ((index * GOLDEN) % 1.0) * period
             for index in range(ISF_KICKS)]
    peak = 2 * ISF_CHARGE / ISF_KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - ISF_KICK_WIDTH / 2:.6e} 0", f"{kick:.6e} {peak:.6e}", f"{kick + ISF_KICK_WIDTH / 2:.6e} 0"]
    stop = kicks[-1] + ISF_SPACING * period
    # vctrl is held stiffly, so that a kick cannot move it through R1 and the frequency with it
    parameters = band_bits(band) | {"vctrl_source": round(vctrl, 4), "tune_ohms": 1, "stop": stop}
    run_model_deck("isf", "model_vco", parameters, [f"ikick tankn tankp pwl({' '.join(points)})"])
    table = sim.read_table(sim.work_folder() / "isf.txt")
    time, tank = table["time"], table["v(tankp)"] - table["v(tankn)"]
    try:
        held_frequency(time[time < kicks[0]], tank[time < kicks[0]], VCO_SETTLED)
    except measure.MeasurementError as error:
        raise sim.SimulationError(f"the kicked VCO: {error}") from error
    crossings = measure.crossings(time, tank, 0.0, "both")
    rising = measure.crossings(time, tank, 0.0, "rise")
    period = float(numpy.median(numpy.diff(rising[rising > VCO_SETTLED])))
    places, sensitivity = phase_noise.isf_from_crossings(crossings[crossings > VCO_SETTLED], rising, kicks,
                                                         ISF_CHARGE, period)

    # tank voltages at NOISE_PHASES points of the last whole cycle before the first kick
    last = rising[rising < kicks[0] - period]
    start = last[-1] - period if last.size >= 2 else None
    if start is None or start < VCO_SETTLED:
        raise sim.SimulationError("the kicked VCO has no settled cycle before its first kick")
    phases = 2 * math.pi * numpy.arange(NOISE_PHASES) / NOISE_PHASES
    moments = start + phases / (2 * math.pi) * period
    tank_p = numpy.interp(moments, time, table["v(tankp)"])
    tank_n = numpy.interp(moments, time, table["v(tankn)"])
    swing = float(numpy.max(numpy.abs(tank[(time >= start) & (time <= start + period)])))
    print(f"ISF from {ISF_KICKS} kicks of {ISF_CHARGE * 1e15:g} fC: rms {numpy.sqrt(numpy.mean(sensitivity ** 2)):.3e} "
          f"rad/C, mean {numpy.mean(sensitivity):.3e} rad/C, tank {swing:.3f} V peak")
    early = time < kicks[0]
    inj = {"time": time[early], "v(inj)": table["v(inj)"][early]}
    level = float(numpy.mean(inj["v(inj)"][inj["time"] > VCO_SETTLED]))
    return {"places": places, "sensitivity": sensitivity, "phases": phases, "tank_p": tank_p, "tank_n": tank_n,
            "period": period, "swing": swing, "inj_slope": node_slopes(inj, "v(inj)", level, VCO_SETTLED)}


def vco_noise(band, vctrl, isf, grid):
    """The tank's differential noise current at each phase point, with the coil at the carrier and without it
    below the jitter band's top; then the free-running VCO phase noise on grid."""
    parameters = band_bits(band) | {"vctrl": round(vctrl, 4)}
    for index, (p, n) in enumerate(zip(isf["tank_p"], isf["tank_n"])):
        parameters |= {f"hold_p{index}": float(p), f"hold_n{index}": float(n)}
    white, low = [], []
    for deck in ("model_tank_white", "model_tank_low"):
        run_model_deck(deck, deck, parameters)
    for index in range(NOISE_PHASES):
        frequency, density = noise_density(f"model_tank_white_{index}")
        white.append(float(numpy.interp(math.log(TARGET_HZ), numpy.log(frequency), density)))
        frequency, density = noise_density(f"model_tank_low_{index}")
        floor = float(numpy.interp(math.log(phase_noise.JITTER_BAND[1]), numpy.log(frequency), density))
        low.append(numpy.interp(numpy.log(grid), numpy.log(frequency), density) - floor)
    return phase_noise.vco_phase_noise(grid, isf["places"], isf["sensitivity"], isf["phases"], white, numpy.array(low))


def overlap(vdd, vctrl):
    """Width of the up and dn pulses in lock, and the slope of their rising edges, from the pump bench's deck."""
    level = vdd / 2
    start = pfdcp.FIRST_EDGE + (pfdcp.WARM_CYCLES - 0.5) * pfdcp.PERIOD
    stop = start + pfdcp.PERIOD
    run_model_deck("overlap", "model_overlap", {"vctrl": vctrl, "stage_delay": pfdcp.STAGE_DELAY, "stop": stop})
    table = sim.read_table(sim.work_folder() / "overlap.txt")
    time = table["time"]
    widths, slopes = [], []
    for net in ("v(up)", "v(dn)"):
        rises = measure.crossings(time, table[net], level, "rise")
        falls = measure.crossings(time, table[net], level, "fall")
        rises = rises[rises > start]
        if rises.size == 0 or not numpy.any(falls > rises[0]):
            raise sim.SimulationError(f"no {net} pulse in the lock cycle")
        widths.append(falls[falls > rises[0]][0] - rises[0])
        slopes.append(edge_slope(time, table[net], rises[0]))
    return float(numpy.mean(widths)), slopes


def edge_slope(time, value, at, span=5e-12):
    """dV/dt at a crossing, from the samples within span of it."""
    inside = numpy.abs(time - at) <= span
    if numpy.count_nonzero(inside) < 2:
        inside = numpy.argsort(numpy.abs(time - at))[:3]
    return float(abs(numpy.polyfit(time[inside], value[inside], 1)[0]))


def node_slopes(table, net, level, start):
    """Mean slope of the rising crossings of net after start."""
    time = table["time"]
    rises = measure.crossings(time, table[net], level, "rise")
    rises = rises[rises > start][:8]
    if rises.size == 0:
        raise sim.SimulationError(f"{net} has no edge to take a slope from")
    return float(numpy.mean([edge_slope(time, table[net], at) for at in rises]))


def timing_noise(found, slopes):
    """Variance (s^2) of each edge from its node's total noise voltage over its slope squared."""
    variances = {}
    for (index, node), (frequency, density) in found.items():
        variances[node] = float(numpy.trapezoid(density, frequency)) / slopes[node] ** 2
    return variances


CHAIN_NODES = ("inj", "clk2g4", "half1", "half2", "div8", "div")


def chain_noise(trim):
    """Noise voltage at the nodes where the divider path's edges form, at its operating point."""
    parameters = {f"trim{bit}": (trim >> bit) & 1 for bit in range(4)}
    run_model_deck("chain_noise", "model_chain_noise", parameters, leaf_includes(("tspc_div2", "div_buf")),
                   ("divider.spice",))
    return {(0, node): noise_density(f"model_chain_noise_{node}") for node in CHAIN_NODES}, CHAIN_NODES


def leaf_includes(cells):
    """Include lines for leaf cells that the divider hierarchy needs and this bench's netlist lacks."""
    text = Path(sim.environment("SIGNOFF_NETLIST")).read_text()
    lines = []
    for cell in cells:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE):
            path = ROOT / "analog" / f"{cell}.spice"
            if not path.is_file():
                raise sim.SimulationError(f"{cell} is neither in this bench's cells nor in {path}")
            print(f"model: {cell} is not in this bench's cells, so its schematic comes from {path.name}")
            lines.append(f'.include "{path}"')
    return lines


def pump_noise(vctrl):
    """Noise current of the pump and its bias into vctrl held at the lock point, with up and dn both on
    (the reset overlap) and both off, and the noise voltage on up and dn at the PFD's operating point."""
    run_model_deck("pump_noise", "model_pump_noise", {"vctrl": vctrl})
    run_model_deck("pfd_noise", "model_pfd_noise", {"vctrl": round(vctrl, 4)})
    edges = {(0, edge): noise_density(f"model_pfd_noise_{edge}") for edge in ("up", "dn")}
    return noise_density("model_pump_noise_on"), noise_density("model_pump_noise_off"), edges


def filter_noise(vctrl, load):
    """Noise voltage on vctrl from the filter with the load on vctrl, the pump open."""
    run_model_deck("filter_noise", "model_filter_noise", {"vctrl": round(vctrl, 4), "load": load})
    return noise_density("filter_noise")


def white_and_low(frequency, density, grid, top):
    """The white level at top and the excess over it on grid."""
    floor = float(numpy.interp(math.log(top), numpy.log(frequency), density))
    return floor, numpy.clip(numpy.interp(numpy.log(grid), numpy.log(frequency), density) - floor, 0, None)


def jitter_estimate(vdd, parameters, extra, isf):
    """Output phase noise by source and the rms jitter over the band, all estimates."""
    band, trim, vctrl = extra["band"], extra["trim"], extra["lock_point_v"]
    p = linear_loop.linear(parameters, band)
    grid = numpy.logspace(3, 8, 251)
    period = 1 / F_REF
    sources = {}

    # REFERENCE
    reference = 2 * 10 ** (phase_noise.reference_dbc(grid) / 10)
    sources["reference"] = reference * numpy.abs(phase_noise.reference_transfer(grid, p)) ** 2

    # PUMP, PFD AND BIAS
    width, pfd_slopes = overlap(vdd, vctrl)
    duty = width / period
    (frequency, on), (_, off), pfd_edges = pump_noise(vctrl)
    white_on, low_on = white_and_low(frequency, on, grid, phase_noise.JITTER_BAND[1])
    white_off, low_off = white_and_low(frequency, off, grid, phase_noise.JITTER_BAND[1])
    # gated white noise keeps the duty share of its power, slow noise the square of the duty
    pump = duty * white_on + duty ** 2 * low_on + (1 - duty) * white_off + (1 - duty) ** 2 * low_off
    sources["pump and bias"] = pump * numpy.abs(phase_noise.pump_transfer(grid, p)) ** 2
    pfd_variance = sum(timing_noise(pfd_edges, {"up": pfd_slopes[0], "dn": pfd_slopes[1]}).values())
    sampled = 2 / F_REF  # a white sequence sampled once a reference period spreads over half that rate
    sources["PFD"] = pfd_variance * sampled * numpy.abs(phase_noise.timing_transfer(grid, p, TARGET_HZ)) ** 2

    # R1 AND THE FILTER
    frequency, density = filter_noise(vctrl, extra["load_f"])
    control = numpy.interp(numpy.log(grid), numpy.log(frequency), density)
    sources["loop filter"] = control * numpy.abs(phase_noise.control_transfer(grid, p)) ** 2

    # DIVIDER PATH
    found, nodes = chain_noise(trim)
    free = sim.read_table(sim.work_folder() / f"free_{TRIM_POINTS[1]}.txt")
    clock_slope = node_slopes(free, "v(clk2g4)", vdd / 2, ilfd.FREE_SETTLE_NS * 1e-9)
    stage_slope = node_slopes(free, "v(half1)", vdd / 2, ilfd.FREE_SETTLE_NS * 1e-9)
    slopes = {node: stage_slope for node in nodes} | {"inj": isf["inj_slope"], "clk2g4": clock_slope}
    chain_variance = sum(timing_noise(found, slopes).values())
    sources["ILFD buffer, TSPC chain and VCO buffer"] = (
        chain_variance * sampled * numpy.abs(phase_noise.timing_transfer(grid, p, TARGET_HZ)) ** 2)

    # VCO
    free_vco = vco_noise(band, vctrl, isf, grid)
    sources["VCO"] = free_vco * numpy.abs(phase_noise.vco_transfer(grid, p)) ** 2

    jitter = {name: phase_noise.jitter_s(grid, psd, TARGET_HZ) for name, psd in sources.items()}
    total = sum(sources.values())
    for name, value in jitter.items():
        print(f"jitter estimate, {name}: {value ** 2 * 1e24:.4f} ps^2")
    print(f"pump overlap {width * 1e12:.0f} ps, duty {duty:.4f}; PFD edges {math.sqrt(pfd_variance) * 1e15:.1f} fs rms, "
          f"divider path {math.sqrt(chain_variance) * 1e15:.1f} fs rms")
    return grid, sources, total, phase_noise.jitter_s(grid, total, TARGET_HZ)


# PARAMETER SET

def fit(vdd, search=True):
    """The parameter set from block runs at this corner, with the codes that calibration picks there. Without
    search the ILFD's lock range is the rows' (see ilfd_range)."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    codes = calibration.codes(vdd)
    vco = vco_fit(codes)
    band, lock_point = vco["band"], vco["lock_point"]
    r1, c1, c2_plate = filter_values(lock_point)
    load, vco_load = vctrl_load(band, lock_point)
    icp, r1_pump = pfdcp.pump_current(pfdcp.Pump(vdd))
    print(f"pump current {icp * 1e6:.1f} uA, with R1 {r1_pump / 1e3:.3f} k in its deck")
    free = ilfd_fit(vdd, codes["trim_hz"])
    low, high, trim = ilfd_range(vdd, free, codes["trim"], search)

    gains = list(vco["kvco_hz_per_v"])
    gains[band] = vco["kvco_lock"]
    curvature = [0.0] * BANDS
    curvature[band] = codes["kvco2"]
    parameters = {
        "run": f"signoff sim signoff/howvane.toml model --corner {corner} (schematic blocks)",
        "corner": corner, "f_ref_hz": F_REF, "n": N, "v_preset": PRESET, "vdd": vdd,
        "vco_hz": vco["vco_hz"], "kvco_hz_per_v": gains,
        "vctrl_min": vco["vctrl_min"], "vctrl_max": vco["vctrl_max"],
        "ilfd_free_hz": free, "ilfd_lock_low": low, "ilfd_lock_high": high,
        "icp_a": icp, "r1_ohm": r1, "c1_f": c1, "c2_f": c2_plate + load,
        "kvco2_hz_per_v2": curvature, "v_gain": lock_point,
    }
    extra = {"band": band, "trim": trim, "lock_point_v": lock_point, "c2_plate_f": c2_plate, "load_f": load,
             "vco_load_f": vco_load, "codes": codes}
    return parameter_set.validate(parameters), extra


def lock_time(parameters):
    """Lock from reset with the RTL around the plant, or None while the logic's harness is not in the tree."""
    if not (ROOT / "tb" / "lock_time.py").is_file():
        print("lock_time_us is not printed: tb/lock_time.py, which runs the RTL around the plant, is not in the tree")
        return None
    from tb import lock_time as harness
    try:
        return harness.lock_time_us(parameters)
    except harness.sim.SimulationError as error:
        # A run that never locks is a result, so the other rows are still judged; the row goes unprinted.
        if not str(error).startswith("no lock within the cycle limit"):
            raise
        print(f"lock_time_us is not printed: the RTL around the plant fitted here did not lock ({error})")
        return None


def model_responses(parameters, responses):
    """The model's response to each run's step, started from the same state."""
    models = {}
    for name, run in responses.items():
        time, offset = numpy.asarray(run["time_s"], dtype=float), numpy.asarray(run["offset_s"], dtype=float)
        if time.size < 2 or time.shape != offset.shape:
            raise sim.SimulationError(f"the {name} response has no record to compare")
        later = [tuple(run["step_back_s"])] if "step_back_s" in run else []
        models[name] = step.step_response(parameters, run["band"], run["trim"], run["vctrl_release_v"], offset[0],
                                          time.size + 1, later)
    return models


def compare(parameters, responses):
    """step_error_pct of each transistor response against the model started from the same state."""
    errors = {}
    for name, model in model_responses(parameters, responses).items():
        run = responses[name]
        errors[name] = step.step_error_pct(numpy.asarray(run["time_s"], dtype=float),
                                           numpy.asarray(run["offset_s"], dtype=float), model["time_s"],
                                           model["offset_s"])
        print(f"step response, {name} ({run['run']}): the model differs by {errors[name]:.2f} % of the peak")
    return errors


def range_reached(parameters, responses):
    """Whether any model response changes with the ILFD's lock range opened wide, that is, whether the model's
    VCO leaves the range in parameters during a step."""
    wide = parameters | {"ilfd_lock_low": 0.5, "ilfd_lock_high": 2.0}
    narrow, opened = model_responses(parameters, responses), model_responses(wide, responses)
    return any(not numpy.array_equal(narrow[name]["offset_s"], opened[name]["offset_s"]) for name in narrow)


def main():
    arguments = argparse.ArgumentParser()
    arguments.add_argument("--loop", action="store_true", help="go on to the transistor loop and the comparison")
    arguments = arguments.parse_args()
    vdd = sim.vdd()
    folder = sim.work_folder()

    # BLOCKS AND FIT
    # The loop bench skips the ILFD's lock-edge search, which only the lock time reads, as long as no
    # step response of the model leaves the rows' range.
    parameters, extra = fit(vdd, search=not arguments.loop)
    parameter_set.save(parameters, folder / "model_parameters.json")
    band = extra["band"]
    loop = linear_loop.linear(parameters, band)
    figures = linear_loop.figures(loop) | {
        "band": band, "trim": extra["trim"], "lock_point_v": extra["lock_point_v"],
        "kvco_mhz_per_v": loop["kvco_hz_per_v"] / 1e6, "icp_ua": parameters["icp_a"] * 1e6,
        "r1_kohm": parameters["r1_ohm"] / 1e3, "c1_pf": parameters["c1_f"] * 1e12,
        "c2_pf": parameters["c2_f"] * 1e12, "vctrl_load_ff": extra["load_f"] * 1e15}
    print(f"model figures: the phase-domain model fitted to schematic block runs at {parameters['corner']}")

    # TRANSISTOR LOOP AND COMPARISON
    # No loop row reads the jitter estimate or the lock time, so the loop bench makes neither.
    if arguments.loop:
        import loop as transistor_loop
        sim.write_figures(figures)
        found, responses = transistor_loop.loop_runs(extra["codes"], extra["vco_load_f"])
        print("loop figures: " + ", ".join(f"{name} from {run['run']}" for name, run in responses.items()))
        if range_reached(parameters, responses):
            print("a model step response reaches the ILFD rows' lock edges, so the edges are searched")
            low, high, _ = ilfd_range(vdd, parameters["ilfd_free_hz"], extra["trim"])
            parameters = parameter_set.validate(parameters | {"ilfd_lock_low": low, "ilfd_lock_high": high})
            parameter_set.save(parameters, folder / "model_parameters.json")
        errors = compare(parameters, responses)
        found["step_error_pct"] = max(errors.values())
        sim.write_figures({name: value for name, value in found.items() if name not in figures})
        if os.environ.get("PLOT_DIR"):
            transistor_loop.plot(os.environ["PLOT_DIR"], responses)
        return

    # BANDS THE LOGIC CAN KEEP
    figures |= kept_figures(parameters, extra, figures)

    # JITTER ESTIMATE
    isf = isf_run(band, extra["lock_point_v"])
    grid, sources, total, jitter = jitter_estimate(vdd, parameters, extra, isf)
    (folder / "phase_noise.json").write_text(json.dumps(
        {"estimate": True, "frequency_hz": grid.tolist(),
         "dbc_per_hz": {name: phase_noise.to_dbc(psd).tolist() for name, psd in sources.items()},
         "total_dbc_per_hz": phase_noise.to_dbc(total).tolist(), "rj_ps": jitter * 1e12}))
    print(f"rj_ps is an estimate: .noise at bias points of the cycle and the VCO's impulse sensitivity function, "
          f"not a noise simulation of the running loop")
    figures["rj_ps"] = jitter * 1e12

    # LOCK FROM RESET
    lock = lock_time(parameters)
    if lock is not None:
        figures["lock_time_us"] = lock

    sim.write_figures(figures)
    if os.environ.get("PLOT_DIR"):
        plot(os.environ["PLOT_DIR"], grid, sources, total, jitter, parameters["corner"])


def plot(folder, grid, sources, total, jitter, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, psd in sources.items():
        axes.semilogx(grid, phase_noise.to_dbc(psd), linewidth=1, label=name)
    axes.semilogx(grid, phase_noise.to_dbc(total), "k", linewidth=1.6, label=f"total, {jitter * 1e12:.2f} ps rms")
    axes.axvspan(*phase_noise.JITTER_BAND, color="0.93", zorder=0)
    axes.set_xlabel("offset from 4.8 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -80)
    axes.set_title(f"Phase noise by source, estimate, model fitted at {corner}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(folder) / "phase_noise.png")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError, parameter_set.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
