import itertools
import math

import numpy
import pytest

import measure
from measure import MeasurementError

VDD = 1.8
LEVEL = VDD / 2
PS = 1e-12
NS = 1e-9
F_REF = 150e6
T_REF = 1 / F_REF


def clock(rises, falls, stop, edge=30 * PS):
    """Trapezoidal clock from 0 to VDD whose mid-level crossings fall at the given times."""
    events = sorted([(at, VDD) for at in rises] + [(at, 0.0) for at in falls])
    level = VDD - events[0][1]
    time, value = [0.0], [level]
    for at, target in events:
        time += [at - edge / 2, at + edge / 2]
        value += [level, target]
        level = target
    return numpy.array(time + [stop]), numpy.array(value + [level])


def common(*clocks):
    time = numpy.unique(numpy.concatenate([each[0] for each in clocks]))
    return (time,) + tuple(numpy.interp(time, *each) for each in clocks)


def reference_and_divider(offsets, divider_rises=None):
    """Reference of 40 % duty and a divider of 25 % duty lagging each reference edge by its offset."""
    rises = T_REF * (numpy.arange(len(offsets)) + 1)
    stop = rises[-1] + 0.75 * T_REF
    if divider_rises is None:
        divider_rises = rises + numpy.asarray(offsets)
    reference = clock(rises, rises + 0.4 * T_REF, stop)
    divider = clock(divider_rises, divider_rises + 0.25 * T_REF, stop)
    return common(reference, divider)


def sine_record(cycles=6, per_cycle=40):
    time = numpy.arange(cycles * per_cycle) * T_REF / per_cycle
    return time, LEVEL + LEVEL * numpy.sin(2 * numpy.pi * F_REF * time)


# CROSSINGS AND FREQUENCY

def test_crossings_pick_the_requested_edge():
    time, value = clock([1 * NS, 4 * NS], [2 * NS, 6 * NS], 8 * NS)
    numpy.testing.assert_allclose(measure.crossings(time, value, LEVEL, "rise"), [1 * NS, 4 * NS], rtol=0, atol=1e-3 * PS)
    numpy.testing.assert_allclose(measure.crossings(time, value, LEVEL, "fall"), [2 * NS, 6 * NS], rtol=0, atol=1e-3 * PS)
    numpy.testing.assert_allclose(measure.crossings(time, value, LEVEL, "both"), [1 * NS, 2 * NS, 4 * NS, 6 * NS],
                                  rtol=0, atol=1e-3 * PS)


def test_crossings_interpolate_between_samples():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    value = numpy.array([0.0, 0.6, 1.8, 1.8])
    assert measure.crossings(time, value, LEVEL)[0] == pytest.approx(1.25 * NS, abs=1e-6 * PS)


def test_frequency_of_the_reference():
    rises = 1 * NS + T_REF * numpy.arange(10)
    time, value = clock(rises, rises + 0.3 * T_REF, rises[-1] + T_REF)
    assert measure.frequency(time, value, LEVEL) == pytest.approx(F_REF, rel=1e-9)


def test_frequency_needs_its_edges():
    time, value = clock([1 * NS, 5 * NS], [3 * NS], 8 * NS)
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, LEVEL)


# PERIODS AND DUTY

# Alternating high times make the fall-to-fall intervals (8, 5, 8 ns) differ from the periods.
UNEVEN_RISES = numpy.array([1, 7, 14, 20, 27]) * NS
UNEVEN_FALLS = numpy.array([2, 10, 15, 23]) * NS


def test_periods_follow_rising_edges():
    time, value = clock(UNEVEN_RISES, UNEVEN_FALLS, 30 * NS)
    numpy.testing.assert_allclose(measure.periods(time, value, LEVEL), numpy.array([6, 7, 6, 7]) * NS,
                                  rtol=0, atol=1e-3 * PS)


