import argparse
import os
import re
import sys

import numpy

import measure
import sim

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
VCO_HZ = 4.8e9
MAX_STEP = 1 / VCO_HZ / 50
PHASE_DOMAIN_STEP = 20e-12
EDGE_TIME = 30e-12
KICK_TIME = 5e-9
FIRST_EDGE = 10e-9
PRESET_TIME = 120e-9
PHASE_ERROR = 1e-9
PRESET_VOLTS = 0.85
SETTLED_RUN = 1.5e-6
TRANSISTOR_CYCLES = 10
LAST_CYCLES = 32
RUN_MINUTES = 30
SETTLE_BAND = 100e-12

LEAVES = ("bias", "vco_core", "coil_vco", "vco_buf", "ilfd_core", "coil_ilfd", "coil_shunt", "ilfd_buf",
          "tspc_div2", "pfd", "cp", "lpf", "cml_buf")
OSCILLATOR = ("vco_core", "coil_vco", "vco_buf", "ilfd_core", "coil_ilfd", "coil_shunt", "ilfd_buf", "tspc_div2",
              "cml_buf")
TOPS = ("divider.spice", "pll.spice")
MODELS = sim.ROOT / "benches" / "behavioural" / "loop_models.spice"
FIT_POINTS = (0.75, 0.95)
FIT_WINDOW = (5e-9, 15e-9)

# Codes that the vco and ilfd benches' searches choose at tt; this bench does not search
BAND = 4
TRIM = 6


def hierarchy(models, oscillator=None):
    """The hierarchy files with each instance of a cell in models renamed to that cell's stand-in. With the
    fitted oscillator parameters, the oscillator, its buffers and the dividers give way to one phase-domain
    stand-in that drives div and div8."""
    lines = []
    for top in TOPS if oscillator is None else ("pll.spice",):
        for line in (sim.ROOT / "analog" / "top" / top).read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                cell = [word for word in words[1:] if "=" not in word][-1]
                if oscillator is not None and cell in (*OSCILLATOR, "divider"):
                    continue
                if cell in models:
                    line = re.sub(rf"(?<=\s){cell}(?=\s|$)", f"{cell}_model", line)
            if oscillator is not None and top == "pll.spice" and words[:1] == [".ends"]:
                settings = " ".join(f"{key}={value:.6g}" for key, value in oscillator.items())
                lines.append(f"xoscillator vdd vss en vctrl band0 band1 band2 div div8 oscillator_model {settings}")
            lines.append(line)
    return "\n".join([f'.include "{MODELS}"', *lines])


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def reference_edges(stop, step_at=None, step_to=None):
    """Rising edges every PERIOD from FIRST_EDGE. From step_at on, the edges fall at step_to + k * PERIOD."""
    edges = FIRST_EDGE + PERIOD * numpy.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)
    if step_at is not None:
        edges = numpy.concatenate([edges[edges < step_at], numpy.arange(step_to, stop, PERIOD)])
    return edges


def reference_wave(edges):
    """PWL points of a square wave with those rising edges. Each pulse lasts half a period, or half the gap
    to the next edge where the phase step shortens it."""
    vdd = sim.vdd()
    widths = numpy.minimum(PERIOD / 2, numpy.diff(edges, append=numpy.inf) / 2)
    points = ["0 0"]
    for edge, width in zip(edges, widths):
        points += [f"{edge:.6e} 0", f"{edge + EDGE_TIME:.6e} {vdd:g}", f"{edge + width:.6e} {vdd:g}",
                   f"{edge + width + EDGE_TIME:.6e} 0"]
    return " ".join(points)


class Setup:
    """What runs behaviourally: stand-in cells by name, or the fitted phase-domain oscillator and dividers."""

    def __init__(self, models=(), oscillator=None, band=BAND, trim=TRIM):
        self.models, self.oscillator, self.band, self.trim = frozenset(models), oscillator, band, trim
        self.tank = oscillator is None
        self.max_step = MAX_STEP if self.tank else PHASE_DOMAIN_STEP


