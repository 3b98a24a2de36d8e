import argparse
import os
import re
import sys

import numpy

import calibration
import measure
import sim

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
TANK_CYCLES = 32
EDGE_TIME = 50e-12
PHASE_ERROR = 1e-9
PRESET_VOLTS = 0.85
RECOVERY = 1e-9
LEAD = 2e-9  # reference ahead of the divider while the pump is off
RUN_MINUTES = 30
SETTLE_BAND = 100e-12
LAST_CYCLES = 32

# SETTLING RUN
PHASE_DOMAIN_STEP = 40e-12
PRESET_TIME = 40e-9
SETTLED_RUN = 1.0e-6  # ss settles into +-100 ps 0.6 us after release, and the last 32 cycles must follow

# TRANSISTOR RUN
ALIGN_AFTER = 10e-9  # the ILFD has locked and the dividers run
STRETCH = 4  # reference cycles with no step, and after the step
STEP = 1e-9

# BEHAVIOURAL LOOP
MODEL_PRESET_TIME = 120e-9
KICK_TIME = 5e-9

LEAVES = ("bias", "vco_core", "coil_vco", "vco_buf", "ilfd_core", "coil_ilfd", "coil_shunt", "ilfd_buf",
          "tspc_div2", "div_buf", "pfd", "cp", "lpf", "cml_buf")
OSCILLATOR = ("vco_core", "coil_vco", "vco_buf", "ilfd_core", "coil_ilfd", "coil_shunt", "ilfd_buf", "tspc_div2",
              "cml_buf", "divider")
OSCILLATOR_NETS = ("inj", "clk2g4")
MODELS = sim.ROOT / "benches" / "behavioural" / "loop_models.spice"


# HIERARCHY

def hierarchy(models, oscillator=None):
    """The hierarchy files with each instance of a cell in models renamed to that cell's stand-in. With the
    fitted oscillator parameters, the oscillator, its buffers and the dividers give way to one phase-domain
    stand-in that drives div and div8, and the wire loads of the nets inside it go too."""
    lines = []
    for top in calibration.TOPS if oscillator is None else ("pll.spice",):
        for line in (sim.ROOT / "analog" / "top" / top).read_text().splitlines():
            words = line.split()
            if oscillator is not None and words and words[0][0] in "cC" and set(words[1:3]) & set(OSCILLATOR_NETS):
                continue
            if words and words[0][0] in "xX":
                cell = [word for word in words[1:] if "=" not in word][-1]
                if oscillator is not None and cell in OSCILLATOR:
                    continue
                if cell in models:
                    line = re.sub(rf"(?<=\s){cell}(?=\s|$)", f"{cell}_model", line)
            if oscillator is not None and top == "pll.spice" and words[:1] == [".ends"]:
                settings = " ".join(f"{key}={value:.6g}" for key, value in oscillator.items())
                lines += [f"xoscillator vdd vss vco_en vctrl band0 band1 band2 div div8 oscillator_model {settings}",
                          "rhold_outp outp vss 1g", "rhold_outn outn vss 1g"]
            lines.append(line)
    return "\n".join([f'.include "{MODELS}"', *lines])


# REFERENCE

def reference_wave(edges):
    """PWL points of a square wave with those rising edges. Each pulse lasts half a period, or half the gap
    to the next edge where a phase step shortens it."""
    vdd = sim.vdd()
    widths = numpy.minimum(PERIOD / 2, numpy.diff(edges, append=numpy.inf) / 2)
    points = ["0 0"]
    for edge, width in zip(edges, widths):
        points += [f"{edge:.6e} 0", f"{edge + EDGE_TIME:.6e} {vdd:g}", f"{edge + width:.6e} {vdd:g}",
                   f"{edge + width + EDGE_TIME:.6e} 0"]
    return " ".join(points)


def switching(at, rising):
    """PWL points of a control that switches once, at the given time."""
    vdd = sim.vdd()
    before, after = (0, vdd) if rising else (vdd, 0)
    return f"0 {before:g} {at:.6e} {before:g} {at + EDGE_TIME:.6e} {after:g}"