def test_periods_after_start():
    time, value = clock(UNEVEN_RISES, UNEVEN_FALLS, 30 * NS)
    numpy.testing.assert_allclose(measure.periods(time, value, LEVEL, start=10 * NS), numpy.array([6, 7]) * NS,
                                  rtol=0, atol=1e-3 * PS)


def test_periods_need_two_edges():
    time, value = clock(UNEVEN_RISES, UNEVEN_FALLS, 30 * NS)
    with pytest.raises(MeasurementError):
        measure.periods(time, value, LEVEL, start=21 * NS)


def test_duty_cycle_from_rise_to_rise():
    rises = 1 * NS + 10 * NS * numpy.arange(6)
    time, value = clock(rises, rises + 3 * NS, 60 * NS)
    assert measure.duty_cycle(time, value, LEVEL) == pytest.approx(0.3, abs=1e-9)
    assert measure.duty_cycle(time, VDD - value, LEVEL) == pytest.approx(0.7, abs=1e-9)


def test_duty_cycle_counts_whole_cycles_after_start():
    rises = 1 * NS + 10 * NS * numpy.arange(7)
    highs = numpy.array([2, 2, 2, 4, 6, 4, 4]) * NS
    time, value = clock(rises, rises + highs, 70 * NS)
    assert measure.duty_cycle(time, value, LEVEL, start=25 * NS) == pytest.approx(14 / 30, abs=1e-9)
    assert measure.duty_cycle(time, value, LEVEL) == pytest.approx(20 / 60, abs=1e-9)


def test_duty_cycle_needs_a_whole_cycle():
    time, value = clock([1 * NS], [4 * NS], 8 * NS)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(time, value, LEVEL)


# REFERENCE AGAINST DIVIDER

@pytest.mark.parametrize("offset", [50 * PS, -80 * PS])
def test_edge_offsets_are_positive_when_the_divider_lags(offset):
    time, reference, divider = reference_and_divider([offset] * 8)
    edges, offsets = measure.edge_offsets(time, reference, divider, LEVEL)
    numpy.testing.assert_allclose(edges, T_REF * numpy.arange(1, 9), rtol=0, atol=1e-3 * PS)
    numpy.testing.assert_allclose(offsets, offset, rtol=0, atol=1e-3 * PS)


def test_edge_offsets_pick_the_nearest_divider_edge():
    offsets = numpy.array([0.3, -0.3, 0.45, 0.1, -0.45]) * T_REF
    time, reference, divider = reference_and_divider(offsets)
    numpy.testing.assert_allclose(measure.edge_offsets(time, reference, divider, LEVEL)[1], offsets,
                                  rtol=0, atol=1e-3 * PS)


def test_edge_offsets_need_divider_edges():
    time, reference, divider = reference_and_divider([20 * PS] * 6)
    with pytest.raises(MeasurementError):
        measure.edge_offsets(time, reference, numpy.zeros_like(divider), LEVEL)


