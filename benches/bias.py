import math
import sys

import numpy

import sim

SINKS = 6
PUMP_RATIO = 10
TEST_CURRENT = 10e-6  # into the R1 copy
EN_AT_NS = 10
PRESET_AT_NS = 10
SETTLED = 0.10  # start-up band, share of the final current
PRESET_BAND = 0.010  # volts
PFET = "sky130_fd_pr__pfet_01v8"


def load_current(name, port):
    return f"@m.x{name}_load{port}.m{PFET}[id]"


def printed(text, name):
    """The value that ngspice's print wrote for name."""
    for line in text.splitlines():
        left, _, right = line.partition(" = ")
        if left.strip().lower() == name.lower():
            return float(right.split()[0])
    raise sim.SimulationError(f"{name} was not printed")


def settling_time(time, value, final, band, start):
    """Time after start from which value stays within band of final."""
    outside = numpy.flatnonzero(numpy.abs(value - final) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == value.size - 1:
        raise sim.SimulationError("a waveform never settles inside its band")
    return time[outside[-1] + 1] - start


def main():
    text = sim.run_deck("bias", "bias", minutes=10)

    sinks = [printed(text, load_current("on", k)) * 1e6 for k in range(SINKS)]
    icp_ref = printed(text, load_current("on", "icp")) * 1e6
    r1_kohm = printed(text, "v(vr1)") / TEST_CURRENT / 1e3
    preset_v = printed(text, "v(vctrl_held)")

    table = sim.read_table(sim.work_folder() / "bias.txt")
    time = table["time"]
    startup = max(settling_time(time, table[load_current("start", k).lower()], sinks[k] * 1e-6,
                                SETTLED * sinks[k] * 1e-6, EN_AT_NS * 1e-9) for k in range(SINKS))
    preset = max(settling_time(time, table[f"v(vctrl_{name})"], preset_v, PRESET_BAND, PRESET_AT_NS * 1e-9)
                 for name in ("low", "high"))

    figures = {
        "iref_min_ua": min(sinks),
        "iref_max_ua": max(sinks),
        "icp_ref_ua": icp_ref,
        "icp_ua": PUMP_RATIO * icp_ref,
        "r1_kohm": r1_kohm,
        "icp_r1_v": PUMP_RATIO * icp_ref * r1_kohm * 1e-3,
        "bias_ua": printed(text, "-i(vsupply_on)") * 1e6,
        "bias_off_na": printed(text, "-i(vsupply_off)") * 1e9,
        "startup_ns": startup * 1e9,
        "preset_v": preset_v,
        "preset_ns": preset * 1e9,
        "preset_ua": printed(text, "-i(vfilter_held)") * 1e6,
    }
    if not all(math.isfinite(value) for value in figures.values()):
        raise sim.SimulationError("a figure is not finite")
    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        sys.exit(f"bias: {error}")
