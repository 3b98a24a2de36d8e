import json
import sys
from pathlib import Path

import numpy
import pytest

import checks
import sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def bench_module():
    return checks.script("model_bench_decks", ROOT / "benches" / "model.py")


bench = bench_module()


# DECK COPIES

MODEL_DECKS = sorted(path.stem for path in sim.DECKS.glob("model_*.sp"))


@pytest.mark.parametrize("deck", MODEL_DECKS)
def test_each_model_deck_copies_the_tail_and_routes_as_they_stand(deck):
    bench.check_copies(deck)


def fake_deck(tmp_path, monkeypatch, line):
    (tmp_path / "model_fake.sp").write_text(f"* fake deck\nvsupply vdd 0 {{vdd}}\n{line}\n")
    monkeypatch.setattr(bench.sim, "DECKS", tmp_path)


def test_a_stale_tail_device_fails(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "xinjection_load 0 inj 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=24")
    with pytest.raises(sim.SimulationError, match="tail"):
        bench.check_copies("model_fake")


@pytest.mark.parametrize("route", ["cw_inj inj 0 20f", "cw_clk2g4 clk2g4 0 5p", "cw_div8 div8 0 13f"])
def test_a_stale_route_fails(tmp_path, monkeypatch, route):
    fake_deck(tmp_path, monkeypatch, route)
    with pytest.raises(sim.SimulationError, match="route"):
        bench.check_copies("model_fake")


@pytest.mark.parametrize("text, value", [("10f", 10e-15), ("1.33p", 1.33e-12), ("2e-14", 2e-14), ("25F", 25e-15)])
def test_farads_reads_a_spice_capacitance(text, value):
    assert bench.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["10fF", "ten", "5n", ""])
def test_farads_refuses_what_it_cannot_read(text):
    with pytest.raises(sim.SimulationError):
        bench.farads(text)


def test_band_bits_are_lsb_first():
    assert bench.band_bits(3) == {"band0": 1, "band1": 1, "band2": 0}
    assert bench.band_bits(4) == {"band0": 0, "band1": 0, "band2": 1}


HOLDS = {f"hold_{side}{index}": 0.9 for side in "pn" for index in range(8)}


@pytest.mark.parametrize("deck, parameters", [
    ("model_vco", bench.band_bits(2) | {"vctrl_source": 0.85, "tune_ohms": 9.3e3, "stop": 6e-9}),
    ("model_filter", {"vctrl": 0.9345}),
    ("model_load", bench.band_bits(2) | {"vctrl": 0.9345, "pump_link": 1e12, "pump_hold": 1e-3}),
    ("model_overlap", {"vctrl": 0.934466, "stage_delay": 150e-12, "stop": 18.6667e-9}),
    ("model_pump_noise", {"vctrl": 0.934466}),
    ("model_pfd_noise", {"vctrl": 0.9345}),
    ("model_filter_noise", {"vctrl": 0.9345, "load": 1.096e-12}),
    ("model_chain_noise", {"trim0": 1, "trim1": 1, "trim2": 1, "trim3": 0}),
    ("model_tank_white", bench.band_bits(2) | {"vctrl": 0.9345} | HOLDS),
    ("model_tank_low", bench.band_bits(2) | {"vctrl": 0.9345} | HOLDS),
])
def test_the_bench_sets_every_value_of_a_model_deck(deck, parameters):
    checks.assert_deck_takes(deck, parameters)


# NOISE TABLES

def noise_table(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "spectrum.txt").write_text(text)


def test_noise_density_squares_the_spectrum(tmp_path, monkeypatch):
    noise_table(tmp_path, monkeypatch, " frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n")
    frequency, density = bench.noise_density("spectrum")
    numpy.testing.assert_allclose(frequency, [1e3, 1e4], rtol=1e-12)
    numpy.testing.assert_allclose(density, [4e-18, 1e-18], rtol=1e-12)


@pytest.mark.parametrize("text", [
    " frequency inoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n",  # the input-referred noise, not the output's
    " frequency onoise_spectrum\n 1e3 0\n 1e4 1e-9\n",
    " frequency onoise_spectrum\n 1e3 nan\n 1e4 1e-9\n",
])
def test_noise_density_refuses_a_garbled_spectrum(tmp_path, monkeypatch, text):
    noise_table(tmp_path, monkeypatch, text)
    with pytest.raises(sim.SimulationError):
        bench.noise_density("spectrum")


def test_noise_density_of_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.SimulationError):
        bench.noise_density("never_written")


# ILFD FIT

def bank(code):
    """A binary MIM bank: 1/f^2 linear in the code, 2.6 GHz at code 0 and 2.2 GHz at code 15."""
    return (2.6e9 ** -2 + (2.2e9 ** -2 - 2.6e9 ** -2) * code / 15) ** -0.5


