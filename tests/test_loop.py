import re

import numpy
import pytest

import calibration
import checks
import loop
import measure
import sim

PERIOD = loop.PERIOD


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return 1.8


# NGSPICE FAILURE LINES

FAILURES = [
    "doAnalyses: TRAN:  Timestep too small; time = 1.08768e-11, timestep = 5.2125e-24: trouble with node \"x1.n\"",
    "doAnalyses: Too many iterations without convergence",
    "Transient solution failed -",
    "DC solution failed -",
    "Warning: transient analysis failed",
    "Error: Transient op failed, cause unrecorded",
    "Error: measure  edge failed:",
    " meas edge failed!",
    "run simulation(s) aborted",
    "Error: -1043.11 out of range for cosh",
    "Note: iteration limit reached",
]

ORDINARY = """Note: Compatibility modes selected: hs a
Circuit: * Howvane loop, band_5_trim_6
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Warning: source stepping failed
Note: Source stepping completed
Warning: KLU ReFactor failed. Factoring again...
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 4339
Note: Simulation executed from .control section
"""


@pytest.mark.parametrize("line", FAILURES)
def test_error_pattern_catches_each_failure_line(line):
    assert sim.ERROR.search(ORDINARY + line + "\n") is not None


def test_error_pattern_passes_an_ordinary_log():
    assert sim.ERROR.search(ORDINARY) is None


# WINDOW COUNTS AND SEARCHES

def test_window_count_of_a_trim_and_a_band_window():
    assert calibration.window_count(2.41e9 / 8, 16) == 128
    assert calibration.window_count(2.39e9 / 8, 16) == 127
    assert calibration.window_count(4.81e9 / 16, 32) == 256
    assert calibration.window_count(4.79e9 / 16, 32) == 255


def counter(table):
    seen = []

    def count(code):
        seen.append(code)
        return table[code]

    return count, seen


# ILFD counts fall as the trim code rises, 2.3 counts a code, 128 between codes 6 and 7
TRIM_COUNTS = [142, 140, 137, 135, 133, 131, 129, 126, 124, 122, 119, 117, 115, 113, 110, 108]


def test_trim_search_keeps_the_code_whose_middle_is_nearer():
    count, seen = counter(TRIM_COUNTS)
    assert calibration.successive_approximation(count, 4, 128, rising=False) == (6, 6, 7)
    assert seen[:4] == [8, 4, 6, 7]


def test_trim_search_moves_to_the_neighbour_when_it_is_nearer():
    counts = list(TRIM_COUNTS)
    counts[6], counts[7] = 130, 128  # code 6 sits 2.5 from the target by its middle, code 7 0.5
    count, _ = counter(counts)
    assert calibration.successive_approximation(count, 4, 128, rising=False)[0] == 7


def test_trim_search_keeps_the_first_code_on_a_tie():
    counts = list(TRIM_COUNTS)
    counts[6], counts[7] = 128, 127  # middles 128.5 and 127.5
    count, _ = counter(counts)
    assert calibration.successive_approximation(count, 4, 128, rising=False)[0] == 6


# VCO counts rise with the band, 4 counts a band
BAND_COUNTS = [240, 244, 248, 252, 257, 261, 265, 269]


def test_band_search_rises_with_the_code():
    count, seen = counter(BAND_COUNTS)
    assert calibration.successive_approximation(count, 3, 256, rising=True) == (4, 3, 4)
    assert seen[:3] == [4, 2, 3]


def test_band_search_at_the_top_of_the_range_measures_the_band_below():
    count, seen = counter([200, 204, 208, 212, 216, 220, 224, 228])
    assert calibration.successive_approximation(count, 3, 256, rising=True) == (7, 7, 6)
    assert 6 in seen


def test_band_search_by_whole_counts_keeps_the_nearer_where_middles_tie():
    counts = [238, 243, 248, 253, 258, 263, 268, 273]
    count, _ = counter(counts)
    assert calibration.successive_approximation(count, 3, 256, rising=True, whole=True) == (4, 3, 4)
    count, _ = counter(counts)
    assert calibration.successive_approximation(count, 3, 256, rising=True) == (3, 3, 4)


def test_band_search_by_whole_counts_keeps_the_last_trial_on_a_tie():
    count, _ = counter([238, 243, 248, 254, 258, 263, 268, 273])
    assert calibration.successive_approximation(count, 3, 256, rising=True, whole=True) == (3, 3, 4)


