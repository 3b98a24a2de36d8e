import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import parameters  # noqa: E402
from model.plant import Plant  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T_REF = 1 / 150e6
ON = dict(bias_en=True, vco_en=True, cp_en=True, preset=False, band=4, trim=6)


def nominal():
    """The plan's loop with band 4 at 4.8 GHz and trim 6 at 2.4 GHz at the preset."""
    return parameters.validate({
        "run": "the plan's figures", "f_ref_hz": 150e6, "n": 32, "v_preset": 0.85,
        "vco_hz": [4.8e9 + (band - 4) * 72e6 for band in range(8)], "kvco_hz_per_v": [220e6] * 8,
        "vctrl_min": 0.4, "vctrl_max": 1.3,
        "ilfd_free_hz": [2.4e9 - (trim - 6) * 24.5e6 for trim in range(16)],
        "ilfd_lock_low": 0.94, "ilfd_lock_high": 1.06,
        "icp_a": 310e-6, "r1_ohm": 9.3e3, "c1_f": 25.7e-12, "c2_f": 1.33e-12})


def run(plant, controls, cycles, **options):
    return [plant.cycle(controls, **options) for _ in range(cycles)]


# PARAMETER SETS
def test_every_case_loads():
    for path in sorted(CASES.glob("corner_*.json")):
        assert parameters.load(path)["run"]


def test_missing_key_fails():
    broken = nominal()
    del broken["icp_a"]
    with pytest.raises(parameters.ParameterError):
        parameters.validate(broken)


@pytest.mark.parametrize("key, value", [("r1_ohm", "9k3"), ("vco_hz", [4.8e9] * 7), ("c1_f", -1.0),
                                        ("n", 32.5), ("ilfd_lock_low", 1.1), ("run", ""),
                                        ("kvco2_hz_per_v2", [0.0] * 7), ("v_gain", 1.5), ("v_gain", None)])
def test_garbled_key_fails(key, value):
    broken = nominal()
    broken[key] = value
    with pytest.raises(parameters.ParameterError):
        parameters.validate(broken)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"run\": ")
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "bad.json")


# PLANT
def test_no_bias_no_divider():
    plant = Plant(nominal())
    events = run(plant, dict(ON, bias_en=False), 20)
    assert not any(event.div8 for event in events)


def test_free_running_divider_rate():
    p = nominal()
    plant = Plant(p)
    events = run(plant, dict(ON, vco_en=False, cp_en=False, preset=True, trim=0), 300)
    toggles = sum(len(event.div8) for event in events)
    expected = 300 * T_REF * p["ilfd_free_hz"][0] / 4
    assert abs(toggles - expected) <= 1


def test_vco_drives_divider_when_locked():
    p = nominal()
    plant = Plant(p)
    events = run(plant, dict(ON, cp_en=False, preset=True), 300)
    assert plant.state()["ilfd_locked"]
    toggles = sum(len(event.div8) for event in events)
    assert abs(toggles - 300 * T_REF * p["vco_hz"][4] / 8) <= 1


def test_ilfd_unlocks_outside_its_range():
    p = nominal()
    p["vco_hz"][7] = 2 * p["ilfd_free_hz"][6] * (p["ilfd_lock_high"] + 0.02)
    plant = Plant(p)
    events = run(plant, dict(ON, cp_en=False, preset=True, band=7), 300)
    assert not plant.state()["ilfd_locked"]

    # Adler: half the injection less the beat, measured from the centre of the locking range
    free, low, high = p["ilfd_free_hz"][6], p["ilfd_lock_low"], p["ilfd_lock_high"]
    half_injection = free * (high + 0.02)
    detuning = half_injection - free * (low + high) / 2
    pulled = half_injection - (detuning ** 2 - (free * (high - low) / 2) ** 2) ** 0.5
    assert free < pulled < half_injection
    assert abs(sum(len(e.div8) for e in events) - 300 * T_REF * pulled / 4) <= 1


def test_unlocked_ilfd_is_pulled_toward_the_injection_from_below():
    p = nominal()
    p["vco_hz"][0] = 2 * p["ilfd_free_hz"][6] * (p["ilfd_lock_low"] - 0.02)
    plant = Plant(p)
    events = run(plant, dict(ON, cp_en=False, preset=True, band=0), 300)
    assert not plant.state()["ilfd_locked"]
    count = sum(len(e.div8) for e in events)
    assert 300 * T_REF * p["vco_hz"][0] / 8 - 1 <= count < 300 * T_REF * p["ilfd_free_hz"][6] / 4


