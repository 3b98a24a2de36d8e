import math

import numpy
import pytest

import checks
import ilfd
from measure import MeasurementError

NS = 1e-9
OUTPUT_HZ = 2.4e9
START = ilfd.SETTLE_NS * NS
STOP = START + 2 * ilfd.WINDOW_NS * NS + 1 * NS


def uniform_edges(frequency, phase=0.13, stop=STOP):
    """Rising edges of a clock at frequency, offset by phase cycles."""
    count = int(stop * frequency)
    return (numpy.arange(count) + phase) / frequency


def adler_edges(offset_hz, lock_hz, stop=60 * NS, step=1e-12, start_cycles=0.0):
    """Edges of an oscillator pulled by half the injection: the phase against OUTPUT_HZ follows Adler's equation
    with a free-running offset of offset_hz and a locking range of lock_hz, from start_cycles."""
    steps = int(stop / step)
    slip = numpy.empty(steps)
    slip[0] = start_cycles
    for index in range(1, steps):
        slip[index] = slip[index - 1] + step * (offset_hz - lock_hz * math.sin(2 * math.pi * slip[index - 1]))
    time = numpy.arange(steps) * step
    total = OUTPUT_HZ * time + slip
    marks = numpy.arange(math.ceil(total[0]), math.floor(total[-1]) + 1)
    return numpy.interp(marks, total, time)


# LOCK CRITERION

def test_steady_phase_is_locked():
    locked, drift = ilfd.lock_verdict(uniform_edges(OUTPUT_HZ), OUTPUT_HZ, START)
    assert locked
    assert abs(drift) < 1e-9


@pytest.mark.parametrize("beat_hz", [2e6, -2e6, 0.5e6, -0.5e6])
def test_beat_is_not_locked(beat_hz):
    locked, drift = ilfd.lock_verdict(uniform_edges(OUTPUT_HZ + beat_hz), OUTPUT_HZ, START)
    assert not locked
    expected = -beat_hz * ilfd.WINDOW_NS * NS
    assert drift == pytest.approx(expected, rel=0.05)


def test_bound_sits_under_the_slowest_beat():
    assert ilfd.DRIFT_CYCLES < ilfd.BEAT_HZ * ilfd.WINDOW_NS * NS
    locked, _ = ilfd.lock_verdict(uniform_edges(OUTPUT_HZ + 0.2e6), OUTPUT_HZ, START)
    assert locked


@pytest.mark.parametrize("start_cycles", [0.0, 0.25, 0.5, 0.75])
def test_slow_beat_past_the_edge_is_not_locked(start_cycles):
    # 5 MHz of injection past the edge (2.5 MHz at the output), where the phase lingers before each slip
    lock_hz = 120e6
    edges = adler_edges(lock_hz + 2.5e6, lock_hz, stop=STOP, start_cycles=start_cycles)
    assert not ilfd.lock_verdict(edges, OUTPUT_HZ, START)[0]


def test_settling_phase_is_locked():
    edges = uniform_edges(OUTPUT_HZ)
    edges = edges + 0.05 / OUTPUT_HZ * numpy.exp(-edges / (1.5 * NS))
    assert ilfd.lock_verdict(edges, OUTPUT_HZ, START)[0]


def test_half_rate_output_is_not_locked():
    assert not ilfd.lock_verdict(uniform_edges(OUTPUT_HZ / 2), OUTPUT_HZ, START)[0]
    assert not ilfd.lock_verdict(uniform_edges(OUTPUT_HZ), OUTPUT_HZ / 2, START)[0]


def test_slip_inside_a_window_is_not_locked():
    edges = uniform_edges(OUTPUT_HZ)
    later = edges > START + 7 * NS
    edges[later] += 0.3 / OUTPUT_HZ
    assert not ilfd.lock_verdict(edges, OUTPUT_HZ, START)[0]


def test_missing_edges_are_not_locked():
    edges = uniform_edges(OUTPUT_HZ)
    assert not ilfd.lock_verdict(edges[edges < START + 6 * NS], OUTPUT_HZ, START)[0]
    assert not ilfd.lock_verdict(numpy.array([]), OUTPUT_HZ, START)[0]


@pytest.mark.parametrize("edges, frequency", [
    (numpy.array([1e-9, numpy.nan, 3e-9]), OUTPUT_HZ),
    (numpy.array([3e-9, 2e-9, 1e-9]), OUTPUT_HZ),
    (uniform_edges(OUTPUT_HZ), -OUTPUT_HZ),
    (uniform_edges(OUTPUT_HZ), float("nan")),
])
def test_garbled_lock_input_fails(edges, frequency):
    with pytest.raises(MeasurementError):
        ilfd.lock_verdict(edges, frequency, START)


# COUNTED FREQUENCY

