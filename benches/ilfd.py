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
OFFSET_COUNTS = 0  # the locked centre sits within 0.2 % of twice the free-running frequency, under one count
TRIM_BITS = 4

# LOCK SEARCH
CENTRE_GHZ = 4.8
EDGES_GHZ = (4.62, 4.98)
BISECTIONS = 4
SETTLE_NS = 12
LOCK_CYCLES = 42  # output cycles in the window that must hold a steady phase
PHASE_DRIFT = 0.02  # output cycles over that window; a beat moves the phase by half a cycle or more
FREE_SETTLE_NS = 8
FREE_WINDOW_NS = 8

# DRIVE
SWING = 1.2  # differential peak of the VCO tank, V
TANK_OHMS = 150  # each side of the VCO tank at resonance: Q 11, 0.93 nH, 4.8 GHz
KICK = "pulse(0 1m 50p 20p 20p 50p 1)"  # 70 fC across the ILFD tank, about 50 mV, to start it
PUMP_UNIT = "sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74"
PLOT_OUTSIDE_GHZ = 4.4  # an injection outside the range, plotted beside the locked runs

phases = {}  # injection GHz: output edge times and their phase against the injection, for the plot


def deck(code, inject_ghz, stop_ns, vdd, table):
    """The VCO buffer, ILFD and its buffer into the TSPC chain; inject_ghz of 0 leaves the tank at its common mode."""
    amplitude = SWING / 2 if inject_ghz else 0
    frequency = inject_ghz or CENTRE_GHZ
    step_ps = 1e3 / (inject_ghz or CENTRE_GHZ / 2) / 50
    lines = [f"vsupply vdd 0 {vdd:g}", f"ven en 0 {vdd:g}",
             "vvco_buf vdd vdd_vco_buf 0", "vcore vdd vdd_ilfd 0", "vbuffer vdd vdd_ilfd_buf 0"]

    # BIAS
    lines.append("xbias vdd 0 en iref_vco iref_vco_buf iref_cml iref_spare3 iref_spare4 iref_spare5 icp_ref bias")
    lines.append(f"xpump_load icp_ref icp_ref vdd vdd {PUMP_UNIT}")

    # VCO TANK
    lines += [f"vtank_p drive_p 0 sin({vdd / 2:g} {amplitude:g} {frequency:g}g 0 0 0)",
              f"vtank_n drive_n 0 sin({vdd / 2:g} {amplitude:g} {frequency:g}g 0 0 180)",
              f"rtank_p drive_p tankp {TANK_OHMS}", f"rtank_n drive_n tankn {TANK_OHMS}"]

    # DIVIDER
    lines += ["xvco_buf vdd_vco_buf 0 tankp tankn iref_vco_buf inj vco_buf",
              "xilfd vdd_ilfd 0 inj trim0 trim1 trim2 trim3 ilfdp ilfdn lsh ilfd_core",
              "xcoil_ilfd ilfdp ilfdn vdd_ilfd coil_ilfd",
              "xcoil_shunt lsh 0 coil_shunt",
              "xilfd_buf vdd_ilfd_buf 0 ilfdp ilfdn clk2g4 ilfd_buf"]

    # TSPC LOAD
    # The first stage is loaded by the second as in the chain. The later stages do not load the ILFD buffer.
    lines += ["xstage1 vdd 0 clk2g4 half1 half1b tspc_div2", "xstage2 vdd 0 half1 half2 half2b tspc_div2"]

    # TRIM CODE
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(TRIM_BITS)]

    # RUN
    lines += [f"ikick ilfdp ilfdn {KICK}", ".option method=trap", ".control", "set num_threads=1",
              f"tran {step_ps:.4g}p {stop_ns:.4g}n 0 {step_ps:.4g}p",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} v(clk2g4) v(half1) i(vcore) i(vbuffer)", ".endc"]
    return "\n".join(lines)


def simulate(name, title, code, inject_ghz, stop_ns, vdd):
    table = f"{name}.txt"
    sim.run(name, title, deck(code, inject_ghz, stop_ns, vdd, table))
    return sim.read_table(sim.work_folder() / table)


def free_running(code, vdd):
    """Output frequency (Hz) of the divider with no injection, at one trim code; 0 if it does not oscillate."""
    table = simulate(f"free_{code}", f"* ilfd free-running at trim code {code}", code, 0,
                     FREE_SETTLE_NS + FREE_WINDOW_NS, vdd)
    edges = measure.crossings(table["time"], table["v(clk2g4)"], vdd / 2, "rise")
    edges = edges[edges >= FREE_SETTLE_NS * 1e-9]
    frequency = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 4 else 0.0
    print(f"trim window: code {code}, {frequency / 1e9:.4f} GHz, count {int(frequency // COUNT_HZ)}", file=sys.stderr)
    return frequency


