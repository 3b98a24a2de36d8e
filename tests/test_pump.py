import math

import numpy
import pytest

import divider
import measure
import pfd
import pfdcp
import sim

PS = 1e-12
NS = 1e-9
GAIN = 300e-6  # charge per second of offset, as a 300 uA pump


def pump_with_zero(zero, skew=0.0, calls=None):
    """A charge run whose net charge crosses zero at zero, and whose pin offset is skew off the asked one."""
    def charge(asked):
        if calls is not None:
            calls.append(asked)
        offset = asked + skew
        return offset, GAIN * (offset - zero)
    return charge


# ZERO SEARCH

@pytest.mark.parametrize("zero", [12 * PS, -12 * PS, 37 * PS])
def test_zero_search_inside_the_first_offsets(zero):
    found, measured, changed = pfdcp.zero_search(pump_with_zero(zero))
    assert changed
    assert found == pytest.approx(zero, abs=0.01 * PS)
    assert len(measured) >= 2


@pytest.mark.parametrize("zero", [420 * PS, -420 * PS])
def test_zero_search_steps_out_to_a_distant_zero(zero):
    found, measured, changed = pfdcp.zero_search(pump_with_zero(zero))
    assert changed
    assert found == pytest.approx(zero, abs=0.01 * PS)


def test_zero_search_uses_the_offsets_measured_at_the_pins():
    found, measured, changed = pfdcp.zero_search(pump_with_zero(15 * PS, skew=30 * PS))
    assert changed
    assert found == pytest.approx(15 * PS, abs=0.01 * PS)
    assert min(measured) == pytest.approx(10 * PS, abs=0.01 * PS)