# RUNS

def simulate(name, lines, stop, step, vectors, models=(), oscillator=None, uic=False):
    """Run a pll_core deck and return its waveforms."""
    lines = lines + [".option method=trap", f".save {' '.join(vectors)}",
                     f".tran 1n {stop:.6e} 0 {step:.6e}{' uic' if uic else ''}", ".control", "set wr_singlescale",
                     "set wr_vecnames", "run", f"wrdata {name}.txt {' '.join(vectors)}", ".endc"]
    body = "\n".join(lines)
    if models or oscillator is not None:
        sim.run(name, f"Howvane loop, {name}", hierarchy(models, oscillator) + "\n" + body, minutes=RUN_MINUTES)
    else:
        sim.run(name, f"Howvane loop, {name}", body, tops=calibration.TOPS, minutes=RUN_MINUTES)
    return sim.read_table(sim.work_folder() / f"{name}.txt")


def divider_edges(wave):
    return measure.crossings(wave["time"], wave["v(div)"], sim.vdd() / 2, "rise")


def placed_reference(divider, after, offset, count):
    """Reference edges for a run whose pump is off until the reference is placed, and the time at which the pump
    is enabled. divider holds the divider's edges in the same run with no reference, which the pump being off
    leaves unchanged. From the first divider edge past after, count edges follow every PERIOD, the first offset
    before it. Each earlier divider edge from the first that leaves room gets an edge LEAD before it, and one
    more comes LEAD before the first of them, so the PFD is leading whatever state the operating point left
    it in, and it resets on every divider edge up to the placed one. The pump is enabled half-way between the
    last such divider edge and the placed edge."""
    divider = numpy.asarray(divider, dtype=float)
    before = numpy.concatenate([[-numpy.inf], divider[:-1]])
    room = numpy.flatnonzero(divider - 2 * LEAD >= numpy.maximum(before, 0) + RECOVERY)
    if room.size == 0:
        raise sim.SimulationError("no divider cycle is long enough to lead it twice")
    first = room[0]
    later = numpy.flatnonzero((divider >= after) & (numpy.arange(divider.size) > first))
    if later.size == 0:
        raise sim.SimulationError(f"{divider.size} divider edges, too few to place the reference after {after:g} s")
    last = later[0]
    placed = divider[last] - offset
    if placed - divider[last - 1] < 2 * RECOVERY:
        raise sim.SimulationError("the placed reference edge falls too near the divider edge before it")
    leading = divider[first:last] - LEAD
    edges = numpy.concatenate([[leading[0] - LEAD], leading, placed + PERIOD * numpy.arange(count)])
    return edges, (divider[last - 1] + placed) / 2


def check_neutral(wave, at):
    """Fail unless both pump commands are low when the pump is enabled."""
    vdd = sim.vdd()
    levels = {name: float(value_at(wave, f"v(xpll.{name})", at)) for name in ("up", "dn")}
    if any(level > vdd / 2 for level in levels.values()):
        raise sim.SimulationError(f"the PFD is not neutral when the pump is enabled at {at:g} s: {levels}")


def value_at(wave, name, times):
    return numpy.interp(times, wave["time"], wave[name])


def response(wave, start, step, codes, run, release_v):
    """The response to a phase step at start, from the step on: the offset at each reference edge and the mean
    of vctrl over the cycle that ends there."""
    vdd = sim.vdd()
    edges, offset = measure.edge_offsets(wave["time"], wave["v(ref_in)"], wave["v(div)"], vdd / 2)
    later = edges >= start - EDGE_TIME
    return {"time_s": edges[later] - edges[later][0], "offset_s": offset[later],
            "vctrl_v": cycle_means(wave["time"], wave["v(vctrl)"], edges[later]), "step_s": step, "vctrl_release_v": release_v,
            "band": codes["band"], "trim": codes["trim"], "run": run}


