import os
import sys

import numpy

import measure
import sim

BANDS = 8
WINDOW = (0.40, 0.85, 1.30)
PRESET = 0.85
GAIN_POINTS = (0.75, 0.95)
TARGET_HZ = 4.8e9

SETTLED = 3e-9  # the deck runs 6 ns
SWING_FLOOR = 0.3  # volts differential peak, below which the tank is taken as dead
SWING_DRIFT = 0.05  # largest change of the swing across the window, as a share
PUSH_STEP = 0.03  # volts either side of vdd

# START STATE
# vctrl, the tail gate and the varactor gates settle over 50 to 150 ns after the tank starts, and the
# frequency rises by 2 to 3 % meanwhile. Each settles back to its operating point, so a plain run gives
# the jump that the start leaves on it, and every measured run starts the node at its operating point
# less START_SCALE times that jump. At tt and at the slow and cold crossing this held the 3 to 6 ns
# reading within 2 to 11 MHz of the settled tank over bands 0 to 3 and 0.4 to 0.95 V.
SLOW_NODES = ("v(vctrl)", "v(xvco.gate)") + tuple(f"v(xvco.var{side}{index})" for index in range(1, 5)
                                                  for side in "pn")
START_POINT = (3, PRESET)
START_SCALE = 1.45


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def switch_nodes(code):
    """Drain, gate and source of one band switch; its body is vss."""
    return [f"v(xvco.bankp{code})", f"v(xvco.bandb{code})", f"v(xvco.bankn{code})"]


def point(code, vctrl, supply=None):
    """The .param values of benches/decks/vco_band.sp for one band and control voltage."""
    values = {f"band{bit}": level for bit, level in enumerate(bits(code))}
    values["vctrl"] = vctrl
    if supply is not None:
        values["supply"] = supply
    return values


def cycle_swings(time, value, start):
    """Rising zero crossings after start, and half the peak-to-peak of each whole cycle between them."""
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise measure.MeasurementError(f"only {edges.size} rising crossings after {start:g} s; a cycle needs two")
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = value[(time >= first) & (time <= last)]
        if inside.size < 4:
            raise measure.MeasurementError("fewer than four samples in a cycle")
        swings.append((inside.max() - inside.min()) / 2)
    return edges, numpy.array(swings)


def steady_tone(time, value, start, floor=SWING_FLOOR, drift=SWING_DRIFT, least_cycles=8):
    """Frequency (Hz) and differential peak (V) of a tank that holds its swing after start.

    The mean swing over the first and over the last quarter of the cycles must each reach floor and differ by no
    more than drift of the larger, so a decaying kick or a tank still starting is never read as a frequency.
    """
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    edges, swings = cycle_swings(time, value, start)
    if swings.size < least_cycles:
        raise measure.MeasurementError(f"only {swings.size} whole cycles after {start:g} s; {least_cycles} are needed")
    quarter = swings.size // 4
    first, last = swings[:quarter].mean(), swings[-quarter:].mean()
    if min(first, last) < floor:
        raise measure.MeasurementError(f"the tank swings {first:.4g} then {last:.4g} V, below the {floor:g} V floor")
    if abs(last - first) > drift * max(first, last):
        raise measure.MeasurementError(f"the swing moves from {first:.4g} to {last:.4g} V across the window")
    whole = value[(time >= edges[0]) & (time <= edges[-1])]
    return (edges.size - 1) / (edges[-1] - edges[0]), float((whole.max() - whole.min()) / 2)


def starting_voltages(table, vctrl):
    """Each slow node's operating point (the first sample) less START_SCALE times its mean over the whole cycles
    after SETTLED, taken from that operating point. vctrl's is kept as an offset from the control voltage, since
    its operating point follows the run."""
    time = numpy.asarray(table["time"], dtype=float)
    edges, _ = cycle_swings(time, table["v(tankp)"] - table["v(tankn)"], SETTLED)
    inside = (time >= edges[0]) & (time <= edges[-1])
    start = {}
    for node in SLOW_NODES:
        value = numpy.asarray(table[node], dtype=float)
        mean = numpy.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        start[node] = float(value[0] - START_SCALE * (mean - value[0]))
    start["v(vctrl)"] -= vctrl
    return start


def start_state(supply=None):
    """Starting voltages from a plain run at START_POINT."""
    code, vctrl = START_POINT
    name = "vco_start" if supply is None else f"vco_start_{supply:.3f}"
    sim.run_deck(name, "vco_band", point(code, vctrl, supply))
    return starting_voltages(sim.read_table(sim.work_folder() / f"{name}.txt"), vctrl)


def start_line(start, vctrl):
    values = {node: value + vctrl if node == "v(vctrl)" else value for node, value in start.items()}
    return ".ic " + " ".join(f"{node}={value:.5f}" for node, value in values.items())


