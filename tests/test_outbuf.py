import math

import numpy
import pytest

import outbuf
from measure import MeasurementError

GHZ = 1e9
PS = 1e-12
NS = 1e-9
PERIOD = 1 / (4.8 * GHZ)
STEP = 0.5 * PS
EDGE = 40 * PS


def trapezoid(time, low, high, delay=0.0, edge=EDGE, period=PERIOD):
    """A clock from low to high with straight edges of the given length, rising at delay, high for half a
    period measured between the edges' middles."""
    phase = numpy.mod(time - delay, period)
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def record(stop=6 * NS):
    return numpy.arange(0, stop, STEP)


# DUTY, SWING AND CROSSING POINT

def test_a_square_of_half_duty():
    time = record()
    positive = trapezoid(time, 1.5, 1.7, 0.13 * NS)
    negative = trapezoid(time, 1.5, 1.7, 0.13 * NS + PERIOD / 2)
    differential = positive - negative
    assert outbuf.duty_pct(time, differential, 2 * NS) == pytest.approx(50, abs=0.02)
    assert outbuf.swing_pp(time, differential, 2 * NS) == pytest.approx(0.4, rel=1e-3)
    assert outbuf.crossing_level(time, positive, negative, 2 * NS) == pytest.approx(1.6, abs=1e-4)


def test_an_offset_stretches_the_high_time():
    # 50 mV of offset on a 400 mV swing moves each crossing by an eighth of the 40 ps edge, 10 ps in all
    time = record()
    differential = trapezoid(time, -0.2, 0.2, 0.13 * NS) + 0.05
    assert outbuf.duty_pct(time, differential, 2 * NS) == pytest.approx(100 * (PERIOD / 2 + 10 * PS) / PERIOD, abs=0.02)
    assert outbuf.duty_pct(time, -differential, 2 * NS) == pytest.approx(100 * (PERIOD / 2 - 10 * PS) / PERIOD,
                                                                         abs=0.02)


def test_unequal_sides_shift_the_crossing():
    # outp swings 1.5 to 1.7 V and outn 1.4 to 1.7 V on the same edges: they cross at 40 % of the rising
    # edge and 60 % of the falling one, at 1.58 V, so the differential is high 8 ps longer than half a period
    time = record()
    positive = trapezoid(time, 1.5, 1.7, 0.13 * NS)
    negative = trapezoid(time, 1.7, 1.4, 0.13 * NS)
    assert outbuf.crossing_level(time, positive, negative, 2 * NS) == pytest.approx(1.58, abs=1e-3)
    assert outbuf.duty_pct(time, positive - negative, 2 * NS) == pytest.approx(100 * (PERIOD / 2 + 8 * PS) / PERIOD,
                                                                               abs=0.02)
    assert outbuf.crossing_level(time, negative, positive, 2 * NS) == pytest.approx(1.58, abs=1e-3)
    assert outbuf.swing_pp(time, positive - negative, 2 * NS) == pytest.approx(0.5, rel=1e-3)


def test_the_crossing_needs_its_edges():
    time = record()
    with pytest.raises(MeasurementError):
        outbuf.crossing_level(time, 1.6 + 0 * time, 1.5 + 0 * time, 2 * NS)