# SETTLING RUN

def settling_lines(codes, edges, release, oscillator):
    vdd = sim.vdd()
    lines = calibration.pll_lines(codes["band"], codes["trim"], vdd, vdd, switching(release, True),
                                  switching(release, False), None if edges is None else reference_wave(edges),
                                  tanks=False)
    return lines + (calibration.filter_ic(calibration.preset_volts()) if oscillator is not None else model_kicks())


def settling_run(codes, oscillator, models=()):
    """From the preset voltage and the corner's codes, released with a PHASE_ERROR step, until settled. A first
    run with no reference gives the divider's edges during preset."""
    uic = oscillator is None
    preset_time = MODEL_PRESET_TIME if uic else PRESET_TIME
    step = PHASE_DOMAIN_STEP if oscillator is not None else calibration.MAX_STEP
    stop = preset_time + 2 * PERIOD
    wave = simulate("settling_preset", settling_lines(codes, None, stop, oscillator), stop, step, ["v(div)"],
                    models, oscillator, uic)
    count = int(SETTLED_RUN / PERIOD) + 2
    edges, release = placed_reference(divider_edges(wave), preset_time, PHASE_ERROR, count)

    stop = release + SETTLED_RUN
    vectors = ["v(ref_in)", "v(div)", "v(vctrl)", "i(vsupply)", "v(xpll.up)", "v(xpll.dn)"]
    wave = simulate("settling", settling_lines(codes, edges, release, oscillator), stop, step, vectors, models,
                    oscillator, uic)
    check_neutral(wave, release)
    wave["release"], wave["stepped"] = release, edges[-count]
    return wave


def model_kicks():
    """A noiseless run from zero holds a symmetric oscillator at its balance point, so 30 fC goes across
    each stand-in tank once the supply is up, long before release."""
    return [".ic v(vctrl)=0.85 v(xpll.xlpf.zero)=0.85",
            f"ikick_vco xpll.tankp xpll.tankn pulse(0 1m {KICK_TIME:.6e} 20p 20p 10p 1)",
            f"ikick_ilfd xpll.ilfdp xpll.ilfdn pulse(0 1m {KICK_TIME:.6e} 20p 20p 10p 1)"]


def settling_figures(wave):
    """lock_error_ps over the last LAST_CYCLES reference cycles, settle_us, vctrl at release and at the end."""
    vdd = sim.vdd()
    time, release = wave["time"], wave["release"]
    lock_error = measure.lock_error(time, wave["v(ref_in)"], wave["v(div)"], vdd / 2, LAST_CYCLES)
    edges, offset = measure.edge_offsets(time, wave["v(ref_in)"], wave["v(div)"], vdd / 2)
    offset, edges = offset[edges > release], edges[edges > release]
    release_v = value_at(wave, "v(vctrl)", release)
    final = (time >= edges[-1] - PERIOD) & (time <= edges[-1])
    return {"lock_error_ps": lock_error * 1e12, "settle_us": (settled(edges, offset, time[-1]) - release) * 1e6,
            "vctrl_final_v": float(numpy.mean(wave["v(vctrl)"][final])), "vctrl_release_v": float(release_v),
            "release_error_mv": abs(release_v - PRESET_VOLTS) * 1e3}


def preset_figures(figures):
    """The preset divider's own voltage at the corner, and how far vctrl stood from it at release."""
    divider = calibration.preset_volts()
    return {"preset_v": divider, "preset_hold_mv": abs(figures["vctrl_release_v"] - divider) * 1e3}


def settled(edges, offset, stop):
    """The reference edge after which every offset stays inside SETTLE_BAND; stop if the last one is outside."""
    outside = numpy.flatnonzero(numpy.abs(offset) > SETTLE_BAND)
    if outside.size == 0:
        return edges[0]
    return edges[outside[-1] + 1] if outside[-1] + 1 < edges.size else stop


# TRANSISTOR RUN

