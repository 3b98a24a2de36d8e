import sys

import numpy

import ilfd
import measure
import sim
import vco

# SEQUENCER
LOGIC_HZ = 75e6
TRIM_BITS, TRIM_WINDOW, TRIM_TARGET = 4, 16, 128
BAND_BITS, BAND_WINDOW, BAND_TARGET = 3, 32, 256
MOVE_MIN = 2  # edges between the final band and its neighbour, below which the ILFD is taken as unlocked
TRIM_CANDIDATES = (0, 1, -1, 2, -2)

# TRANSISTOR RUNS
# A band window keeps its 15.5 ns because the fit's anchor comes from the same run, and the tank in
# pll_core still drifts by about 0.4 MHz a ns at 15 ns.
BAND_RUN = (5e-9, 15.5e-9)  # settling after the kick, end of the run
TRIM_RUN = (5e-9, 15e-9)
FIT_POINTS = (0.6, 0.85, 1.1)
FIT_RUN = (4e-9, 10e-9)
RUN_MINUTES = 30
TOPS = ("divider.spice", "pll.spice")


def bits(name, code, width):
    """The .param values of a code's bits, LSB first: band0, band1 and band2 for band 2 are 0, 1 and 0."""
    if not 0 <= code < 1 << width:
        raise sim.SimulationError(f"{name} code {code} does not fit in {width} bits")
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


def codes_parameters(band, trim):
    return bits("band", band, BAND_BITS) | bits("trim", trim, TRIM_BITS)


preset_cache = {}


def preset_volts():
    """What the filter's preset divider sets on vctrl at this corner, from an operating point of the filter."""
    if "volts" not in preset_cache:
        sim.run_deck("preset", "calibration_preset")
        table = sim.read_table(sim.work_folder() / "preset.txt")
        if "v(vctrl)" not in table or table["v(vctrl)"].size != 1:
            raise sim.SimulationError("the preset divider's operating point wrote no single vctrl")
        preset_cache["volts"] = float(table["v(vctrl)"][0])
    return preset_cache["volts"]


# SETTLED START
# Every VCO run starts vctrl, the tail gate and the varactor gates against the jump that a plain
# start leaves on them, as the vco bench does. The jump depends on what drives vctrl and on the kick,
# so each run takes it from a plain run of its own circuit: the fit and the model bench's VCO runs
# from the vco bench's, the band trials and the loop's transistor run from a short plain run of their
# own deck. The vco bench's state started the band trials 1.8 % fast at tt
# (doc/failures/calibration-window-start.md).
START_RUN = 6e-9  # as the vco bench's plain run
PLL_NODES = {node: node.replace("v(xvco.", "v(xpll.xvco.") for node in vco.SLOW_NODES}

start_cache = {}


def start_state():
    if "state" not in start_cache:
        start_cache["state"] = vco.start_state()
    return start_cache["state"]


def band_start_state(trim):
    """Starting voltages for the band trials, from a plain trial of START_RUN at vco.START_POINT's band and the
    preset voltage, read as vco.starting_voltages reads the vco bench's run."""
    if "band" not in start_cache:
        band = vco.START_POINT[0]
        parameters = codes_parameters(band, trim) | {"preset_volts": preset_volts(), "vctrl_offset": 0,
                                                     "stop": START_RUN}
        table = run_loop(f"band_start_{band}", "calibration_band", parameters)
        start_cache["band"] = pll_start(table, preset_volts())
    return start_cache["band"]


def pll_start(table, vctrl):
    """vco.starting_voltages of a plain run of pll_core whose operating point put vctrl at vctrl."""
    renamed = {"time": table["time"], "v(tankp)": table["v(xpll.tankp)"], "v(tankn)": table["v(xpll.tankn)"]}
    renamed |= {node: table[PLL_NODES[node]] for node in vco.SLOW_NODES}
    return vco.starting_voltages(renamed, vctrl)


def start_line(start, vctrl, instance="xvco", control="vctrl"):
    """vco.start_line with the VCO instance and its control node renamed. With control None the line leaves
    vctrl out, for a deck whose own .ic sets it from its vctrl_offset."""
    kept = {node: value for node, value in start.items() if control is not None or node != "v(vctrl)"}
    line = vco.start_line(kept, vctrl).replace("v(xvco.", f"v({instance}.")
    return line if control is None else line.replace("v(vctrl)=", f"v({control})=")


