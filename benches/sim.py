"""Runs ngspice decks for the command benches, with the corner's header and the cells' netlist."""

import atexit
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
# A line that says failed is an error, except the notes of gmin and source stepping and of a KLU
# refactor, after which ngspice goes on and prints an error of its own if it gives up.
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open input file|too (few|many) parameters for subcircuit|"
                   r"^\s*doanalyses:|iteration limit reached|^(?!.*(stepping|gmin step|refactor)).*\bfailed\b",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff sim or signoff run")
    return value


def work_folder():
    return Path(environment("SIGNOFF_DIR"))


def vdd():
    return float(environment("SIGNOFF_VDD"))


def corner_parameter(name):
    return float(environment(f"SIGNOFF_{name.upper()}"))


def deck_text(title, body, tops=()):
    lines = [title, f'.include "{environment("SIGNOFF_HEADER")}"', f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / "analog" / "top" / top}"' for top in tops]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(name, title, body, tops=(), minutes=30):
    """Write NAME.sp in the run folder, simulate it, and return the log text. Any ngspice error raises."""
    folder = work_folder()
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(title, body, tops))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        where = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name} failed ({where}); see {log}")
    return text


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path} holds a row that is not numbers in its columns") from error
    if not names or data.size == 0 or data.shape[1] != len(names) or any(map(_number, names)):
        raise SimulationError(f"{path} has no readable table")
    columns = {name.lower(): data[:, column] for column, name in enumerate(names)}
    if "time" in columns:
        # ngspice writes a breakpoint's time twice; keep the later sample of each repeat
        kept = numpy.append(numpy.diff(columns["time"]) != 0, True)
        columns = {name: values[kept] for name, values in columns.items()}
    return columns


def write_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# CPU time of the whole bench, printed last so that CI's log records it for every run
@atexit.register
def _print_cpu_time():
    if os.environ.get("SIGNOFF_DIR"):
        print(f"cpu_s = {cpu_seconds():.1f}")