def transistor_lines(codes, vctrl, edges, enable):
    vdd = sim.vdd()
    lines = calibration.pll_lines(codes["band"], codes["trim"], vdd, vdd, switching(enable, True), 0,
                                  None if edges is None else reference_wave(edges))
    return lines + calibration.filter_ic(vctrl) + calibration.kicks()


def transistor_run(codes, vctrl):
    """The whole loop on transistors, started in lock at vctrl with the corner's codes, with the pump off until
    the tanks run and the reference is placed on the divider. STRETCH cycles follow with no step, then STRETCH
    after the reference steps STEP early (run up) or late (run down). A first run with no reference and the
    pump off gives the divider's edges, and the two stepped runs are equal up to their step."""
    step = calibration.MAX_STEP
    stop = ALIGN_AFTER + PERIOD + 3e-9
    wave = simulate("transistor_align", transistor_lines(codes, vctrl, None, stop), stop, step, ["v(div)"])
    edges, enable = placed_reference(divider_edges(wave), ALIGN_AFTER, 0.0, 2 * STRETCH + 1)

    waves = {}
    for name, jump in (("up", STEP), ("down", -STEP)):
        stepped = edges.copy()
        stepped[-(STRETCH + 1):] -= jump
        placed = stepped[-(2 * STRETCH + 1):]
        stop = placed[-1] + 0.6 * PERIOD
        vectors = ["v(ref_in)", "v(div)", "v(vctrl)", "i(vsupply)", "v(xpll.tankp)", "v(xpll.tankn)",
                   "v(xpll.up)", "v(xpll.dn)"]
        waves[name] = simulate(f"transistor_{name}", transistor_lines(codes, vctrl, stepped, enable), stop, step,
                               vectors)
        check_neutral(waves[name], enable)
        waves[name] |= {"enable": enable, "placed": placed, "jump": jump}
    return waves


def tank_counts(time, tank, divider):
    """Rising zero crossings of the tank in each divider cycle, between successive rising divider edges."""
    divider = numpy.asarray(divider, dtype=float)
    if divider.size < 2:
        raise measure.MeasurementError(f"{divider.size} divider edges; a divider cycle needs two")
    return numpy.histogram(measure.crossings(time, tank, 0.0, "rise"), bins=divider)[0]


def stretch_changes(offset, vctrl, length, stretches=2):
    """For each stretch of length reference cycles: the offset change from its first edge to its last, and the
    change of vctrl from the cycle before the stretch to its last cycle. offset is one an edge; vctrl is the
    mean over the cycle that ends at each edge."""
    offset, vctrl = numpy.asarray(offset, dtype=float), numpy.asarray(vctrl, dtype=float)
    if offset.size < stretches * length or vctrl.size < stretches * length + 1 or length < 2:
        raise measure.MeasurementError(f"{offset.size} offsets and {vctrl.size} vctrl values are too few for "
                                       f"{stretches} stretches of {length} cycles")
    starts = length * numpy.arange(stretches)
    return offset[starts + length - 1] - offset[starts], vctrl[starts + length] - vctrl[starts]


def correction(offset_change, vctrl_change, jump):
    """Judge a stepped stretch against the unstepped one before it. A step that makes the divider lag by jump
    must take back more offset than the unstepped stretch drifted, beyond that drift, and raise vctrl against
    the unstepped stretch; a step the other way, the opposite. Returns the offset taken back and whether its
    sign and size and the sign of vctrl's move are right."""
    drift, stepped = offset_change
    sign = numpy.sign(jump)
    taken_back = -(stepped - drift) * sign
    return taken_back, bool(taken_back > abs(drift) and (vctrl_change[1] - vctrl_change[0]) * sign > 0)


def mean_between(time, value, start, stop):
    """Mean of value from start to stop, by its integral over the simulator's points."""
    time, value = measure._checked(time, value, ("time", "value"))
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"{start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate([[start], time[inside], [stop]])
    return float(numpy.trapezoid(numpy.interp(grid, time, value), grid)) / (stop - start)


