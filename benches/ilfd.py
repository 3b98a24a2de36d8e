import os
import sys

import numpy

import measure
import sim

# TRIM SEARCH
LOGIC_HZ = 75e6
WINDOW_CYCLES = 16
TARGET_COUNT = 128
COUNT_HZ = 8 * LOGIC_HZ / (2 * WINDOW_CYCLES)  # ILFD output per count: both edges of div8 over the window
# The target sits one count low. Away from lock the divider is pulled harder from above its free-running
# frequency than from below, so one calibrated a little low still counts on the right side of the target over
# the VCO's reach; at ss a code one count high read 256 at 4.38 and 4.46 GHz (design review DR12).
OFFSET_COUNTS = -1
TRIM_BITS = 4

# BAND SEARCH
BAND_WINDOW_CYCLES = 32
BAND_TARGET = 256
BAND_COUNT_HZ = 8 * LOGIC_HZ / (2 * BAND_WINDOW_CYCLES)

# LOCK CRITERION
# The phase of the ILFD tank against half the injection is averaged over two windows after settling. A beat of
# BEAT_HZ moves it by BEAT_HZ * WINDOW_NS between the two means, a third more than the bound. The tank is judged
# rather than the buffer output, whose delay still drifts by about 0.001 cycles as the buffer's self-bias settles.
SETTLE_NS = 10
WINDOW_NS = 4
BEAT_HZ = 0.5e6
DRIFT_CYCLES = 0.75 * BEAT_HZ * WINDOW_NS * 1e-9
SPREAD_CYCLES = 0.02  # largest phase excursion inside a window

# LOCK SEARCH
CENTRE_GHZ = 4.8
EDGES_GHZ = (4.62, 4.98)
GRID_GHZ = 0.08  # coarse steps from the row's edges, about one band apart
RESOLUTION_GHZ = 0.01
SEARCH_STEPS = 8  # coarse steps either way before the search gives up

# DIRECTION CHECK
REACH_GHZ = (4.40, 5.20)  # the VCO's reach over its bands
PULLED_SETTLE_NS = 4  # a pulled output beats at 100 MHz or more out here, so one short window holds whole beats
PULLED_WINDOW_NS = 8

# FREE-RUNNING WINDOW
FREE_SETTLE_NS = 8
FREE_WINDOW_NS = 8

# DRIVE
DECK = "ilfd_divider"
SWING = 1.2  # differential peak of the VCO tank, V
STEPS_PER_CYCLE = 50

SWITCHES = [(f"v(xilfd.trimp{bit})", f"v(xilfd.trimn{bit})") for bit in range(TRIM_BITS)]

phases = {}  # (trim code, injection GHz): tank edge times and their phase against half the injection, for the plot
frequencies = {}  # trim code: free-running output (Hz)
runs = {}  # (trim code, injection GHz): the lock run's verdict, counted frequency and table
stresses = {}  # run name: largest voltage across two terminals of a trim switch


def point(code, inject_ghz, stop_ns):
    """The .param values of the divider deck for one run; inject_ghz of 0 leaves the VCO tank at its common mode
    and steps by the free-running divider's cycle. The step is kept to four digits in ps."""
    step_ps = float(f"{1e3 / (inject_ghz or CENTRE_GHZ / 2) / STEPS_PER_CYCLE:.4g}")
    return {"code": code, "swing": SWING if inject_ghz else 0, "ghz": inject_ghz or CENTRE_GHZ,
            "time_step": step_ps * 1e-12, "stop_time": stop_ns * 1e-9}


def simulate(name, code, inject_ghz, stop_ns):
    sim.run_deck(name, DECK, point(code, inject_ghz, stop_ns))
    return sim.read_table(sim.work_folder() / f"{name}.txt")


# SWITCH STRESS

def switch_stress(table, code, vdd, start):
    """Largest voltage across any two terminals of a trim switch (drain, gate, source, body) after start."""
    missing = [node for pair in SWITCHES for node in pair if node not in table]
    if missing:
        raise measure.MeasurementError(f"the run holds no {', '.join(missing)}")
    late = table["time"] >= start
    if not numpy.any(late):
        raise measure.MeasurementError(f"the run ends before {start:g} s")
    worst = 0.0
    for bit, (drain, source) in enumerate(SWITCHES):
        gate = vdd * ((code >> bit) & 1)
        terminals = [table[drain][late], table[source][late], numpy.full(numpy.count_nonzero(late), gate),
                     numpy.zeros(numpy.count_nonzero(late))]
        for first in range(4):
            for second in range(first + 1, 4):
                worst = max(worst, float(numpy.max(numpy.abs(terminals[first] - terminals[second]))))
    return worst