def test_ilfd_fit_runs_only_the_codes_that_the_search_left(monkeypatch):
    runs = []

    def free_running(code, vdd):
        runs.append(code)
        return bank(code)

    monkeypatch.setattr(bench.ilfd, "free_running", free_running)
    free = bench.ilfd_fit(1.8, {7: bank(7), 8: bank(8)})
    assert runs == [0, 15]
    numpy.testing.assert_allclose(free, [bank(code) for code in range(16)], rtol=1e-9)


def test_ilfd_fit_keeps_the_searched_frequency_not_a_new_run(monkeypatch):
    monkeypatch.setattr(bench.ilfd, "free_running", lambda code, vdd: bank(code))
    free = bench.ilfd_fit(1.8, {7: 1.005 * bank(7)})
    assert free[7] > 1.001 * bank(7)


@pytest.mark.parametrize("searched", [{7: 0.0}, {7: 0.9 * bank(7)}])
def test_ilfd_fit_fails_on_a_dead_or_bent_bank(monkeypatch, searched):
    monkeypatch.setattr(bench.ilfd, "free_running", lambda code, vdd: bank(code))
    with pytest.raises(sim.SimulationError):
        bench.ilfd_fit(1.8, searched)


# ILFD RANGE

def test_without_search_the_range_is_the_rows(monkeypatch):
    monkeypatch.setattr(bench.ilfd, "lock_edges", unwanted)
    free = [bank(code) for code in range(16)]
    low, high, code = bench.ilfd_range(1.8, free, 7, search=False)
    assert code == 7
    assert low == pytest.approx(bench.ilfd.EDGES_GHZ[0] * 1e9 / (2 * bank(7)))
    assert high == pytest.approx(bench.ilfd.EDGES_GHZ[1] * 1e9 / (2 * bank(7)))


def stepped_run(offset):
    """A response of the loop as loop_runs gives it: 40 reference cycles from a step of offset."""
    return {"time_s": numpy.arange(40) / 150e6, "offset_s": numpy.full(40, offset), "band": 2, "trim": 7,
            "vctrl_release_v": 0.934, "run": "made up"}


def ranged(low, high):
    parameters = bench.parameter_set.load(CASES / "corner_tt.json")
    free = parameters["ilfd_free_hz"][7]
    return parameters | {"ilfd_lock_low": low * 1e9 / (2 * free), "ilfd_lock_high": high * 1e9 / (2 * free)}


def test_a_step_inside_the_rows_does_not_reach_them():
    assert not bench.range_reached(ranged(*bench.ilfd.EDGES_GHZ), {"settling": stepped_run(1e-9)})


def test_a_step_past_a_narrow_range_reaches_it():
    assert bench.range_reached(ranged(4.76, 4.82), {"settling": stepped_run(1e-9)})


# WHAT EACH BENCH RUNS

class Unwanted(Exception):
    pass


def unwanted(*arguments, **options):
    raise Unwanted