def power_mw(time, current, start, stop):
    """vdd times the supply current averaged over start to stop."""
    return -sim.vdd() * mean_between(time, current, start, stop) * 1e3


def cycle_means(time, value, edges):
    """Mean of value over the reference cycle that ends at each edge, the first taken as one PERIOD long."""
    edges = numpy.asarray(edges, dtype=float)
    starts = numpy.concatenate([[edges[0] - PERIOD], edges[:-1]])
    return numpy.array([mean_between(time, value, start, stop) for start, stop in zip(starts, edges)])


def transistor_figures(waves):
    """Tank cycles in every divider cycle, the corrections and vctrl moves of both stepped runs, and power over
    the unstepped cycles of the first."""
    vdd = sim.vdd()
    figures, locked, found = {}, True, {}
    for name, wave in waves.items():
        time, placed = wave["time"], wave["placed"]
        edges, offset = measure.edge_offsets(time, wave["v(ref_in)"], wave["v(div)"], vdd / 2)
        edges, offset = placed_offsets(edges, offset, placed)
        vctrl = cycle_means(time, wave["v(vctrl)"], edges)
        offset_change, vctrl_change = stretch_changes(offset, vctrl, STRETCH)
        taken_back, right = correction(offset_change, vctrl_change, wave["jump"])

        divider = divider_edges(wave)
        divider = divider[(divider > placed[0] - PERIOD / 2) & (divider < placed[-1] + PERIOD / 2)]
        cycles = tank_counts(time, wave["v(xpll.tankp)"] - wave["v(xpll.tankn)"], divider)
        locked &= bool(numpy.all(cycles == TANK_CYCLES) and right)
        figures |= {f"cycles_min_{name}": int(cycles.min()), f"cycles_max_{name}": int(cycles.max()),
                    f"drift_{name}_ps": offset_change[0] * 1e12, f"correction_{name}_ps": taken_back * 1e12,
                    f"vctrl_move_{name}_mv": (vctrl_change[1] - vctrl_change[0]) * 1e3}
        found[name] = (edges, offset, vctrl)
        print(f"transistor run {name}: offsets {numpy.round(offset * 1e12).astype(int).tolist()} ps at the placed "
              f"edges, vctrl {numpy.round(vctrl, 4).tolist()} V over the cycles before them, tank cycles "
              f"{cycles.tolist()}", file=sys.stderr)
    edges = found["up"][0]
    figures["power_mw"] = power_mw(waves["up"]["time"], waves["up"]["i(vsupply)"], edges[0], edges[STRETCH])
    return figures, locked


def placed_offsets(edges, offset, placed):
    """The offsets at the placed reference edges, each matched to the measured edge within EDGE_TIME."""
    index = numpy.clip(numpy.searchsorted(edges, placed), 1, edges.size - 1)
    nearer = numpy.where(numpy.abs(edges[index] - placed) < numpy.abs(edges[index - 1] - placed), index, index - 1)
    if numpy.any(numpy.abs(edges[nearer] - placed) > EDGE_TIME):
        raise measure.MeasurementError("a placed reference edge was not found at ref_in")
    return edges[nearer], offset[nearer]


# BENCH

