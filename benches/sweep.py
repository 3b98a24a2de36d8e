"""Runs a recorded sweep of signoff sim runs and writes its results, failures too, to doc/sweeps/NAME.md."""

import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/howvane.toml"
LIMITS = "signoff/howvane.limits.toml"
OUT = ROOT / "build" / "signoff" / "sweeps"
PASSIVE_CONFIG = "crossings.toml"

# CROSSINGS
# Each block's shortest bench, and the loop, at the crossings that the specification's ranges allow.
# The passive crossings pair each transistor corner with the other resistor and capacitor corner, and
# run only for the blocks whose figures passives set.
CROSSING_BENCHES = ("bias", "preset", "vco", "ilfd", "pfdcp", "pfd", "divider", "outbuf", "loop")
PASSIVE_BENCHES = ("bias", "preset", "vco", "ilfd", "pfdcp", "loop")
CROSSINGS = [
    ("slow and cold (ss models, -40 C, 1.71 V)", "ss-cold", "ss_125C_1v71", ["--at", "temp=-40"], CROSSING_BENCHES),
    ("fast and hot at low supply (ff models, 125 C, 1.71 V)", "ff-hot", "ff_n40C_1v89",
     ["--at", "temp=125", "--at", "vdd=1.71"], CROSSING_BENCHES),
    ("slow transistors with low R and C (ss models, 125 C, 1.71 V)", "ss-rc-low", "ss_125C_1v71_rc_low", [],
     PASSIVE_BENCHES),
    ("fast transistors with high R and C (ff models, -40 C, 1.89 V)", "ff-rc-high", "ff_n40C_1v89_rc_high", [],
     PASSIVE_BENCHES),
]
PASSIVE_CORNERS = {"ss_125C_1v71_rc_low": ("ss_125C_1v71", "low"), "ff_n40C_1v89_rc_high": ("ff_n40C_1v89", "high")}
MISMATCH_SAMPLES = 100

# The longest benches start first, so that the sweep's end is not a lone loop run
LONGEST_FIRST = ("loop", "ilfd", "vco", "pfdcp", "outbuf")

# Inputs of the runs, so that a resumed sweep takes only runs of the same tree
INPUTS = ("analog", "benches", "layout", "model", "signoff", ":!benches/sweep.py")
FIGURE = re.compile(r"\w+ = \S+")


def runs(sweep, out=OUT):
    """(label, folder name, configuration, signoff sim arguments) of each run of a sweep."""
    if sweep == "crossings":
        return [(f"{bench}, {crossing}", f"{bench}-{tag}", passive_config(out) if corner in PASSIVE_CORNERS else CONFIG,
                 [bench, "--corner", corner, *extra, "--samples", "0"])
                for bench in CROSSING_BENCHES
                for crossing, tag, corner, extra, benches in CROSSINGS if bench in benches]
    if sweep == "mismatch":
        return [(f"ilfd, {MISMATCH_SAMPLES} fixed-seed mismatch samples at tt_27C_1v80", "ilfd-mismatch", CONFIG,
                 ["ilfd", "--corner", "tt_27C_1v80", "--samples", str(MISMATCH_SAMPLES)])]
    raise SystemExit(f"sweep: no sweep named {sweep}")


def passive_config(out):
    """The project's configuration with the passive crossings as corners of their own.

    The kit's resistor and capacitor corners follow a [[corner]] alone (--at sets only vdd, temp and
    parameters), so each passive crossing copies its transistor corner with res and cap swapped.
    """
    with (ROOT / LIMITS).open("rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    lines = [f'include = "{CONFIG}"']
    for name, (paired, passives) in PASSIVE_CORNERS.items():
        corner = corners[paired]
        parameters = ", ".join(f"{key} = {json.dumps(value)}" for key, value in corner.get("params", {}).items())
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"',
                  f"vdd = {corner['vdd']}", f"temp = {corner['temp']}", f'res = "{passives}"', f'cap = "{passives}"',
                  f"params = {{{parameters}}}"]
    path = out / PASSIVE_CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def tree_state():
    """The commit and a digest of the uncommitted changes to the runs' inputs."""
    git = ["git", "-C", str(ROOT)]
    commit = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changes = subprocess.run([*git, "diff", "HEAD", "--", *INPUTS], capture_output=True, text=True).stdout
    return commit or "unknown", hashlib.sha1(changes.encode()).hexdigest()[:12] if changes else ""