def test_preset_holds_vctrl():
    plant = Plant(nominal())
    run(plant, dict(ON, preset=True), 50)
    assert plant.state()["vctrl"] == pytest.approx(0.85)


@pytest.mark.parametrize("seed", [0, 1, 2, 3])
def test_loop_locks_from_any_phase(seed):
    plant = Plant(nominal(), seed=seed)
    events = run(plant, ON, 600)
    assert abs(plant.state()["phase_error_s"]) < 1e-12
    assert plant.state()["vctrl"] == pytest.approx(0.85, abs=1e-3)
    assert all(len(event.div8) in (3, 4, 5) for event in events[-50:])
    assert not any(event.slip for event in events[-100:])


def test_phase_error_sign_and_correction():
    # a reference that arrives later makes the divider lead: dn pulses, vctrl falls at first
    plant = Plant(nominal())
    run(plant, ON, 600)
    plant.cycle(ON, reference_delay_s=1e-9)
    assert plant.state()["phase_error_s"] == pytest.approx(-1e-9, abs=20e-12)
    assert plant.state()["vctrl"] < 0.85 - 0.1
    run(plant, ON, 600, reference_delay_s=1e-9)
    assert abs(plant.state()["phase_error_s"]) < 1e-12


def test_frequency_jump_and_stops():
    plant = Plant(nominal())
    run(plant, ON, 400)
    plant.vco_offset_hz = 40e6
    run(plant, ON, 600)
    assert plant.state()["vctrl"] == pytest.approx(0.85 - 40 / 220, abs=2e-3)

    plant = Plant(nominal())
    run(plant, ON, 400)
    plant.divider_running = False
    events = run(plant, ON, 10)
    assert not any(event.div8 for event in events)
    assert sum(len(event.slip) for event in events) == 1
    assert plant.state()["vctrl"] > 1.0

    plant = Plant(nominal())
    run(plant, ON, 400)
    run(plant, ON, 10, reference=False)
    assert plant.state()["vctrl"] < 0.7


def test_bad_controls_fail():
    plant = Plant(nominal())
    with pytest.raises(KeyError):
        plant.cycle({key: value for key, value in ON.items() if key != "trim"})
    with pytest.raises(ValueError):
        plant.cycle(dict(ON, band=8))


# CURVED VCO
# Band 4 follows 4.8 GHz + 235 MHz/V (v - 0.655) - 113.6 MHz/V^2 (v - 0.655)^2, the lock band's fit at ss,
# so it reaches 4.8 GHz at 0.655 V, where the line through the same preset frequency would need 0.673 V.
CURVE = (4.8e9, 235e6, -113.6e6, 0.655)


def curved(curvature=CURVE[2]):
    p = nominal()
    f_lock, gain, _, v_lock = CURVE
    p["vco_hz"][4] = f_lock + gain * (0.85 - v_lock) + curvature * (0.85 - v_lock) ** 2
    p["kvco_hz_per_v"][4] = gain
    p["kvco2_hz_per_v2"] = [0.0] * 4 + [curvature] + [0.0] * 3
    p["v_gain"] = v_lock
    return parameters.validate(p)


def test_curvature_defaults_to_the_line():
    p = nominal()
    assert p["kvco2_hz_per_v2"] == [0.0] * 8 and p["v_gain"] == 0.85
    plant = Plant(p)
    assert plant.vco_frequency(0.6, 4) == pytest.approx(4.8e9 - 0.25 * 220e6, abs=1)
    assert plant.vco_frequency(1.6, 4) == pytest.approx(4.8e9 + 0.45 * 220e6, abs=1)


