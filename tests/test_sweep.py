from pathlib import Path

from checks import script

sweep = script("sweep", Path(__file__).resolve().parent.parent / "benches" / "sweep.py")


def test_crossings_run_every_bench_at_both_crossings():
    found = sweep.runs("crossings")
    assert len(found) == 2 * len(sweep.CROSSING_BENCHES)
    assert len({folder for _, folder, _ in found}) == len(found)
    cold = [arguments for _, folder, arguments in found if folder.startswith("vco-") and folder.endswith("cold")]
    assert cold == [["vco", "--corner", "ss_125C_1v71", "--at", "temp=-40"]]


def test_a_failed_run_is_recorded_with_its_last_lines(tmp_path):
    log = "\n".join(f"line {index}" for index in range(20)) + "\nloop: no lock within 32 cycles\n"
    lines = sweep.section("loop, slow and cold", ["signoff", "sim", "x", "--out", "y"], 1, log, tmp_path)
    text = "\n".join(lines)
    assert "exit code 1" in text
    assert "The run failed" in text
    assert "loop: no lock within 32 cycles" in text


def test_a_passed_run_keeps_its_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    text = "\n".join(sweep.section("bias", ["signoff", "sim", "x", "--out", "y"], 0, "", tmp_path))
    assert "| a | b |" in text
    assert "The run failed" not in text
