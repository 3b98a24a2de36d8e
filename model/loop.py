import math

import numpy
from scipy.optimize import brentq


def impedance(s, r1_ohm, c1_f, c2_f):
    """Z(s) of the loop filter seen by the pump: (R1 + 1/(s C1)) in parallel with 1/(s C2)."""
    series = r1_ohm + 1 / (s * c1_f)
    return series / (1 + s * c2_f * series)


def open_loop(f_hz, p):
    """G(s) = Icp Kvco Z(s) exp(-s T/2) / (2 pi N s) with Kvco in Hz/V, so 2 pi Kvco in rad/s/V.

    The exp(-s T/2) stands for the PFD's sampling, one correction a reference period.
    """
    s = 2j * math.pi * numpy.asarray(f_hz, dtype=float)
    kvco_rad = 2 * math.pi * p["kvco_hz_per_v"]
    sampling = numpy.exp(-s / (2 * p["f_ref_hz"]))
    return (p["icp_a"] / (2 * math.pi)) * impedance(s, p["r1_ohm"], p["c1_f"], p["c2_f"]) * kvco_rad * sampling / (p["n"] * s)


def closed_loop(f_hz, p):
    """Output phase over reference phase, N G / (1 + G)."""
    gain = open_loop(f_hz, p)
    return p["n"] * gain / (1 + gain)


def unity_gain_hz(p, low=1e3, high=None):
    """fc, where |G| falls through one."""
    high = high or p["f_ref_hz"] / 2
    return brentq(lambda f: abs(open_loop(f, p)) - 1, low, high, xtol=1e-3)


def phase_margin_deg(p):
    fc = unity_gain_hz(p)
    return 180 + math.degrees(numpy.angle(open_loop(fc, p)))


def bandwidth_hz(p, low=1e3, high=None):
    """Closed-loop -3 dB bandwidth: |N G / (1 + G)| falls to N / sqrt(2) above any peaking."""
    high = high or p["f_ref_hz"] / 2
    grid = numpy.logspace(math.log10(low), math.log10(high), 2000)
    level = numpy.abs(closed_loop(grid, p)) / p["n"]
    below = numpy.flatnonzero(level >= 1 / math.sqrt(2))
    if below.size == 0 or below[-1] + 1 >= grid.size:
        raise ValueError("the closed-loop response does not fall through -3 dB inside the search")
    last = below[-1]
    return brentq(lambda f: abs(closed_loop(f, p)) / p["n"] - 1 / math.sqrt(2), grid[last], grid[last + 1])


def zero_pole_hz(p):
    zero = 1 / (2 * math.pi * p["r1_ohm"] * p["c1_f"])
    pole = (p["c1_f"] + p["c2_f"]) / (2 * math.pi * p["r1_ohm"] * p["c1_f"] * p["c2_f"])
    return zero, pole


def figures(p):
    """fc, phase margin and closed-loop bandwidth of a linear parameter set."""
    zero, pole = zero_pole_hz(p)
    return {"fc_mhz": unity_gain_hz(p) / 1e6, "pm_deg": phase_margin_deg(p),
            "bandwidth_mhz": bandwidth_hz(p) / 1e6, "zero_mhz": zero / 1e6, "pole_mhz": pole / 1e6}


def linear(parameters, band):
    """The linear loop of a plant parameter set in one band."""
    return {"icp_a": parameters["icp_a"], "kvco_hz_per_v": parameters["kvco_hz_per_v"][band],
            "r1_ohm": parameters["r1_ohm"], "c1_f": parameters["c1_f"], "c2_f": parameters["c2_f"],
            "n": parameters["n"], "f_ref_hz": parameters["f_ref_hz"]}