def test_curved_vco_keeps_its_frequency_at_preset_and_its_gain_at_v_gain():
    plant = Plant(curved())
    f_lock, gain, curvature, v_lock = CURVE
    assert plant.vco_frequency(v_lock, 4) == pytest.approx(f_lock, abs=1)
    assert plant.vco_frequency(0.85, 4) == pytest.approx(plant.parameters["vco_hz"][4], abs=1)
    step = 1e-3
    slope = (plant.vco_frequency(v_lock + step, 4) - plant.vco_frequency(v_lock - step, 4)) / (2 * step)
    assert slope == pytest.approx(gain, rel=1e-6)
    bend = plant.vco_frequency(1.1, 4) - 2 * plant.vco_frequency(1.0, 4) + plant.vco_frequency(0.9, 4)
    assert bend / 0.1 ** 2 == pytest.approx(2 * curvature, rel=1e-6)
    # other bands keep their lines
    assert plant.vco_frequency(0.6, 3) == pytest.approx(plant.parameters["vco_hz"][3] - 0.25 * 220e6, abs=1)


def test_vco_that_turns_over_in_the_window_fails():
    with pytest.raises(parameters.ParameterError):
        Plant(curved(curvature=-300e6))
    with pytest.raises(parameters.ParameterError):
        Plant(parameters.validate(dict(nominal(), kvco_hz_per_v=[220e6] * 7 + [0.0])))


def test_curved_loop_locks_where_the_curve_reaches_the_target():
    bent = curved()
    straight = dict(bent, kvco2_hz_per_v2=[0.0] * 8)
    for p, v_lock in ((bent, CURVE[3]), (straight, 0.85 - (bent["vco_hz"][4] - 4.8e9) / 235e6)):
        plant = Plant(p)
        run(plant, ON, 800)
        assert abs(plant.state()["phase_error_s"]) < 1e-12
        assert plant.state()["vctrl"] == pytest.approx(v_lock, abs=2e-3)


def test_curvature_moves_the_large_step_only():
    # against the tangent at the lock point, which the linear loop takes
    line = curved(curvature=0.0)
    start = CURVE[3]
    differences = []
    for step in (10e-12, 1e-9):
        bent = response.step_response(curved(), 4, 6, start, step, 60)
        straight = response.step_response(line, 4, 6, start, step, 60)
        differences.append(response.step_error_pct(straight["time_s"], straight["offset_s"], bent["time_s"], bent["offset_s"]))
    assert differences[0] < 1
    assert differences[1] > 5


# LINEAR LOOP
from model import loop as linear_loop  # noqa: E402
from model import noise as phase_noise  # noqa: E402
from model import response  # noqa: E402

PLAN = dict(icp_a=310e-6, kvco_hz_per_v=220e6, r1_ohm=9.3e3, c1_f=25.7e-12, c2_f=1.33e-12, n=32, f_ref_hz=150e6)


def test_plan_loop_gives_plan_figures():
    found = linear_loop.figures(PLAN)
    assert found["fc_mhz"] == pytest.approx(3.0, abs=0.05)
    assert found["pm_deg"] == pytest.approx(61.4, abs=0.5)
    assert found["zero_mhz"] == pytest.approx(0.666, abs=0.01)
    assert found["pole_mhz"] == pytest.approx(13.5, abs=0.1)
    assert found["fc_mhz"] < found["bandwidth_mhz"] < 2 * found["fc_mhz"]


def test_sampling_delay_costs_phase():
    fc = linear_loop.unity_gain_hz(PLAN)
    delay = math.degrees(math.pi * fc / PLAN["f_ref_hz"])
    undelayed = dict(PLAN, f_ref_hz=1e15)
    assert linear_loop.phase_margin_deg(undelayed) - linear_loop.phase_margin_deg(PLAN) == pytest.approx(delay, abs=0.1)


def test_resistor_only_loop_known_fc():
    # with C1 large, C2 and the sampling gone, |G| = Icp Kvco R1 / (2 pi N f), Kvco in Hz/V
    bare = dict(PLAN, c1_f=1e-6, c2_f=1e-19, f_ref_hz=1e15)
    expected = 310e-6 * 220e6 * 9.3e3 / (2 * math.pi * 32)
    assert linear_loop.unity_gain_hz(bare) == pytest.approx(expected, rel=0.01)
    assert linear_loop.unity_gain_hz(dict(bare, icp_a=620e-6)) == pytest.approx(2 * expected, rel=0.01)
    assert linear_loop.unity_gain_hz(dict(bare, kvco_hz_per_v=110e6)) == pytest.approx(expected / 2, rel=0.01)


