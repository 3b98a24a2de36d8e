"""Edge, frequency and phase measurements on simulated waveforms."""

import math

import numpy


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _numbers(values, name, ndim=1):
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if values.ndim != ndim or values.size == 0:
        raise MeasurementError(f"{name} must be a non-empty {ndim}-D array")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number") from error
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasurementError(f"{name} must be a finite{' positive' if positive else ''} number, not {value!r}")
    return value


def _checked(time, value, names=("time", "value")):
    time, value = _numbers(time, names[0]), _numbers(value, names[1])
    if time.size < 2 or time.shape != value.shape:
        raise MeasurementError(f"{names[0]} and {names[1]} must be equal arrays of two points or more")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError(f"{names[0]} must increase monotonically")
    return time, value


# EDGES AND PERIODS

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly; edge is rise, fall or both."""
    time, value = _checked(time, value)
    level = _number(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be rise, fall or both, not {edge!r}")
    above = value >= level
    change = numpy.flatnonzero(above[1:] != above[:-1])
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    before, after = value[change], value[change + 1]
    share = (level - before) / (after - before)
    return time[change] + share * (time[change + 1] - time[change])


def frequency(time, value, level, start=0.0, least_edges=4):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least_edges:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s; at least {least_edges} are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(time, value, level, start=0.0):
    """Intervals between successive rising crossings after start."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s; a period needs two")
    return numpy.diff(edges)


def duty_cycle(time, value, level, start=0.0):
    """Share of time above level over the whole cycles, rise to rise, after start."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasurementError(f"only {rises.size} rising edges after {start:g} s; a whole cycle needs two")
    falls = crossings(time, value, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    return float(numpy.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


# REFERENCE AGAINST DIVIDER

def _nearest_edges(time, reference, divider, level):
    reference_edges = crossings(time, reference, level, "rise")
    divider_edges = crossings(time, divider, level, "rise")
    if reference_edges.size < 2 or divider_edges.size == 0:
        raise MeasurementError(f"{reference_edges.size} reference and {divider_edges.size} divider rising edges; "
                               "at least two and one are needed")

    # Drop reference edges within half a period of either end, because their divider edge may fall outside the record.
    half = numpy.median(numpy.diff(reference_edges)) / 2
    time = numpy.asarray(time, dtype=float)
    reference_edges = reference_edges[(reference_edges - time[0] >= half) & (time[-1] - reference_edges >= half)]
    if reference_edges.size == 0:
        raise MeasurementError("no reference edge lies half a period inside the record")

    after = numpy.minimum(numpy.searchsorted(divider_edges, reference_edges), divider_edges.size - 1)
    before = numpy.maximum(after - 1, 0)
    nearer_before = numpy.abs(divider_edges[before] - reference_edges) <= numpy.abs(divider_edges[after] - reference_edges)
    return reference_edges, divider_edges, numpy.where(nearer_before, before, after)


def edge_offsets(time, reference, divider, level):
    """Reference rising edges, and the signed offset from each to the nearest divider rising edge.

    The offset is positive when the divider lags.
    """
    reference_edges, divider_edges, nearest = _nearest_edges(time, reference, divider, level)
    return reference_edges, divider_edges[nearest] - reference_edges


def lock_error(time, reference, divider, level, cycles):
    """Largest offset magnitude over the last cycles reference edges, each paired with its own divider edge."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, not {cycles!r}")
    reference_edges, divider_edges, nearest = _nearest_edges(time, reference, divider, level)
    if reference_edges.size < cycles:
        raise MeasurementError(f"only {reference_edges.size} reference edges to pair; {cycles} are needed")

    # Successive reference edges must pair with successive divider edges. A divider running at twice the reference
    # rate also puts an edge next to every reference edge, and this is what catches it.
    nearest = nearest[-cycles:]
    if numpy.any(numpy.diff(nearest) != 1):
        raise MeasurementError(f"divider edges do not pair one to one with the last {cycles} reference edges")
    return float(numpy.max(numpy.abs(divider_edges[nearest] - reference_edges[-cycles:])))