@pytest.mark.parametrize("offset_hz", [30e6, -30e6])
def test_counted_frequency_of_a_uniform_beat(offset_hz):
    edges = uniform_edges(OUTPUT_HZ + offset_hz)
    assert ilfd.counted_frequency(edges, OUTPUT_HZ) == pytest.approx(OUTPUT_HZ + offset_hz, abs=0.1e6)


@pytest.mark.parametrize("offset_hz", [160e6, -160e6])
def test_counted_frequency_of_a_pulled_output(offset_hz):
    lock_hz = 120e6
    edges = adler_edges(offset_hz, lock_hz)
    beat = math.copysign(math.sqrt(offset_hz ** 2 - lock_hz ** 2), offset_hz)
    counted = ilfd.counted_frequency(edges[edges > 5 * NS], OUTPUT_HZ)
    assert counted == pytest.approx(OUTPUT_HZ + beat, abs=3e6)
    assert (counted > OUTPUT_HZ) == (offset_hz > 0)


def test_counted_frequency_needs_edges():
    with pytest.raises(MeasurementError):
        ilfd.counted_frequency(numpy.array([1e-9, 2e-9]), OUTPUT_HZ)
    with pytest.raises(MeasurementError):
        ilfd.counted_frequency(numpy.array([3e-9, 2e-9, 1e-9, 4e-9]), OUTPUT_HZ)


def test_band_count_against_the_target():
    assert ilfd.band_count(OUTPUT_HZ) == ilfd.BAND_TARGET
    assert ilfd.band_count(OUTPUT_HZ - 1e6) == ilfd.BAND_TARGET - 1
    assert ilfd.band_count(2 * OUTPUT_HZ) == 2 * ilfd.BAND_TARGET


def test_direction_points_span_the_reach():
    points = ilfd.direction_points()
    assert len(points) >= 8
    assert min(points) <= ilfd.REACH_GHZ[0] and max(points) >= ilfd.REACH_GHZ[1]
    assert numpy.max(numpy.diff(points)) <= ilfd.GRID_GHZ + 1e-9
    assert ilfd.CENTRE_GHZ not in points and set(ilfd.EDGES_GHZ) <= set(points)


# SWITCH STRESS

def stress_table(closed_drain, closed_source, open_peak):
    """Code 2: bit 1 closed (gate at 1.8 V) with its nodes swinging down to the given levels, the other bits open
    (gates at 0) with their nodes swinging about 0.9 V in antiphase up to open_peak."""
    time = numpy.linspace(0, 20 * NS, 2001)
    wave = numpy.sin(2 * numpy.pi * OUTPUT_HZ * time)
    table = {"time": time}
    for bit, (drain, source) in enumerate(ilfd.SWITCHES):
        if bit == 1:
            table[drain] = closed_drain * (1 - wave) / 2
            table[source] = closed_source * (1 + wave) / 2
        else:
            table[drain] = 0.9 + (open_peak - 0.9) * wave
            table[source] = 0.9 - (open_peak - 0.9) * wave
    return table


@pytest.mark.parametrize("closed_drain, closed_source, open_peak, expected", [
    (-0.05, 0.0, 1.3, 1.85),  # closed gate to drain
    (0.0, -0.07, 1.3, 1.87),  # closed gate to source
    (-0.01, 0.0, 1.85, 1.9),  # open drain to source, 2 x 0.95
])
def test_switch_stress_picks_the_worst_pair(closed_drain, closed_source, open_peak, expected):
    worst = ilfd.switch_stress(stress_table(closed_drain, closed_source, open_peak), 2, 1.8, 0.0)
    assert worst == pytest.approx(expected, abs=2e-3)


def test_switch_stress_needs_its_nodes():
    table = stress_table(-0.05, 0.0, 1.3)
    del table[ilfd.SWITCHES[3][0]]
    with pytest.raises(MeasurementError):
        ilfd.switch_stress(table, 2, 1.8, 0.0)
    with pytest.raises(MeasurementError):
        ilfd.switch_stress(stress_table(-0.05, 0.0, 1.3), 2, 1.8, 30 * NS)


# LOCK SEARCH

def fake_divider(monkeypatch, low, high):
    """A divider that locks from low to high GHz; returns the list of injections that were run."""
    tried = []

    def locked(code, inject_ghz, vdd):
        tried.append(inject_ghz)
        return low <= inject_ghz <= high

    monkeypatch.setattr(ilfd, "locked", locked)
    return tried


@pytest.mark.parametrize("low, high", [(4.531, 5.087), (4.449, 5.013), (4.618, 4.983)])
def test_search_finds_the_edges_outward(monkeypatch, low, high):
    tried = fake_divider(monkeypatch, low, high)
    found_low, found_high = ilfd.lock_edges(3, 1.8)
    assert low <= found_low < low + ilfd.RESOLUTION_GHZ + 1e-9
    assert high - ilfd.RESOLUTION_GHZ - 1e-9 < found_high <= high
    assert len(tried) <= 14