def test_filter_resistor_decade_moves_both_rows():
    for r1 in (930.0, 93e3):
        found = linear_loop.figures(dict(PLAN, r1_ohm=r1))
        assert not 2.25 <= found["fc_mhz"] <= 3.75 or found["pm_deg"] < 55
        assert found["pm_deg"] < 55


def test_impedance_ends():
    s = 2j * math.pi * numpy.array([1e2, 1e10])
    z = linear_loop.impedance(s, 9.3e3, 25.7e-12, 1.33e-12)
    assert abs(z[0]) == pytest.approx(1 / (2 * math.pi * 1e2 * 27.03e-12), rel=1e-3)
    assert abs(z[1]) == pytest.approx(1 / (2 * math.pi * 1e10 * 1.33e-12), rel=1e-2)


# STEP RESPONSE AND ITS COMPARISON
def test_step_error_known_answers():
    time = numpy.arange(20) / 150e6
    offset = 1e-9 * numpy.exp(-time / 30e-9) * numpy.cos(time / 40e-9)
    assert response.step_error_pct(time, offset, time, offset) == pytest.approx(0, abs=1e-9)
    assert response.step_error_pct(time, offset, time, 0.9 * offset) == pytest.approx(10, rel=1e-6)
    assert response.step_error_pct(time, offset, time, 2 * offset) == pytest.approx(100, rel=1e-6)
    assert response.step_error_pct(time, offset, time, -offset) == pytest.approx(200, rel=1e-6)
    # the model on a finer grid is interpolated onto the transistor's edges
    fine = numpy.linspace(0, time[-1], 400)
    model = 1e-9 * numpy.exp(-fine / 30e-9) * numpy.cos(fine / 40e-9)
    assert response.step_error_pct(time, offset, fine, model) < 0.1


@pytest.mark.parametrize("bad", [None, [], "1e-9", [1e-9], [float("nan"), 1e-9]])
def test_step_error_bad_input_fails(bad):
    time = numpy.arange(5) / 150e6
    with pytest.raises((ValueError, TypeError)):
        response.step_error_pct(time[:len(bad)] if isinstance(bad, list) and bad else time, bad, time, numpy.ones(5))
    with pytest.raises((ValueError, TypeError)):
        response.step_error_pct(time, numpy.ones(5), time, bad)


def test_step_error_needs_covering_model():
    time = numpy.arange(10) / 150e6
    with pytest.raises(ValueError):
        response.step_error_pct(time, numpy.ones(10), time[:5], numpy.ones(5))
    with pytest.raises(ValueError):
        response.step_error_pct(time, numpy.zeros(10), time, numpy.ones(10))


def test_nearest_offsets_sign():
    reference = numpy.array([0.0, 10.0, 20.0])
    assert list(response.nearest_offsets(reference, [1.0, 9.0, 22.0])) == [1.0, -1.0, 2.0]
    with pytest.raises(ValueError):
        response.nearest_offsets(reference, [1.0])


def test_step_response_decays_with_its_sign():
    p = nominal()
    for step in (1e-9, -1e-9):
        found = response.step_response(p, 4, 6, 0.85, step, 300)
        assert found["offset_s"][0] == pytest.approx(step, abs=10e-12)
        assert abs(found["offset_s"][-1]) < 5e-12
        assert numpy.sign(found["vctrl_v"][3] - 0.85) == numpy.sign(step)
    back = response.step_response(p, 4, 6, 0.85, 200e-12, 60, [(30 * T_REF, -200e-12)])
    assert back["offset_s"][30] == pytest.approx(back["offset_s"][29] - 200e-12, abs=30e-12)


# NOISE
def test_reference_profile():
    assert phase_noise.reference_dbc(10e3) == pytest.approx(-140, abs=0.01)
    assert phase_noise.reference_dbc(1e9) == pytest.approx(-155, abs=0.05)
    expected = 10 * math.log10(10 ** -15.5 + (10 ** -14 - 10 ** -15.5) / 10)
    assert phase_noise.reference_dbc(100e3) == pytest.approx(expected, abs=0.01)


