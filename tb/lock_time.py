"""Lock time from reset for the model bench: the RTL in Icarus around the model's plant."""

import json
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import parameters as model_parameters  # noqa: E402
from tb import sim  # noqa: E402

RUNS = 8


def lock_time_us(parameters: dict) -> float:
    """The worst time from reset released to lock over eight starting phases and window alignments."""
    checked = model_parameters.validate(parameters)
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        Path(base).mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="lock_time_", dir=base) as folder:
        folder = Path(folder)
        model_parameters.save(checked, folder / "parameters.json")
        runner = sim.build(folder)
        records = sim.run(runner, folder, "tb.lock_time_test", ["lock_time"], folder / "results.jsonl",
                          {"TB_PARAMETERS": str(folder / "parameters.json")}, log_name="lock_time.log")
    return worst([record["value"] for record in records if "figure" in record])


def worst(times, runs=RUNS):
    """The longest lock time; a run that did not lock, or a missing run, raises."""
    if len(times) != runs:
        raise sim.SimulationError(f"expected {runs} lock runs, got {len(times)}")
    missing = [index for index, value in enumerate(times) if value is None]
    if missing:
        raise sim.SimulationError(f"no lock within the cycle limit in runs {missing}")
    return max(float(value) for value in times)
