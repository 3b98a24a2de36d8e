import math
import sys

import numpy

import sim

SINKS = 6
PUMP_RATIO = 10
R1_UNITS = 8  # as in the lpf cell
TEST_CURRENT = 10e-6
EN_AT_NS = 10
PRESET_AT_NS = 10
STOP_NS = 1500
SETTLED = 0.10  # start-up band, share of the final current
PRESET_BAND = 0.010  # volts

CONSUMER = "l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
PUMP_UNIT = "l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74"
PFET = "sky130_fd_pr__pfet_01v8"


def loaded_bias(name, supply, enable, load_supply="vload"):
    """A bias cell with a consumer's diode on every sink and the pump's mirror unit on icp_ref."""
    ports = " ".join(f"{name}_iref{k}" for k in range(SINKS))
    lines = [f"x{name} {supply} vss {enable} {ports} {name}_icp bias"]
    lines += [f"x{name}_load{k} {name}_iref{k} {name}_iref{k} {load_supply} {load_supply} {PFET} {CONSUMER}"
              for k in range(SINKS)]
    lines.append(f"x{name}_loadicp {name}_icp {name}_icp {load_supply} {load_supply} {PFET} {PUMP_UNIT}")
    return lines


def load_current(name, port):
    return f"@m.x{name}_load{port}.m{PFET}[id]"


def deck(vdd):
    chain = ["vr1"] + [f"r1_{k}" for k in range(1, R1_UNITS)] + ["vss"]
    lines = [f"vload vload vss {vdd}", "vground vss 0 0"]

    # BIAS ENABLED, DC
    lines.append(f"vsupply_on supply_on vss {vdd}")
    lines += loaded_bias("on", "supply_on", "supply_on")

    # BIAS DISABLED
    lines.append(f"vsupply_off supply_off vss {vdd}")
    lines += loaded_bias("off", "supply_off", "vss")

    # BIAS START-UP
    # Every node starts at 0 V, the supply ramps in 1 ns and en rises at EN_AT_NS.
    lines.append(f"vsupply_start supply_start vss pwl(0 0 1n {vdd})")
    lines.append(f"venable enable_source vss pulse(0 {vdd} {EN_AT_NS}n 30p 30p 1 2)")
    lines.append("renable enable_source enable 100")
    lines += loaded_bias("start", "supply_start", "enable", "supply_start")

    # R1 COPY
    lines.append(f"itest vss vr1 {TEST_CURRENT}")
    lines += [f"xr1copy{k} {chain[k]} {chain[k + 1]} vss sky130_fd_pr__res_high_po_2p85 l=8.95" for k in range(R1_UNITS)]

    # LOOP FILTER PRESET
    # The plate stands in for the varactor and pump load on vctrl.
    lines.append(f"vfilter_held filter_held vss {vdd}")
    lines.append("xheld filter_held vss filter_held vctrl_held lpf")
    lines.append(f"vfilter filter vss {vdd}")
    lines.append(f"vpreset preset_source vss pulse(0 {vdd} {PRESET_AT_NS}n 30p 30p 1 2)")
    lines.append("rpreset preset_source preset 100")
    initial = []
    for name, start in (("low", 0.0), ("high", vdd)):
        lines.append(f"x{name} filter vss preset vctrl_{name} lpf")
        lines.append(f"xload_{name} vctrl_{name} vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1")
        nodes = [f"vctrl_{name}", f"x{name}.zero"] + [f"x{name}.r{k}" for k in range(1, R1_UNITS)]
        initial += [f"v({node})={start:g}" for node in nodes]
    lines.append(".ic " + " ".join(initial))

    # ANALYSES
    on_currents = " ".join(f"{load_current('on', k)}" for k in list(range(SINKS)) + ["icp"])
    start_currents = [load_current("start", k) for k in range(SINKS)]
    lines += [".option method=trap", ".control", "set num_threads=1",
              f"save all {on_currents} {' '.join(start_currents)}", "op"]
    lines += [f"print {load_current('on', k)}" for k in list(range(SINKS)) + ["icp"]]
    lines += ["print -i(vsupply_on)", "print -i(vsupply_off)", "print -i(vfilter_held)",
              "print v(vctrl_held)", "print v(vr1)",
              f"tran 0.1n {STOP_NS}n 0 1n",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata startup.txt {' '.join(start_currents)} v(vctrl_low) v(vctrl_high)",
              ".endc"]
    return "\n".join(lines)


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
    vdd = sim.vdd()
    text = sim.run("bias", "* bias and loop filter preset", deck(vdd), minutes=10)

    sinks = [printed(text, load_current("on", k)) * 1e6 for k in range(SINKS)]
    icp_ref = printed(text, load_current("on", "icp")) * 1e6
    r1_kohm = printed(text, "v(vr1)") / TEST_CURRENT / 1e3
    preset_v = printed(text, "v(vctrl_held)")

    table = sim.read_table(sim.work_folder() / "startup.txt")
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