def test_jitter_of_a_flat_spectrum():
    grid = numpy.logspace(3, 9, 100)
    psd = numpy.full(grid.size, 1e-12)
    expected = math.sqrt(1e-12 * (75e6 - 10e3)) / (2 * math.pi * 4.8e9)
    assert phase_noise.jitter_s(grid, psd, 4.8e9) == pytest.approx(expected, rel=1e-3)
    assert phase_noise.jitter_s(grid, 4 * psd, 4.8e9) == pytest.approx(2 * expected, rel=1e-3)
    with pytest.raises(ValueError):
        phase_noise.jitter_s(grid[grid > 1e5], psd[grid > 1e5], 4.8e9)
    with pytest.raises(ValueError):
        phase_noise.jitter_s(grid, -psd, 4.8e9)


def test_vco_phase_noise_white_and_flicker():
    places = numpy.linspace(0, 2 * math.pi, 20, endpoint=False)
    phases = numpy.linspace(0, 2 * math.pi, 8, endpoint=False)
    grid = numpy.array([1e5, 1e6])
    # a sine ISF converts white noise by its rms and, with no mean, no slow noise at all
    sine = 4e11 * numpy.sin(places)
    found = phase_noise.vco_phase_noise(grid, places, sine, phases, [1e-21] * 8, numpy.full((8, 2), 1e-18))
    assert found == pytest.approx(8e22 * 1e-21 / (2 * math.pi * grid) ** 2, rel=0.02)
    offset = sine + 1e11
    found = phase_noise.vco_phase_noise(grid, places, offset, phases, [0.0] * 8, numpy.full((8, 2), 1e-18))
    assert found == pytest.approx(1e22 * 1e-18 / (2 * math.pi * grid) ** 2, rel=0.02)


def crossings_with_kicks(shifts, places, period=1 / 4.8e9, spacing=6, warm=5e-9, drift=0.0):
    """Zero crossings of a tank at period, each kick moving the later ones by -shift/(2 pi) of a period, and
    the period itself drifting by the share drift over the record."""
    kicks = [warm + (index + 0.5) * spacing * period + places[index] / (2 * math.pi) * period
             for index in range(len(shifts))]
    count = int((kicks[-1] + spacing * period) / (period / 2))
    times = numpy.arange(count) * period / 2
    moved = times * (1 + drift * times / times[-1] / 2)
    for kick, shift in zip(kicks, shifts):
        moved[times > kick] -= shift / (2 * math.pi) * period
    return moved, moved[::2], numpy.array(kicks)


def test_isf_from_crossings_known_answer():
    places = numpy.linspace(0, 2 * math.pi, 20, endpoint=False) + 0.1
    shifts = 0.01 * numpy.sin(places)
    both, rising, kicks = crossings_with_kicks(shifts, places)
    found_places, sensitivity = phase_noise.isf_from_crossings(both, rising, kicks, 20e-15, 1 / 4.8e9)
    # each kick lands later in the cycle by the advances of the kicks before it
    assert found_places == pytest.approx(places + numpy.concatenate([[0], numpy.cumsum(shifts)[:-1]]), abs=1e-6)
    assert sensitivity == pytest.approx(shifts / 20e-15, abs=1e-3 * 0.01 / 20e-15)
    both, rising, kicks = crossings_with_kicks(shifts, places, drift=2e-3)
    assert phase_noise.isf_from_crossings(both, rising, kicks, 20e-15, 1 / 4.8e9)[1] == pytest.approx(
        shifts / 20e-15, abs=0.02 * 0.01 / 20e-15)
    swapped = phase_noise.isf_from_crossings(both, rising, kicks, 40e-15, 1 / 4.8e9)[1]
    assert swapped == pytest.approx(sensitivity / 2)
    with pytest.raises(ValueError):
        phase_noise.isf_from_crossings(both[:5], rising, kicks, 20e-15, 1 / 4.8e9)
    with pytest.raises(ValueError):
        phase_noise.isf_from_crossings(both, rising, kicks, -20e-15, 1 / 4.8e9)


# BENCH MEASUREMENTS
def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = bench_module()


def ring(decay, amplitude=0.8, frequency=4.8e9, stop=6e-9):
    time = numpy.linspace(0, stop, 6000)
    return time, amplitude * numpy.exp(-time / decay) * numpy.sin(2 * math.pi * frequency * time)