def simulate(run, cores, out, resume):
    """Run one signoff sim, or with resume take its record from an earlier sweep of the same tree."""
    label, folder, config, arguments = run
    target = out / folder
    record = out / f"{folder}.json"
    command = ["signoff", "sim", config, *arguments, "-j", str(cores), "--out", str(target)]
    state = list(tree_state())
    if resume and record.is_file():
        kept = json.loads(record.read_text())
        if kept["state"] == state and kept["command"][:-4] == command[:-4]:
            return label, kept["command"], kept["code"], kept["log"], target, kept["cpu_s"]

    # CPU time of the run and every process under it, from the kernel's record of the child
    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    cpu = round(usage.ru_utime + usage.ru_stime, 1)
    record.write_text(json.dumps({"state": state, "command": command, "code": process.returncode, "log": log,
                                  "cpu_s": cpu}))
    return label, command, process.returncode, log, target, cpu


def values(out):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        return []
    with path.open() as handle:
        return list(csv.DictReader(handle))


def figures(out, bench):
    """Every "name = value" line of the bench script's own log, which signoff's summary cuts short."""
    found = []
    for log in sorted((out / "spec" / bench).glob("*/command.log")):
        found += [line.strip() for line in log.read_text().splitlines() if FIGURE.fullmatch(line.strip())]
    return found


def section(label, command, code, log, out, cpu=None):
    took = f", {cpu:.0f} CPU-s" if cpu is not None else ""
    lines = [f"## {label}", "", f"`{' '.join(command[:-4])}`, exit code {code}{took}", ""]
    table = out / "spec" / "table.md"
    if table.is_file():
        lines += [table.read_text().strip(), ""]
    printed = figures(out, command[3]) or [line.strip() for line in log.splitlines()
                                           if line.startswith(f"{command[3]} ") and ": " in line and "=" in line]
    if printed:
        lines += ["Figures as printed:", "", "```", *printed, "```", ""]
    rows = values(out)
    if len(rows) > 10:
        lines += ["| row | where | value | unit |", "|---|---|---|---|"]
        lines += [f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} |" for row in rows]
        lines.append("")
    if code != 0 or not table.is_file():
        tail = [line for line in log.strip().splitlines() if line.strip()][-8:]
        lines += ["The run failed. The last lines it printed:", "", "```", *tail, "```", ""]
    return lines


def main():
    arguments = argparse.ArgumentParser()
    arguments.add_argument("sweep", choices=("crossings", "mismatch"))
    arguments.add_argument("--jobs", type=int, default=4, help="signoff sim runs side by side")
    arguments.add_argument("--cores", type=int, default=2, help="cores for each signoff sim run")
    arguments.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    arguments.add_argument("--only", default="",
                           help="these benches or run folders alone, with commas between them; writes no record")
    arguments.add_argument("--resume", action="store_true",
                           help="take the runs that an earlier sweep of the same tree made")
    arguments = arguments.parse_args()

    out = arguments.out.resolve()
    chosen = runs(arguments.sweep, out)
    if arguments.only:
        names = arguments.only.split(",")
        chosen = [run for run in chosen if run[3][0] in names or run[1] in names]
    commit, changes = tree_state()
    rank = {bench: index for index, bench in enumerate(LONGEST_FIRST)}
    order = sorted(chosen, key=lambda run: rank.get(run[3][0], len(rank)))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        started = {run[1]: pool.submit(simulate, run, arguments.cores, out, arguments.resume) for run in order}
        results = [started[run[1]].result() for run in chosen]

    failed = [result[0] for result in results if result[2] != 0]
    if arguments.only:
        print(f"sweep: {len(failed)} of {len(results)} runs failed; no record is written for part of a sweep")
        return 1 if failed else 0
    lines = [f"# Sweep: {arguments.sweep}", "",
             f"Generated by `make {arguments.sweep}` (benches/sweep.py) from the tree at {commit}"
             f"{f' with uncommitted changes ({changes})' if changes else ''} on {datetime.date.today().isoformat()}. "
             "Do not edit; run the target again.", "",
             f"{len(results)} runs, {len(failed)} of them failed" + (f": {', '.join(failed)}." if failed else "."),
             f"The runs took {sum(result[5] for result in results):.0f} CPU-s in all.", ""]
    if arguments.sweep == "crossings":
        lines += [f"The passive crossings run from {passive_config(out)}, written by the sweep, which adds "
                  f"{' and '.join(PASSIVE_CORNERS)} to {CONFIG}.", ""]
    for result in results:
        lines += section(*result)
    target = ROOT / "doc" / "sweeps" / f"{arguments.sweep}.md"
    target.parent.mkdir(exist_ok=True)
    target.write_text("\n".join(lines).rstrip() + "\n")
    print(f"sweep: {target.relative_to(ROOT)} written, {len(failed)} of {len(results)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
