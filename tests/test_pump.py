import math

import numpy
import pytest

import bias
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


# PUMP AND OSCILLATOR FRAGMENTS

def ilfd_with_tail(folder, tail):
    (folder / "analog").mkdir(exist_ok=True)
    (folder / "analog" / "ilfd_core.spice").write_text(f".subckt ilfd_core vdd vss inj\nxtail tail inj vss vss {tail}\n.ends\n")


def test_oscillator_ties_the_band_bits_and_enable(tmp_path, monkeypatch):
    lines = pfdcp.oscillator(5, "en_vco")
    assert lines[0].split()[:8] == ["xvco", "vdd", "0", "en_vco", "vctrl", "vdd", "0", "vdd"]
    assert pfdcp.oscillator(6, "vdd")[0].split()[5:8] == ["0", "vdd", "vdd"]
    assert "xcoil tankp tankn coil_vco" in lines
    assert not any("$" in line or "{" in line for line in lines)


def test_oscillator_fails_on_a_stale_tail_copy(tmp_path, monkeypatch):
    tail = pfdcp.tail_device()
    ilfd_with_tail(tmp_path, tail.replace("w=60 nf=48", "w=30 nf=24"))
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.SimulationError, match="xinjection_load"):
        pfdcp.oscillator(4, "vdd")
    ilfd_with_tail(tmp_path, tail)
    assert len(pfdcp.oscillator(4, "vdd")) == 8