def test_band_search_is_not_the_trim_search():
    count, _ = counter(BAND_COUNTS)
    assert calibration.successive_approximation(count, 3, 256, rising=False)[0] != 4


def test_divided_counts_fast_cycles_in_each_slow_cycle():
    time = numpy.linspace(0, 40e-9, 400001)
    fast = numpy.sin(2 * numpy.pi * 4.8e9 * time)
    slow = numpy.sin(2 * numpy.pi * 4.8e9 / 16 * time - 0.3)
    frequency, inside = calibration.divided(time, fast, slow, 5e-9, 0.0, 0.0)
    assert frequency == pytest.approx(3e8, rel=1e-5)
    assert inside.tolist() == [16] * (inside.size)


def test_divided_needs_three_divider_edges():
    time = numpy.linspace(0, 5e-9, 5001)
    with pytest.raises(measure.MeasurementError):
        calibration.divided(time, numpy.sin(2 * numpy.pi * 4.8e9 * time), numpy.sin(2 * numpy.pi * 3e8 * time),
                            0.0, 0.0, 0.0)


def test_fit_returns_the_gain_and_curvature():
    points = (0.6, 0.85, 1.1)
    frequencies = [4.8e9 + 220e6 * (v - 0.85) + 80e6 * (v - 0.85) ** 2 for v in points]
    found = calibration.fit(points, frequencies)
    assert found["f_centre"] == pytest.approx(4.8e9, abs=1)
    assert found["kvco"] == pytest.approx(220e6, rel=1e-9)
    assert found["kvco2"] == pytest.approx(80e6, rel=1e-6)
    assert (found["v_low"], found["v_high"]) == (0.6, 1.1)
    assert calibration.frequency(found, 1.0) == pytest.approx(4.8e9 + 33e6 + 1.8e6, rel=1e-9)


@pytest.mark.parametrize("points, frequencies", [
    ((0.6, 0.85), (4.7e9, 4.8e9)),
    ((0.85, 0.6, 1.1), (4.8e9, 4.7e9, 4.9e9)),
    ((0.6, 0.85, 1.1), (4.9e9, 4.8e9, 4.7e9)),
])
def test_fit_rejects_too_few_points_unordered_points_and_a_falling_gain(points, frequencies):
    with pytest.raises(measure.MeasurementError):
        calibration.fit(points, frequencies)


# REFERENCE PLACEMENT

def test_placed_reference_leads_the_divider_then_steps():
    divider = 3e-9 + 6.7e-9 * numpy.arange(12)
    edges, release = loop.placed_reference(divider, 40e-9, 1e-9, 3)
    last = numpy.flatnonzero(divider >= 40e-9)[0]
    numpy.testing.assert_allclose(edges[-3:], divider[last] - 1e-9 + PERIOD * numpy.arange(3), rtol=0, atol=1e-15)
    numpy.testing.assert_allclose(edges[1:-3], divider[1:last] - loop.LEAD, rtol=0, atol=1e-15)
    assert edges[0] == pytest.approx(divider[1] - 2 * loop.LEAD, abs=1e-15)
    assert release == pytest.approx((divider[last - 1] + divider[last] - 1e-9) / 2, abs=1e-15)


def test_placed_reference_needs_divider_edges_after_the_preset():
    with pytest.raises(sim.SimulationError):
        loop.placed_reference(3e-9 + 6.7e-9 * numpy.arange(4), 40e-9, 1e-9, 3)


def test_neutral_check_fails_with_a_pump_command_high(supply):
    wave = {"time": numpy.array([0.0, 1e-9, 2e-9]), "v(xpll.up)": numpy.array([0.0, 0.0, 0.0]),
            "v(xpll.dn)": numpy.array([0.0, 1.8, 1.8])}
    loop.check_neutral(wave, 0.2e-9)
    with pytest.raises(sim.SimulationError):
        loop.check_neutral(wave, 1.5e-9)


# TRANSISTOR RUN

def test_tank_counts_in_each_divider_cycle():
    time = numpy.linspace(0, 25e-9, 500001)
    tank = numpy.sin(2 * numpy.pi * 4.8e9 * time + 0.1)
    divider = 1e-9 + PERIOD * numpy.arange(4)
    assert loop.tank_counts(time, tank, divider).tolist() == [32, 32, 32]
    fast = numpy.sin(2 * numpy.pi * 4.95e9 * time + 0.1)
    assert loop.tank_counts(time, fast, divider).tolist() == [33, 33, 33]


