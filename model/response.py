import numpy

from model.plant import Plant

CLOSED = dict(bias_en=True, vco_en=True, cp_en=True, preset=False)


def nearest_offsets(reference, divider):
    """For each reference edge, the nearest divider edge minus it."""
    reference, divider = numpy.asarray(reference, dtype=float), numpy.asarray(divider, dtype=float)
    if reference.ndim != 1 or divider.ndim != 1 or divider.size < 2 or reference.size == 0:
        raise ValueError("offsets need reference edges and at least two divider edges")
    places = numpy.clip(numpy.searchsorted(divider, reference), 1, divider.size - 1)
    after, before = divider[places] - reference, divider[places - 1] - reference
    return numpy.where(numpy.abs(after) < numpy.abs(before), after, before)


def step_response(parameters, band, trim, vctrl_start, offset_s, cycles, later_steps=()):
    """Divider-minus-reference offset and vctrl at each reference edge, from a release with offset_s.

    The loop starts closed at vctrl_start with the divider offset_s behind the first reference edge (ahead of
    it when negative), as the transistor loop does at its step. later_steps holds (time from the first edge,
    change of the offset) pairs; a reference edge that comes later lowers the offset.
    """
    plant = Plant(parameters)
    controls = dict(CLOSED, band=band, trim=trim)
    plant.vctrl = plant.vzero = float(vctrl_start)
    period = plant.period

    # reference edge place in each period, kept inside the period for every later step
    changes = numpy.zeros(cycles + 1)
    for at, change in later_steps:
        index = int(numpy.ceil(at / period - 1e-6))
        if not 0 < index <= cycles:
            raise ValueError(f"a later step at {at:g} s falls outside the record")
        changes[index:] += change
    delays = -changes - numpy.min(-changes)
    if numpy.max(delays) + abs(offset_s) >= period:
        raise ValueError("the steps do not fit in one reference period")

    reference, divider, vctrl = [], [], []
    first = delays[0] + offset_s
    if first >= 0:
        plant.place_divider(controls, first)
    else:
        # the divider edge comes first, in a period whose reference edge is withheld
        plant.place_divider(controls, period + first)
        divider += [edge - period for edge in plant.cycle(controls, reference=False).div]
    for index in range(cycles + 1):
        reference.append(index * period + delays[index])
        vctrl.append(plant.state()["vctrl"])
        divider += [index * period + edge for edge in plant.cycle(controls, reference_delay_s=delays[index]).div]
    offsets = nearest_offsets(reference, divider)
    reference = numpy.array(reference)
    return {"time_s": (reference - reference[0])[:cycles], "offset_s": offsets[:cycles],
            "vctrl_v": numpy.array(vctrl[:cycles])}


def step_error_pct(transistor_time, transistor_offset, model_time, model_offset):
    """Largest difference of the two responses over the transistor record, as a share of its peak, in %.

    The model is interpolated onto the transistor's reference edges; the transistor record must lie within
    the model's.
    """
    arrays = []
    for name, values in (("transistor time", transistor_time), ("transistor offset", transistor_offset),
                         ("model time", model_time), ("model offset", model_offset)):
        try:
            values = numpy.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name} is not numeric") from error
        if values.ndim != 1 or values.size < 2 or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{name} must be a finite record of two points or more")
        arrays.append(values)
    t_time, t_offset, m_time, m_offset = arrays
    if t_time.size != t_offset.size or m_time.size != m_offset.size:
        raise ValueError("each time record must match its offsets")
    if numpy.any(numpy.diff(t_time) <= 0) or numpy.any(numpy.diff(m_time) <= 0):
        raise ValueError("times must increase")
    slack = 1e-3 * numpy.median(numpy.diff(m_time))
    if t_time[0] < m_time[0] - slack or t_time[-1] > m_time[-1] + slack:
        raise ValueError("the transistor record runs outside the model's")
    peak = numpy.max(numpy.abs(t_offset))
    if peak == 0:
        raise ValueError("the transistor response has no peak to compare against")
    model_there = numpy.interp(t_time, m_time, m_offset)
    return 100 * float(numpy.max(numpy.abs(t_offset - model_there))) / peak
