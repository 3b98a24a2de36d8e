import math

import numpy

from model import loop

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 75e6)


# REFERENCE

def reference_dbc(f_hz, close_dbc=-140.0, close_hz=10e3, floor_dbc=-155.0):
    """The reference source's stated profile: a 1/f slope through close_dbc at close_hz onto a white floor."""
    f_hz = numpy.asarray(f_hz, dtype=float)
    floor = 10 ** (floor_dbc / 10)
    slope = (10 ** (close_dbc / 10) - floor) * close_hz
    return 10 * numpy.log10(floor + slope / f_hz)


# TRANSFERS
# Each takes a source to the output phase (rad) at frequency f, the loop closed.

def reference_transfer(f_hz, p):
    """Reference phase to output phase: N G / (1 + G)."""
    return loop.closed_loop(f_hz, p)


def timing_transfer(f_hz, p, f_out_hz):
    """A timing error at the PFD's inputs (s) to output phase: 2 pi f_out G / (1 + G)."""
    gain = loop.open_loop(f_hz, p)
    return 2 * math.pi * f_out_hz * gain / (1 + gain)


def pump_transfer(f_hz, p):
    """Pump current noise (A) to output phase: Z(s) 2 pi Kvco / s / (1 + G)."""
    s = 2j * math.pi * numpy.asarray(f_hz, dtype=float)
    vco = 2 * math.pi * p["kvco_hz_per_v"] / s
    return loop.impedance(s, p["r1_ohm"], p["c1_f"], p["c2_f"]) * vco / (1 + loop.open_loop(f_hz, p))


def control_transfer(f_hz, p):
    """Noise voltage on vctrl, the loop open, to output phase: 2 pi Kvco / s / (1 + G)."""
    s = 2j * math.pi * numpy.asarray(f_hz, dtype=float)
    return 2 * math.pi * p["kvco_hz_per_v"] / s / (1 + loop.open_loop(f_hz, p))


def vco_transfer(f_hz, p):
    """Free-running VCO phase to output phase: 1 / (1 + G)."""
    return 1 / (1 + loop.open_loop(f_hz, p))


# VCO

def isf_from_crossings(crossings, rising, kicks, charge, period, settle_cycles=2, trend=4):
    """Phase shift per coulomb (rad/C) at each kick, and the kick's place in the cycle (rad from a rising crossing).

    crossings are the tank's zero crossings, rising and falling, in time order, and rising the rising ones.
    The crossing times are fitted at once by a slow polynomial in the crossing count, for the drift of the
    frequency as the swing settles, plus one step at each kick; crossings within settle_cycles after a kick
    are left out. A step to earlier crossings is an advance, a positive shift.
    """
    crossings, kicks = numpy.asarray(crossings, dtype=float), numpy.asarray(kicks, dtype=float)
    rising = numpy.asarray(rising, dtype=float)
    if crossings.ndim != 1 or crossings.size < 8 or kicks.ndim != 1 or kicks.size < 2:
        raise ValueError("the ISF needs a record of crossings and at least two kicks")
    if not charge > 0 or not period > 0:
        raise ValueError("charge and period must be positive")
    if numpy.any(numpy.diff(crossings) <= 0) or numpy.any(numpy.diff(kicks) <= 0):
        raise ValueError("crossings and kicks must rise")

    # crossings alternate, so each is the next half cycle; a count from the mean period slips as it drifts
    count = numpy.arange(crossings.size, dtype=float)
    settled = numpy.ones(crossings.size, dtype=bool)
    for kick in kicks:
        settled &= ~((crossings > kick) & (crossings < kick + settle_cycles * period))
    for index, kick in enumerate(kicks):
        ahead = crossings[(crossings > kick) & settled]
        behind = crossings[(crossings < kick) & settled]
        if ahead.size < 4 or behind.size < 4 or (index + 1 < kicks.size and ahead[3] > kicks[index + 1]):
            raise ValueError(f"kick {index} has too few settled crossings on one side")

    scale = max(count[-1], 1.0)
    columns = [(count / scale) ** power for power in range(trend + 1)]
    columns += [(crossings > kick).astype(float) for kick in kicks]
    design = numpy.stack(columns, axis=1)[settled]
    solution = numpy.linalg.lstsq(design, crossings[settled], rcond=None)[0]
    steps = solution[trend + 1:]

    places = []
    for index, kick in enumerate(kicks):
        last = rising[rising <= kick]
        if last.size == 0:
            raise ValueError(f"kick {index} comes before the first rising crossing")
        places.append(2 * math.pi * (((kick - last[-1]) / period) % 1.0))
    return numpy.array(places), -2 * math.pi * steps / period / charge


def vco_phase_noise(f_hz, places, sensitivity, phases, white, low):
    """Free-running VCO phase noise S_phi (rad^2/Hz, one-sided) from the ISF and the tank's noise current.

    sensitivity (rad/C) is sampled at places; white (A^2/Hz) and low (A^2/Hz at each f) are the differential
    noise current's white level and its excess at low frequency, at each of phases. White noise converts by
    the rms of the sensitivity and low-frequency noise by its mean, each weighted by the noise where it acts.
    """
    f_hz = numpy.asarray(f_hz, dtype=float)
    order = numpy.argsort(places)
    ring = numpy.concatenate([places[order] - 2 * math.pi, places[order], places[order] + 2 * math.pi])
    values = numpy.tile(sensitivity[order], 3)
    h = numpy.interp(phases, ring, values)
    white_term = numpy.mean(h ** 2 * numpy.asarray(white))
    low = numpy.asarray(low, dtype=float)
    low_term = numpy.mean(h[:, None] * numpy.sqrt(numpy.clip(low, 0, None)), axis=0) ** 2
    return (white_term + low_term) / (2 * math.pi * f_hz) ** 2


# TOTALS

def to_dbc(phase_psd):
    """L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * numpy.log10(numpy.asarray(phase_psd) / 2)


def jitter_s(f_hz, phase_psd, f_out_hz, band=JITTER_BAND):
    """rms jitter (s) of a one-sided phase PSD integrated over band, at the output frequency."""
    f_hz, phase_psd = numpy.asarray(f_hz, dtype=float), numpy.asarray(phase_psd, dtype=float)
    if f_hz.shape != phase_psd.shape or f_hz.size < 2 or numpy.any(numpy.diff(f_hz) <= 0):
        raise ValueError("the phase noise must be one value at each rising frequency")
    if not numpy.all(numpy.isfinite(phase_psd)) or numpy.any(phase_psd < 0):
        raise ValueError("the phase noise must be finite and not negative")
    if f_hz[0] > band[0] or f_hz[-1] < band[1]:
        raise ValueError("the frequency grid does not cover the jitter band")
    grid = numpy.logspace(math.log10(band[0]), math.log10(band[1]), 2000)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(f_hz), numpy.log(numpy.maximum(phase_psd, 1e-300))))
    variance = numpy.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * f_out_hz)