def test_tank_counts_needs_a_whole_divider_cycle():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        loop.tank_counts(time, numpy.sin(2 * numpy.pi * 4.8e9 * time), [2e-9])


def test_stretch_changes_of_offset_and_vctrl():
    offset = numpy.array([0, -20, -40, -60, 940, 780, 650, 540, 460]) * 1e-12
    vctrl = numpy.array([0.80, 0.79, 0.78, 0.77, 0.76, 0.80, 0.84, 0.86, 0.87])
    offset_change, vctrl_change = loop.stretch_changes(offset, vctrl, 4)
    numpy.testing.assert_allclose(offset_change, [-60e-12, -400e-12], rtol=0, atol=1e-18)
    numpy.testing.assert_allclose(vctrl_change, [-0.04, 0.11], rtol=0, atol=1e-12)


def test_stretch_changes_needs_every_stretch():
    with pytest.raises(measure.MeasurementError):
        loop.stretch_changes(numpy.zeros(8), numpy.zeros(8), 4)


def test_correction_of_a_step_up_beyond_the_drift():
    taken_back, right = loop.correction([-60e-12, -400e-12], [-0.04, 0.11], 1e-9)
    assert taken_back == pytest.approx(340e-12, abs=1e-18)
    assert right


def test_correction_of_a_step_down_beyond_the_drift():
    taken_back, right = loop.correction([-60e-12, 240e-12], [-0.04, -0.15], -1e-9)
    assert taken_back == pytest.approx(300e-12, abs=1e-18)
    assert right


@pytest.mark.parametrize("offset_change, vctrl_change, jump", [
    ([-60e-12, 240e-12], [-0.04, 0.11], 1e-9),  # the offset grows after a step up
    ([-60e-12, -400e-12], [-0.04, -0.08], 1e-9),  # vctrl falls against the unstepped stretch
    ([-60e-12, -400e-12], [-0.04, -0.15], -1e-9),  # a step down answered as a step up
    ([-200e-12, -380e-12], [-0.04, 0.11], 1e-9),  # the drift is larger than what is taken back beyond it
    ([200e-12, 20e-12], [-0.04, 0.11], 1e-9),  # the same, drifting the other way
    ([-600e-12, -600e-12], [0.0, 0.0], 1e-9),  # a frequency offset alone, no loop action
])
def test_correction_fails_on_a_wrong_sign_or_a_larger_drift(offset_change, vctrl_change, jump):
    assert not loop.correction(offset_change, vctrl_change, jump)[1]


def test_cycle_means_over_each_cycle(supply):
    time = numpy.linspace(0, 3 * PERIOD, 3001)
    value = 0.8 + 0.1 * numpy.sin(2 * numpy.pi * 4.8e9 * time) + 0.01 * (time > 2 * PERIOD)
    numpy.testing.assert_allclose(loop.cycle_means(time, value, [PERIOD, 2 * PERIOD, 3 * PERIOD]),
                                  [0.8, 0.8, 0.81], rtol=0, atol=1e-3)


def test_power_over_whole_cycles(supply):
    time = numpy.linspace(0, 4 * PERIOD, 4001)
    current = -(8e-3 + 2e-3 * numpy.sin(2 * numpy.pi * time / PERIOD))
    assert loop.power_mw(time, current, PERIOD, 3 * PERIOD) == pytest.approx(14.4, rel=1e-6)
    assert loop.power_mw(time, current, 0, 0.5 * PERIOD) == pytest.approx(
        1.8 * (8 + 4 / numpy.pi), rel=1e-4)


