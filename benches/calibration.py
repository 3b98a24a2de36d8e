import re
import sys

import numpy

import ilfd
import measure
import sim

# SEQUENCER
LOGIC_HZ = 75e6
TRIM_BITS, TRIM_WINDOW, TRIM_TARGET = 4, 16, 128
BAND_BITS, BAND_WINDOW, BAND_TARGET = 3, 32, 256
MOVE_MIN = 2  # edges between the final band and its neighbour, below which the ILFD is taken as unlocked
TRIM_CANDIDATES = (0, 1, -1, 2, -2)

# TRANSISTOR RUNS
VCO_HZ = 4.8e9
MAX_STEP = 1 / VCO_HZ / 50
ILFD_STEP = 2 / VCO_HZ / 50
KICK_AT = 50e-12
BAND_RUN = (5e-9, 15.5e-9)  # settling after the kick, end of the run
TRIM_RUN = (5e-9, 15e-9)
FIT_POINTS = (0.6, 0.85, 1.1)
FIT_RUN = (4e-9, 10e-9)
RUN_MINUTES = 30
TOPS = ("divider.spice", "pll.spice")
PUMP_UNIT = "sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74"


# DECKS

def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def source(name, wave):
    """A control driven through 1 k; wave is a level in volts or a PWL point list."""
    text = f"dc {wave:g}" if isinstance(wave, (int, float)) else f"pwl({wave})"
    return [f"v{name} {name}_source 0 {text}", f"r{name} {name}_source {name} 1k"]