# FREE-RUNNING DIVIDER

def free_running(code, vdd):
    """Output frequency (Hz) of the divider with no injection, at one trim code; 0 if it does not oscillate."""
    name = f"free_{code}"
    table = simulate(name, code, 0, FREE_SETTLE_NS + FREE_WINDOW_NS)
    stresses[name] = switch_stress(table, code, vdd, FREE_SETTLE_NS * 1e-9)
    edges = measure.crossings(table["time"], table["v(clk2g4)"], vdd / 2, "rise")
    edges = edges[edges >= FREE_SETTLE_NS * 1e-9]
    frequency = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 4 else 0.0
    print(f"trim window: code {code}, {frequency / 1e9:.4f} GHz, count {int(frequency // COUNT_HZ)}", file=sys.stderr)
    return frequency


def window_counts(frequency_hz):
    """The two counts that a trim window can read at a free-running output frequency (Hz). The window's phase
    against the divider decides between floor(f / COUNT_HZ) and one more."""
    if not numpy.isfinite(frequency_hz) or frequency_hz <= 0:
        raise measure.MeasurementError(f"a trim window has no count for a free-running output of {frequency_hz} Hz")
    count = int(frequency_hz // COUNT_HZ)
    return count, count + 1


def distance(count, target):
    """Twice the distance of a count's middle (n + 0.5) from the target."""
    return abs(2 * count + 1 - 2 * target)


def trim_search(read):
    """Trim code that the sequencer keeps, with read(code) giving the count of each window it opens."""
    target = TARGET_COUNT + OFFSET_COUNTS

    # A set trim bit adds capacitance, so it stays set while the count is still at or above the target. The last
    # trial keeps bit 0 set and is weighed against its neighbour toward the target.
    code = 1 << (TRIM_BITS - 1)
    for bit in reversed(range(1, TRIM_BITS)):
        if read(code) < target:
            code &= ~(1 << bit)
        code |= 1 << (bit - 1)

    last = read(code)
    neighbour = code + 1 if last >= target else code - 1
    if not 0 <= neighbour < 1 << TRIM_BITS:
        return code
    count = read(neighbour)
    if distance(count, target) < distance(last, target):
        return neighbour

    # Counts of t and t - 1 tie by their middles, and the neighbour is kept when it reads t. Any other tie keeps
    # the last trial.
    return neighbour if distance(count, target) == distance(last, target) and count == target else code


class Unread(Exception):
    """A search path opened a window on a code whose count it has not chosen yet."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


def kept_codes(counts):
    """Every code that the trim search can keep, counts(code) giving the counts that a window on the code can
    read. A code reads one of them for the whole search. Returns each kept code with the counts of one search
    that keeps it."""
    kept = {}

    def explore(fixed):
        def read(code):
            if code not in fixed:
                raise Unread(code)
            return fixed[code]

        try:
            kept.setdefault(trim_search(read), dict(fixed))
        except Unread as unread:
            for count in counts(unread.code):
                explore({**fixed, unread.code: count})

    explore({})
    return kept


def free_frequency(code, vdd):
    if code not in frequencies:
        frequencies[code] = free_running(code, vdd)
    return frequencies[code]


def calibrate(vdd):
    """Trim code as the bench emulates the sequencer, each window reading floor(f / COUNT_HZ), and the
    free-running output frequency (Hz) there."""
    code = trim_search(lambda code: window_counts(free_frequency(code, vdd))[0])
    return code, frequencies[code]


def trim_spread(vdd):
    """Every code that the trim search can keep, from free-running windows."""
    kept = kept_codes(lambda code: window_counts(free_frequency(code, vdd)))
    for code, counts in sorted(kept.items()):
        read = ", ".join(f"code {trial} {count}" for trial, count in counts.items())
        print(f"trim search: code {code} can be kept ({read})", file=sys.stderr)
    return sorted(kept)


def worst_edges(edges):
    """The highest low edge and the lowest high edge of {code: (low, high)}, each with its code."""
    if not edges:
        raise measure.MeasurementError("no trim code has lock edges")
    low_code = max(edges, key=lambda code: edges[code][0])
    high_code = min(edges, key=lambda code: edges[code][1])
    return edges[low_code][0], low_code, edges[high_code][1], high_code


# LOCK CRITERION

def cycles(edges, output_hz):
    """Phase of each edge against a clock at output_hz that starts with the injection, unwrapped, in cycles.
    It falls as the output runs faster than the clock."""
    edges = numpy.asarray(edges, dtype=float)
    return numpy.unwrap(2 * numpy.pi * ((edges * output_hz) % 1)) / (2 * numpy.pi)


def lock_verdict(edges, output_hz, start, window=WINDOW_NS * 1e-9, bound=DRIFT_CYCLES, spread=SPREAD_CYCLES):
    """Whether the output edges hold one phase against output_hz over two windows from start: a full count of
    edges in each, no excursion over spread inside either, and means no more than bound apart. Returns
    (locked, drift in cycles)."""
    edges = numpy.asarray(edges, dtype=float)
    output_hz = float(output_hz)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) or not numpy.isfinite(output_hz) or output_hz <= 0:
        raise measure.MeasurementError("lock check needs finite edge times and a positive frequency")
    if numpy.any(numpy.diff(edges) <= 0):
        raise measure.MeasurementError("lock check needs edge times that increase")
    least = int(numpy.floor(window * output_hz)) - 1
    late = edges[edges >= start]
    if late.size < 2:
        return False, float("inf")
    phase = cycles(late, output_hz)
    means = []
    for first in (start, start + window):
        inside = (late >= first) & (late < first + window)
        if numpy.count_nonzero(inside) < least or numpy.ptp(phase[inside]) > spread:
            return False, float("inf") if numpy.count_nonzero(inside) < 2 else float(numpy.ptp(phase[inside]))
        means.append(numpy.mean(phase[inside]))
    drift = float(means[1] - means[0])
    return abs(drift) <= bound, drift


def counted_frequency(edges, output_hz):
    """Mean output frequency over whole beats against output_hz, where the edges hold one or more, else over all
    of them. A beat is one cycle of phase slip, so whole beats give the long count's rate."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or numpy.any(numpy.diff(edges) <= 0):
        raise measure.MeasurementError("the counted frequency needs three or more increasing edge times")
    phase = cycles(edges, output_hz)
    slip = phase - phase[0]
    whole = int(numpy.floor(abs(slip[-1])))
    if whole == 0:
        return output_hz - slip[-1] / (edges[-1] - edges[0])
    sign = numpy.sign(slip[-1])

    # time at which the slip first reaches the last whole cycle
    past = numpy.flatnonzero(sign * slip >= whole)[0]
    fraction = (whole - sign * slip[past - 1]) / (sign * (slip[past] - slip[past - 1]))
    at = edges[past - 1] + fraction * (edges[past] - edges[past - 1])
    return output_hz - sign * whole / (at - edges[0])


def lock_run(code, inject_ghz, vdd):
    """One injected run: whether the divider locks, its output as the edge counter sees it (Hz) and the switch
    stress; kept in runs."""
    key = (code, round(inject_ghz, 6))
    if key in runs:
        return runs[key]
    output_hz = inject_ghz * 1e9 / 2
    name = f"lock_{code}_{inject_ghz * 1e3:.0f}"
    table = simulate(name, code, inject_ghz, SETTLE_NS + 2 * WINDOW_NS + 0.25)
    time, start = table["time"], SETTLE_NS * 1e-9
    tank = measure.crossings(time, table["v(ilfdp)"] - table["v(ilfdn)"], 0.0, "rise")
    output = measure.crossings(time, table["v(clk2g4)"], vdd / 2, "rise")
    phases[code, inject_ghz] = (tank, cycles(tank, output_hz))
    late_tank, late_output = tank[tank >= start], output[output >= start]
    if late_output.size < 3 or abs(late_output.size - late_tank.size) > 1:
        raise measure.MeasurementError(f"at {inject_ghz:.4f} GHz the ILFD buffer gives {late_output.size} edges for "
                                       f"{late_tank.size} tank cycles")
    locked, drift = lock_verdict(tank, output_hz, start)
    counted = output_hz if locked else counted_frequency(late_output, output_hz)
    stresses[name] = switch_stress(table, code, vdd, start)
    runs[key] = {"locked": locked, "counted_hz": counted, "table": table}
    print(f"lock check: {inject_ghz:.4f} GHz, tank phase drift {drift:+.5f} cycles (bound {DRIFT_CYCLES:.5f}), "
          f"{'locked' if locked else 'not locked'}, output {counted / 1e9:.4f} GHz, "
          f"switch stress {stresses[name]:.3f} V", file=sys.stderr)
    return runs[key]


def locked(code, inject_ghz, vdd):
    return lock_run(code, inject_ghz, vdd)["locked"]


# LOCK SEARCH

def search_edge(code, start_ghz, centre_ghz, vdd):
    """Last locked injection frequency outward from start_ghz, with the first unlocked one within RESOLUTION_GHZ
    beyond it. Coarse steps of GRID_GHZ go outward from start_ghz, or inward to the centre where it does not lock,
    and bisection closes the bracket."""
    outward = 1 if start_ghz > centre_ghz else -1
    if locked(code, start_ghz, vdd):
        inside, outside = start_ghz, None
        for step in range(1, SEARCH_STEPS + 1):
            point = round(start_ghz + outward * step * GRID_GHZ, 6)
            if not locked(code, point, vdd):
                outside = point
                break
            inside = point
        if outside is None:
            raise measure.MeasurementError(f"the divider still locks at {inside:.3f} GHz, {SEARCH_STEPS} steps out")
    else:
        inside, outside = None, start_ghz
        steps = int(abs(start_ghz - centre_ghz) / GRID_GHZ - 1e-9)
        for point in [round(start_ghz - outward * step * GRID_GHZ, 6) for step in range(1, steps + 1)] + [centre_ghz]:
            if locked(code, point, vdd):
                inside = point
                break
            outside = point
        if inside is None:
            raise measure.MeasurementError(f"the divider does not lock from {start_ghz:.3f} GHz to the centre")
    while abs(outside - inside) > RESOLUTION_GHZ + 1e-9:
        middle = round((inside + outside) / 2, 6)
        if locked(code, middle, vdd):
            inside = middle
        else:
            outside = middle
    return inside


def lock_edges(code, vdd, centre_ghz=CENTRE_GHZ):
    """Lowest and highest locked injection (GHz) at a trim code, searched outward from centre_ghz -+ 0.18 GHz,
    the row's edges about 4.8 GHz."""
    low = search_edge(code, centre_ghz + EDGES_GHZ[0] - CENTRE_GHZ, centre_ghz, vdd)
    high = search_edge(code, centre_ghz + EDGES_GHZ[1] - CENTRE_GHZ, centre_ghz, vdd)
    return low, high


# SEARCH DIRECTION

def band_count(counted_hz):
    """Band-window count of the edge counter for an ILFD output frequency."""
    return int(counted_hz // BAND_COUNT_HZ)


def direction_points():
    """The search's coarse points from the row's edges, from two steps inward out to the VCO's reach."""
    lowest, highest = REACH_GHZ[0] - GRID_GHZ / 2, REACH_GHZ[1] + GRID_GHZ / 2
    points = []
    for edge, outward in ((EDGES_GHZ[0], -1), (EDGES_GHZ[1], 1)):
        for step in range(-2, 4 * SEARCH_STEPS):
            point = round(edge + outward * step * GRID_GHZ, 6)
            if (point - CENTRE_GHZ) * outward > 0 and lowest <= point <= highest:
                points.append(point)
    return sorted(points)


def pulled_run(code, inject_ghz, vdd):
    """Output frequency (Hz) as the edge counter sees it, from a short run at an injection outside the range."""
    output_hz = inject_ghz * 1e9 / 2
    name = f"pulled_{code}_{inject_ghz * 1e3:.0f}"
    table = simulate(name, code, inject_ghz, PULLED_SETTLE_NS + PULLED_WINDOW_NS)
    start = PULLED_SETTLE_NS * 1e-9
    output = measure.crossings(table["time"], table["v(clk2g4)"], vdd / 2, "rise")
    stresses[name] = switch_stress(table, code, vdd, start)
    return counted_frequency(output[output >= start], output_hz)


def direction_errors(code, vdd, low_ghz, high_ghz):
    """Points across the VCO's reach whose band count lies on the wrong side of the target. A point between the
    searched edges is locked, so its output is half the injection. A point that the search ran keeps its run,
    and the others outside the edges get a short run."""
    errors = 0
    for point in direction_points():
        if (code, point) in runs:
            counted = runs[code, point]["counted_hz"]
        elif low_ghz <= point <= high_ghz:
            counted = point * 1e9 / 2
        else:
            counted = pulled_run(code, point, vdd)
        count = band_count(counted)
        wrong = (count >= BAND_TARGET) != (point > CENTRE_GHZ)
        errors += wrong
        print(f"search direction: {point:.2f} GHz, output {counted / 1e9:.4f} GHz, band count {count} against "
              f"{BAND_TARGET}{', wrong' if wrong else ''}", file=sys.stderr)
    return errors


# OPERATING POINT

def operating_point(table, vdd):
    """ILFD core and buffer supply current (A) and output duty cycle over the settled part of a locked run."""
    time, output = table["time"], table["v(clk2g4)"]
    late = time >= SETTLE_NS * 1e-9

    # The first TSPC stage must divide the buffer's clock, or the chain would see no usable edge.
    clock = measure.frequency(time[late], output[late], vdd / 2)
    ratio = measure.frequency(time[late], table["v(half1)"][late], vdd / 2) / clock
    if abs(ratio - 0.5) > 2e-3:
        raise measure.MeasurementError(f"the first TSPC stage runs at {ratio:.4f} of the ILFD buffer output")

    edges = measure.crossings(time, output, vdd / 2, "rise")
    edges = edges[edges >= SETTLE_NS * 1e-9]
    whole = (time >= edges[0]) & (time <= edges[-1])
    span = time[whole][-1] - time[whole][0]
    supply = numpy.trapezoid(table["i(vcore)"][whole] + table["i(vbuffer)"][whole], time[whole]) / span
    return supply, measure.duty_cycle(time, output, vdd / 2, edges[0])


def main():
    vdd = sim.vdd()
    # A mismatch sample sets SIGNOFF_SEED; a corner run leaves it empty.
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    code, free_hz = calibrate(vdd)

    centre = lock_run(code, CENTRE_GHZ, vdd)
    if not centre["locked"]:
        raise measure.MeasurementError(f"the divider does not lock at {CENTRE_GHZ} GHz at trim code {code}")
    supply, duty = operating_point(centre["table"], vdd)
    print(f"buffer duty cycle in lock at {CENTRE_GHZ} GHz: {100 * duty:.1f} %", file=sys.stderr)

    low, high = lock_edges(code, vdd)
    figures = {"lock_low_ghz": low, "lock_high_ghz": high, "trim_code": code, "f_free_ghz": free_hz / 1e9,
               "current_ma": supply * 1e3}

    # Only the lock edges at the emulated code are judged on mismatch samples, so a sample skips the other codes
    # that the trim search can keep and the pulled runs of the direction check, and with them the switch stress
    # over every run.
    if sample:
        print("mismatch sample: the lock edges at the emulated code alone, no direction check", file=sys.stderr)
    else:
        edges = {code: (low, high)}
        for other in trim_spread(vdd):
            if other not in edges:
                edges[other] = lock_edges(other, vdd)
        for other, (other_low, other_high) in sorted(edges.items()):
            print(f"lock edges at trim code {other}: {other_low:.2f} to {other_high:.2f} GHz", file=sys.stderr)
        worst = worst_edges(edges)
        figures |= {"lock_low_kept_ghz": worst[0], "lock_low_kept_code": worst[1],
                    "lock_high_kept_ghz": worst[2], "lock_high_kept_code": worst[3]}
        figures["direction_errors"] = direction_errors(code, vdd, low, high)
        figures["switch_stress_v"] = max(stresses.values())
    sim.write_figures(figures)

    if os.environ.get("PLOT_DIR"):
        plot(os.environ["PLOT_DIR"], code, (low, high))


def plot(folder, code, edges):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner = os.environ.get("SIGNOFF_CORNER", "")
    # the centre, both edges and the nearest unlocked run beyond each
    run = [ghz for trim, ghz in phases if trim == code]
    below = [ghz for ghz in run if ghz < edges[0]]
    above = [ghz for ghz in run if ghz > edges[1]]
    shown = sorted({CENTRE_GHZ, *edges, *([max(below)] if below else []), *([min(above)] if above else [])})
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for ghz in shown:
        edges_s, phase = phases[code, ghz]
        if edges_s.size == 0:
            continue
        start = numpy.searchsorted(edges_s, SETTLE_NS * 1e-9)
        axes.plot(edges_s * 1e9, phase - phase[min(start, edges_s.size - 1)], linewidth=1, label=f"{ghz:.4g} GHz")
    for line in (SETTLE_NS, SETTLE_NS + WINDOW_NS, SETTLE_NS + 2 * WINDOW_NS):
        axes.axvline(line, color="0.6", linewidth=0.8)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("tank phase against injection (cycles)")
    axes.set_title(f"ILFD lock at trim code {code}, {corner}", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    name = "ilfd_lock.png" if corner.startswith("tt") else f"ilfd_lock_{corner}.png"
    figure.savefig(os.path.join(folder, name))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"ilfd: {error}", file=sys.stderr)
        sys.exit(1)