def test_held_frequency_reads_a_steady_tank():
    time, tank = ring(numpy.inf)
    assert bench.held_frequency(time, tank, 3e-9) == pytest.approx(4.8e9, rel=1e-4)
    time, tank = ring(numpy.inf, frequency=2.4e9, stop=8e-9)
    assert bench.held_frequency(time, tank, 3e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_held_frequency_refuses_a_dying_or_weak_tank():
    with pytest.raises(bench.measure.MeasurementError):
        bench.held_frequency(*ring(4e-9), 3e-9)
    with pytest.raises(bench.measure.MeasurementError):
        bench.held_frequency(*ring(numpy.inf, amplitude=0.1), 3e-9)
    with pytest.raises(bench.measure.MeasurementError):
        bench.held_frequency(*ring(numpy.inf), 6.5e-9)


def test_fit_filter_known_answer():
    frequency = numpy.logspace(4, 8.5, 60)
    s = 2j * math.pi * frequency
    for r1, c1, c2 in ((9.3e3, 25.7e-12, 1.03e-12), (93e3, 25.7e-12, 1.03e-12), (9.3e3, 12e-12, 2.1e-12)):
        current = 1 / linear_loop.impedance(s, r1, c1, c2)
        assert bench.fit_filter(frequency, current) == pytest.approx((r1, c1, c2), rel=1e-3)


def test_fit_filter_sees_through_a_leak():
    frequency = numpy.logspace(4, 7.3, 60)
    s = 2j * math.pi * frequency
    r1, c1, c2 = 8.46e3, 22.6e-12, 0.21e-12
    current = 1 / linear_loop.impedance(s, r1, c1, c2) + 0.8e-6
    assert bench.fit_filter(frequency, current) == pytest.approx((r1, c1, c2), rel=1e-3)


def test_fit_filter_refuses_a_bad_admittance():
    frequency = numpy.logspace(4, 8.5, 60)
    with pytest.raises(bench.measure.MeasurementError):
        bench.fit_filter(frequency, numpy.full(60, numpy.nan))
    with pytest.raises(bench.measure.MeasurementError):
        bench.fit_filter(frequency, 2j * math.pi * frequency * 1e-12 + 1 / (1 + frequency / 1e6))
    with pytest.raises(bench.measure.MeasurementError):
        bench.fit_filter(frequency[:5], numpy.ones(5))


def test_band_line_reads_a_binary_bank():
    capacitance = 1.0e-12 + 0.05e-12 * (7 - numpy.arange(8))
    frequency = 1 / (2 * math.pi * numpy.sqrt(1e-9 * capacitance))
    line = bench.band_line({0: frequency[0], 4: frequency[4], 7: frequency[7]})
    assert numpy.polyval(line, numpy.arange(8)) ** -0.5 == pytest.approx(frequency, rel=1e-9)


def test_timing_noise_and_slopes():
    frequency = numpy.array([1e3, 1e9, 2e9])
    found = {(0, "a"): (frequency, numpy.array([1e-18, 1e-18, 1e-18])),
             (0, "b"): (frequency, numpy.array([4e-18, 4e-18, 4e-18]))}
    variance = bench.timing_noise(found, {"a": 1e10, "b": 1e10})
    assert variance["a"] == pytest.approx(1e-18 * (2e9 - 1e3) / 1e20, rel=1e-9)
    assert variance["b"] == pytest.approx(4 * variance["a"])
    time = numpy.linspace(0, 1e-9, 1001)
    table = {"time": time, "v(x)": 1.8 * numpy.clip((time - 0.4e-9) / 100e-12, 0, 1)}
    assert bench.node_slopes(table, "v(x)", 0.9, 0.0) == pytest.approx(1.8 / 100e-12, rel=1e-3)
    with pytest.raises(bench.sim.SimulationError):
        bench.node_slopes(table, "v(x)", 0.9, 0.8e-9)


def test_white_and_low_split():
    frequency = numpy.logspace(3, 9, 61)
    density = 1e-22 * (1 + 1e6 / frequency)
    floor, low = bench.white_and_low(frequency, density, numpy.array([1e4, 1e6]), 1e9)
    assert floor == pytest.approx(1e-22 * (1 + 1e-3))
    assert low == pytest.approx([1e-22 * (100 - 1e-3), 1e-22 * (1 - 1e-3)], rel=1e-3)
