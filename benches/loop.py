import argparse
import os
import re
import resource
import sys

import numpy

import sim

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
VCO_HZ = 4.8e9
MAX_STEP = 1 / VCO_HZ / 50
EDGE_TIME = 30e-12
KICK_TIME = 5e-9
FIRST_EDGE = 10e-9
PRESET_TIME = 120e-9
PHASE_ERROR = 1e-9
PRESET_VOLTS = 0.85
SETTLED_RUN = 1.5e-6
LAST_CYCLES = 32
SETTLE_BAND = 100e-12

LEAVES = ("bias", "vco_core", "coil_vco", "vco_buf", "ilfd_core", "coil_ilfd", "coil_shunt", "ilfd_buf",
          "tspc_div2", "pfd", "cp", "lpf", "cml_buf")
TOPS = ("divider.spice", "pll.spice")
MODELS = sim.ROOT / "benches" / "behavioural" / "loop_models.spice"

# Typical codes, not searched
BAND = 4
TRIM = 8


def hierarchy(models):
    """The hierarchy files with each instance of a cell in models renamed to that cell's stand-in."""
    lines = []
    for top in TOPS:
        for line in (sim.ROOT / "analog" / "top" / top).read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                cell = [word for word in words[1:] if "=" not in word][-1]
                if cell in models:
                    line = re.sub(rf"(?<=\s){cell}(?=\s|$)", f"{cell}_model", line)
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


def deck(name, edges, release, start, stop, band, trim, probe=None):
    vdd = sim.vdd()
    codes = [f"rband{bit} band{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(band, 3))]
    codes += [f"rtrim{bit} trim{bit} {'vdd' if level else 0} 1k" for bit, level in enumerate(bits(trim, 4))]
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

* START-UP KICKS
* A noiseless run holds a symmetric oscillator at its balance point, so 30 fC is put across
* each tank once the supply is up. Both pulses are over long before release.
ikick_vco xpll.tankp xpll.tankn pulse(0 1m {KICK_TIME:.6e} 20p 20p 10p 1)
ikick_ilfd xpll.ilfdp xpll.ilfdn pulse(0 1m {KICK_TIME:.6e} 20p 20p 10p 1)

.option method=trap
.save v(ref_in) v(div) v(vctrl) i(vsupply){" v(xpll.up) v(xpll.dn)" if probe else ""}
.tran 1n {stop:.6e} 0 {MAX_STEP:.6e} uic

.control
set wr_singlescale
set wr_vecnames
run
{probe_script(probe)}
{edge_script("ref_in", "ref", vdd, start)}
{edge_script("div", "div", vdd, start)}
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


def simulate(name, models, edges, release, start, stop, band, trim, probe=None):
    text = deck(name, edges, release, start, stop, band, trim, probe)
    if models:
        log = sim.run(name, f"Howvane loop, {name}", hierarchy(models) + text)
    else:
        log = sim.run(name, f"Howvane loop, {name}", text, tops=TOPS)
    folder = sim.work_folder()
    reference = sim.read_table(folder / f"{name}_ref_edges.txt")["ref_edge"]
    divider = sim.read_table(folder / f"{name}_div_edges.txt")["div_edge"]
    wave = sim.read_table(folder / f"{name}_wave.txt")
    if probe is None:
        return reference, divider, wave
    levels = {key: float(value) for key, value in re.findall(r"(?m)^(up_level|dn_level)\s*=\s*(\S+)", log)}
    if len(levels) != 2:
        raise sim.SimulationError(f"{name}: the pump commands were not read at {probe:g} s")
    return reference, divider, wave, levels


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


def phase_step(models, band, trim):
    """The time up to which the preset reference is kept, the stepped edge, and the release time.

    The preset run holds preset throughout with the reference running from FIRST_EDGE, so it matches the
    settling run up to the step. The pump commands read once in that run give the PFD's state, and its edges
    the times at which the PFD is neutral. After the first such time past PRESET_TIME, the next reference edge
    is moved to PHASE_ERROR before the next divider edge, so the PFD starts that cycle neutral, and preset is
    released half-way between, with the pump idle."""
    stop = PRESET_TIME + 3 * PERIOD
    probe = reference_edges(PRESET_TIME - 2 * PERIOD)[-1] - 50e-12
    reference, divider, _, levels = simulate("loop_preset", models, reference_edges(stop), 1.0, probe, stop,
                                             band, trim, probe)
    high = {key: value > sim.vdd() / 2 for key, value in levels.items()}
    state = "up" if high["up_level"] and not high["dn_level"] else "down" if high["dn_level"] and not high["up_level"] else "neutral"
    for neutral in neutral_times(state, probe, reference, divider):
        following = divider[divider > neutral]
        if neutral > PRESET_TIME and following.size and following[0] - PHASE_ERROR > neutral + 0.5e-9:
            stepped = following[0] - PHASE_ERROR
            print(f"preset: PFD {state} at {probe * 1e9:.2f} ns, neutral at {neutral * 1e9:.2f} ns")
            return neutral, stepped, (neutral + stepped) / 2
    raise sim.SimulationError("no divider edge while the loop is preset leaves room for the phase step")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", default="", help="comma-separated cells to run as stand-ins, or all")
    arguments = parser.parse_args()
    models = set(LEAVES) if arguments.models == "all" else {cell for cell in arguments.models.split(",") if cell}
    if models - set(LEAVES):
        raise SystemExit(f"no such cell: {', '.join(sorted(models - set(LEAVES)))}")

    # PRESET AND PHASE STEP
    band, trim = BAND, TRIM
    kept, stepped, release = phase_step(models, band, trim)
    stop = release + SETTLED_RUN
    edges = reference_edges(stop, kept + 1e-12, stepped)

    # SETTLING RUN
    reference, divider, wave = simulate("loop", models, edges, release, release - PERIOD, stop, band, trim)
    reference = reference[reference > release]
    error = offsets(reference, divider)
    print(f"reference leads the divider by {error[0] * 1e12:.0f} ps at release")

    # FIGURES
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
        settled = stop

    time = wave["time"]
    window = (time >= last[0]) & (time <= last[-1])
    final = (time >= last[-1] - PERIOD) & (time <= last[-1])
    figures = {"lock_error_ps": lock_error * 1e12, "settle_us": (settled - release) * 1e6,
               "vctrl_final_v": numpy.mean(wave["v(vctrl)"][final])}
    if not models:
        figures["power_mw"] = -sim.vdd() * numpy.mean(wave["i(vsupply)"][window]) * 1e3
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    sim.write_figures(figures)

    if os.environ.get("PLOT_DIR"):
        plot(os.environ["PLOT_DIR"], release, reference, error, time, wave["v(vctrl)"])


def plot(folder, release, reference, error, time, vctrl):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot((time - release) * 1e6, vctrl)
    top.set_ylabel("vctrl (V)")
    bottom.plot((reference - release) * 1e6, error * 1e12, ".", markersize=2)
    bottom.axhspan(-SETTLE_BAND * 1e12, SETTLE_BAND * 1e12, color="0.9")
    bottom.set_ylabel("div - ref_in (ps)")
    bottom.set_xlabel("time after preset release (us)")
    top.set_xlim(0, None)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "lock_transient.png"))


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