@pytest.fixture
def fitted(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    parameters = bench.parameter_set.load(CASES / "corner_tt.json")
    extra = {"band": 2, "trim": 7, "lock_point_v": 0.934, "c2_plate_f": 0.24e-12, "load_f": 1.096e-12,
             "vco_load_f": 1.05e-12, "codes": {"band": 2, "trim": 7}}
    searched = []

    def fit(vdd, search=True):
        searched.append(search)
        return parameters, extra

    monkeypatch.setattr(bench, "fit", fit)
    monkeypatch.setattr(bench, "range_reached", lambda parameters, responses: False)
    monkeypatch.setattr(bench, "searched", searched, raising=False)
    return tmp_path


def run_main(monkeypatch, capsys, *arguments):
    monkeypatch.setattr(sys, "argv", ["model.py", *arguments])
    bench.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_the_loop_bench_makes_no_jitter_estimate_or_lock_time(fitted, monkeypatch, capsys):
    import loop
    for name in ("isf_run", "jitter_estimate", "lock_time", "kept_figures"):
        monkeypatch.setattr(bench, name, unwanted)
    monkeypatch.setattr(loop, "loop_runs", lambda codes, vco_load_f: ({"lock_error_ps": 3.7, "power_mw": 25.75, "band": 2}, {}))
    monkeypatch.setattr(bench, "compare", lambda parameters, responses: {"settling": 15.2, "transistor_up": 5.9})
    printed = run_main(monkeypatch, capsys, "--loop")
    assert float(printed["step_error_pct"]) == pytest.approx(15.2)
    assert float(printed["lock_error_ps"]) == pytest.approx(3.7)
    assert "rj_ps" not in printed and "lock_time_us" not in printed and "fc_kept_min_mhz" not in printed
    assert float(printed["fc_mhz"]) > 2
    assert json.loads((fitted / "model_parameters.json").read_text())["icp_a"] > 0
    assert bench.searched == [False]


def test_the_loop_bench_searches_the_lock_edges_where_a_response_reaches_the_rows(fitted, monkeypatch, capsys):
    import loop
    seen = []
    monkeypatch.setattr(bench, "range_reached", lambda parameters, responses: True)
    monkeypatch.setattr(bench.ilfd, "lock_edges", lambda code, vdd: (4.5, 5.1))
    monkeypatch.setattr(loop, "loop_runs", lambda codes, vco_load_f: ({"lock_error_ps": 3.7}, {}))
    monkeypatch.setattr(bench, "compare", lambda parameters, responses: seen.append(parameters) or {"settling": 15.2})
    run_main(monkeypatch, capsys, "--loop")
    free = seen[0]["ilfd_free_hz"][7]
    assert seen[0]["ilfd_lock_low"] == pytest.approx(4.5e9 / (2 * free))
    assert seen[0]["ilfd_lock_high"] == pytest.approx(5.1e9 / (2 * free))
    assert json.loads((fitted / "model_parameters.json").read_text())["ilfd_lock_high"] == pytest.approx(5.1e9 / (2 * free))


def test_the_loop_bench_plots_the_lock_transient_and_no_phase_noise(fitted, monkeypatch, capsys):
    import loop
    plotted = []
    monkeypatch.setenv("PLOT_DIR", str(fitted))
    for name in ("isf_run", "jitter_estimate", "lock_time", "plot"):
        monkeypatch.setattr(bench, name, unwanted)
    monkeypatch.setattr(loop, "loop_runs", lambda codes, vco_load_f: ({"lock_error_ps": 3.7}, {"settling": {"run": "settling run"}}))
    monkeypatch.setattr(loop, "plot", lambda folder, responses: plotted.append((folder, responses)))
    monkeypatch.setattr(bench, "compare", lambda parameters, responses: {"settling": 15.2})
    run_main(monkeypatch, capsys, "--loop")
    assert plotted == [(str(fitted), {"settling": {"run": "settling run"}})]


def test_the_model_bench_makes_both_and_no_loop_run(fitted, monkeypatch, capsys):
    import loop
    monkeypatch.setattr(loop, "loop_runs", unwanted)
    monkeypatch.setattr(bench, "isf_run", lambda band, vctrl: {"band": band})
    grid = numpy.logspace(3, 8, 11)
    monkeypatch.setattr(bench, "jitter_estimate", lambda vdd, parameters, extra, isf:
                        (grid, {"VCO": numpy.full(11, 1e-14)}, numpy.full(11, 1e-14), 0.5e-12))
    monkeypatch.setattr(bench, "lock_time", lambda parameters: 5.59)
    monkeypatch.setattr(bench, "kept_figures", lambda parameters, extra, figures: {"fc_kept_min_mhz": 1.8})
    printed = run_main(monkeypatch, capsys)
    assert bench.searched == [True]
    assert float(printed["fc_kept_min_mhz"]) == pytest.approx(1.8)
    assert float(printed["rj_ps"]) == pytest.approx(0.5)
    assert float(printed["lock_time_us"]) == pytest.approx(5.59)
    assert "step_error_pct" not in printed


# BANDS THE LOGIC CAN KEEP

def curve(volts):
    """A band that reaches 4.8 GHz at 0.85 + 1 - sqrt(0.5) V with 141.4 MHz/V there, its gain falling."""
    offset = volts - 0.85
    return 4.75e9 + 200e6 * offset - 100e6 * offset ** 2


LOCK_V, LOCK_GAIN = 0.85 + 1 - 0.5 ** 0.5, 200e6 * 0.5 ** 0.5


def test_lock_points_take_the_rising_crossing_inside_the_span():
    oscillator = bench.calibration.fit((0.6, 0.85, 1.1), [curve(volts) for volts in (0.6, 0.85, 1.1)])
    assert bench.lock_points(oscillator, 0.4, 1.3) == [pytest.approx(LOCK_V, abs=1e-9)]
    assert bench.lock_points(oscillator, 0.4, 1.1) == []
    assert bench.fitted_gain(oscillator, LOCK_V) == pytest.approx(LOCK_GAIN, rel=1e-9)


def fitting(monkeypatch, band_curve, kvco):
    """Band 3's fit copies 30 MHz above its trial on pll_core, which read band_curve at 0.85 V."""
    fits = []

    def fit_oscillator(band, points, name):
        fits.append((band, points))
        return bench.calibration.fit(points, [band_curve(volts) + 30e6 for volts in points])

    monkeypatch.setattr(bench.calibration, "fit_oscillator", fit_oscillator)
    codes = {"trim": 2, "kvco": kvco, "trials": {(3, 2): {"tank_hz": band_curve(0.85), "preset_v": 0.85}}}
    return fits, codes


def test_a_band_locking_high_is_fitted_about_its_own_lock_point(monkeypatch):
    fits, codes = fitting(monkeypatch, curve, 240e6)
    point, gain, points = bench.band_lock(3, codes)
    assert point == pytest.approx(LOCK_V, abs=1e-6) and gain == pytest.approx(LOCK_GAIN, rel=1e-6)
    assert fits == [(3, (0.8, 1.05, 1.3))] and points == (0.8, 1.05, 1.3)


def test_a_fit_that_misses_the_lock_point_is_run_again_about_it(monkeypatch):
    fits, codes = fitting(monkeypatch, curve, 2e9)
    point, gain, points = bench.band_lock(3, codes)
    assert point == pytest.approx(LOCK_V, abs=1e-6)
    assert [points for _, points in fits] == [(0.625, 0.875, 1.125), (0.8, 1.05, 1.3)]


def test_a_band_locking_low_is_fitted_about_its_own_lock_point(monkeypatch):
    fits, codes = fitting(monkeypatch, lambda volts: curve(volts + 0.6), 240e6)
    point, gain, points = bench.band_lock(3, codes)
    assert point == pytest.approx(LOCK_V - 0.6, abs=1e-6) and gain == pytest.approx(LOCK_GAIN, rel=1e-6)
    assert 0.4 <= points[0] < point < points[-1] and len(fits) == 1


def test_a_fit_is_never_placed_below_the_window(monkeypatch):
    fits, codes = fitting(monkeypatch, lambda volts: curve(volts + 0.69), 100e6)
    point, gain, points = bench.band_lock(3, codes)
    assert point == pytest.approx(LOCK_V - 0.69, abs=1e-6)
    assert [points for _, points in fits] == [(0.4, 0.65, 0.9)]


def test_a_band_below_4g8_at_the_top_of_the_window_has_no_lock_point(monkeypatch, capsys):
    fits, codes = fitting(monkeypatch, lambda volts: 4.6e9 + 100e6 * (volts - 0.85), 240e6)
    assert bench.band_lock(3, codes) is None
    assert len(fits) == 1 and "band 3: no lock point" in capsys.readouterr().out


@pytest.fixture
def kept(monkeypatch):
    """Band 4 as calibration keeps it at 2.95 MHz and 61.7 deg, and band 3 beside it."""
    parameters = bench.parameter_set.load(CASES / "corner_ss.json")
    extra = {"band": 4, "lock_point_v": 0.653, "codes": {"trim": 2, "trials": {}}}
    figures = {"fc_mhz": 2.95, "pm_deg": 61.7}
    monkeypatch.setattr(bench.calibration, "kept_bands", lambda trim, trials: {3: [{}], 4: [{}, {}]})
    monkeypatch.setattr(bench, "filter_values", lambda vctrl, name: (11.1e3, 28.8e-12, 0.24e-12))
    monkeypatch.setattr(bench, "vctrl_load", lambda band, vctrl, name: (1.1e-12, 1.0e-12))
    return parameters, extra, figures


def band_3(parameters, gain):
    loop = {"icp_a": parameters["icp_a"], "kvco_hz_per_v": gain, "r1_ohm": 11.1e3, "c1_f": 28.8e-12,
            "c2_f": 1.34e-12, "n": 32, "f_ref_hz": 150e6}
    return bench.linear_loop.unity_gain_hz(loop) / 1e6, bench.linear_loop.phase_margin_deg(loop)


@pytest.mark.parametrize("gain", [127e6, 400e6])
def test_kept_figures_take_the_worst_of_both_bands(kept, monkeypatch, gain):
    parameters, extra, figures = kept
    monkeypatch.setattr(bench, "band_lock", lambda band, codes: (1.106, gain, (0.8, 1.05, 1.3)))
    found = bench.kept_figures(parameters, extra, figures)
    fc, margin = band_3(parameters, gain)
    assert (fc < 2.95) == (gain < 200e6)
    assert found["fc_kept_min_mhz"] == pytest.approx(min(fc, 2.95))
    assert found["fc_kept_max_mhz"] == pytest.approx(max(fc, 2.95))
    assert found["pm_kept_min_deg"] == pytest.approx(min(margin, 61.7))
    assert found["kept_band_low"] == 3 and found["kept_band_high"] == 4


def test_a_kept_band_without_a_lock_point_leaves_the_figures_unprinted(kept, monkeypatch, capsys):
    parameters, extra, figures = kept
    monkeypatch.setattr(bench, "band_lock", lambda band, codes: None)
    found = bench.kept_figures(parameters, extra, figures)
    assert found == {"kept_band_low": 3, "kept_band_high": 4}
    assert "not printed: band 3 has no lock point" in capsys.readouterr().out