def calibrate(vdd):
    """Trim code as the sequencer picks it, and the free-running output frequency there."""
    frequencies = {}

    def count(code):
        if code not in frequencies:
            frequencies[code] = free_running(code, vdd)
        return int(frequencies[code] // COUNT_HZ)

    # A set trim bit adds capacitance, so it stays set while the count is still at or above the target.
    target = TARGET_COUNT + OFFSET_COUNTS
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        if count(code | 1 << bit) >= target:
            code |= 1 << bit

    # A count of n stands for n to n + 1 counts of output frequency, so codes are compared by their middles.
    found = count(code)
    neighbour = code + 1 if found >= target else code - 1
    if 0 <= neighbour < 1 << TRIM_BITS and abs(count(neighbour) + 0.5 - target) < abs(found + 0.5 - target):
        code = neighbour
    return code, frequencies[code]


def cycles(edges, output_ghz):
    """Phase of each edge against a clock at output_ghz that starts with the injection, unwrapped, in cycles."""
    return numpy.unwrap(2 * numpy.pi * ((edges * output_ghz * 1e9) % 1)) / (2 * numpy.pi)


def locked(code, inject_ghz, vdd):
    """Whether the output runs at exactly half the injection with a steady phase, and the run's table."""
    output_ghz = inject_ghz / 2
    stop_ns = SETTLE_NS + (LOCK_CYCLES + 1) / output_ghz
    table = simulate(f"lock_{inject_ghz * 1e3:.0f}", f"* ilfd at trim code {code} injected at {inject_ghz:.4g} GHz",
                     code, inject_ghz, stop_ns, vdd)
    every = measure.crossings(table["time"], table["v(clk2g4)"], vdd / 2, "rise")
    phases[inject_ghz] = (every, cycles(every, output_ghz))
    edges = every[every >= SETTLE_NS * 1e-9]
    if edges.size < 2:
        print(f"lock check: {inject_ghz:.4f} GHz, no output", file=sys.stderr)
        return False, table
    phase = cycles(edges, output_ghz)
    ratio = (edges.size - 1) / (edges[-1] - edges[0]) / (output_ghz * 1e9)
    drift = numpy.ptp(phase)
    steady = bool(edges.size >= LOCK_CYCLES and drift < PHASE_DRIFT and abs(ratio - 1) < PHASE_DRIFT / LOCK_CYCLES)
    print(f"lock check: {inject_ghz:.4f} GHz, output/half {ratio:.6f}, phase drift {drift:.4f} cycles, "
          f"{'locked' if steady else 'not locked'}", file=sys.stderr)
    return steady, table


def operating_point(table, vdd):
    """ILFD core and buffer supply current (A) and output duty cycle over the settled part of a locked run."""
    time, output = table["time"], table["v(clk2g4)"]
    late = time >= SETTLE_NS * 1e-9

    # The first TSPC stage must divide the buffer's clock, or the chain would see no usable edge.
    clock = measure.frequency(time[late], output[late], vdd / 2)
    ratio = measure.frequency(time[late], table["v(half1)"][late], vdd / 2) / clock
    if abs(ratio - 0.5) > 1e-3:
        raise measure.MeasurementError(f"the first TSPC stage runs at {ratio:.4f} of the ILFD buffer output")

    edges = measure.crossings(time, output, vdd / 2, "rise")
    edges = edges[edges >= SETTLE_NS * 1e-9]
    whole = (time >= edges[0]) & (time <= edges[-1])
    span = time[whole][-1] - time[whole][0]
    supply = numpy.trapezoid(table["i(vcore)"][whole] + table["i(vbuffer)"][whole], time[whole]) / span
    return supply, measure.duty_cycle(time, output, vdd / 2, edges[0])


def edge(code, outer_ghz, vdd):
    """The outer frequency if it locks, else the last locked point of a bisection toward the centre."""
    if locked(code, outer_ghz, vdd)[0]:
        return outer_ghz
    inside, outside = CENTRE_GHZ, outer_ghz
    for _ in range(BISECTIONS):
        middle = (inside + outside) / 2
        if locked(code, middle, vdd)[0]:
            inside = middle
        else:
            outside = middle
    return inside


def main():
    vdd = sim.vdd()
    code, free_hz = calibrate(vdd)

    centre, table = locked(code, CENTRE_GHZ, vdd)
    if not centre:
        raise measure.MeasurementError(f"the divider does not lock at {CENTRE_GHZ} GHz at trim code {code}")
    supply, duty = operating_point(table, vdd)
    print(f"buffer duty cycle in lock at {CENTRE_GHZ} GHz: {100 * duty:.1f} %", file=sys.stderr)

    sim.write_figures({
        "lock_low_ghz": edge(code, EDGES_GHZ[0], vdd),
        "lock_high_ghz": edge(code, EDGES_GHZ[1], vdd),
        "trim_code": code,
        "f_free_ghz": free_hz / 1e9,
        "current_ma": supply * 1e3,
    })

    if os.environ.get("PLOT_DIR"):
        locked(code, PLOT_OUTSIDE_GHZ, vdd)
        plot(os.environ["PLOT_DIR"], code)


def plot(folder, code):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner = os.environ.get("SIGNOFF_CORNER", "")
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for ghz, (edges, phase) in sorted(phases.items()):
        if edges.size == 0:
            continue
        start = numpy.searchsorted(edges, SETTLE_NS * 1e-9)
        axes.plot(edges * 1e9, phase - phase[min(start, edges.size - 1)], linewidth=1, label=f"{ghz:.4g} GHz")
    axes.axvline(SETTLE_NS, color="0.6", linewidth=0.8)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("output phase against injection (cycles)")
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