def test_edge_offsets_reject_a_garbled_divider():
    time, reference, divider = reference_and_divider([20 * PS] * 6)
    divider[len(divider) // 2] = numpy.nan
    with pytest.raises(MeasurementError):
        measure.edge_offsets(time, reference, divider, LEVEL)


TAILS = [[20, -60, 30, 10], [10, 30, -60, 20], [-20, 60, -30, -10], [10, -30, 60, -20]]


@pytest.mark.parametrize("tail", TAILS)
def test_lock_error_is_the_largest_magnitude_of_the_last_cycles(tail):
    time, reference, divider = reference_and_divider(numpy.array([900, -700] + tail) * PS)
    assert measure.lock_error(time, reference, divider, LEVEL, 4) == pytest.approx(60 * PS, abs=1e-3 * PS)
    assert measure.lock_error(time, reference, divider, LEVEL, 5) == pytest.approx(700 * PS, abs=1e-3 * PS)


def test_lock_error_needs_its_cycles():
    time, reference, divider = reference_and_divider([20 * PS] * 6)
    with pytest.raises(MeasurementError):
        measure.lock_error(time, reference, divider, LEVEL, 7)


def test_lock_error_rejects_a_divider_at_twice_the_rate():
    divider_rises = T_REF * (numpy.arange(16) / 2 + 1) + 20 * PS
    time, reference, divider = reference_and_divider([0.0] * 8, divider_rises)
    with pytest.raises(MeasurementError):
        measure.lock_error(time, reference, divider, LEVEL, 4)


def test_lock_error_rejects_a_divider_that_stops():
    divider_rises = T_REF * numpy.arange(1, 5) + 20 * PS
    time, reference, divider = reference_and_divider([0.0] * 8, divider_rises)
    with pytest.raises(MeasurementError):
        measure.lock_error(time, reference, divider, LEVEL, 4)


def test_lock_error_leaves_out_an_edge_cut_by_the_record_end():
    rises = T_REF * numpy.arange(1, 8)
    stop = rises[-1] + 40 * PS
    reference = clock(rises, rises[:-1] + 0.4 * T_REF, stop)
    divider = clock(rises[:-1] + 80 * PS, rises[:-1] + 80 * PS + 0.25 * T_REF, stop)
    time, reference, divider = common(reference, divider)
    assert measure.lock_error(time, reference, divider, LEVEL, 4) == pytest.approx(80 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("cycles", [0, -3, 2.5, True, "4", None])
def test_lock_error_takes_a_count_of_cycles(cycles):
    time, reference, divider = reference_and_divider([20 * PS] * 6)
    with pytest.raises(MeasurementError):
        measure.lock_error(time, reference, divider, LEVEL, cycles)


# STATIC PHASE ERROR

OFFSETS = numpy.linspace(-100, 100, 9) * PS


def test_zero_crossing_of_a_line():
    charge = 2e-15 * (OFFSETS - 23 * PS) / PS
    assert measure.zero_crossing(OFFSETS, charge) == pytest.approx(23 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_zero_crossing_interpolates_between_the_bracketing_samples(sign, order):
    x = numpy.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    y = sign * (x ** 3 - 0.25)
    assert measure.zero_crossing(x[::order], y[::order]) == pytest.approx(0.25, abs=1e-12)


def test_zero_crossing_on_a_sample():
    x = numpy.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert measure.zero_crossing(x, x - 1.0) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("y", [[1.0, 2.0, 3.0, 4.0, 5.0], [-1.0, 1.0, 2.0, 1.0, -1.0], [0.0, 0.0, 1.0, 2.0, 3.0]],
                         ids=["no sign change", "two sign changes", "flat at zero"])
def test_zero_crossing_needs_a_single_sign_change(y):
    with pytest.raises(MeasurementError):
        measure.zero_crossing([-2.0, -1.0, 0.0, 1.0, 2.0], y)


def test_zero_crossing_needs_a_monotonic_sweep():
    with pytest.raises(MeasurementError):
        measure.zero_crossing([-2.0, 0.0, -1.0, 1.0, 2.0], [-3.0, -1.0, -2.0, 1.0, 2.0])


# SPUR

def test_resample_on_a_uniform_grid():
    time = numpy.array([0.0, 0.3, 5.0, 7.1, 10.0]) * NS
    value = numpy.abs(time - 5 * NS) / NS
    grid, resampled = measure.resample(time, value, 2.5 * NS)
    numpy.testing.assert_allclose(grid, numpy.arange(5) * 2.5 * NS, rtol=0, atol=1e-6 * PS)
    numpy.testing.assert_allclose(resampled, [5.0, 2.5, 0.0, 2.5, 5.0], rtol=0, atol=1e-9)


@pytest.mark.parametrize("step", [20 * NS, 0.0, -1 * NS, math.nan, "fast", None])
def test_resample_takes_a_usable_step(step):
    with pytest.raises(MeasurementError):
        measure.resample([0.0, 5 * NS, 10 * NS], [0.0, 1.0, 0.0], step)


def ripple_record(samples):
    """Control voltage at 0.85 V with 10 mV at 150 MHz and 4 mV at 300 MHz, 40 samples a reference cycle."""
    time = numpy.arange(samples) * T_REF / 40
    phase = 2 * numpy.pi * F_REF * time
    return time, 0.85 + 0.010 * numpy.sin(phase + 0.3) + 0.004 * numpy.cos(2 * phase - 1.1)


def test_tone_amplitude_picks_its_own_tone():
    time, value = ripple_record(12 * 40 + 17)
    assert measure.tone_amplitude(time, value, F_REF) == pytest.approx(0.010, rel=1e-9)
    assert measure.tone_amplitude(time, value, 2 * F_REF) == pytest.approx(0.004, rel=1e-9)


def test_tone_amplitude_after_resampling_a_transient():
    time = numpy.sort(numpy.random.default_rng(7).uniform(0, 8 * T_REF, 6000))
    value = 0.85 + 0.010 * numpy.sin(2 * numpy.pi * F_REF * time)
    grid, resampled = measure.resample(time, value, T_REF / 50)
    assert measure.tone_amplitude(grid, resampled, F_REF) == pytest.approx(0.010, rel=1e-3)


def test_tone_amplitude_needs_uniform_steps():
    time, value = ripple_record(480)
    time[100] += 0.2 * (time[101] - time[100])
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, value, F_REF)


@pytest.mark.parametrize("frequency", [F_REF * 1.37, 20 * F_REF, 0.0, -F_REF, math.inf, "ref", None])
def test_tone_amplitude_needs_a_step_that_divides_the_period(frequency):
    time, value = ripple_record(480)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, value, frequency)


def test_tone_amplitude_needs_a_whole_cycle():
    time, value = ripple_record(39)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, value, F_REF)