@pytest.mark.parametrize("case", ["nan", "short", "reversed time"])
def test_a_garbled_output_fails(case):
    time = record()
    positive = trapezoid(time, 1.5, 1.7, 0.13 * NS)
    negative = trapezoid(time, 1.5, 1.7, 0.13 * NS + PERIOD / 2)
    if case == "nan":
        positive[len(positive) // 2] = numpy.nan
    elif case == "short":
        negative = negative[:-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasurementError):
        outbuf.crossing_level(time, positive, negative, 2 * NS)
    with pytest.raises((MeasurementError, ValueError)):
        outbuf.duty_pct(time, positive - negative, 2 * NS)


# A BUFFER THAT STOPS

def test_a_steady_output_toggles():
    time = record(10 * NS)
    output = trapezoid(time, -0.22, 0.22, 0.1 * NS)
    frequency, peak = outbuf.toggling(time, output, 6 * NS)
    assert frequency == pytest.approx(4.8 * GHZ, rel=1e-4)
    assert peak == pytest.approx(0.22, rel=1e-3)


def test_a_decaying_tone_fails():
    time = record(10 * NS)
    output = 0.6 * numpy.exp(-time / (10 * NS)) * numpy.sin(2 * math.pi * 4.8 * GHZ * time)
    with pytest.raises(MeasurementError, match="moves"):
        outbuf.toggling(time, output, 6 * NS)


def test_an_output_that_does_not_toggle_fails():
    time = record(10 * NS)
    with pytest.raises(MeasurementError):
        outbuf.toggling(time, 0.2 + 0.01 * numpy.sin(2 * math.pi * 4.8 * GHZ * time), 6 * NS)
    with pytest.raises(MeasurementError, match="floor"):
        outbuf.toggling(time, 0.02 * numpy.sin(2 * math.pi * 4.8 * GHZ * time), 6 * NS)


# DELAY

def test_delay_of_a_following_output():
    time = record()
    tank = 1.2 * numpy.sin(2 * math.pi * 4.8 * GHZ * time)
    output = trapezoid(time, -0.2, 0.2, 30 * PS - EDGE / 2)
    assert outbuf.edge_delay(time, tank, output, 2 * NS) == pytest.approx(30 * PS, abs=0.1 * PS)
    # an inverted output is half a period later, not earlier
    assert outbuf.edge_delay(time, tank, -output, 2 * NS) == pytest.approx(30 * PS + PERIOD / 2, abs=0.1 * PS)


def test_delay_fails_on_an_output_that_skips_edges():
    time = record()
    tank = 1.2 * numpy.sin(2 * math.pi * 4.8 * GHZ * time)
    output = trapezoid(time, -0.2, 0.2, 30 * PS, period=2 * PERIOD)
    with pytest.raises(MeasurementError, match="wander"):
        outbuf.edge_delay(time, tank, output, 2 * NS)


# RIPPLE BUDGET

def test_free_running_pushing_part():
    # -240 MHz/V with 20 mV at 1 MHz: 4.8 MHz of deviation, 4.8 rad, 159.2 ps at 4.8 GHz
    parts = outbuf.ripple_parts(-240e6, 1, 0, 0, 0)
    assert abs(parts["vco"]) == pytest.approx(159.15 * PS, rel=1e-3)
    assert parts["vco"].imag < 0
    assert outbuf.ripple_parts(240e6, 1, 0, 0, 0)["vco"].imag > 0
    assert outbuf.ripple_parts(-240e6, 0.1, 0, 0, 0)["vco"] == pytest.approx(0.1 * parts["vco"])


def test_delay_parts_follow_the_supply():
    # 10 fs/mV on 20 mV: 0.2 ps, later with the supply up in the output buffer, earlier through the loop
    parts = outbuf.ripple_parts(0, 0, 1, 1e-11, 2e-11)
    assert parts["cml_buf"] == pytest.approx(0.2 * PS)
    assert parts["vco_buf"] == pytest.approx(-0.4 * PS)
    assert outbuf.ripple_parts(0, 0, 0.5, 0, 2e-11)["vco_buf"] == pytest.approx(-0.2 * PS)


def test_error_transfer_of_a_fitted_loop():
    loop = {"icp_a": 310e-6, "kvco_hz_per_v": 220e6, "r1_ohm": 9.3e3, "c1_f": 25.7e-12, "c2_f": 1.33e-12,
            "n": 32, "f_ref_hz": 150e6}
    s = 2j * math.pi * 1e6
    series = 9.3e3 + 1 / (s * 25.7e-12)
    impedance = series / (1 + s * 1.33e-12 * series)
    gain = 310e-6 * 220e6 * impedance * numpy.exp(-s / 300e6) / (32 * s)
    assert outbuf.error_transfer(loop, 1e6) == pytest.approx(1 / (1 + gain), rel=1e-9)
    assert abs(outbuf.error_transfer(loop, 1e6)) == pytest.approx(0.326, abs=0.002)
    assert abs(outbuf.error_transfer(loop, 1e4)) < 1e-3
    assert abs(outbuf.error_transfer(loop, 60e6)) == pytest.approx(1, abs=0.05)


# OUTPUT RUN

def table(tank_peak, output_peak):
    time = record(10.5 * NS)
    tank = tank_peak * numpy.sin(2 * math.pi * 4.8 * GHZ * time)
    output = trapezoid(time, -output_peak, output_peak, 30 * PS - EDGE / 2)
    return {"time": time, "v(tankp)": 0.9 + tank / 2, "v(tankn)": 0.9 - tank / 2,
            "v(outp)": 1.6 + output / 2, "v(outn)": 1.6 - output / 2, "v(inj)": 0.8 + 0.1 * tank}


def test_output_figures_of_a_working_path():
    found = outbuf.output_figures(table(1.4, 0.27), "test")
    assert found["frequency"] == pytest.approx(4.8 * GHZ, rel=1e-4)
    assert found["duty"] == pytest.approx(50, abs=0.02)
    assert found["swing"] == pytest.approx(0.54, rel=1e-3)
    assert found["crossing"] == pytest.approx(1.6, abs=1e-4)
    assert outbuf.delays(table(1.4, 0.27))[0] == pytest.approx(30 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("tank, output", [(0.02, 0.27), (1.4, 0.01)])
def test_a_dead_tank_or_buffer_gives_no_figures(tank, output):
    with pytest.raises(MeasurementError, match="floor"):
        outbuf.output_figures(table(tank, output), "test")


# BAND SEARCH

def counter(counts):
    seen = []

    def count(band):
        seen.append(band)
        return counts[band]

    return count, seen


# 4 to 5 counts a band, 256 between bands 3 and 4
BAND_COUNTS = [240, 244, 248, 252, 257, 261, 265, 269]


def test_the_band_search_keeps_the_nearer_whole_count():
    count, seen = counter(BAND_COUNTS)
    assert outbuf.sequencer_band(count) == (4, 3, 4)
    assert seen[:3] == [4, 2, 3]


def test_the_band_search_steps_down_from_a_high_last_trial():
    counts = list(BAND_COUNTS)
    counts[3] = 257
    count, _ = counter(counts)
    assert outbuf.sequencer_band(count) == (3, 3, 2)


@pytest.mark.parametrize("last, neighbour", [(254, 258), (258, 254)])
def test_a_tie_keeps_the_last_trial(last, neighbour):
    # whole counts 2 either side of 256; their middles (n + 0.5) would favour the lower band
    counts = list(BAND_COUNTS)
    counts[3] = last
    counts[4 if last < 256 else 2] = neighbour
    count, _ = counter(counts)
    assert outbuf.sequencer_band(count)[0] == 3


def test_the_top_band_is_judged_against_the_band_below():
    count, seen = counter([200, 204, 208, 212, 216, 220, 224, 228])
    assert outbuf.sequencer_band(count) == (7, 7, 6)
    assert seen[:3] == [4, 6, 7]


def test_the_bottom_band_is_judged_against_the_band_above():
    count, _ = counter([300, 304, 308, 312, 316, 320, 324, 328])
    assert outbuf.sequencer_band(count) == (0, 1, 0)
