"""Builds the logic in Icarus and runs cocotb tests on it."""

import json
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["howvane_pkg.sv", "synchroniser.sv", "clock_reset.sv", "edge_counter.sv", "window.sv",
           "slip_catcher.sv", "watchdog.sv", "registers.sv", "sequencer.sv", "howvane_logic.sv"]
TOP = "howvane_logic"
ICARUS = "/usr/local/bin/iverilog"


class SimulationError(RuntimeError):
    pass


def output_ports():
    """The top level's output ports, read from its source."""
    text = (RTL / f"{TOP}.sv").read_text()
    ports = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, re.MULTILINE)
    if not ports:
        raise SimulationError(f"no output ports found in {TOP}.sv")
    return ports


def build(build_dir):
    """Compiles the RTL for Icarus under build_dir."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    if not shutil.which("iverilog") and Path(ICARUS).exists():
        os.environ["PATH"] = f"{Path(ICARUS).parent}{os.pathsep}{os.environ['PATH']}"
    from cocotb_tools.runner import get_runner

    for name in SOURCES:
        if not (RTL / name).is_file():
            raise SimulationError(f"missing RTL source {RTL / name}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL / name for name in SOURCES], hdl_toplevel=TOP, build_dir=build_dir,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=Path(build_dir) / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus build failed ({error}); see {Path(build_dir) / 'build.log'}") from error
    return runner


def run(runner, build_dir, module, tests, results, extra_env=None, log_name="sim.log"):
    """Runs the named cocotb tests; the records they wrote to results. A test that errors raises."""
    results = Path(results)
    if results.exists():
        results.unlink()
    env = {"TB_RESULTS": str(results)} | (extra_env or {})
    xml = runner.test(test_module=module, hdl_toplevel=TOP, testcase=list(tests), build_dir=build_dir,
                      test_dir=build_dir, extra_env=env, timescale=("1ns", "1ps"),
                      results_xml=str(Path(build_dir) / f"{log_name}.xml"), log_file=Path(build_dir) / log_name)
    failed = failed_tests(xml)
    if failed:
        raise SimulationError(f"cocotb tests ended in an error: {'; '.join(failed)}; see {Path(build_dir) / log_name}")
    if not results.exists():
        raise SimulationError(f"the tests wrote no results; see {Path(build_dir) / log_name}")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return records


def failed_tests(xml):
    """Names of tests that ended with an error or failure in a cocotb results file."""
    from xml.etree import ElementTree

    path = Path(xml)
    if not path.is_file():
        raise SimulationError(f"no results file {path}: the simulation did not run")
    tree = ElementTree.parse(path)
    failed = []
    for case in tree.iter("testcase"):
        problem = case.find("failure") if case.find("failure") is not None else case.find("error")
        if problem is not None:
            message = problem.get("message")
            failed.append(f"{case.get('name')} ({message})" if message else case.get("name"))
    if not list(tree.iter("testcase")):
        raise SimulationError(f"no test ran ({path})")
    return failed


def tally(records, cases):
    """Failed checks over the cases, and a verdict line for each; a case with no checks raises."""
    failures, lines = 0, []
    for case in cases:
        checks = [record for record in records if record.get("case") == case and "check" in record]
        if not checks:
            raise SimulationError(f"case {case} recorded no checks")
        failed = [record for record in checks if not record["passed"]]
        failures += len(failed)
        lines.append(f"case {case}: " + ("pass" if not failed else f"FAIL ({len(failed)} of {len(checks)} checks)"))
        lines += [f"    failed: {record['check']}: {record['detail']}" for record in failed]
        lines += [f"    {record['figure']}: {record['value']}" for record in records
                  if record.get("case") == case and "figure" in record]
    return failures, lines
