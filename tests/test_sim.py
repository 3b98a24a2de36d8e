import numpy
import pytest

import sim


def table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# READABLE TABLES

def test_read_table_names_columns_by_vector(tmp_path):
    path = table(tmp_path, " time v(div) V(Ref_In)\n"
                           " 0.00000000e+00  1.80000000e+00  0.00000000e+00\n"
                           " 1.00000000e-12  1.70000000e+00  5.00000000e-02\n"
                           " 2.00000000e-12  1.60000000e+00  1.00000000e-01\n")
    columns = sim.read_table(path)
    assert sorted(columns) == ["time", "v(div)", "v(ref_in)"]
    numpy.testing.assert_allclose(columns["time"], [0.0, 1e-12, 2e-12], rtol=0, atol=1e-18)
    numpy.testing.assert_allclose(columns["v(div)"], [1.8, 1.7, 1.6], rtol=0, atol=1e-12)
    numpy.testing.assert_allclose(columns["v(ref_in)"], [0.0, 0.05, 0.1], rtol=0, atol=1e-12)


def test_read_table_keeps_the_later_sample_of_a_repeated_time(tmp_path):
    path = table(tmp_path, "time v(div)\n0 0.0\n1e-12 0.2\n1e-12 0.9\n2e-12 1.8\n")
    columns = sim.read_table(path)
    numpy.testing.assert_allclose(columns["time"], [0.0, 1e-12, 2e-12], rtol=0, atol=1e-18)
    numpy.testing.assert_allclose(columns["v(div)"], [0.0, 0.9, 1.8], rtol=0, atol=1e-12)


def test_read_table_with_one_row(tmp_path):
    columns = sim.read_table(table(tmp_path, "time v(vctrl)\n1e-09 0.85\n"))
    numpy.testing.assert_allclose(columns["v(vctrl)"], [0.85], rtol=0, atol=1e-12)


# MISSING AND GARBLED TABLES

GARBLED = {
    "empty": "",
    "header only": "time v(out)\n",
    "more names than columns": "time v(outp) v(outn)\n0 1.2\n1e-12 1.3\n",
    "fewer names than columns": "time\n0 1.2\n1e-12 1.3\n",
    "numbers for a header": "0 1.2\n1e-12 1.3\n2e-12 1.4\n",
    "non-numeric text": "time v(out)\n0 1.2\n1e-12 high\n",
    "ragged rows": "time v(out)\n0 1.2\n1e-12\n",
}


def test_read_table_of_a_missing_file(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_table(tmp_path / "never_written.txt")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("case", GARBLED)
def test_read_table_rejects_a_garbled_file(tmp_path, case):
    with pytest.raises(sim.SimulationError):
        sim.read_table(table(tmp_path, GARBLED[case]))


# PLAIN DECKS

def test_deck_source_sets_the_named_parameters(tmp_path, monkeypatch):
    (tmp_path / "ring.sp").write_text("* ring bench\n.param stages=5 $ odd\n.param vdd=1.8\nxring vdd 0 ring\n")
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    title, body = sim.deck_source("ring", {"stages": 7})
    assert title == "* ring bench"
    assert ".param stages=7 $ odd" in body.splitlines()
    assert ".param vdd=1.8" in body.splitlines()


def test_deck_source_refuses_an_unknown_parameter(tmp_path, monkeypatch):
    (tmp_path / "ring.sp").write_text("* ring bench\n.param stages=5\n")
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    with pytest.raises(sim.SimulationError, match="no .param line for width"):
        sim.deck_source("ring", {"width": 2})


def test_deck_source_needs_the_file_and_its_title(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.deck_source("ring")
    (tmp_path / "ring.sp").write_text(".param stages=5\n")
    with pytest.raises(sim.SimulationError, match="title"):
        sim.deck_source("ring")


def test_run_deck_adds_lines_and_keeps_each_output(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "divider.sp").write_text(
        "* divider bench\n.param ratio=0.5\nvin in 0 1\nrtop in out {1 - ratio}\n"
        ".op\n.control\nset wr_vecnames\nrun\nwrdata divider.txt v(out)\n.endc\n")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(sim, "DECKS", decks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    sim.run_deck("quarter", "divider", {"ratio": 0.25}, lines=["rbottom out 0 0.25"])
    table = (tmp_path / "quarter.txt").read_text().split()
    assert float(table[-1]) == pytest.approx(0.25)
    assert not (tmp_path / "divider.txt").exists()