def deck(name, setup, edges, release, start, stop, probe=None, count_tank=False):
    vdd = sim.vdd()
    codes = [f"rband{bit} band{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(setup.band, 3))]
    codes += [f"rtrim{bit} trim{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(setup.trim, 4))]
    saves = ["v(ref_in)", "v(div)", "v(vctrl)", "i(vsupply)"]
    saves += ["v(xpll.up)", "v(xpll.dn)"] if probe is not None else []
    saves += ["v(xpll.tankp)", "v(xpll.tankn)"] if count_tank else []
    kicks = ""
    if setup.tank:
        kicks = f"""
* START-UP KICKS
* A noiseless run holds a symmetric oscillator at its balance point, so 30 fC is put across
* each tank once the supply is up. Both pulses are over long before release.
ikick_vco xpll.tankp xpll.tankn pulse(0 1m {KICK_TIME:.6e} 20p 20p 10p 1)
ikick_ilfd xpll.ilfdp xpll.ilfdn pulse(0 1m {KICK_TIME:.6e} 20p 20p 10p 1)
"""
    return f"""
* SUPPLY AND CONTROLS
* The run starts from zero (uic) at full supply, because the operating point needs gmin stepping,
* during which the varactor model reports range errors. Both filter capacitors start at the preset
* voltage, which the preset divider alone would take most of a microsecond to set.
vsupply vdd 0 {vdd:g}
ren en vdd 1k
vpreset preset_source 0 pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + 100e-12:.6e} 0)
rpreset preset_source preset 1k
{chr(10).join(codes)}

* REFERENCE
vref ref_source 0 pwl({reference_wave(edges)})
rref ref_source ref_in 50

* LOOP
xpll vdd 0 en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl pll_core
coutp outp 0 100f
coutn outn 0 100f
.ic v(vctrl)={PRESET_VOLTS:g} v(xpll.xlpf.zero)={PRESET_VOLTS:g}
{kicks}
.option method=trap
.save {" ".join(saves)}
.tran 1n {stop:.6e} 0 {setup.max_step:.6e} uic

.control
set wr_singlescale
set wr_vecnames
run
{probe_script(probe)}
{edge_script("ref_in", "ref", vdd, start)}
{edge_script("div", "div", vdd, start)}
{tank_script(name) if count_tank else ""}
linearize v(vctrl) i(vsupply)
wrdata {name}_wave.txt v(vctrl) i(vsupply)
setplot new
let index = vector(tran1.ref_count)
let ref_edge = tran1.ref_edges
wrdata {name}_ref_edges.txt ref_edge
setplot new
let index = vector(tran1.div_count)
let div_edge = tran1.div_edges
wrdata {name}_div_edges.txt div_edge
{cycles_script(name) if count_tank else ""}
.endc
"""


def probe_script(probe):
    """Control lines that print the pump commands at one instant, from which the PFD's state follows."""
    if probe is None:
        return ""
    return f"""meas tran up_level find v(xpll.up) at={probe:.6e}
meas tran dn_level find v(xpll.dn) at={probe:.6e}"""


def edge_script(node, name, vdd, start):
    """Control lines that measure each rising crossing of node at vdd/2 after start into the vector NAME_edges.
    The count uses the same rule as meas (from below the level to at or above it), so no meas runs past the end."""
    return f"""let points = length(time)
let later = time ge {start:.6e}
let high = v({node}) ge {vdd / 2:g}
let {name}_count = floor(mean((high[1, points - 1] gt high[0, points - 2]) * later[1, points - 1]) * (points - 1) + 0.5)
let {name}_edges = vector({name}_count)
let k = 0
while k < {name}_count
  let rise = k + 1
  meas tran edge when v({node})={vdd / 2:g} rise=$&rise from={start:.6e}
  let {name}_edges[k] = edge
  let k = k + 1
end"""


def tank_script(name):
    """Control lines that count the tank's rising zero crossings in each divider cycle into NAME_cycles.txt."""
    return f"""let tank_high = (v(xpll.tankp) - v(xpll.tankn)) ge 0
let tank_rise = tank_high[1, points - 1] gt tank_high[0, points - 2]
let cycles = vector(div_count - 1)
let k = 0
while k < div_count - 1
  let inside = (time[1, points - 1] gt div_edges[k]) * (time[1, points - 1] le div_edges[k + 1])
  let cycles[k] = floor(mean(tank_rise * inside) * (points - 1) + 0.5)
  let k = k + 1
end"""


def cycles_script(name):
    return f"""setplot new
let index = vector(tran1.div_count - 1)
let cycles = tran1.cycles
wrdata {name}_cycles.txt cycles"""


def simulate(name, setup, edges, release, start, stop, probe=None, count_tank=False):
    text = deck(name, setup, edges, release, start, stop, probe, count_tank)
    if setup.models or setup.oscillator is not None:
        log = sim.run(name, f"Howvane loop, {name}", hierarchy(setup.models, setup.oscillator) + text,
                      minutes=RUN_MINUTES)
    else:
        log = sim.run(name, f"Howvane loop, {name}", text, tops=TOPS, minutes=RUN_MINUTES)
    folder = sim.work_folder()
    result = {"reference": sim.read_table(folder / f"{name}_ref_edges.txt")["ref_edge"],
              "divider": sim.read_table(folder / f"{name}_div_edges.txt")["div_edge"],
              "wave": sim.read_table(folder / f"{name}_wave.txt")}
    if count_tank:
        result["cycles"] = sim.read_table(folder / f"{name}_cycles.txt")["cycles"]
    if probe is not None:
        levels = dict(re.findall(r"(?m)^(up_level|dn_level)\s*=\s*(\S+)", log))
        if len(levels) != 2:
            raise sim.SimulationError(f"{name}: the pump commands were not read at {probe:g} s")
        result["levels"] = {key: float(value) > sim.vdd() / 2 for key, value in levels.items()}
    return result


def offsets(reference, divider):
    """For each reference edge, the nearest divider edge's offset from it (positive when the reference leads)."""
    places = numpy.clip(numpy.searchsorted(divider, reference), 1, divider.size - 1)
    after, before = divider[places] - reference, divider[places - 1] - reference
    return numpy.where(numpy.abs(after) < numpy.abs(before), after, before)


def neutral_times(state, start, reference, divider):
    """Times after start at which the tri-state PFD returns to neutral, from its state at start and the edges."""
    events = sorted([(edge, "ref") for edge in reference[reference > start]] +
                    [(edge, "div") for edge in divider[divider > start]])
    times = []
    for time, source in events:
        if state == "neutral":
            state = "up" if source == "ref" else "down"
        elif (state, source) in (("up", "div"), ("down", "ref")):
            state = "neutral"
            times.append(time)
    return numpy.array(times)


def phase_step(name, setup):
    """The time up to which the preset reference is kept, the stepped edge, and the release time.

    The preset run holds preset throughout with the reference running from FIRST_EDGE, so it matches the
    later run up to the step. The pump commands read once in that run give the PFD's state, and its edges
    the times at which the PFD is neutral. After the first such time past PRESET_TIME, the next reference edge
    is moved to PHASE_ERROR before the next divider edge, so the PFD starts that cycle neutral, and preset is
    released half-way between, with the pump idle."""
    stop = PRESET_TIME + 3 * PERIOD
    probe = reference_edges(PRESET_TIME - 2 * PERIOD)[-1] - 50e-12
    run = simulate(f"{name}_preset", setup, reference_edges(stop), 1.0, probe, stop, probe)
    levels = run["levels"]
    state = {(True, False): "up", (False, True): "down"}.get((levels["up_level"], levels["dn_level"]), "neutral")
    for neutral in neutral_times(state, probe, run["reference"], run["divider"]):
        following = run["divider"][run["divider"] > neutral]
        if neutral > PRESET_TIME and following.size and following[0] - PHASE_ERROR > neutral + 0.5e-9:
            stepped = following[0] - PHASE_ERROR
            return neutral, stepped, (neutral + stepped) / 2
    raise sim.SimulationError(f"{name}: no divider edge while the loop is preset leaves room for the phase step")


def stepped_run(name, setup, length, count_tank=False):
    """Preset, a PHASE_ERROR step at release, then length seconds of the loop. Edges and offsets after release."""
    kept, stepped, release = phase_step(name, setup)
    stop = release + length
    run = simulate(name, setup, reference_edges(stop, kept + 1e-12, stepped), release, release - PERIOD, stop,
                   count_tank=count_tank)
    run["release"], run["stop"] = release, stop
    run["reference"] = run["reference"][run["reference"] > release]
    run["error"] = offsets(run["reference"], run["divider"])
    print(f"{name}: reference leads the divider by {run['error'][0] * 1e12:.0f} ps at release")
    return run


def settling_figures(run):
    """lock_error_ps over the last LAST_CYCLES reference cycles, settle_us and the final vctrl."""
    reference, divider, error, release = run["reference"], run["divider"], run["error"], run["release"]
    last = reference[-LAST_CYCLES:]
    counted = numpy.count_nonzero((divider > last[0] - PERIOD / 2) & (divider <= last[-1] + PERIOD / 2))
    lock_error = numpy.max(numpy.abs(error[-LAST_CYCLES:]))
    if counted != LAST_CYCLES:
        print(f"the divider gave {counted} edges in the last {LAST_CYCLES} reference cycles")
        lock_error = PERIOD
    outside = numpy.flatnonzero(numpy.abs(error) > SETTLE_BAND)
    if outside.size == 0:
        settled = release
    elif outside[-1] + 1 < reference.size:
        settled = reference[outside[-1] + 1]
    else:
        settled = run["stop"]
    time, vctrl = run["wave"]["time"], run["wave"]["v(vctrl)"]
    final = (time >= last[-1] - PERIOD) & (time <= last[-1])
    return {"lock_error_ps": lock_error * 1e12, "settle_us": (settled - release) * 1e6,
            "vctrl_final_v": numpy.mean(vctrl[final])}


def power(run, cycles):
    """Supply power over the last cycles reference cycles of a run."""
    time, current = run["wave"]["time"], run["wave"]["i(vsupply)"]
    window = (time >= run["reference"][-cycles - 1]) & (time <= run["reference"][-1])
    return -sim.vdd() * numpy.mean(current[window]) * 1e3


def fit_oscillator(band):
    """Frequency at PRESET_VOLTS and gain of the transistor VCO in band, with its buffers and the ILFD's gate
    load, from one run of two copies held at FIT_POINTS."""
    vdd = sim.vdd()
    lines = [f"vsupply vdd 0 {vdd:g}", "ren en vdd 1k"]
    lines += [f"rband{bit} band{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(band, 3))]
    for copy, volts in enumerate(FIT_POINTS):
        lines += [
            f"xbias{copy} vdd 0 en iref_vco{copy} iref_buf{copy} iref_cml{copy} spare3_{copy} spare4_{copy} "
            f"spare5_{copy} icp_ref{copy} bias",
            f"xpump_load{copy} icp_ref{copy} icp_ref{copy} vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 "
            "ad=3.48 as=5.22 pd=25.16 ps=37.74",
            f"vtune{copy} tune{copy} 0 {volts:g}",
            f"rtune{copy} tune{copy} vctrl{copy} 9.3k",
            f"xvco{copy} vdd 0 en vctrl{copy} band0 band1 band2 iref_vco{copy} tankp{copy} tankn{copy} vco_core",
            f"xcoil{copy} tankp{copy} tankn{copy} coil_vco",
            f"xbuf{copy} vdd 0 tankp{copy} tankn{copy} iref_buf{copy} inj{copy} vco_buf",
            f"xgate{copy} inj{copy} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
            f"xcml{copy} vdd 0 tankp{copy} tankn{copy} iref_cml{copy} outp{copy} outn{copy} cml_buf",
            f"coutp{copy} outp{copy} 0 100f",
            f"coutn{copy} outn{copy} 0 100f",
            f".ic v(tankp{copy})={vdd / 2 + 0.01:g} v(tankn{copy})={vdd / 2 - 0.01:g}"]
    tanks = " ".join(f"v(tankp{copy})-v(tankn{copy})" for copy in range(len(FIT_POINTS)))
    lines += [".option method=trap", f".tran 1n {FIT_WINDOW[1]:.6e} 0 {MAX_STEP:.6e}", ".control",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata fit_tanks.txt {tanks}", ".endc"]
    sim.run("loop_fit", "Howvane loop, oscillator fit", "\n".join(lines), minutes=RUN_MINUTES)
    table = sim.read_table(sim.work_folder() / "fit_tanks.txt")
    frequencies = []
    for copy in range(len(FIT_POINTS)):
        tank = table[f"v(tankp{copy})-v(tankn{copy})"]
        frequencies.append(measure.frequency(table["time"], tank, 0.0, start=FIT_WINDOW[0]))
    kvco = (frequencies[1] - frequencies[0]) / (FIT_POINTS[1] - FIT_POINTS[0])
    centre = frequencies[0] + kvco * (PRESET_VOLTS - FIT_POINTS[0])
    print(f"oscillator fit: {centre / 1e9:.4f} GHz at {PRESET_VOLTS:g} V, {kvco / 1e6:.1f} MHz/V in band {band}")
    return {"f_centre": centre, "kvco": kvco, "v_centre": PRESET_VOLTS}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", help="comma-separated cells to run as stand-ins, all, or none for the whole "
                                         "transistor loop in one settling run")
    arguments = parser.parse_args()
    figures = {}

    if arguments.models is not None:
        # ONE SETTLING RUN
        models = set(LEAVES) if arguments.models == "all" else set(arguments.models.split(",")) - {"", "none"}
        if models - set(LEAVES):
            raise SystemExit(f"no such cell: {', '.join(sorted(models - set(LEAVES)))}")
        settling = stepped_run("loop", Setup(models), SETTLED_RUN)
        figures |= settling_figures(settling)
        if not models:
            figures["power_mw"] = power(settling, LAST_CYCLES)
        transistor = None
    else:
        # SETTLING RUN
        # The whole transistor loop at 1/50 of the VCO cycle would need about 45 minutes to settle, over
        # the 30 a corner allows. A phase-domain oscillator and dividers, fitted to the transistor VCO at
        # this corner, take its place, with bias, PFD, pump and filter on transistors.
        settling = stepped_run("loop_settling", Setup(oscillator=fit_oscillator(BAND)), SETTLED_RUN)
        figures |= settling_figures(settling)

        # TRANSISTOR RUN
        # Ten reference cycles of the whole loop on transistors after the same phase step: the tank must
        # give 32 cycles in every divider cycle, and the offset must shrink.
        transistor = stepped_run("loop_transistor", Setup(), (TRANSISTOR_CYCLES + 0.5) * PERIOD, count_tank=True)
        error = transistor["error"][:TRANSISTOR_CYCLES]
        figures["power_mw"] = power(transistor, TRANSISTOR_CYCLES - 2)
        figures["cycles_min"] = numpy.min(transistor["cycles"])
        figures["cycles_max"] = numpy.max(transistor["cycles"])
        figures["correction_ps"] = (error[0] - error[-1]) * 1e12

        # The settling run stands for lock only where the transistor run shows the right count and a
        # shrinking offset; otherwise lock_error_ps reads a whole reference period, as for a lost edge.
        if figures["cycles_min"] != 32 or figures["cycles_max"] != 32 or abs(error[-1]) >= abs(error[0]):
            print("the transistor run shows no lock: wrong tank count or a growing offset")
            figures["lock_error_ps"] = PERIOD * 1e12

    sim.write_figures(figures)

    if os.environ.get("PLOT_DIR"):
        plot(os.environ["PLOT_DIR"], settling, transistor)


def plot(folder, settling, transistor):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for run, label in ((settling, "settling run"), (transistor, "transistor run")):
        if run is None:
            continue
        time = run["wave"]["time"] - run["release"]
        top.plot(time * 1e6, run["wave"]["v(vctrl)"], label=label)
        bottom.plot((run["reference"] - run["release"]) * 1e6, run["error"] * 1e12, ".", markersize=2)
    bottom.axhspan(-SETTLE_BAND * 1e12, SETTLE_BAND * 1e12, color="0.9")
    top.set_ylabel("vctrl (V)")
    bottom.set_ylabel("div - ref_in (ps)")
    bottom.set_xlabel("time after preset release (us)")
    top.set_xlim(0, None)
    if transistor is not None:
        top.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "lock_transient.png"))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
