import tomllib
from pathlib import Path

from checks import script

sweep = script("sweep", Path(__file__).resolve().parent.parent / "benches" / "sweep.py")


def test_crossings_run_every_bench_at_both_crossings_and_the_passive_ones_where_passives_matter(tmp_path):
    found = sweep.runs("crossings", tmp_path)
    assert len(found) == 2 * len(sweep.CROSSING_BENCHES) + 2 * len(sweep.PASSIVE_BENCHES)
    assert len({folder for _, folder, _, _ in found}) == len(found)
    cold = [arguments for _, folder, _, arguments in found if folder == "vco-ss-cold"]
    assert cold == [["vco", "--corner", "ss_125C_1v71", "--at", "temp=-40", "--samples", "0"]]
    passive = [(config, arguments) for _, folder, config, arguments in found if folder == "loop-ff-rc-high"]
    assert passive == [(str(tmp_path / "crossings.toml"),
                        ["loop", "--corner", "ff_n40C_1v89_rc_high", "--samples", "0"])]


def test_passive_corners_swap_res_and_cap_against_their_transistor_corner(tmp_path):
    sweep.passive_config(tmp_path)
    written = tomllib.loads((tmp_path / "crossings.toml").read_text())
    assert written["include"] == sweep.CONFIG
    limits = tomllib.loads((sweep.ROOT / sweep.LIMITS).read_text())
    own = {corner["name"]: corner for corner in limits["corner"]}
    for corner in written["corner"]:
        paired, passives = sweep.PASSIVE_CORNERS[corner["name"]]
        assert own[paired]["res"] != passives
        assert (corner["res"], corner["cap"]) == (passives, passives)
        for key in ("process", "vdd", "temp", "params"):
            assert corner[key] == own[paired][key]


def test_a_failed_run_is_recorded_with_its_last_lines(tmp_path):
    log = "\n".join(f"line {index}" for index in range(20)) + "\nloop: no lock within 32 cycles\n"
    lines = sweep.section("loop, slow and cold", ["signoff", "sim", "x", "loop", "--out", "y"], 1, log, tmp_path)
    text = "\n".join(lines)
    assert "exit code 1" in text
    assert "The run failed" in text
    assert "loop: no lock within 32 cycles" in text


def test_a_passed_run_keeps_its_table_and_figures(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    log = "bias tt_27C_1v80: icp_r1_v=2.88, off_na=0.2\nrow a, met\n"
    text = "\n".join(sweep.section("bias", ["signoff", "sim", "x", "bias", "--out", "y"], 0, log, tmp_path, 12.0))
    assert "| a | b |" in text
    assert "bias tt_27C_1v80: icp_r1_v=2.88, off_na=0.2" in text
    assert "12 CPU-s" in text
    assert "The run failed" not in text


def test_figures_come_whole_from_the_bench_scripts_own_log(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt_27C_1v80"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("band window: band 3, count 254\nlock_error_ps = 8.75931\npower_mw = 25.5804\n")
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| power | at most 36 |\n")
    log = "loop tt_27C_1v80: lock_error_ps=8.7593 and 1 more\n"
    text = "\n".join(sweep.section("loop", ["signoff", "sim", "x", "loop", "--out", "y"], 0, log, tmp_path))
    assert "power_mw = 25.5804" in text
    assert "band window" not in text
    assert "and 1 more" not in text