def test_search_shows_an_edge_that_misses(monkeypatch):
    fake_divider(monkeypatch, 4.655, 4.941)
    found_low, found_high = ilfd.lock_edges(3, 1.8)
    assert 4.655 <= found_low < 4.665
    assert 4.931 < found_high <= 4.941


def test_search_fails_where_nothing_locks(monkeypatch):
    fake_divider(monkeypatch, 5.3, 5.4)
    with pytest.raises(MeasurementError):
        ilfd.lock_edges(3, 1.8)


def test_search_fails_where_the_range_has_no_end(monkeypatch):
    fake_divider(monkeypatch, 3.0, 6.0)
    with pytest.raises(MeasurementError):
        ilfd.lock_edges(3, 1.8)


# TRIM SEARCH

@pytest.mark.parametrize("ghz, expected", [
    ({8: 2.3563, 4: 2.4572, 6: 2.4057, 7: 2.3812}, 7),  # tt_27C_1v80
    ({8: 2.2395, 4: 2.3364, 2: 2.3902, 3: 2.3624}, 2),  # ss_125C_1v71
    ({8: 2.4840, 12: 2.3927, 14: 2.3510, 13: 2.3718}, 12),  # ff_n40C_1v89, where 12 reads 127 and 13 126
])
def test_calibration_lands_one_count_low(monkeypatch, ghz, expected):
    monkeypatch.setattr(ilfd, "frequencies", {})
    monkeypatch.setattr(ilfd, "free_running", lambda code, vdd: ghz[code] * 1e9)
    code, frequency = ilfd.calibrate(1.8)
    assert code == expected
    assert frequency == pytest.approx(ghz[expected] * 1e9)


def search_counts(counts):
    return ilfd.trim_search(lambda code: counts[code])


def test_search_keeps_the_nearer_middle():
    # 3 reads 125 against 127, its neighbour 2 reads 127
    assert search_counts({8: 119, 4: 124, 2: 127, 3: 125}) == 2
    # 7 reads 128, its neighbour 8 reads 125
    assert search_counts({8: 125, 4: 131, 6: 129, 7: 128}) == 7


@pytest.mark.parametrize("counts, expected", [
    ({8: 120, 4: 126, 2: 129, 3: 127}, 3),  # last trial reads t, its neighbour t - 1
    ({8: 120, 4: 124, 2: 127, 3: 126}, 2),  # last trial reads t - 1, its neighbour t
])
def test_a_tie_of_t_and_t_minus_one_keeps_the_code_that_reads_t(counts, expected):
    assert search_counts(counts) == expected


@pytest.mark.parametrize("counts", [
    {8: 120, 4: 125, 2: 130, 3: 128},  # t + 1 against t - 2 on the neighbour
    {8: 120, 4: 124, 2: 128, 3: 125},  # t - 2 against t + 1 on the neighbour
])
def test_any_other_tie_keeps_the_last_trial(counts):
    assert search_counts(counts) == 3


def test_search_ends_at_the_codes_ends():
    assert search_counts({8: 130, 12: 130, 14: 130, 15: 130}) == 15
    assert search_counts({8: 110, 4: 112, 2: 114, 1: 120, 0: 126}) == 0


def test_a_window_reads_its_floor_or_one_more():
    assert ilfd.window_counts(127.5 * ilfd.COUNT_HZ) == (127, 128)
    assert ilfd.window_counts(2.390e9) == (127, 128)
    assert ilfd.window_counts(2.371e9) == (126, 127)


@pytest.mark.parametrize("frequency", [0.0, -2.39e9, float("nan"), float("inf")])
def test_a_garbled_count_fails(monkeypatch, frequency):
    with pytest.raises(MeasurementError):
        ilfd.window_counts(frequency)
    ghz = {8: 2.2395, 4: 2.3364, 2: frequency / 1e9, 3: 2.371}
    monkeypatch.setattr(ilfd, "frequencies", {})
    monkeypatch.setattr(ilfd, "free_running", lambda code, vdd: ghz[code] * 1e9)
    with pytest.raises(MeasurementError):
        ilfd.trim_spread(1.8)
    with pytest.raises(MeasurementError):
        ilfd.calibrate(1.8)