def test_power_fails_outside_the_record(supply):
    time = numpy.linspace(0, PERIOD, 101)
    with pytest.raises(measure.MeasurementError):
        loop.power_mw(time, -numpy.ones(101), 0.5 * PERIOD, 2 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        loop.power_mw(time, -numpy.ones(100), 0, PERIOD)


def test_settled_at_the_last_entry_into_the_band():
    edges = numpy.arange(8.0)
    offset = numpy.array([900, 500, 90, 120, 50, 20, -10, 5]) * 1e-12
    assert loop.settled(edges, offset, 100.0) == 4.0
    assert loop.settled(edges, numpy.full(8, 5e-12), 100.0) == 0.0
    assert loop.settled(edges, numpy.array([0, 0, 0, 0, 0, 0, 0, 200e-12]), 100.0) == 100.0


def test_preset_hold_against_the_divider(monkeypatch):
    monkeypatch.setitem(calibration.preset_cache, "volts", 0.806)
    found = loop.preset_figures({"vctrl_release_v": 0.8102})
    assert found["preset_v"] == 0.806
    assert found["preset_hold_mv"] == pytest.approx(4.2, abs=1e-9)
    assert loop.preset_figures({"vctrl_release_v": 0.8018})["preset_hold_mv"] == pytest.approx(4.2, abs=1e-9)


def test_placed_reference_leads_from_the_first_cycle_that_leaves_room():
    divider = 7.1e-9 + 6.66e-9 * numpy.arange(4)
    edges, release = loop.placed_reference(divider, 10e-9, 0.0, 2)
    numpy.testing.assert_allclose(edges, [7.1e-9 - 2 * loop.LEAD, 7.1e-9 - loop.LEAD, divider[1],
                                          divider[1] + PERIOD], rtol=0, atol=1e-15)
    assert release == pytest.approx((divider[0] + divider[1]) / 2, abs=1e-15)


# CODES AS DECK PARAMETERS

def test_code_bits_are_lsb_first():
    assert calibration.bits("band", 2, 3) == {"band0": 0, "band1": 1, "band2": 0}
    assert calibration.bits("band", 6, 3) == {"band0": 0, "band1": 1, "band2": 1}
    assert calibration.codes_parameters(4, 7) == {"band0": 0, "band1": 0, "band2": 1,
                                                  "trim0": 1, "trim1": 1, "trim2": 1, "trim3": 0}


@pytest.mark.parametrize("code", [-1, 8])
def test_code_bits_refuse_a_code_outside_the_bank(code):
    with pytest.raises(sim.SimulationError):
        calibration.bits("band", code, 3)


# PLAIN DECKS

BENCH_DECKS = sorted(path.stem for prefix in ("calibration", "loop", "model")
                     for path in sim.DECKS.glob(f"{prefix}_*.sp"))


def test_the_bench_decks_are_there():
    assert {"calibration_preset", "calibration_band", "calibration_trim", "calibration_fit", "loop_settling",
            "loop_transistor", "loop_behavioural"} <= set(BENCH_DECKS)


@pytest.mark.parametrize("deck", BENCH_DECKS)
def test_a_bench_deck_is_plain(deck):
    title, body = sim.deck_source(deck)
    lines = [line.strip().lower() for line in body.splitlines()]
    assert title.startswith("* ")
    assert "set num_threads=1" in lines
    assert lines.index(".control") < lines.index(".endc")
    assert not any(line.startswith((".include", ".lib", ".end ")) or line == ".end" for line in lines)
    outputs = sim.OUTPUT.findall(body)
    assert outputs and all(output.startswith(deck) for output in outputs)


@pytest.mark.parametrize("deck, parameters", [
    ("calibration_band", calibration.codes_parameters(2, 7) | {"preset_volts": 0.85, "vctrl_offset": 0.03,
                                                               "stop": 15.5e-9}),
    ("calibration_trim", calibration.bits("trim", 7, 4) | {"preset_volts": 0.85, "stop": 15e-9}),
    ("calibration_fit", calibration.bits("band", 2, 3) | {"volts0": 0.6, "volts1": 0.85, "volts2": 1.1, "stop": 1e-8}),
    ("loop_settling", calibration.codes_parameters(2, 7) | {"f_centre": 4.78e9, "kvco": 2.2e8, "kvco2": -7e7,
                                                           "v_centre": 0.85, "c_vctrl": 1.05e-12, "preset_volts": 0.85, "release": 4.7e-8,
                                                           "stop": 1.05e-6}),
    ("loop_transistor", calibration.codes_parameters(2, 7) | {"vctrl_start": 0.93, "vctrl_offset": 0.03,
                                                              "enable": 1.5e-8, "stop": 7.5e-8}),
    ("loop_behavioural", {"release": 1.27e-7, "stop": 1.13e-6}),
])
def test_a_deck_takes_every_value_that_its_search_sets(deck, parameters):
    checks.assert_deck_takes(deck, parameters)


@pytest.mark.parametrize("deck", ["calibration_band", "calibration_trim", "calibration_fit", "loop_settling",
                                  "loop_transistor"])
def test_a_high_code_bit_draws_from_vdd(deck):
    # a band pin draws 22 uA when high, which power_mw must see in vsupply's current
    body = sim.deck_source(deck, {"band1": 1} if deck != "calibration_trim" else {"trim1": 1})[1]
    sources = [line for line in body.splitlines() if line.startswith(("vband", "vtrim"))]
    assert sources and all(re.fullmatch(r"v(\w+) vdd \1_source \{\(1 - \1\) \* vdd\}", line) for line in sources)


# REFERENCE

def test_reference_line_holds_low_without_edges():
    assert loop.reference_line(None) == "vref ref_source 0 dc 0"


def test_reference_wave_rises_on_each_edge_and_halves_a_short_gap(supply):
    line = loop.reference_line(numpy.array([2e-9, 8e-9]))
    assert line.startswith("vref ref_source 0 pwl(") and line.endswith(")")
    points = numpy.array(line[line.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    rises = points[1:][numpy.diff(points[:, 1]) > 0]
    numpy.testing.assert_allclose(rises[:, 0], [2e-9 + loop.EDGE_TIME, 8e-9 + loop.EDGE_TIME], rtol=0, atol=1e-15)
    falls = points[1:][numpy.diff(points[:, 1]) < 0]
    numpy.testing.assert_allclose(falls[:, 0], [5e-9 + loop.EDGE_TIME, 8e-9 + PERIOD / 2 + loop.EDGE_TIME],
                                  rtol=0, atol=1e-14)
    assert points[:, 1].max() == pytest.approx(1.8)


# STAND-IN HIERARCHY

PLL = (sim.ROOT / "analog" / "top" / "pll.spice").read_text()
MODELS = loop.MODELS.read_text()


def test_the_fitted_stand_in_follows_pll_core():
    assert loop.stand_in_differences(PLL, MODELS) == []


@pytest.mark.parametrize("change, found", [
    (("cw_div div vss 13f", "cw_div div vss 26f"), "cw_div div vss 26f"),
    (("xlpf vdd vss preset vctrl lpf", "xlpf vdd vss preset vctrl lpf_trim"), "lpf_trim"),
    (("cw_div8 div8 vss 25f", "cw_div8 div8 vss 25f\ncw_slip slip vss 5f"), "cw_slip"),
])
def test_the_fitted_stand_in_fails_where_pll_core_moves(change, found):
    differences = loop.stand_in_differences(PLL.replace(*change), MODELS)
    assert differences and any(found in line for line in differences)


def test_a_change_inside_the_stand_in_oscillator_is_not_a_difference():
    assert loop.stand_in_differences(PLL.replace("cw_inj inj vss 10f", "cw_inj inj vss 12f"), MODELS) == []


def test_a_missing_stand_in_fails():
    assert loop.stand_in_differences(PLL, MODELS.replace("pll_core_model", "pll_core_other")) == \
        ["pll_core_model is missing"]


def test_hierarchy_renames_only_the_named_cells():
    text = loop.hierarchy({"pfd", "tspc_div2"})
    assert text.startswith("* Generated by benches/loop.py")
    assert "xpfd vdd vss ref_in div preset up upb dn dnb slip pfd_model" in text
    assert "xcp vdd vss cp_en icp_ref up upb dn dnb vctrl cp\n" in text
    assert text.count("tspc_div2_model") == 4 and "div_buf_model" not in text


# LOCK POINT INSIDE THE FIT

CODES = {"band": 2, "trim": 7, "trim_counts": {7: 127}, "f_centre": 4.78e9, "kvco": 2.2e8, "kvco2": -7e7,
         "v_centre": 0.85, "v_low": 0.6, "v_high": 1.1}


class TransistorRun(Exception):
    pass


def loop_up_to_the_transistor_run(monkeypatch, final_v):
    monkeypatch.setitem(calibration.preset_cache, "volts", 0.85)
    monkeypatch.setattr(loop, "settling_run", lambda codes, oscillator: {"oscillator": oscillator})
    monkeypatch.setattr(loop, "settling_figures", lambda wave: {"vctrl_final_v": final_v, "vctrl_release_v": 0.85})

    def transistor_run(codes, vctrl):
        raise TransistorRun(vctrl)

    monkeypatch.setattr(loop, "transistor_run", transistor_run)


@pytest.mark.parametrize("final_v", [0.55, 1.15])
def test_a_lock_point_outside_the_oscillator_fit_fails(monkeypatch, supply, final_v):
    loop_up_to_the_transistor_run(monkeypatch, final_v)
    with pytest.raises(sim.SimulationError, match="outside"):
        loop.loop_runs(CODES)


def test_the_transistor_run_starts_at_the_settling_run_lock_point(monkeypatch, supply):
    loop_up_to_the_transistor_run(monkeypatch, 0.934)
    with pytest.raises(TransistorRun) as started:
        loop.loop_runs(CODES)
    assert started.value.args == (0.934,)


def test_a_start_near_lock_stays():
    assert loop.start_vctrl(0.63, 4.8e9 + 4e6, CODES) == 0.63


@pytest.mark.parametrize("error", [30e6, -30e6])
def test_a_start_off_lock_moves_along_the_fit(error):
    gain = CODES["kvco"] + 2 * CODES["kvco2"] * (0.63 - CODES["v_centre"])
    assert loop.start_vctrl(0.63, 4.8e9 + error, CODES) == pytest.approx(0.63 - error / gain)


def test_a_start_where_the_fit_turns_over_fails():
    with pytest.raises(measure.MeasurementError):
        loop.start_vctrl(2.5, 4.9e9, CODES)


# TRIM SEARCH

def test_trim_search_runs_each_code_once_and_keeps_its_frequency(monkeypatch):
    runs = []
    counts = dict(enumerate(TRIM_COUNTS))

    def free_running(code, vdd):
        runs.append(code)
        return (counts[code] + 0.5) * calibration.LOGIC_HZ * 8 / (2 * calibration.TRIM_WINDOW)

    monkeypatch.setattr(calibration.ilfd, "free_running", free_running)
    monkeypatch.setattr(calibration.ilfd, "OFFSET_COUNTS", 0, raising=False)
    frequencies = {}
    assert calibration.trim_search(1.8, frequencies) == 6
    assert runs == [8, 4, 6, 7]
    assert sorted(frequencies) == [4, 6, 7, 8]
    assert calibration.window_count(frequencies[7] / 8, calibration.TRIM_WINDOW) == 126


def test_preset_volts_reads_the_operating_point(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(calibration, "preset_cache", {})

    def run_deck(name, deck, parameters=None, lines=(), tops=(), minutes=30):
        assert deck == "calibration_preset"
        (tmp_path / f"{name}.txt").write_text(" vdd v(vctrl)\n 1.71 0.8077\n")

    monkeypatch.setattr(sim, "run_deck", run_deck)
    assert calibration.preset_volts() == pytest.approx(0.8077)


def test_preset_volts_fails_without_vctrl(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(calibration, "preset_cache", {})
    monkeypatch.setattr(sim, "run_deck", lambda name, deck, *arguments, **options:
                        (tmp_path / f"{name}.txt").write_text(" vdd v(zero)\n 1.71 0.8077\n"))
    with pytest.raises(sim.SimulationError):
        calibration.preset_volts()


# TRANSISTOR RUN START

class Aligned(Exception):
    pass


def test_the_transistor_run_starts_from_a_plain_run_of_its_own_deck(monkeypatch, supply):
    from test_calibration import pll_table
    runs = []

    def simulate(name, deck, parameters, edges, lines=(), tops=()):
        runs.append((name, deck, parameters, edges, list(lines)))
        if name == "transistor_start":
            return pll_table(-0.04)
        raise Aligned

    monkeypatch.setattr(loop, "simulate", simulate)
    with pytest.raises(Aligned):
        loop.transistor_run(CODES, 0.93)
    (name, deck, parameters, edges, lines), align = runs
    assert deck == "loop_transistor" and edges is None and lines == []
    assert parameters["enable"] == parameters["stop"] == calibration.START_RUN
    assert parameters["vctrl_start"] == 0.93 and parameters["vctrl_offset"] == 0
    start = calibration.pll_start(pll_table(-0.04), 0.93)
    assert align[0] == "transistor_align" and align[2]["vctrl_offset"] == pytest.approx(start["v(vctrl)"])
    assert align[4] == [calibration.start_line(start, 0.93, "xpll.xvco", None)]
