import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import lock_time, parameter_sets, sim  # noqa: E402

BASE = parameter_sets.load("corner_tt.json")


# FAILED CHECKS
def records(*entries):
    return [{"case": case, "check": f"check {index}", "passed": passed, "detail": ""}
            for index, (case, passed) in enumerate(entries)]


def test_tally_counts_failed_checks_of_every_case():
    failures, lines = sim.tally(records(("a", True), ("a", False), ("b", False), ("b", False)), ["a", "b"])
    assert failures == 3
    assert lines[0].startswith("case a: FAIL (1 of 2")
    assert any(line.startswith("case b: FAIL (2 of 2") for line in lines)


def test_tally_passes_a_clean_case():
    failures, lines = sim.tally(records(("a", True), ("a", True)), ["a"])
    assert failures == 0 and lines == ["case a: pass"]


def test_tally_fails_on_a_case_without_checks():
    with pytest.raises(sim.SimulationError):
        sim.tally(records(("a", True)), ["a", "missing"])


# LOCK TIME
def test_worst_lock_time_in_either_order():
    times = [5.1, 6.3, 5.9, 4.0, 5.0, 5.2, 5.3, 5.4]
    assert lock_time.worst(times) == 6.3
    assert lock_time.worst(list(reversed(times))) == 6.3


def test_worst_lock_time_fails_on_a_run_without_lock():
    with pytest.raises(sim.SimulationError):
        lock_time.worst([5.0, None, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0])


def test_worst_lock_time_fails_on_missing_runs():
    with pytest.raises(sim.SimulationError):
        lock_time.worst([5.0, 6.0])


# RESULTS FILE
def test_failed_tests_reads_errors_and_failures(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite><testcase name="good"/><testcase name="bad"><failure/></testcase>'
                   '<testcase name="crashed"><error message="set missing"/></testcase></testsuite></testsuites>')
    assert sim.failed_tests(xml) == ["bad", "crashed (set missing)"]


def test_failed_tests_fails_without_a_file_or_a_test(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.failed_tests(tmp_path / "absent.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(sim.SimulationError):
        sim.failed_tests(empty)


def test_output_ports_of_the_top_level():
    ports = sim.output_ports()
    assert len(ports) == 12
    assert {"clk_logic", "rdata", "band", "trim", "lock", "lol", "cal_done", "cal_fail"} <= set(ports)
    assert "rst_n" not in ports and "div8" not in ports


# DERIVED PARAMETER SETS
def test_derive_scales_shifts_and_sets():
    derived = parameter_sets.derive(BASE, {"about": "test", "scale": {"vco_hz": 1.045, "kvco_hz_per_v": [2] * 8},
                                           "shift_hz": {"ilfd_free_hz": [1e6] * 16}, "set": {"ilfd_lock_low": 0.99}})
    assert derived["vco_hz"][4] == pytest.approx(BASE["vco_hz"][4] * 1.045)
    assert derived["kvco_hz_per_v"][0] == pytest.approx(2 * BASE["kvco_hz_per_v"][0])
    assert derived["ilfd_free_hz"][3] == pytest.approx(BASE["ilfd_free_hz"][3] + 1e6)
    assert derived["ilfd_lock_low"] == 0.99
    assert derived["run"].startswith("test; derived from")


def test_derive_finds_the_pump_current_for_an_fc():
    for goal in (2.48e6, 3.57e6):
        derived = parameter_sets.derive(BASE, {"about": "test", "fc_hz": goal})
        assert parameter_sets.fc_hz(derived) == pytest.approx(goal, rel=1e-3)
    low = parameter_sets.derive(BASE, {"about": "test", "fc_hz": 2.48e6})["icp_a"]
    high = parameter_sets.derive(BASE, {"about": "test", "fc_hz": 3.57e6})["icp_a"]
    assert low < BASE["icp_a"] < high


@pytest.mark.parametrize("recipe", [{"about": "test", "scale": {"nothing": 2}}, {"scale": {"vco_hz": 1.0}},
                                    {"about": "test", "colour": "red"},
                                    {"about": "test", "shift_hz": {"vco_hz": [1, 2]}}])
def test_derive_fails_on_a_garbled_recipe(recipe):
    with pytest.raises(ValueError):
        parameter_sets.derive(BASE, recipe)


def test_load_fails_on_a_missing_or_garbled_set(tmp_path, monkeypatch):
    with pytest.raises(parameter_sets.CaseError):
        parameter_sets.load("logic_absent.json")
    monkeypatch.setattr(parameter_sets, "CASES", tmp_path)
    (tmp_path / "logic_bad.json").write_text("{not json")
    with pytest.raises(parameter_sets.CaseError):
        parameter_sets.load("logic_bad.json")
    (tmp_path / "logic_orphan.json").write_text(json.dumps({"base": "corner_absent.json", "about": "x"}))
    with pytest.raises(parameter_sets.CaseError):
        parameter_sets.load("logic_orphan.json")


def test_every_logic_set_loads():
    for path in sorted(parameter_sets.CASES.glob("logic_*.json")):
        base = json.loads(path.read_text()).get("base", "")
        if (parameter_sets.CASES / base).is_file():
            assert parameter_sets.load(path.name)["run"]
