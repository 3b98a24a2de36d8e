import sys

import numpy

import measure
import sim

INPUT_GHZ = 2.4
SLOWEST_GHZ = 0.075  # a quarter of the lowest clock the fourth stage sees
SEARCH_GHZ = (2.4, 16.0)
SEARCH_STEPS = 7


def read(name):
    """The wrdata table, without the repeated time points that breakpoints a few attoseconds apart leave."""
    table = sim.read_table(sim.work_folder() / name)
    later = numpy.concatenate([[True], numpy.diff(table["time"]) > 0])
    return {vector: values[later] for vector, values in table.items()}


def periods(time, value, level, start):
    edges = measure.crossings(time, value, level, "rise")
    return numpy.diff(edges[edges >= start])


def divides(time, clock, output, ratio, vdd, start):
    """True when output has full swing and every period after start is ratio clock cycles."""
    late = time >= start
    if output[late].min() > 0.1 * vdd or output[late].max() < 0.9 * vdd:
        return False
    clock_periods = periods(time, clock, vdd / 2, start)
    output_periods = periods(time, output, vdd / 2, start)
    if clock_periods.size < 2 or output_periods.size < 2:
        return False
    return bool(numpy.all(numpy.abs(output_periods / numpy.median(clock_periods) - ratio) < 0.1))


def edge_time(time, value, vdd, start):
    """The slower of the mean 10-90 % rise and fall times after start."""
    low, high = 0.1 * vdd, 0.9 * vdd
    slowest = 0.0
    for first, last, edge in ((low, high, "rise"), (high, low, "fall")):
        begins = measure.crossings(time, value, first, edge)
        ends = measure.crossings(time, value, last, edge)
        begins = begins[begins >= start]
        if begins.size < 2:
            raise measure.MeasurementError(f"only {begins.size} {edge} edges after {start:g} s")
        after = numpy.searchsorted(ends, begins)
        if numpy.any(after >= ends.size):
            raise measure.MeasurementError(f"a {edge} edge does not finish inside the record")
        widths = ends[after] - begins
        if numpy.any(widths > 0.5 * numpy.min(numpy.diff(begins))):
            raise measure.MeasurementError(f"a {edge} edge takes longer than half a period")
        slowest = max(slowest, float(numpy.mean(widths)))
    return slowest


def single_stage(ghz, vdd, name):
    """One stage clocked at ghz, its q loaded by the next stage as in the chain."""
    sim.run_deck(name, "divider_stage", {"clock": ghz * 1e9})
    table = read(name + ".txt")
    time = table["time"]
    start = time[-1] * 0.4
    return (divides(time, table["v(clk)"], table["v(q)"], 2, vdd, start)
            and divides(time, table["v(clk)"], table["v(next)"], 4, vdd, start))


def main():
    vdd = sim.vdd()
    figures = {}

    # CHAIN AT 2.4 GHZ
    log = sim.run_deck("chain", "divider_chain", tops=["divider.spice"])
    table = read("chain.txt")
    time = table["time"]
    start = 32 / INPUT_GHZ * 1e-9
    clock = measure.frequency(time, table["v(clk)"], vdd / 2, start)
    tap = measure.frequency(time, table["v(div8)"], vdd / 2, start)
    output = measure.frequency(time, table["v(div)"], vdd / 2, start)
    if not (divides(time, table["v(clk)"], table["v(div8)"], 8, vdd, start)
            and divides(time, table["v(clk)"], table["v(div)"], 16, vdd, start)):
        raise sim.SimulationError(f"chain does not divide cleanly (div8 {clock / tap:.3f}, div {clock / output:.3f})")
    figures["div_ratio"] = clock / output
    figures["div_edge_ps"] = edge_time(time, table["v(div)"], vdd, start) * 1e12
    figures["div8_edge_ps"] = edge_time(time, table["v(div8)"], vdd, start) * 1e12
    amps = [line.split("=")[1].split()[0] for line in log.splitlines() if line.strip().startswith("chain_amps")]
    if not amps:
        raise sim.SimulationError("chain_amps was not measured")
    figures["chain_ua"] = -float(amps[0]) * 1e6

    # LOWEST CLOCK
    if not single_stage(SLOWEST_GHZ, vdd, "slowest"):
        raise sim.SimulationError(f"a stage fails to divide {SLOWEST_GHZ * 1e3:.0f} MHz")

    # TOGGLE LIMIT BY BISECTION
    low, high = SEARCH_GHZ
    if not single_stage(low, vdd, "toggle_low"):
        raise sim.SimulationError(f"a stage fails to divide {low} GHz")
    if single_stage(high, vdd, "toggle_high"):
        raise sim.SimulationError(f"a stage still divides {high} GHz; widen the search")
    for step in range(SEARCH_STEPS):
        middle = (low * high) ** 0.5
        if single_stage(middle, vdd, f"toggle_{step}"):
            low = middle
        else:
            high = middle
    figures["toggle_max_ghz"] = low

    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
