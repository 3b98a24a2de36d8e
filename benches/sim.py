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


# PLAIN DECKS
# A bench deck in benches/decks/ is a plain ngspice file: a title line, one .param line for each value that a
# search changes, the circuit and a .control block. signoff's header and the cells are added here, as signoff
# adds them to its own decks, so the file names neither.
DECKS = ROOT / "benches" / "decks"
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)(.*)$", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_source(deck, parameters=None):
    """Title and body of benches/decks/DECK.sp with the named .param values replaced."""
    path = DECKS / f"{deck}.sp"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path} has no title line")
    left = {name.lower(): value for name, value in (parameters or {}).items()}
    body = []
    for line in lines[1:]:
        found = PARAM.match(line)
        if found and found.group(1).lower() in left:
            value = left.pop(found.group(1).lower())
            line = f".param {found.group(1)}={value:.6g}{found.group(3)}" if isinstance(value, (int, float)) \
                else f".param {found.group(1)}={value}{found.group(3)}"
        body.append(line)
    if left:
        raise SimulationError(f"{path} has no .param line for {', '.join(sorted(left))}")
    return lines[0], "\n".join(body)


def run_deck(name, deck, parameters=None, lines=(), tops=(), minutes=30):
    """Simulate benches/decks/DECK.sp as NAME.sp with its .param values set and lines added to its circuit.

    A deck that writes one wrdata file has it renamed to NAME.txt, so each run of the deck keeps its own.
    """
    title, body = deck_source(deck, parameters)
    control = body.lower().find(".control")
    if lines:
        place = control if control >= 0 else len(body)
        body = body[:place] + "\n".join(lines) + "\n" + body[place:]
    outputs = OUTPUT.findall(body)
    folder = work_folder()
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    text = run(name, title, body, tops, minutes)
    if len(outputs) == 1 and outputs[0] != f"{name}.txt":
        written = folder / outputs[0]
        if not written.is_file():
            raise SimulationError(f"{name}.sp did not write {outputs[0]}")
        written.replace(folder / f"{name}.txt")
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
