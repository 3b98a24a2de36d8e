import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import sim  # noqa: E402

CASES = ["nominal_tt", "nominal_ss", "nominal_ff", "ilfd_unlocked_first_band", "low_fc_timeout",
         "registers_both_phases", "odd_counts", "retry_band_step", "retry_trim", "cal_fail",
         "lol_frequency_jump", "lol_slips", "stopped_reference", "stopped_divider", "reset_during_calibration"]


def work_dir():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "logic"
    return sim.ROOT / "build" / "logic" / "bench"


def main(cases):
    started = time.process_time()
    build_dir = work_dir()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = sim.build(build_dir)

    # RESET TEST
    ports = sim.output_ports()
    records = sim.run(runner, build_dir, "tb.reset_test", ["reset_outputs"], build_dir / "reset.jsonl",
                      {"TB_OUTPUTS": ",".join(ports)}, log_name="reset.log")
    unknown = [r for r in records if "check" in r and not r["passed"]]
    checked = {r["check"] for r in records if "check" in r}
    if checked != set(ports):
        raise sim.SimulationError(f"the reset test checked {sorted(checked)}, not the ports {ports}")
    for record in unknown:
        print(f"reset: {record['check']} unknown ({record['detail']})")

    # CASES
    records = sim.run(runner, build_dir, "tb.cases", cases, build_dir / "cases.jsonl", log_name="cases.log")
    failures, lines = sim.tally(records, cases)
    for line in lines:
        print(line)

    print(f"cpu_s = {time.process_time() - started + sum(os.times()[2:4]):.1f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or CASES)
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