def loop_runs(codes=None):
    """Calibration at this corner, the settling run and the transistor run: the loop figures and the responses
    of both runs to their phase steps."""
    vdd = sim.vdd()
    if codes is None:
        codes = calibration.codes(vdd)
    oscillator = {"f_centre": codes["f_centre"], "kvco": codes["kvco"], "kvco2": codes["kvco2"],
                  "v_centre": codes["v_centre"]}

    # SETTLING RUN
    # The whole transistor loop would need over 30 minutes a corner to settle (doc/loop.md), so a
    # phase-domain oscillator and dividers fitted to the transistor VCO at this corner take its place,
    # with bias, PFD, pump and filter on transistors.
    settling = settling_run(codes, oscillator)
    figures = settling_figures(settling)
    figures |= preset_figures(figures) | {"band": codes["band"], "trim": codes["trim"],
                                          "trim_count_loop": codes["trim_count_loop"],
                                          "kvco_mhz_per_v": codes["kvco"] / 1e6}
    if codes["trim"] in codes["trim_counts"]:
        figures["trim_count"] = codes["trim_counts"][codes["trim"]]
    if not codes["v_low"] <= figures["vctrl_final_v"] <= codes["v_high"]:
        raise sim.SimulationError(f"the settling run locks at {figures['vctrl_final_v']:.3f} V, outside the "
                                  f"{codes['v_low']:g} to {codes['v_high']:g} V that the oscillator fit covers")

    # TRANSISTOR RUN
    transistor = transistor_run(codes, figures["vctrl_final_v"])
    found, locked = transistor_figures(transistor)
    figures |= found
    if not locked:
        print("the transistor run shows no lock: a divider cycle without 32 tank cycles, or a correction of the "
              "wrong sign or no larger than the drift", file=sys.stderr)
        figures["lock_error_ps"] = PERIOD * 1e12
    print("lock_error_ps, settle_us, vctrl_final_v, vctrl_release_v and release_error_mv come from the settling "
          "run, the rest from the transistor run", file=sys.stderr)

    settling_text = "settling run: bias, PFD, pump and filter on transistors; VCO, ILFD and dividers a fitted " \
                    "phase-domain stand-in"
    transistor_text = "transistor run: every block on transistors, started in lock"
    responses = {"settling": response(settling, settling["stepped"], PHASE_ERROR, codes, settling_text,
                                      figures["vctrl_release_v"])}
    for name, wave in transistor.items():
        responses[f"transistor_{name}"] = response(wave, wave["placed"][STRETCH], wave["jump"], codes,
                                                   transistor_text, figures["vctrl_final_v"])
    return figures, responses


def behavioural(models):
    """One settling run with the named leaves as stand-ins and the rest as transistors, at the typical codes of
    the stand-ins (not a product figure)."""
    codes = {"band": 4, "trim": 6}
    wave = settling_run(codes, None, models)
    figures = settling_figures(wave)
    if not models:
        figures["power_mw"] = power_mw(wave["time"], wave["i(vsupply)"], wave["time"][-1] - LAST_CYCLES * PERIOD,
                                       wave["time"][-1])
    return figures, wave


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", help="comma-separated cells to run as stand-ins, all, or none, in one "
                                         "settling run from preset")
    arguments = parser.parse_args()

    if arguments.models is not None:
        models = set(LEAVES) if arguments.models == "all" else set(arguments.models.split(",")) - {"", "none"}
        if models - set(LEAVES):
            raise SystemExit(f"no such cell: {', '.join(sorted(models - set(LEAVES)))}")
        figures, settling = behavioural(models)
        sim.write_figures(figures)
        return

    figures, responses = loop_runs()
    sim.write_figures(figures)
    if os.environ.get("PLOT_DIR"):
        plot(os.environ["PLOT_DIR"], responses)


def plot(folder, responses):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner = os.environ.get("SIGNOFF_CORNER", "")
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for name, label in (("settling", "settling run"), ("transistor_up", "transistor run, step up"),
                        ("transistor_down", "transistor run, step down")):
        run = responses[name]
        top.plot(run["time_s"] * 1e6, run["vctrl_v"], ".-", markersize=2, linewidth=0.8, label=label)
        bottom.plot(run["time_s"] * 1e6, run["offset_s"] * 1e12, ".", markersize=3)
    bottom.axhspan(-SETTLE_BAND * 1e12, SETTLE_BAND * 1e12, color="0.9")
    top.set_ylabel("vctrl (V)")
    bottom.set_ylabel("div - ref_in (ps)")
    bottom.set_xlabel("time after the phase step (us)")
    top.set_title(f"lock after a 1 ns phase step, {corner}", fontsize=10)
    top.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "lock_transient.png"))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