# STATIC PHASE ERROR

def zero_crossing(x, y):
    """The x at which y changes sign, interpolated linearly between the two samples that bracket it."""
    x, y = _numbers(x, "x"), _numbers(y, "y")
    if x.size >= 2 and x[-1] < x[0]:
        x, y = x[::-1], y[::-1]
    x, y = _checked(x, y, ("x", "y"))

    side = numpy.sign(y)
    change = numpy.flatnonzero(side[:-1] * side[1:] < 0)
    between = x[change] - y[change] * (x[change + 1] - x[change]) / (y[change + 1] - y[change])
    found = numpy.concatenate([x[side == 0], between])
    if found.size != 1:
        raise MeasurementError(f"y changes sign {found.size} times over the sweep; one is needed")
    return float(found[0])


# SPUR

def resample(time, value, step):
    """Value interpolated linearly on a grid of uniform step from the first sample."""
    time, value = _checked(time, value)
    step = _number(step, "step", positive=True)
    count = int(numpy.floor((time[-1] - time[0]) / step + 1e-6)) + 1
    if count < 2:
        raise MeasurementError(f"step {step:g} s is longer than the record")
    grid = time[0] + step * numpy.arange(count)
    return grid, numpy.interp(grid, time, value)


def tone_amplitude(time, value, frequency):
    """Amplitude of one tone by a single-bin DFT over the last whole cycles of a uniformly sampled record."""
    time, value = _checked(time, value)
    frequency = _number(frequency, "frequency", positive=True)
    step = (time[-1] - time[0]) / (time.size - 1)
    if numpy.any(numpy.abs(numpy.diff(time) - step) > 1e-6 * step):
        raise MeasurementError("time is not uniformly sampled; resample it first")

    per_cycle = 1 / (frequency * step)
    if abs(per_cycle - round(per_cycle)) > 1e-6 * per_cycle or per_cycle < 3.5:
        raise MeasurementError(f"step {step:g} s must divide the tone's period {1 / frequency:g} s at least four times")
    per_cycle = round(per_cycle)
    count = time.size // per_cycle * per_cycle
    if count == 0:
        raise MeasurementError(f"the record is shorter than one cycle of {frequency:g} Hz")

    time, value = time[-count:], value[-count:]
    return float(2 * abs(numpy.sum(value * numpy.exp(-2j * numpy.pi * frequency * time))) / count)


def fm_sideband_dbc(kvco_hz_per_v, amplitude_v, f_mod_hz):
    """First sideband of narrowband FM against the carrier, for a sinusoidal ripple on the control voltage."""
    kvco = abs(_number(kvco_hz_per_v, "kvco_hz_per_v"))
    amplitude = _number(amplitude_v, "amplitude_v", positive=True)
    f_mod = _number(f_mod_hz, "f_mod_hz", positive=True)
    if kvco == 0:
        raise MeasurementError("kvco_hz_per_v must not be zero")
    return 20 * math.log10(kvco * amplitude / (2 * f_mod))


# WORST OF

def largest_magnitude(values):
    return float(numpy.max(numpy.abs(_numbers(values, "values"))))


def smallest_overlap(ranges):
    """Smallest overlap of adjacent ranges as a share of the narrower span; negative where they leave a gap."""
    ranges = numpy.sort(_numbers(ranges, "ranges", ndim=2), axis=1)
    if ranges.shape[0] < 2 or ranges.shape[1] != 2:
        raise MeasurementError("ranges must be two or more (low, high) pairs")
    low, high = ranges[:, 0], ranges[:, 1]
    if numpy.any(high <= low):
        raise MeasurementError("every range must have its high end above its low end")
    span = high - low
    shared = numpy.minimum(high[:-1], high[1:]) - numpy.maximum(low[:-1], low[1:])
    return float(numpy.min(shared / numpy.minimum(span[:-1], span[1:])))