@pytest.mark.parametrize("kvco", [200e6, -200e6])
def test_fm_sideband_of_a_known_ripple(kvco):
    assert measure.fm_sideband_dbc(kvco, 0.015, F_REF) == pytest.approx(-40.0, abs=1e-9)
    assert measure.fm_sideband_dbc(kvco, 0.030, F_REF) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)


def test_fm_sideband_matches_a_modulated_carrier():
    kvco, ripple, carrier = 220e6, 0.01, 4.8e9
    step = T_REF / 2112  # divides the carrier and sideband periods (32 and 33 to a reference cycle)
    time = numpy.arange(2 * 2112) * step
    beta = kvco * ripple / F_REF
    output = numpy.cos(2 * numpy.pi * carrier * time + beta * numpy.sin(2 * numpy.pi * F_REF * time))
    measured = measure.tone_amplitude(time, output, carrier + F_REF) / measure.tone_amplitude(time, output, carrier)
    assert 20 * math.log10(measured) == pytest.approx(measure.fm_sideband_dbc(kvco, ripple, F_REF), abs=0.01)


@pytest.mark.parametrize("arguments", [(0.0, 0.01, F_REF), (200e6, 0.0, F_REF), (200e6, -0.01, F_REF),
                                       (200e6, 0.01, 0.0), (math.nan, 0.01, F_REF), (200e6, math.inf, F_REF),
                                       (None, 0.01, F_REF), (200e6, "10m", F_REF)])
def test_fm_sideband_rejects_unusable_arguments(arguments):
    with pytest.raises(MeasurementError):
        measure.fm_sideband_dbc(*arguments)


# WORST OF

@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0], [3.0, -2.0], [-2.0, 3.0], [1.0, 3.0, 2.0]])
def test_largest_magnitude_in_any_order(values):
    assert measure.largest_magnitude(values) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf], None, "3", [[1.0, 2.0], [3.0, 4.0]]])
def test_largest_magnitude_rejects_garbled_values(values):
    with pytest.raises(MeasurementError):
        measure.largest_magnitude(values)