def largest_difference(nodes):
    """Largest voltage between any two of the nodes at any sample; one row a node."""
    nodes = numpy.asarray(nodes, dtype=float)
    if nodes.ndim != 2 or nodes.shape[0] < 2 or nodes.shape[1] == 0:
        raise measure.MeasurementError("nodes must be two or more rows of samples")
    if not numpy.all(numpy.isfinite(nodes)):
        raise measure.MeasurementError("a node holds a value that is not finite")
    return float(numpy.max(nodes.max(axis=0) - nodes.min(axis=0)))


def measured(points, tag, start, supply=None):
    """Frequency (Hz), differential peak (V), core current (A) and largest band switch voltage (V) of each point,
    after the tank has settled, each run begun from start; supply replaces vdd on every source of the bench."""
    results = []
    for index, (code, vctrl) in enumerate(points):
        name = f"{tag}_{index}"
        sim.run_deck(name, "vco_band", point(code, vctrl, supply), [start_line(start, vctrl)])
        table = sim.read_table(sim.work_folder() / f"{name}.txt")
        time = table["time"]
        tank = table["v(tankp)"] - table["v(tankn)"]
        try:
            frequency, swing = steady_tone(time, tank, SETTLED)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"band {code} at {vctrl:g} V: {error}") from error
        window = time >= SETTLED
        current = numpy.trapezoid(table["i(vcore)"][window], time[window]) / (time[window][-1] - time[window][0])
        stress = max(largest_difference([table[node][window] for node in switch_nodes(switch)]
                                        + [numpy.zeros(window.sum())]) for switch in range(3))
        results.append((frequency, swing, current, stress))
    return results


def pushing(frequency_low, frequency_high, step):
    """Supply pushing (Hz/V) from the frequencies at vdd - step and vdd + step."""
    step = float(step)
    if not step > 0:
        raise measure.MeasurementError(f"step must be positive, not {step!r}")
    return (frequency_high - frequency_low) / (2 * step)


def main():
    vdd = sim.vdd()
    grid = [(code, vctrl) for code in range(BANDS) for vctrl in WINDOW]
    start = start_state()
    results = measured(grid, "vco_bands", start)
    frequency = numpy.array([result[0] for result in results]).reshape(BANDS, len(WINDOW))
    swing = numpy.array([result[1] for result in results])
    current = numpy.array([result[2] for result in results]).reshape(BANDS, len(WINDOW))
    stress = numpy.array([result[3] for result in results])

    at_preset = frequency[:, WINDOW.index(PRESET)]
    low, high = frequency.min(axis=1), frequency.max(axis=1)
    preset_band = int(numpy.argmin(numpy.abs(at_preset - TARGET_HZ)))

    gain = measured([(preset_band, vctrl) for vctrl in GAIN_POINTS], "vco_gain", start)
    kvco = (gain[1][0] - gain[0][0]) / (GAIN_POINTS[1] - GAIN_POINTS[0])

    # SUPPLY PUSHING
    # Every supply of the bench moves together, bias and buffers included, as supply ripple would.
    supplied = [measured([(preset_band, PRESET)], f"vco_push_{name}", start_state(vdd + sign * PUSH_STEP),
                         vdd + sign * PUSH_STEP)[0][0]
                for name, sign in (("low", -1), ("high", 1))]

    sim.write_figures({
        "f_low_ghz": frequency.min() / 1e9,
        "f_high_ghz": frequency.max() / 1e9,
        "overlap_min_pct": 100 * measure.smallest_overlap(numpy.column_stack([low, high])),
        "swing_min_v": swing.min(),
        "reach_below_min_mhz": numpy.min(at_preset - low) / 1e6,
        "reach_above_min_mhz": numpy.min(high - at_preset) / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "band_preset": preset_band,
        "core_ma": current[preset_band, WINDOW.index(PRESET)] * 1e3,
        "switch_stress_v": stress.max(),
        "pushing_mhz_per_v": pushing(*supplied, PUSH_STEP) / 1e6,
    })

    if os.environ.get("PLOT_DIR"):
        plot(os.environ["PLOT_DIR"], frequency)


def plot(folder, frequency):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner = os.environ.get("SIGNOFF_CORNER", "")
    figure, axes = pyplot.subplots(figsize=(5, 3.8), dpi=100)
    for code in range(BANDS):
        axes.plot(WINDOW, frequency[code] / 1e9, "o-", markersize=3, label=f"band {code}")
    axes.axhline(TARGET_HZ / 1e9, color="0.6", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning, {corner}", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    name = "tuning_curves.png" if corner.startswith("tt") else f"tuning_curves_{corner}.png"
    figure.savefig(os.path.join(folder, name))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
