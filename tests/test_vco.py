import numpy
import pytest

import sim
import vco
from measure import MeasurementError

GHZ = 1e9
NS = 1e-9
STEP = 4e-12


def ring(frequency, amplitude, stop=6 * NS, step=STEP):
    """Differential tank voltage; amplitude is a function of time."""
    time = numpy.arange(0, stop, step)
    return time, amplitude(time) * numpy.sin(2 * numpy.pi * frequency * time + 0.3)


# STEADY TONE

@pytest.mark.parametrize("frequency", [4.4 * GHZ, 4.8 * GHZ, 5.2 * GHZ])
def test_steady_tone_of_a_steady_tank(frequency):
    time, tank = ring(frequency, lambda t: 1.4 + 0 * t)
    measured, swing = vco.steady_tone(time, tank, 3 * NS)
    assert measured == pytest.approx(frequency, rel=1e-4)
    assert swing == pytest.approx(1.4, rel=0.01)


def test_steady_tone_rejects_a_decaying_ring():
    # 1.5 V at the start of the window, decaying with a 4 ns time constant
    time, tank = ring(4.55 * GHZ, lambda t: 1.5 * numpy.exp(-(t - 3 * NS) / (4 * NS)))
    with pytest.raises(MeasurementError, match="moves"):
        vco.steady_tone(time, tank, 3 * NS)


def test_steady_tone_rejects_a_dead_kick():
    # the 10 mV kick of the bench dying in a tank of Q 10
    time, tank = ring(5.5 * GHZ, lambda t: 0.02 * numpy.exp(-t / (0.66 * NS)))
    with pytest.raises(MeasurementError, match="floor"):
        vco.steady_tone(time, tank, 3 * NS)


def test_steady_tone_rejects_a_tank_still_starting():
    time, tank = ring(4.8 * GHZ, lambda t: 1.4 * (1 - numpy.exp(-t / (2 * NS))))
    with pytest.raises(MeasurementError, match="moves"):
        vco.steady_tone(time, tank, 3 * NS)


def test_steady_tone_rejects_a_steady_swing_below_the_floor():
    time, tank = ring(4.8 * GHZ, lambda t: 0.25 + 0 * t)
    with pytest.raises(MeasurementError, match="floor"):
        vco.steady_tone(time, tank, 3 * NS)


def test_steady_tone_needs_its_cycles():
    time, tank = ring(4.8 * GHZ, lambda t: 1.4 + 0 * t, stop=4 * NS)
    with pytest.raises(MeasurementError):
        vco.steady_tone(time, tank, 3 * NS)


@pytest.mark.parametrize("case", ["nan", "short value", "reversed time", "flat"])
def test_steady_tone_rejects_a_garbled_record(case):
    time, tank = ring(4.8 * GHZ, lambda t: 1.4 + 0 * t)
    if case == "nan":
        tank[len(tank) // 2] = numpy.nan
    elif case == "short value":
        tank = tank[:-1]
    elif case == "reversed time":
        time = time[::-1]
    else:
        tank = numpy.zeros_like(tank)
    with pytest.raises(MeasurementError):
        vco.steady_tone(time, tank, 3 * NS)


# SWITCH STRESS

def test_largest_difference_between_antiphase_drains():
    time = numpy.linspace(0, 1 * NS, 2001)
    swing = 0.8 * numpy.sin(2 * numpy.pi * 4.8 * GHZ * time)
    drain, source = 0.9 + swing, 0.9 - swing
    gate, body = numpy.zeros_like(time), numpy.zeros_like(time)
    assert vco.largest_difference([drain, gate, source, body]) == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_largest_difference_in_any_order(order):
    nodes = [numpy.array([0.0, 0.5, 1.0]), numpy.array([1.7, 0.2, 0.0]), numpy.array([0.1, 0.1, 1.9])]
    assert vco.largest_difference([nodes[k] for k in order]) == pytest.approx(1.9)


@pytest.mark.parametrize("nodes", [[[1.0, 2.0]], [[], []], [[0.0, numpy.nan], [0.0, 1.0]], [[0.0, 1.0], [1.0]]])
def test_largest_difference_rejects_garbled_nodes(nodes):
    with pytest.raises((MeasurementError, ValueError)):
        vco.largest_difference(nodes)


# PUSHING

def test_pushing_has_the_sign_of_the_change():
    assert vco.pushing(4.800e9, 4.803e9, 0.03) == pytest.approx(50e6)
    assert vco.pushing(4.803e9, 4.800e9, 0.03) == pytest.approx(-50e6)


@pytest.mark.parametrize("step", [0, -0.03])
def test_pushing_needs_a_positive_step(step):
    with pytest.raises(MeasurementError):
        vco.pushing(4.8e9, 4.81e9, step)


# START STATE

def start_table(jump):
    """A 5 GHz tank swinging 0.6 V from 1 ns, each slow node at its operating point until then and jump above it
    after."""
    time = numpy.arange(0, 6e-9, 4e-12)
    tank = 0.6 * numpy.sin(2 * numpy.pi * 5e9 * time) * (time >= 1e-9)
    table = {"time": time, "v(tankp)": 0.9 + tank / 2, "v(tankn)": 0.9 - tank / 2}
    for index, node in enumerate(vco.SLOW_NODES):
        table[node] = 0.5 + 0.1 * index + jump * (time >= 1e-9)
    return table


def test_start_state_undoes_the_jump_from_the_operating_point():
    start = vco.starting_voltages(start_table(0.04), 0.85)
    assert start["v(vctrl)"] == pytest.approx(0.5 - vco.START_SCALE * 0.04 - 0.85)
    assert start["v(xvco.gate)"] == pytest.approx(0.6 - vco.START_SCALE * 0.04)


def test_start_line_sets_vctrl_from_the_point():
    start = vco.starting_voltages(start_table(0.0), 0.85)
    line = vco.start_line(start, 0.4)
    assert line.startswith(".ic ")
    assert "v(vctrl)=0.05000" in line and "v(xvco.gate)=0.60000" in line
    assert len(line.split()) == len(vco.SLOW_NODES) + 1


def test_band_deck_writes_every_slow_node():
    _, body = sim.deck_source("vco_band", vco.point(3, 0.85))
    written = [line for line in body.splitlines() if line.startswith("wrdata")][0].split()
    assert set(vco.SLOW_NODES) <= set(written)


# DECK PARAMETERS

@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0)), (1, (1, 0, 0)), (4, (0, 0, 1)), (6, (0, 1, 1))])
def test_point_gives_the_band_bits_least_significant_first(code, bits):
    values = vco.point(code, 0.85)
    assert tuple(values[f"band{bit}"] for bit in range(3)) == bits
    assert values["vctrl"] == 0.85
    assert "supply" not in values


def test_point_moves_every_supply_for_pushing():
    assert vco.point(3, 0.85, 1.83)["supply"] == 1.83


def test_band_deck_takes_a_point():
    _, body = sim.deck_source("vco_band", vco.point(5, 0.4, 1.77))
    lines = [line.split(" $")[0] for line in body.splitlines()]
    assert {".param band0=1", ".param band1=0", ".param band2=1", ".param vctrl=0.4", ".param supply=1.77"} <= set(lines)


def test_band_deck_writes_every_switch_node():
    _, body = sim.deck_source("vco_band")
    written = [line for line in body.splitlines() if line.startswith("wrdata")][0].split()
    for code in range(3):
        assert set(vco.switch_nodes(code)) <= set(written)
