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