@pytest.mark.parametrize("ghz, expected", [
    # ss_125C_1v71 on the extracted core: 2 reads 127 or 128 and 3 126 or 127, either can be kept
    ({8: 2.2395, 4: 2.3364, 2: 2.397, 3: 2.371}, [2, 3]),
    ({8: 2.2395, 4: 2.3364, 2: 2.390, 3: 2.371}, [2, 3]),
    # every window far from a boundary of the target
    ({8: 2.3563, 4: 2.4572, 6: 2.4157, 7: 2.3800}, [7]),
    # 8 reads 126 or 127, which sends the search either way
    ({8: 2.3800, 4: 2.4800, 6: 2.4300, 7: 2.3925, 12: 2.2800, 10: 2.3300, 9: 2.3550}, [7, 8]),
])
def test_kept_codes_over_every_count(monkeypatch, ghz, expected):
    monkeypatch.setattr(ilfd, "frequencies", {})
    monkeypatch.setattr(ilfd, "free_running", lambda code, vdd: ghz[code] * 1e9)
    assert ilfd.trim_spread(1.8) == expected
    assert set(ilfd.frequencies) == set(ghz)


def test_each_code_reads_one_count_in_a_search():
    # 2 can read 127 or 128 and 3 126 or 127; a search that reads 2 twice sees the same count
    seen = []

    def counts(code):
        seen.append(code)
        return {8: (119, 120), 4: (124, 125), 2: (127, 128), 3: (126, 127)}[code]

    kept = ilfd.kept_codes(counts)
    assert sorted(kept) == [2, 3]
    assert ilfd.trim_search(lambda code: kept[2][code]) == 2
    assert ilfd.trim_search(lambda code: kept[3][code]) == 3


@pytest.mark.parametrize("edges, expected", [
    ({2: (4.58, 4.99), 3: (4.57, 4.94)}, (4.58, 2, 4.94, 3)),
    ({2: (4.57, 4.94), 3: (4.58, 4.99)}, (4.58, 3, 4.94, 2)),
    ({7: (4.50, 5.02)}, (4.50, 7, 5.02, 7)),
])
def test_worst_edges_over_the_kept_codes(edges, expected):
    assert ilfd.worst_edges(edges) == expected


def test_worst_edges_need_a_code():
    with pytest.raises(MeasurementError):
        ilfd.worst_edges({})


# DECK

@pytest.mark.parametrize("code, ghz, stop_ns", [(7, 0, 16), (12, 4.8, 18.25), (2, 5.22, 12)])
def test_deck_takes_the_values_that_the_bench_sets(code, ghz, stop_ns):
    values = ilfd.point(code, ghz, stop_ns)
    checks.assert_deck_takes(ilfd.DECK, values)
    assert values["swing"] == (ilfd.SWING if ghz else 0)
    assert values["time_step"] == pytest.approx(1 / (ghz or 2.4) / 50 * 1e-9, rel=1e-3)
    assert values["stop_time"] == pytest.approx(stop_ns * 1e-9)


# MISMATCH SAMPLES

@pytest.fixture
def bench(monkeypatch):
    """ilfd.main around stand-ins for its runs; returns the figures it writes and the direction checks it ran."""
    found = {"figures": {}, "directions": 0}

    def direction_errors(code, vdd, low, high):
        found["directions"] += 1
        ilfd.stresses["pulled_7_4380"] = 1.8
        return 0

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(ilfd, "stresses", {"free_7": 1.8})
    monkeypatch.setattr(ilfd, "calibrate", lambda vdd: (7, 2.3775e9))
    monkeypatch.setattr(ilfd, "lock_run", lambda code, ghz, vdd: {"locked": True, "table": None})
    monkeypatch.setattr(ilfd, "operating_point", lambda table, vdd: (2.5e-3, 0.501))
    monkeypatch.setattr(ilfd, "lock_edges", lambda code, vdd: {7: (4.5, 5.02), 8: (4.47, 4.96)}[code])
    monkeypatch.setattr(ilfd, "trim_spread", lambda vdd: [7, 8])
    monkeypatch.setattr(ilfd, "direction_errors", direction_errors)
    monkeypatch.setattr(ilfd.sim, "write_figures", lambda figures: found["figures"].update(figures))
    return found


def test_a_corner_run_checks_the_search_direction(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    ilfd.main()
    assert bench["directions"] == 1
    assert bench["figures"]["direction_errors"] == 0
    assert bench["figures"]["switch_stress_v"] == 1.8
    assert (bench["figures"]["lock_low_ghz"], bench["figures"]["lock_high_ghz"]) == (4.5, 5.02)
    assert (bench["figures"]["lock_low_kept_ghz"], bench["figures"]["lock_low_kept_code"]) == (4.5, 7)
    assert (bench["figures"]["lock_high_kept_ghz"], bench["figures"]["lock_high_kept_code"]) == (4.96, 8)


def test_a_mismatch_sample_measures_the_lock_edges_alone(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    ilfd.main()
    assert bench["directions"] == 0
    assert (bench["figures"]["lock_low_ghz"], bench["figures"]["lock_high_ghz"]) == (4.5, 5.02)
    assert "direction_errors" not in bench["figures"]
    assert "switch_stress_v" not in bench["figures"]
    assert "lock_high_kept_ghz" not in bench["figures"]