def test_pump_deck_sets_its_parameters(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tspc_div2 vdd vss clk q qb\n.ends\n.subckt div_buf vdd vss in out\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    pfdcp.divider_cells.cache_clear()
    lines = pfdcp.pump_deck(-20e-12, 1.71, 212.95e-12, 0.4)
    pfdcp.divider_cells.cache_clear()
    assert lines[:4] == [".param supply=1.71", ".param vctrl=0.4", ".param offset=-2e-11", ".param stage_delay=2.1295e-10"]
    assert "vprobe pump_out vctrl 0" in lines
    assert not any(line.startswith("xr1_probe") for line in lines)
    assert "xr1_probe vdd 0 0 r1_probe lpf" in pfdcp.pump_deck(0.0, 1.8, 150e-12, 0.85, resistor=True)


def test_fragment_fails_when_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    with pytest.raises(sim.SimulationError, match="missing"):
        pfdcp.fragment("pfdcp_pump")


# DECK PARAMETERS

@pytest.mark.parametrize("deck", ["pfdcp_charge", "pfdcp_current", "pfdcp_ripple"])
def test_pump_decks_take_the_search_parameters(deck):
    title, body = sim.deck_source(deck, pfdcp.pump_parameters(-3.1e-12, 1.71, 212.95e-12, 0.55))
    assert title.startswith("* ")
    assert {".param supply=1.71", ".param vctrl=0.55", ".param offset=-3.1e-12", ".param stage_delay=2.1295e-10"} <= {
        line.split(" $")[0] for line in body.splitlines()}


def test_pump_deck_names_the_offset_that_it_takes():
    with pytest.raises(sim.SimulationError, match="phase"):
        sim.deck_source("pfdcp_charge", {"phase": 20e-12})


def test_vco_deck_of_the_pump_bench_takes_the_band_bits():
    _, body = sim.deck_source("pfdcp_vco", {"band0": 1, "band1": 0, "band2": 1, "vctrl": 0.8})
    assert ".param vctrl=0.8" in body.splitlines()


@pytest.mark.parametrize("deck", ["pfdcp_charge", "pfdcp_current", "pfdcp_ripple", "pfdcp_vco", "pfd_cases",
                                  "pfd_blind", "divider_chain", "divider_stage", "bias", "vco_band"])
def test_deck_runs_on_one_thread_and_writes_one_table(deck):
    _, body = sim.deck_source(deck)
    assert "set num_threads=1" in body.splitlines()
    assert len(sim.OUTPUT.findall(body)) == 1


# PFD BENCH

def test_pfd_load_copies_the_pump():
    pfd.check_load()
    assert len(pfd.subcircuit(pfd.LOAD, "pump_drivers")) == 20
    assert len(pfd.subcircuit(pfd.LOAD, "pump_inputs")) == 8


def pump_with(tmp_path, old, new):
    pump = tmp_path / "cp.spice"
    text = (sim.ROOT / "analog" / "cp.spice").read_text()
    assert old in text
    pump.write_text(text.replace(old, new))
    return pump


@pytest.mark.parametrize("old, new", [
    ("XMup_switch vctrl upb_gate up_steer vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40",
     "XMup_switch vctrl upb_gate up_steer vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80"),
    ("XMdn_gate_n dn_gate dn_mid vss", "XMdn_gate_n dnb_gate dn_mid vss"),
    ("XMupb_first_p upb_mid upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2",
     "XMupb_first_p upb_mid upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1"),
])
def test_pfd_load_fails_when_the_pump_changes(tmp_path, old, new):
    with pytest.raises(sim.SimulationError, match="does not copy"):
        pfd.check_load(pump=pump_with(tmp_path, old, new))


def test_pfd_load_fails_on_a_missing_device(tmp_path):
    load = tmp_path / "load.spice"
    load.write_text("\n".join(line for line in pfd.LOAD.read_text().splitlines() if not line.startswith("XMdown_dump")))
    with pytest.raises(sim.SimulationError, match="xmdown_dump"):
        pfd.check_load(load=load)


def test_pfd_load_fails_without_the_pump(tmp_path):
    with pytest.raises(sim.SimulationError, match="missing"):
        pfd.check_load(pump=tmp_path / "cp.spice")


@pytest.mark.parametrize("text", [".subckt pump_inputs vdd\nXMa a b c d m\n", ".subckt pump_inputs a\n.ends\n.subckt pump_inputs b\n.ends\n"])
def test_subcircuit_fails_on_a_garbled_netlist(tmp_path, text):
    path = tmp_path / "load.spice"
    path.write_text(text)
    with pytest.raises(sim.SimulationError):
        pfd.subcircuit(path, "pump_inputs")


def test_blind_deck_takes_a_delay_for_every_copy():
    delays = {f"delay_{side}{index}": 0.1e-9 * index for side in ("up", "dn") for index in range(pfd.BLIND_COPIES)}
    _, body = sim.deck_source("pfd_blind", delays)
    assert ".param delay_dn3=3e-10" in body.splitlines()



# PRESET COPY

def preset_table(dn_during_preset=False, up_after=True):
    """A preset copy's record: ref_in 1 ns ahead of div, preset falling at pfd.PRESET_FALL, 1 ns up pulses
    after it, and dn high from 5 to 6 ns if asked."""
    vdd = 1.8
    time = numpy.arange(0.0, 34.3e-9, 5 * PS)
    phase = (time - 0.975 * NS) % pfd.PERIOD
    ref = numpy.where(phase < pfd.PERIOD / 2, vdd, 0.0)
    up = numpy.where((phase < 1 * NS) & (time > pfd.PRESET_FALL) & up_after, vdd, 0.0)
    dn = numpy.where((time > 5 * NS) & (time < 6 * NS) & dn_during_preset, vdd, 0.0)
    return {"time": time, "v(preset_preset)": numpy.where(time < pfd.PRESET_FALL, vdd, 0.0), "v(ref_preset)": ref,
            "v(up_preset)": up, "v(dn_preset)": dn, "v(slip_preset)": numpy.zeros_like(time)}, vdd


def test_preset_hold_gives_the_up_width_after_release():
    table, vdd = preset_table()
    assert pfd.preset_hold(table, vdd) == pytest.approx(1 * NS, abs=10 * PS)


def test_preset_hold_fails_on_a_pulse_while_preset_is_high():
    table, vdd = preset_table(dn_during_preset=True)
    with pytest.raises(measure.MeasurementError, match="dn reaches"):
        pfd.preset_hold(table, vdd)


def test_preset_hold_fails_when_the_pfd_stays_reset_after_release():
    table, vdd = preset_table(up_after=False)
    with pytest.raises(measure.MeasurementError, match="0 pulses"):
        pfd.preset_hold(table, vdd)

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


def test_stage_deck_takes_the_clock():
    _, body = sim.deck_source("divider_stage", {"clock": 6.19677e9})
    assert ".param clock=6.19677e+09" in body.splitlines()


# BIAS BENCH

def test_bias_deck_prints_and_writes_what_the_bench_reads():
    _, body = sim.deck_source("bias")
    lines = body.splitlines()
    for port in list(range(bias.SINKS)) + ["icp"]:
        assert f"print {bias.load_current('on', port)}" in lines
    written = [line for line in lines if line.startswith("wrdata")][0].split()
    assert [bias.load_current("start", port) for port in range(bias.SINKS)] == written[2:2 + bias.SINKS]
    assert {"print -i(vsupply_on)", "print -i(vsupply_off)", "print -i(vfilter_held)", "print v(vctrl_held)",
            "print v(vr1)"} <= set(lines)


def test_printed_reads_a_value_and_fails_on_a_missing_one():
    text = "v(vr1) = 9.30108e-02\n-i(vsupply_on) = 1.37094e-04\n"
    assert bias.printed(text, "v(vr1)") == pytest.approx(0.0930108)
    assert bias.printed(text, "-I(vsupply_on)") == pytest.approx(1.37094e-4)
    with pytest.raises(sim.SimulationError):
        bias.printed(text, "v(vctrl_held)")