def pll_lines(band, trim, bias_en, vco_en, cp_en, preset, reference, tanks=True):
    """Supply, controls, reference and pll_core with its output load. Controls are levels or PWL point lists."""
    vdd = sim.vdd()
    lines = [f"vsupply vdd 0 {vdd:g}"]
    for name, wave in (("bias_en", bias_en), ("vco_en", vco_en), ("cp_en", cp_en), ("preset", preset)):
        lines += source(name, wave)
    lines += [f"rband{bit} band{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(band, BAND_BITS))]
    lines += [f"rtrim{bit} trim{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(trim, TRIM_BITS))]
    lines += [f"vref ref_source 0 {'pwl(' + reference + ')' if reference else 'dc 0'}", "rref ref_source ref_in 50"]
    lines += ["xpll vdd 0 bias_en vco_en cp_en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div "
              "div8 slip vctrl pll_core", "coutp outp 0 100f", "coutn outn 0 100f"]

    # OPERATING POINT
    # Without these hints the operating point falls back on gmin stepping, where the varactor model
    # reports range errors, and so does an operating point with vctrl free (filter_ic pins it). The tanks
    # then start balanced, and a kick puts them near their swing. The VCO's tank sits near vdd while
    # vco_en is low.
    if not tanks:
        return lines
    tank = 0.425 * vdd if vco_en else 0.85 * vdd
    lines.append(f".nodeset v(xpll.tankp)={tank:.4g} v(xpll.tankn)={tank:.4g} v(xpll.ilfdp)={vdd:g} "
                 f"v(xpll.ilfdn)={vdd:g} v(xpll.inj)={0.465 * vdd:.4g}")
    return lines


def filter_ic(volts):
    """Both filter nodes held at volts through the operating point, which also pins the varactors' nodes, and
    the PFD's hold nodes at vdd, so it starts reset. Without the PFD's, the operating point fails at
    ff_n40C_1v89."""
    vdd = sim.vdd()
    return [f".ic v(vctrl)={volts:.6g} v(xpll.xlpf.zero)={volts:.6g} v(xpll.xpfd.hold_up)={vdd:g} "
            f"v(xpll.xpfd.hold_dn)={vdd:g}"]


preset_cache = {}


def preset_volts():
    """What the filter's preset divider sets on vctrl at this corner, from an operating point of the filter."""
    if "volts" not in preset_cache:
        lines = [f"vsupply vdd 0 {sim.vdd():g}", "rpreset preset vdd 1k", "xlpf vdd 0 preset vctrl lpf",
                 ".control", "op", "print v(vctrl)", ".endc"]
        log = sim.run("preset", "Howvane loop, preset divider", "\n".join(lines))
        found = re.search(r"(?m)^v\(vctrl\)\s*=\s*(\S+)", log)
        if not found:
            raise sim.SimulationError("the preset divider's operating point printed no vctrl")
        preset_cache["volts"] = float(found.group(1))
    return preset_cache["volts"]


def kicks(vco=True):
    """About 1.2 pC across the VCO tank and 0.9 pC across the ILFD tank, near the swing each holds."""
    lines = [f"ikick_ilfd xpll.ilfdp xpll.ilfdn pulse(0 30m {KICK_AT:.4g} 10p 10p 10p 1)"]
    if vco:
        lines.append(f"ikick_vco xpll.tankp xpll.tankn pulse(0 40m {KICK_AT:.4g} 10p 10p 10p 1)")
    return lines


def run_pll(name, lines, stop, step, vectors):
    """Simulate a pll_core deck from its operating point and return the written vectors."""
    lines = lines + [".option method=trap", f".save {' '.join(vectors)}", f".tran 1n {stop:.6e} 0 {step:.6e}",
                     ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt {' '.join(vectors)}",
                     ".endc"]
    sim.run(name, f"Howvane loop, {name}", "\n".join(lines), tops=TOPS, minutes=RUN_MINUTES)
    return sim.read_table(sim.work_folder() / f"{name}.txt")


# COUNTS

def window_count(div8_hz, window):
    """Edges of div8, both counted, over window logic cycles."""
    return int(numpy.floor(2 * div8_hz * window / LOGIC_HZ))


def distance(count, target):
    """Twice the distance of a count's middle (n + 0.5) from the target."""
    return abs(2 * count + 1 - 2 * target)


def divided(time, fast, slow, start, level_fast=0.0, level_slow=None):
    """Frequency of slow from its rising edges after start, and the rising edges of fast in each of its cycles."""
    edges = measure.crossings(time, slow, level_slow, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise measure.MeasurementError(f"only {edges.size} divider edges after {start:g} s; at least 3 are needed")
    fast_edges = measure.crossings(time, fast, level_fast, "rise")
    inside = numpy.histogram(fast_edges, bins=edges)[0]
    return (edges.size - 1) / (edges[-1] - edges[0]), inside


def successive_approximation(count, width, target, rising):
    """The code that a successive approximation on count(code) finds, then the neighbouring code toward the
    target, keeping the nearer by the middle of each count. rising says whether the count rises with the code.
    Returns the kept code, the approximation's code and the neighbour measured beside it; where the neighbour
    toward the target does not exist, the other one is measured for the band's movement check and never kept."""
    code = 0
    for bit in reversed(range(width)):
        trial = code | 1 << bit
        if (count(trial) >= target) != rising:
            code = trial
    found = count(code)
    toward = code + 1 if (found >= target) != rising else code - 1
    if 0 <= toward < 1 << width:
        kept = toward if distance(count(toward), target) < distance(found, target) else code
        return kept, code, toward
    other = code - 1 if toward > code else code + 1
    count(other)
    return code, code, other


# TRIM SEARCH

def trim_search(vdd, counts):
    """Trim code from the free-running ILFD of the ilfd bench, counted over trim windows."""
    target = TRIM_TARGET + getattr(ilfd, "OFFSET_COUNTS", 0)

    def count(code):
        if code not in counts:
            counts[code] = window_count(ilfd.free_running(code, vdd) / 8, TRIM_WINDOW)
        return counts[code]

    return successive_approximation(count, TRIM_BITS, target, rising=False)[0]


def loop_trim_count(trim):
    """The free-running count in pll_core itself, with the bias on and the VCO and pump off."""
    vdd = sim.vdd()
    lines = pll_lines(0, trim, vdd, 0, 0, vdd, None) + filter_ic(preset_volts()) + kicks(vco=False)
    table = run_pll(f"trim_{trim}", lines, TRIM_RUN[1], ILFD_STEP, ["v(div8)", "v(xpll.clk2g4)", "v(xpll.inj)"])
    time = table["time"]
    div8_hz, inside = divided(time, table["v(xpll.clk2g4)"], table["v(div8)"], TRIM_RUN[0], vdd / 2, vdd / 2)
    if numpy.any(inside != 8):
        raise sim.SimulationError(f"pll_core with the VCO off: {inside.tolist()} ILFD cycles in div8 cycles, not 8")
    late = time >= TRIM_RUN[0]
    print(f"pll_core, VCO off, trim {trim}: inj at {numpy.mean(table['v(xpll.inj)'][late]):.3f} V, "
          f"ILFD {8 * div8_hz / 1e9:.4f} GHz", file=sys.stderr)
    return window_count(div8_hz, TRIM_WINDOW)


# BAND SEARCH

def band_trial(band, trim):
    """Count of one band window at the preset voltage, from pll_core with the pump off and preset held."""
    vdd = sim.vdd()
    lines = pll_lines(band, trim, vdd, vdd, 0, vdd, None) + filter_ic(preset_volts()) + kicks()
    vectors = ["v(div8)", "v(xpll.tankp)", "v(xpll.tankn)", "v(vctrl)"]
    table = run_pll(f"band_{band}_trim_{trim}", lines, BAND_RUN[1], MAX_STEP, vectors)
    time, tank = table["time"], table["v(xpll.tankp)"] - table["v(xpll.tankn)"]
    div8_hz, inside = divided(time, tank, table["v(div8)"], BAND_RUN[0], 0.0, vdd / 2)
    tank_hz = measure.frequency(time, tank, 0.0, start=BAND_RUN[0])
    preset = numpy.mean(table["v(vctrl)"][time >= BAND_RUN[0]])
    result = {"count": window_count(div8_hz, BAND_WINDOW), "tank_hz": tank_hz, "preset_v": preset,
              "tank_cycles": inside.tolist()}
    print(f"band window: band {band}, trim {trim}, vctrl {preset:.3f} V, tank {tank_hz / 1e9:.4f} GHz, "
          f"tank cycles a div8 cycle {inside.tolist()}, count {result['count']}", file=sys.stderr)
    return result


def band_search(trim, trials):
    """Band code at the preset voltage, and whether the final band and its neighbour moved the count."""

    def count(band):
        if (band, trim) not in trials:
            trials[band, trim] = band_trial(band, trim)
        return trials[band, trim]["count"]

    kept, found, neighbour = successive_approximation(count, BAND_BITS, BAND_TARGET, rising=True)
    return kept, abs(count(found) - count(neighbour)) >= MOVE_MIN


# OSCILLATOR FIT

def fit_oscillator(band):
    """Frequency against vctrl of the transistor VCO in band, with its buffers and the ILFD gate load, from one
    run of a copy at each of FIT_POINTS. A quadratic through the points, about the middle one."""
    vdd = sim.vdd()
    lines = [f"vsupply vdd 0 {vdd:g}", "ren en vdd 1k"]
    lines += [f"rband{bit} band{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(band, BAND_BITS))]
    for copy, volts in enumerate(FIT_POINTS):
        lines += [
            f"xbias{copy} vdd 0 en iref_vco{copy} iref_buf{copy} iref_cml{copy} spare3_{copy} spare4_{copy} "
            f"spare5_{copy} icp_ref{copy} bias",
            f"xpump_load{copy} icp_ref{copy} icp_ref{copy} vdd vdd {PUMP_UNIT}",
            f"vtune{copy} tune{copy} 0 {volts:g}",
            f"rtune{copy} tune{copy} vctrl{copy} 9.3k",
            f"xvco{copy} vdd 0 en vctrl{copy} band0 band1 band2 iref_vco{copy} tankp{copy} tankn{copy} vco_core",
            f"xcoil{copy} tankp{copy} tankn{copy} coil_vco",
            f"xbuf{copy} vdd 0 tankp{copy} tankn{copy} iref_buf{copy} inj{copy} vco_buf",
            f"xgate{copy} inj{copy} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
            f"cw_inj{copy} inj{copy} 0 10f",
            f"xcml{copy} vdd 0 tankp{copy} tankn{copy} iref_cml{copy} outp{copy} outn{copy} cml_buf",
            f"coutp{copy} outp{copy} 0 100f",
            f"coutn{copy} outn{copy} 0 100f",
            f"ikick{copy} tankp{copy} tankn{copy} pulse(0 40m {KICK_AT:.4g} 10p 10p 10p 1)",
            f".nodeset v(tankp{copy})={0.425 * vdd:.4g} v(tankn{copy})={0.425 * vdd:.4g}"]
    tanks = " ".join(f"v(tankp{copy})-v(tankn{copy})" for copy in range(len(FIT_POINTS)))
    lines += [".option method=trap", f".tran 1n {FIT_RUN[1]:.6e} 0 {MAX_STEP:.6e}", ".control",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata fit_tanks.txt {tanks}", ".endc"]
    sim.run("fit", "Howvane loop, oscillator fit", "\n".join(lines), minutes=RUN_MINUTES)
    table = sim.read_table(sim.work_folder() / "fit_tanks.txt")
    frequencies = [measure.frequency(table["time"], table[f"v(tankp{copy})-v(tankn{copy})"], 0.0, start=FIT_RUN[0])
                   for copy in range(len(FIT_POINTS))]
    return fit(FIT_POINTS, frequencies)


def fit(points, frequencies):
    """f_centre at the middle point, and the slope and curvature about it, from three (vctrl, Hz) points."""
    points, frequencies = numpy.asarray(points, dtype=float), numpy.asarray(frequencies, dtype=float)
    if points.size != 3 or frequencies.size != 3 or not numpy.all(numpy.diff(points) > 0):
        raise measure.MeasurementError("the fit needs three rising control voltages and three frequencies")
    curvature, slope, centre = numpy.polyfit(points - points[1], frequencies, 2)
    if slope <= 0:
        raise measure.MeasurementError(f"the VCO's fitted gain is {slope / 1e6:.1f} MHz/V; it must be positive")
    return {"f_centre": float(centre), "kvco": float(slope), "kvco2": float(curvature), "v_centre": float(points[1]),
            "v_low": float(points[0]), "v_high": float(points[-1])}


def frequency(oscillator, volts):
    offset = volts - oscillator["v_centre"]
    return oscillator["f_centre"] + oscillator["kvco"] * offset + oscillator["kvco2"] * offset ** 2


# CALIBRATION

def codes(vdd):
    """Trim and band as the sequencer picks them at this corner, the counts seen, and the VCO fit in the band."""
    trim_counts, trials = {}, {}
    base = trim_search(vdd, trim_counts)
    for offset in TRIM_CANDIDATES:
        trim = base + offset
        if not 0 <= trim < 1 << TRIM_BITS:
            continue
        band, moved = band_search(trim, trials)
        if moved:
            break
        print(f"calibration: the counts do not move between the final band and its neighbour at trim {trim}",
              file=sys.stderr)
    else:
        raise sim.SimulationError("calibration fails: no trim candidate gives counts that move with the band")

    # The fit's copies carry the VCO's loads but not the rest of the loop, so its frequency is moved to
    # what pll_core itself gave at the preset voltage in the chosen band.
    oscillator = fit_oscillator(band)
    anchor = trials[band, trim]
    shift = anchor["tank_hz"] - frequency(oscillator, anchor["preset_v"])
    oscillator["f_centre"] += shift
    result = {"band": band, "trim": trim, "trim_search": base, "trim_counts": trim_counts,
              "band_counts": {key: value["count"] for key, value in trials.items()},
              "trim_count_loop": loop_trim_count(trim), "preset_v": anchor["preset_v"], "fit_shift_hz": shift,
              **oscillator}
    print(f"calibration: trim {trim} (counts {trim_counts}, in the loop {result['trim_count_loop']}), band {band} "
          f"(counts {result['band_counts']}); fit {oscillator['f_centre'] / 1e9:.4f} GHz at "
          f"{oscillator['v_centre']:g} V, {oscillator['kvco'] / 1e6:.1f} MHz/V, moved {shift / 1e6:.1f} MHz to pll_core",
          file=sys.stderr)
    return result


if __name__ == "__main__":
    try:
        found = codes(sim.vdd())
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    sim.write_figures({"band": found["band"], "trim": found["trim"], "f_centre_ghz": found["f_centre"] / 1e9,
                       "kvco_mhz_per_v": found["kvco"] / 1e6})
