import numpy
import pytest

import calibration
import sim
import vco


def state():
    """A start state as vco.starting_voltages gives it, vctrl 30 mV under its operating point."""
    start = {node: 0.5 + 0.1 * index for index, node in enumerate(vco.SLOW_NODES)}
    start["v(vctrl)"] = -0.03
    return start


def values(line):
    assert line.startswith(".ic ")
    return {word.split("=")[0]: float(word.split("=")[1]) for word in line.split()[1:]}


def test_start_line_renames_the_instance_and_control():
    found = values(calibration.start_line(state(), 0.6, "xvco1", "vctrl1"))
    assert found["v(vctrl1)"] == pytest.approx(0.57)
    assert found["v(xvco1.gate)"] == pytest.approx(0.6)
    assert found["v(xvco1.varn4)"] == pytest.approx(0.5 + 0.1 * (len(vco.SLOW_NODES) - 1))
    assert len(found) == len(vco.SLOW_NODES)
    assert not [node for node in found if node.startswith("v(xvco.") or node == "v(vctrl)"]


def test_start_line_keeps_the_vco_bench_names_by_default():
    assert calibration.start_line(state(), 0.85) == vco.start_line(state(), 0.85)


def test_start_line_without_control_leaves_vctrl_to_the_deck():
    found = values(calibration.start_line(state(), 0.85, "xpll.xvco", None))
    assert "v(vctrl)" not in found and len(found) == len(vco.SLOW_NODES) - 1
    assert found["v(xpll.xvco.gate)"] == pytest.approx(0.6)


def test_the_transistor_deck_starts_vctrl_off_its_operating_point():
    _, body = sim.deck_source("loop_transistor", {"vctrl_offset": -0.03})
    assert ".param vctrl_offset=-0.03" in body
    assert "v(vctrl)={vctrl_start + vctrl_offset}" in body and "v(xpll.xlpf.zero)={vctrl_start}" in body


def pll_table(jump):
    """A plain band trial as run_loop returns it: the tank swinging from 1 ns and each slow node of pll_core's
    VCO at its operating point until then and jump above it after."""
    time = numpy.arange(0, calibration.START_RUN, 4e-12)
    tank = 0.6 * numpy.sin(2 * numpy.pi * 5e9 * time) * (time >= 1e-9)
    table = {"time": time, "v(xpll.tankp)": 0.9 + tank / 2, "v(xpll.tankn)": 0.9 - tank / 2}
    for index, node in enumerate(vco.SLOW_NODES):
        name = node if node == "v(vctrl)" else node.replace("v(xvco.", "v(xpll.xvco.")
        table[name] = 0.5 + 0.1 * index + jump * (time >= 1e-9)
    return table


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setitem(calibration.preset_cache, "volts", 0.85)
    monkeypatch.setattr(calibration, "start_cache", {})
    runs = []

    def run_loop(name, deck, parameters, lines=()):
        runs.append((name, parameters, lines))
        return pll_table(-0.04)

    monkeypatch.setattr(calibration, "run_loop", run_loop)
    return runs


def test_band_trials_take_their_jump_from_a_plain_trial_of_pll_core(corner):
    start = calibration.band_start_state(7)
    name, parameters, lines = corner[0]
    assert name == "band_start_3" and lines == ()
    assert parameters["vctrl_offset"] == 0 and parameters["stop"] == calibration.START_RUN
    assert parameters["band0"] == 1 and parameters["band1"] == 1 and parameters["band2"] == 0
    assert start["v(vctrl)"] == pytest.approx(0.5 + vco.START_SCALE * 0.04 - 0.85)
    assert start["v(xvco.gate)"] == pytest.approx(0.6 + vco.START_SCALE * 0.04)
    assert calibration.band_start_state(7) is start and len(corner) == 1


def test_a_band_trial_starts_from_that_state(corner, monkeypatch):
    monkeypatch.setattr(calibration, "start_state", lambda: pytest.fail("a band trial asked for the vco bench's state"))
    with pytest.raises(KeyError):
        calibration.band_trial(4, 7)
    name, parameters, lines = corner[-1]
    start = calibration.band_start_state(7)
    assert name == "band_4_trim_7" and parameters["vctrl_offset"] == pytest.approx(start["v(vctrl)"])
    assert lines == [calibration.start_line(start, 0.85, "xpll.xvco", None)]


# KEPT BANDS

def reading(counts):
    return lambda band: counts[band]


def test_the_sequencer_search_keeps_the_nearer_whole_count():
    assert calibration.sequencer_band_search(reading({4: 258, 2: 240, 3: 253})) == (4, 3, 4, True)
    assert calibration.sequencer_band_search(reading({4: 259, 2: 240, 3: 254})) == (3, 3, 4, True)


def test_a_tie_above_a_low_last_trial_keeps_the_last_trial():
    assert calibration.sequencer_band_search(reading({4: 258, 2: 240, 3: 254})) == (3, 3, 4, True)


def test_a_tie_below_a_high_last_trial_keeps_the_last_trial():
    assert calibration.sequencer_band_search(reading({4: 270, 2: 254, 3: 258})) == (3, 3, 2, True)


def test_a_low_band_7_is_compared_with_band_6():
    assert calibration.sequencer_band_search(reading({4: 200, 6: 230, 7: 240})) == (7, 7, 6, True)


def trial_table(counts, trim=2):
    return {(band, trim): {"count": count} for band, count in counts.items()}


def test_kept_bands_at_the_slow_corner(capsys):
    kept = calibration.kept_bands(2, trial_table({4: 258, 2: 244, 3: 253}))
    assert sorted(kept) == [3, 4]
    assert kept[4] == [{4: 258, 2: 244, 3: 253}, {4: 258, 2: 245, 3: 253}]
    assert len(kept[3]) == 6
    assert capsys.readouterr().err.count("keep band") == 8


def test_kept_bands_where_one_edge_changes_nothing():
    kept = calibration.kept_bands(2, trial_table({4: 266, 2: 246, 3: 257}))
    assert list(kept) == [3] and len(kept[3]) == 8


def test_a_band_that_only_a_count_one_up_visits_gets_a_trial(monkeypatch):
    counts = {4: 255, 6: 270, 5: 262, 2: 240, 3: 250}
    runs = []

    def band_trial(band, trim):
        runs.append((band, trim))
        return {"count": counts[band]}

    monkeypatch.setattr(calibration, "band_trial", band_trial)
    trials = trial_table({band: counts[band] for band in (4, 6, 5)})
    kept = calibration.kept_bands(2, trials)
    assert sorted(runs) == [(2, 2), (3, 2)]
    assert list(kept) == [4] and trials[3, 2] == {"count": 250}


def test_a_path_that_does_not_move_is_left_out(capsys):
    kept = calibration.kept_bands(2, trial_table({4: 262, 2: 254, 3: 255}))
    paths = [reads for found in kept.values() for reads in found]
    assert list(kept) == [3] and len(paths) == 6
    assert {4: 262, 2: 255, 3: 256} not in paths
    assert "counts 4: 262, 2: 255, 3: 256 do not move between bands 3 and 2" in capsys.readouterr().err


def test_an_unlocked_divider_keeps_no_band():
    with pytest.raises(sim.SimulationError, match="moves"):
        calibration.kept_bands(2, trial_table({band: 200 for band in range(8)}))


@pytest.mark.parametrize("count", [None, -1, 256.5, True])
def test_a_garbled_count_fails(count):
    with pytest.raises(sim.SimulationError, match="no count"):
        calibration.kept_bands(2, trial_table({4: count, 2: 244, 3: 253}))