def test_zero_search_finds_a_falling_charge():
    def charge(asked):
        return asked, -GAIN * (asked - 25 * PS)
    found, _, changed = pfdcp.zero_search(charge)
    assert changed
    assert found == pytest.approx(25 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("zero, side", [(5 * NS, 1), (-5 * NS, -1)])
def test_zero_search_gives_the_bound_where_the_charge_keeps_its_sign(zero, side):
    calls = []
    found, measured, changed = pfdcp.zero_search(pump_with_zero(zero, calls=calls))
    assert not changed
    assert found == side * pfdcp.SEARCH_BOUND
    assert side * pfdcp.SEARCH_BOUND in calls
    assert len(calls) <= len(pfdcp.FIRST_OFFSETS) + pfdcp.MORE_OFFSETS + 1


def test_zero_search_takes_a_zero_at_the_bound_itself():
    zero = pfdcp.SEARCH_BOUND - 1 * PS
    found, _, changed = pfdcp.zero_search(pump_with_zero(zero), more=0)
    assert changed
    assert found == pytest.approx(zero, abs=0.01 * PS)


def test_zero_search_fails_where_the_charge_does_not_move():
    with pytest.raises(sim.SimulationError):
        pfdcp.zero_search(lambda asked: (asked, 1e-15))


@pytest.mark.parametrize("bad", [(math.nan, 1e-15), (0.0, math.nan), (0.0, math.inf)])
def test_zero_search_fails_on_a_garbled_run(bad):
    with pytest.raises(measure.MeasurementError):
        pfdcp.zero_search(lambda asked: bad)


# NGSPICE MEASURES

LOG = """Circuit: * pfdcp bench
charge              =  -2.54513e-14 from=  1.86667e-08 to=  4.53333e-08
vctrl_start         =  4.000000e-01
ref_in_edge_3       =  2.204715e-08
"""


def test_logged_reads_a_measure():
    assert pfdcp.logged(LOG, "charge") == pytest.approx(-2.54513e-14, rel=1e-9)
    assert pfdcp.logged(LOG, "vctrl_start") == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("log", ["", LOG.replace("charge  ", "other  "), LOG + "charge = 1e-14\n", "charge = high\n"])
def test_logged_fails_on_a_missing_or_garbled_measure(log):
    with pytest.raises(sim.SimulationError):
        pfdcp.logged(log, "charge")


def test_tail_copy_follows_the_ilfd(tmp_path, monkeypatch):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "ilfd_core.spice").write_text(
        ".subckt ilfd_core vdd vss inj\nxtail tail inj vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 $ note\n.ends\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    assert pfdcp.tail_device() == "sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48"
    (tmp_path / "analog" / "ilfd_core.spice").write_text(".subckt ilfd_core vdd vss inj\n.ends\n")
    with pytest.raises(sim.SimulationError):
        pfdcp.tail_device()


# PFD BENCH

def test_pump_inputs_copy_every_driver_and_switch():
    text = pfd.pump_inputs("lock")
    assert len(text.splitlines()) == 20
    assert "XMupb_first_n_lock upb_mid_lock upb_lock 0 0" in text
    assert len(pfd.pump_inputs("lock", whole=False).splitlines()) == 8


def test_pump_inputs_fail_without_the_pump(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.SimulationError):
        pfd.pump_inputs("lock")


@pytest.mark.parametrize("order", [1, -1])
def test_narrowed_gives_the_shortest_delay_seen(order):
    delays = numpy.array([0.1, 0.3, 0.5, 0.7]) * NS
    seen = numpy.array([False, False, True, True])
    missed, shortest = pfd.narrowed(delays[::order], seen[::order])
    assert missed == pytest.approx(0.3 * NS)
    assert shortest == pytest.approx(0.5 * NS)


def test_narrowed_ignores_a_runt_seen_below_a_miss():
    missed, shortest = pfd.narrowed(numpy.array([0.1, 0.3, 0.5]) * NS, [True, False, True])
    assert missed == pytest.approx(0.3 * NS)
    assert shortest == pytest.approx(0.5 * NS)


def test_narrowed_when_every_delay_is_seen():
    missed, shortest = pfd.narrowed(numpy.array([0.2, 0.0, 0.4]) * NS, [True, True, True])
    assert missed is None
    assert shortest == 0.0


@pytest.mark.parametrize("delays, seen", [([0.1 * NS, 0.5 * NS], [True, False]), ([], [])])
def test_narrowed_fails_where_the_longest_delay_is_missed(delays, seen):
    with pytest.raises(measure.MeasurementError):
        pfd.narrowed(delays, seen)


def test_seen_edges_reads_each_copy_at_its_own_check():
    time = numpy.linspace(0, 3 * pfd.PERIOD, 3001)
    delay = 0.5 * NS
    check = pfd.FIRST_EDGE + pfd.PERIOD + (pfd.PERIOD - delay) / 2
    high = numpy.where(numpy.abs(time - check) < 0.2 * NS, 1.8, 0.0)
    table = {"time": time, "v(up_a)": high, "v(dn_b)": 0 * high}
    seen = pfd.seen_edges(table, [("a", "up", delay), ("b", "dn", delay)], 1.8)
    assert seen == {"a": True, "b": False}


def test_seen_edges_fails_on_a_short_record():
    time = numpy.linspace(0, pfd.PERIOD, 11)
    with pytest.raises(measure.MeasurementError):
        pfd.seen_edges({"time": time, "v(up_a)": 0 * time}, [("a", "up", 0.5 * NS)], 1.8)


# DIVIDER BENCH

def trapezoid(rise, fall, period=2 * NS, cycles=6, vdd=1.8):
    """A clock whose 10-90 % rise and fall times are rise and fall."""
    time, value = [0.0], [0.0]
    for cycle in range(cycles):
        begin = cycle * period + 0.1 * period
        time += [begin, begin + rise / 0.8, begin + period / 2, begin + period / 2 + fall / 0.8]
        value += [0.0, vdd, vdd, 0.0]
    return numpy.array(time), numpy.array(value)


@pytest.mark.parametrize("rise, fall", [(40 * PS, 80 * PS), (80 * PS, 40 * PS)])
def test_edge_time_is_the_slower_edge(rise, fall):
    time, value = trapezoid(rise, fall)
    assert divider.edge_time(time, value, 1.8, 0.0) == pytest.approx(80 * PS, rel=1e-6)


def test_edge_time_needs_edges():
    time = numpy.linspace(0, 10 * NS, 101)
    with pytest.raises(measure.MeasurementError):
        divider.edge_time(time, 0 * time + 0.9, 1.8, 0.0)
