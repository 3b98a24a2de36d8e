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
PHASE_ERROR = 1e-9
PRESET_TIME = 120e-9
SETTLED_RUN = 2.5e-6
LAST_CYCLES = 32
SETTLE_BAND = 100e-12
EDGE_TIME = 30e-12

LEAVES = ("bias", "vco_core", "coil_vco", "vco_buf", "ilfd_core", "coil_ilfd", "coil_shunt", "ilfd_buf",
          "tspc_div2", "pfd", "cp", "lpf", "cml_buf")
TOPS = ("divider.spice", "pll.spice")
MODELS = sim.ROOT / "benches" / "behavioural" / "loop_models.spice"

# Typical codes until the band and trim searches below run on the leaves
BAND = 4
TRIM = 8


def hierarchy(models):
    """The hierarchy files with each instance of a cell in models renamed to that cell's stand-in."""
    lines = []
    for top in TOPS:
        for line in (sim.ROOT / "analog" / "top" / top).read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                cells = [word for word in words[1:] if "=" not in word]
                if cells[-1] in models:
                    line = re.sub(rf"(?<=\s){cells[-1]}(?=\s|$)", f"{cells[-1]}_model", line)
            lines.append(line)
    return "\n".join([f'.include "{MODELS}"', *lines])


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def reference_wave(phase, stop):
    """PWL points of a 150 MHz square wave with its rising edges at phase + k * PERIOD."""
    vdd = sim.vdd()
    points = [(0.0, 0.0)]
    start = phase - PERIOD * numpy.ceil(phase / PERIOD)
    edge = start
    while edge < stop:
        for time, level in ((edge, 0.0), (edge + EDGE_TIME, vdd), (edge + PERIOD / 2, vdd),
                            (edge + PERIOD / 2 + EDGE_TIME, 0.0)):
            if time > points[-1][0]:
                points.append((time, level))
        edge += PERIOD
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def deck(phase, release, stop, band, trim):
    vdd = sim.vdd()
    codes = [f"vband{bit} band{bit} 0 {level * vdd:g}" for bit, level in enumerate(bits(band, 3))]
    codes += [f"vtrim{bit} trim{bit} 0 {level * vdd:g}" for bit, level in enumerate(bits(trim, 4))]
    return f"""
* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd:g}
ven en_source 0 {vdd:g}
ren en_source en 1k
vpreset preset_source 0 pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + 100e-12:.6e} 0)
rpreset preset_source preset 1k
{chr(10).join(codes)}

* REFERENCE
vref ref_source 0 pwl({reference_wave(phase, stop)})
rref ref_source ref_in 50

* LOOP
xpll vdd 0 en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl pll_core
coutp outp 0 100f
coutn outn 0 100f

* START-UP KICKS
* A noiseless run holds a symmetric oscillator at its balance point, so 50 fC is put across
* each tank just after the operating point. Both pulses are over long before release.
ikick_vco xpll.tankp xpll.tankn pulse(0 1m 100p 20p 20p 30p 1)
ikick_ilfd xpll.ilfdp xpll.ilfdn pulse(0 1m 100p 20p 20p 30p 1)

.option method=trap klu
.save v(ref_in) v(div) v(vctrl) i(vsupply)
.tran 1n {stop:.6e} 0 {MAX_STEP:.6e}

.control
set wr_singlescale
set wr_vecnames
run
{edge_script("ref_in", "ref", vdd)}
{edge_script("div", "div", vdd)}
linearize v(vctrl) i(vsupply)
wrdata wave.txt v(vctrl) i(vsupply)
setplot new
let index = vector(tran1.ref_count)
let ref_edge = tran1.ref_edges
wrdata ref_edges.txt ref_edge
setplot new
let index = vector(tran1.div_count)
let div_edge = tran1.div_edges
wrdata div_edges.txt div_edge
.endc
"""


def edge_script(node, name, vdd):
    """Control lines that measure every rising crossing of node at vdd/2 into the vector NAME_edges."""
    return f"""let length_{name} = length(v({node}))
let high_{name} = v({node}) gt {vdd / 2:g}
let {name}_count = floor(mean(high_{name}[1, length_{name} - 1] gt high_{name}[0, length_{name} - 2]) * (length_{name} - 1) + 0.5)
let {name}_edges = vector({name}_count)
let k = 0
while k < {name}_count
  let rise = k + 1
  meas tran edge when v({node})={vdd / 2:g} rise=$&rise
  let {name}_edges[k] = edge
  let k = k + 1
end"""


def simulate(name, models, phase, release, stop, band, trim):
    text = deck(phase, release, stop, band, trim)
    if models:
        sim.run(name, f"Howvane loop, {name}", hierarchy(models) + text)
    else:
        sim.run(name, f"Howvane loop, {name}", text, tops=TOPS)
    folder = sim.work_folder()
    return (sim.read_table(folder / "ref_edges.txt")["ref_edge"], sim.read_table(folder / "div_edges.txt")["div_edge"],
            sim.read_table(folder / "wave.txt"))


def offsets(reference, divider):
    """For each reference edge, the nearest divider edge's offset from it (positive when the reference leads)."""
    places = numpy.clip(numpy.searchsorted(divider, reference), 1, divider.size - 1)
    after, before = divider[places] - reference, divider[places - 1] - reference
    return numpy.where(numpy.abs(after) < numpy.abs(before), after, before)


def place_reference(models, band, trim):
    """Reference phase whose first edge after release leads the divider by PHASE_ERROR."""
    phase = 0.0
    for attempt in range(3):
        reference, divider, _ = simulate("loop_preset", models, phase, 1.0, PRESET_TIME + 2 * PERIOD, band, trim)
        if divider.size < 4:
            raise sim.SimulationError("the divider gives no edges while the loop is preset")
        lead = offsets(reference, divider)[reference > PRESET_TIME][0]
        print(f"preset run {attempt + 1}: reference leads the divider by {lead * 1e12:.0f} ps at release")
        if attempt and abs(lead - PHASE_ERROR) < 20e-12:
            break
        phase = (divider[divider > PRESET_TIME + PHASE_ERROR][0] - PHASE_ERROR) % PERIOD
    return phase


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", default="", help="comma-separated cells to run as stand-ins, or all")
    arguments = parser.parse_args()
    models = set(LEAVES) if arguments.models == "all" else {cell for cell in arguments.models.split(",") if cell}
    if models - set(LEAVES):
        raise SystemExit(f"no such cell: {', '.join(sorted(models - set(LEAVES)))}")

    band, trim = BAND, TRIM
    phase = place_reference(models, band, trim)
    release, stop = PRESET_TIME, PRESET_TIME + SETTLED_RUN
    reference, divider, wave = simulate("loop", models, phase, release, stop, band, trim)

    reference = reference[reference > release]
    error = offsets(reference, divider)
    print(f"reference leads the divider by {error[0] * 1e12:.0f} ps at release")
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
