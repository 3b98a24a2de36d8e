import re
from pathlib import Path

import pytest

import checks

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def merge_fingers():
    return checks.script("merge_fingers", ROOT / "layout" / "merge_fingers.py")


def values(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.]+)", line)}


def test_parallel_fingers_fold_either_way_round(merge_fingers):
    lines = [".subckt core a b tail vss",
             "X1 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15",
             "X2 tail b a vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15",
             ".ends"]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 1 and devices[0].startswith("X1 a b tail vss")
    folded = values(devices[0])
    assert folded["w"] == 4 and folded["nf"] == 2
    assert folded["ad"] == pytest.approx(0.66) and folded["as"] == pytest.approx(0.95)


def test_shorted_dummy_keeps_its_drain_area_once(merge_fingers):
    # Magic gives the first dummy's source the whole net's diffusion, and later ones nothing.
    lines = [".subckt core tail vss",
             "X7 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=112.54 ps=802.48 w=2 l=0.15",
             "X9 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0 ps=0 w=2 l=0.15",
             ".ends"]
    folded = values(next(line for line in merge_fingers.merge(lines) if line.startswith("X")))
    assert folded["ad"] == pytest.approx(0.95) and folded["pd"] == pytest.approx(6.95)
    assert folded["as"] == 0 and folded["ps"] == 0


def test_a_finger_without_its_junctions_or_a_netlist_without_its_end_fails(merge_fingers):
    with pytest.raises(merge_fingers.NetlistError, match="no ad"):
        merge_fingers.merge([".subckt core a b c vss", "X1 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=1 pd=1 ps=1",
                             ".ends"])
    with pytest.raises(merge_fingers.NetlistError, match="no .ends"):
        merge_fingers.merge([".subckt core a b c vss",
                             "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=2 l=0.15"])
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge([".subckt core a b c vss",
                             "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=x as=1 pd=1 ps=1 w=2 l=0.15", ".ends"])