def run_loop(name, deck, parameters, lines=()):
    """Simulate a pll_core deck of the calibration and return its table."""
    sim.run_deck(name, deck, parameters, lines, tops=TOPS, minutes=RUN_MINUTES)
    return sim.read_table(sim.work_folder() / f"{name}.txt")


# COUNTS

def window_count(div8_hz, window):
    """Edges of div8, both counted, over window logic cycles."""
    return int(numpy.floor(2 * div8_hz * window / LOGIC_HZ))


def divided(time, fast, slow, start, level_fast=0.0, level_slow=None):
    """Frequency of slow from its rising edges after start, and the rising edges of fast in each of its cycles."""
    edges = measure.crossings(time, slow, level_slow, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise measure.MeasurementError(f"only {edges.size} divider edges after {start:g} s; at least 3 are needed")
    fast_edges = measure.crossings(time, fast, level_fast, "rise")
    inside = numpy.histogram(fast_edges, bins=edges)[0]
    return (edges.size - 1) / (edges[-1] - edges[0]), inside


def successive_approximation(count, width, target, rising, whole=False):
    """The code that a successive approximation on count(code) finds, then the neighbouring code toward the
    target, keeping the nearer by the middle of each count, or by the whole count where whole is set (the last
    trial on a tie, as the logic's band search does). rising says whether the count rises with the code.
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
        gap = (lambda value: abs(value - target)) if whole else (lambda value: ilfd.distance(value, target))
        kept = toward if gap(count(toward)) < gap(found) else code
        return kept, code, toward
    other = code - 1 if toward > code else code + 1
    count(other)
    return code, code, other


# TRIM SEARCH

def trim_search(vdd, frequencies):
    """Trim code from the free-running ILFD of the ilfd bench, counted over trim windows. frequencies keeps the
    output of every code run, so that no code runs twice in one bench."""
    target = TRIM_TARGET + getattr(ilfd, "OFFSET_COUNTS", 0)

    def count(code):
        if code not in frequencies:
            frequencies[code] = ilfd.free_running(code, vdd)
        return window_count(frequencies[code] / 8, TRIM_WINDOW)

    return successive_approximation(count, TRIM_BITS, target, rising=False)[0]


def loop_trim_count(trim):
    """The free-running count in pll_core itself, with the bias on and the VCO and pump off."""
    vdd = sim.vdd()
    parameters = bits("trim", trim, TRIM_BITS) | {"preset_volts": preset_volts(), "stop": TRIM_RUN[1]}
    table = run_loop(f"trim_{trim}", "calibration_trim", parameters)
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
    start = band_start_state(trim)
    parameters = codes_parameters(band, trim) | {"preset_volts": preset_volts(), "vctrl_offset": start["v(vctrl)"],
                                                 "stop": BAND_RUN[1]}
    table = run_loop(f"band_{band}_trim_{trim}", "calibration_band", parameters,
                     [start_line(start, preset_volts(), "xpll.xvco", None)])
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

    kept, found, neighbour = successive_approximation(count, BAND_BITS, BAND_TARGET, rising=True, whole=True)
    return kept, abs(count(found) - count(neighbour)) >= MOVE_MIN


# KEPT BANDS
# The emulated count is a floor, where the gated counter in silicon reads n or n + 1 with the window's
# phase. These follow the sequencer's own band search, not band_search above, and find every band that
# it can keep at one trim.

def sequencer_band_search(count, target=BAND_TARGET):
    """The band search as the sequencer steps it: trials from band 4 that keep their bit while the count reads
    low, ending on an odd band, then the neighbour of that last trial toward the target (band 6 after a low
    band 7). The nearer whole count is kept, and the last trial on a tie. Returns the kept band, the last
    trial, its neighbour and whether their counts moved by MOVE_MIN."""
    band = 1 << (BAND_BITS - 1)
    for bit in reversed(range(1, BAND_BITS)):
        if count(band) >= target:
            band &= ~(1 << bit)
        band |= 1 << (bit - 1)
    last = count(band)
    neighbour = band + 1 if last < target and band != (1 << BAND_BITS) - 1 else band - 1
    other = count(neighbour)
    kept = neighbour if abs(other - target) < abs(last - target) else band
    return kept, band, neighbour, abs(other - last) >= MOVE_MIN


def band_paths(floor, target=BAND_TARGET):
    """Every path of the sequencer's band search when each band's window reads floor(band) or one more. A band
    reads one value within a path. Yields the reads of each path and what the search does with them."""
    pending = [{}]
    while pending:
        reads = pending.pop()

        def count(band):
            if band not in reads:
                raise ilfd.Unread(band)
            return reads[band]

        try:
            outcome = sequencer_band_search(count, target)
        except ilfd.Unread as unread:
            low = floor(unread.code)
            if isinstance(low, bool) or not isinstance(low, (int, numpy.integer)) or low < 0:
                raise sim.SimulationError(f"band {unread.code} has no count to read ({low!r})")
            pending += [reads | {unread.code: int(low) + 1}, reads | {unread.code: int(low)}]
            continue
        yield reads, outcome


def kept_bands(trim, trials):
    """The bands that the sequencer can keep at trim, each with the reads that keep it. A band that only a read
    of one more edge visits costs one more band trial. A path whose last two counts do not move would take
    the logic on to the next trim candidate, so it keeps no band here."""

    def floor(band):
        if (band, trim) not in trials:
            print(f"kept bands: band {band} is visited only with a count one edge up, so it gets a band trial",
                  file=sys.stderr)
            trials[band, trim] = band_trial(band, trim)
        return trials[band, trim]["count"]

    kept = {}
    for reads, (band, last, neighbour, moved) in band_paths(floor):
        shown = ", ".join(f"{code}: {value}" for code, value in reads.items())
        if not moved:
            print(f"kept bands, trim {trim}: counts {shown} do not move between bands {last} and {neighbour}, so "
                  f"the logic goes on to the next trim candidate and this path keeps no band here", file=sys.stderr)
            continue
        print(f"kept bands, trim {trim}: counts {shown} keep band {band}", file=sys.stderr)
        kept.setdefault(band, []).append(reads)
    if not kept:
        raise sim.SimulationError(f"no path of the band search at trim {trim} moves the count")
    return kept


# OSCILLATOR FIT

def fit_oscillator(band, points=FIT_POINTS, name="fit"):
    """Frequency against vctrl of the transistor VCO in band, with its buffers and the ILFD gate load, from one
    run of a copy at each of three points. A quadratic through the points, about the middle one."""
    parameters = bits("band", band, BAND_BITS) | {f"volts{copy}": volts for copy, volts in enumerate(points)}
    start = start_state()
    lines = [start_line(start, volts, f"xvco{copy}", f"vctrl{copy}") for copy, volts in enumerate(points)]
    sim.run_deck(name, "calibration_fit", parameters | {"stop": FIT_RUN[1]}, lines, minutes=RUN_MINUTES)
    table = sim.read_table(sim.work_folder() / f"{name}.txt")
    missing = [f"tank{copy}" for copy in range(len(points)) if f"tank{copy}" not in table]
    if missing:
        raise sim.SimulationError(f"the oscillator fit wrote no {', '.join(missing)}")
    frequencies = [measure.frequency(table["time"], table[f"tank{copy}"], 0.0, start=FIT_RUN[0])
                   for copy in range(len(points))]
    return fit(points, frequencies)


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
    """Trim and band as the sequencer picks them at this corner, the counts and ILFD frequencies seen, and the VCO
    fit in the band."""
    trim_hz, trials = {}, {}
    base = trim_search(vdd, trim_hz)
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
    trim_counts = {code: window_count(hz / 8, TRIM_WINDOW) for code, hz in trim_hz.items()}
    result = {"band": band, "trim": trim, "trim_search": base, "trim_counts": trim_counts, "trim_hz": trim_hz,
              "band_counts": {key: value["count"] for key, value in trials.items()},
              "preset_v": anchor["preset_v"], "fit_shift_hz": shift, "trials": trials, **oscillator}
    print(f"calibration: trim {trim} (counts {trim_counts}), band {band} (counts {result['band_counts']}); fit "
          f"{oscillator['f_centre'] / 1e9:.4f} GHz at {oscillator['v_centre']:g} V, {oscillator['kvco'] / 1e6:.1f} "
          f"MHz/V, moved {shift / 1e6:.1f} MHz to pll_core", file=sys.stderr)
    return result


if __name__ == "__main__":
    try:
        found = codes(sim.vdd())
        in_loop = loop_trim_count(found["trim"])
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    figures = {"band": found["band"], "trim": found["trim"], "trim_count_loop": in_loop,
               "f_centre_ghz": found["f_centre"] / 1e9, "kvco_mhz_per_v": found["kvco"] / 1e6}
    if found["trim"] in found["trim_counts"]:
        figures["trim_count"] = found["trim_counts"][found["trim"]]
    sim.write_figures(figures)