# Adjacent overlaps are 0.1 GHz of a 0.2 GHz band and 0.05 GHz of a 0.15 GHz band; the second is smaller.
BANDS = [(4.0, 4.2), (4.1, 4.5), (4.45, 4.6)]


@pytest.mark.parametrize("bands", [BANDS, BANDS[::-1], [(high, low) for low, high in BANDS]],
                         ids=["rising", "falling", "each range reversed"])
def test_smallest_overlap_of_adjacent_bands(bands):
    assert measure.smallest_overlap(bands) == pytest.approx(1 / 3, abs=1e-12)


def test_smallest_overlap_is_negative_for_a_gap():
    assert measure.smallest_overlap([(4.4, 4.5), (4.6, 4.7)]) == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("bands", [[(4.0, 4.2)], [(4.0, 4.2), (4.1, 4.1)], [(4.0, 4.2, 4.4), (4.1, 4.3, 4.5)],
                                   [(4.0, 4.2), (4.1, math.nan)], [], None, "bands", [(4.0, 4.2), (4.1,)]])
def test_smallest_overlap_rejects_garbled_bands(bands):
    with pytest.raises(MeasurementError):
        measure.smallest_overlap(bands)


# MISSING AND GARBLED WAVEFORMS

def garbled(time, value):
    shuffled = time.copy()
    shuffled[[3, 4]] = shuffled[[4, 3]]
    repeated = time.copy()
    repeated[4] = repeated[3]
    not_finite = value.copy()
    not_finite[5] = numpy.nan
    infinite = time.copy()
    infinite[-1] = numpy.inf
    return {
        "time missing": (None, value),
        "value missing": (time, None),
        "empty": ([], []),
        "one point": (time[:1], value[:1]),
        "value not finite": (time, not_finite),
        "time not finite": (infinite, value),
        "time out of order": (shuffled, value),
        "time repeated": (repeated, value),
        "lengths differ": (time, value[:-1]),
        "text": (time, ["high"] * len(time)),
        "two dimensional": (time, numpy.vstack([value, value])),
        "ragged": ([[0.0, 1.0], [2.0]], value),
    }


WAVEFORM_MEASURES = {
    "crossings": (lambda time, value: measure.crossings(time, value, LEVEL), sine_record),
    "frequency": (lambda time, value: measure.frequency(time, value, LEVEL), sine_record),
    "periods": (lambda time, value: measure.periods(time, value, LEVEL), sine_record),
    "duty_cycle": (lambda time, value: measure.duty_cycle(time, value, LEVEL), sine_record),
    "edge_offsets": (lambda time, value: measure.edge_offsets(time, value, value, LEVEL), sine_record),
    "lock_error": (lambda time, value: measure.lock_error(time, value, value, LEVEL, 3), sine_record),
    "resample": (lambda time, value: measure.resample(time, value, T_REF / 20), sine_record),
    "tone_amplitude": (lambda time, value: measure.tone_amplitude(time, value, F_REF), sine_record),
    "zero_crossing": (measure.zero_crossing, lambda: (OFFSETS, OFFSETS / PS - 23)),
}


@pytest.mark.parametrize("name", WAVEFORM_MEASURES)
def test_measures_accept_their_good_record(name):
    function, record = WAVEFORM_MEASURES[name]
    function(*record())


@pytest.mark.parametrize("name, case", list(itertools.product(WAVEFORM_MEASURES, garbled(*sine_record()))))
def test_measures_reject_missing_and_garbled_waveforms(name, case):
    function, record = WAVEFORM_MEASURES[name]
    with pytest.raises(MeasurementError):
        function(*garbled(*record())[case])


@pytest.mark.parametrize("level, edge", [(math.nan, "rise"), ("mid", "rise"), (None, "rise"), (LEVEL, "up"),
                                         (LEVEL, None)])
def test_crossings_reject_a_garbled_level_or_edge(level, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(*sine_record(), level, edge)
