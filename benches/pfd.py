import re
import sys

import numpy

import measure
import sim

PERIOD = 1 / 150e6
FIRST_EDGE = 1e-9
CYCLES = 5
MEASURED = 3

# BLIND ZONE
# Time from the edge that resets the PFD to the next edge on the other input, searched on both sides at
# once by copies spread evenly over the interval, narrowed each round.
BLIND_RANGE = (0.0, 1.6e-9)
BLIND_COPIES = 4
BLIND_ROUNDS = 3

# The PFD's load (benches/decks/pfd_load.spice) copies these devices of the pump: every switch gate's two
# inverters and the switches in pump_drivers, the first inverters alone in pump_inputs.
LOAD = sim.DECKS / "pfd_load.spice"
PUMP_DRIVERS = re.compile(r"^XM(up|upb|dn|dnb)_(first|gate)_[np]\b|^XM(up_switch|up_dump|down_switch|down_dump)\b", re.IGNORECASE)
PUMP_INPUTS = re.compile(r"^XM(up|upb|dn|dnb)_first_[np]\b", re.IGNORECASE)
GATES = ("upb_gate", "up_gate", "dn_gate", "dnb_gate")

# How far ref_in leads div at the pins in each copy of benches/decks/pfd_cases.sp
CASES = {"lock": 0.0, "ref_lead": 1e-9, "div_lead": -1e-9, "ref_near": 0.2e-9, "div_near": -0.2e-9, "slow_ref": 0.0}

# The preset copy has ref_in 1 ns ahead and preset high until PRESET_FALL, between two reference edges
PRESET_FALL = 17.5e-9


def device_lines(lines, pattern):
    """Device lines whose names match pattern, by name, without comments and with single spaces."""
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if words and pattern.match(words[0]):
            found.setdefault(words[0].lower(), []).append(" ".join(words))
    return found


def subcircuit(path, name):
    """The lines inside one .subckt of a netlist."""
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"^\.subckt\s+{name}\b", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise sim.SimulationError(f"{path} defines {name} {len(starts)} times")
    ends = [index for index in range(starts[0], len(lines)) if re.match(r"^\.ends\b", lines[index], re.IGNORECASE)]
    if not ends:
        raise sim.SimulationError(f"{name} in {path} has no .ends")
    return lines[starts[0] + 1:ends[0]]


def check_load(pump=None, load=None):
    """Fail unless each subcircuit of the PFD's load holds exactly the pump's devices that it copies."""
    pump = pump or sim.ROOT / "analog" / "cp.spice"
    load = load or LOAD
    for path in (pump, load):
        if not path.is_file():
            raise sim.SimulationError(f"{path} is missing, so the PFD has no load")
    every = re.compile(r"^x", re.IGNORECASE)
    for name, pattern, count in (("pump_drivers", PUMP_DRIVERS, 20), ("pump_inputs", PUMP_INPUTS, 8)):
        wanted = device_lines(pump.read_text().splitlines(), pattern)
        copied = device_lines(subcircuit(load, name), every)
        if len(wanted) != count:
            raise sim.SimulationError(f"{pump} has {len(wanted)} of the {count} devices that {name} copies")
        for device in sorted(set(wanted) | set(copied)):
            if copied.get(device) != wanted.get(device):
                raise sim.SimulationError(f"{name} in {load} does not copy {device} of {pump} "
                                          f"({copied.get(device)} against {wanted.get(device)})")


def pulses(time, value, level, high=True):
    """(start, end) of every complete pulse; a low pulse when high is False."""
    starts = measure.crossings(time, value, level, "rise" if high else "fall")
    ends = measure.crossings(time, value, level, "fall" if high else "rise")
    pairs = [(start, ends[ends > start][0]) for start in starts if numpy.any(ends > start)]
    return numpy.array(pairs, dtype=float).reshape(-1, 2)


def per_cycle(pairs, centres, name):
    """The single pulse that starts within half a period of each reference edge."""
    chosen = []
    for centre in centres:
        inside = pairs[numpy.abs(pairs[:, 0] - centre) < PERIOD / 2]
        if len(inside) != 1:
            raise measure.MeasurementError(f"{name}: {len(inside)} pulses in the cycle at {centre * 1e9:.2f} ns")
        chosen.append(inside[0])
    return numpy.array(chosen)


def in_cycles(pairs, centres):
    """The pulses that start within half a period of any of the reference edges."""
    return pairs[[bool(numpy.any(numpy.abs(start - centres) < PERIOD / 2)) for start in pairs[:, 0]]]


def count_per_cycle(pairs, centres):
    return numpy.array([numpy.sum(numpy.abs(pairs[:, 0] - centre) < PERIOD / 2) for centre in centres])


def simulate(name, deck, parameters=None):
    """Run one of the pfd decks; its table, and the supply current of each copy that it measured."""
    check_load()
    log = sim.run_deck(name, deck, parameters)
    table = sim.read_table(sim.work_folder() / f"{name}.txt")
    supply = {}
    for line in log.splitlines():
        found = re.match(r"^supply_(\w+)\s*=\s*(\S+)", line)
        if found:
            try:
                supply[found.group(1)] = -float(found.group(2))
            except ValueError as error:
                raise sim.SimulationError(f"{name}: supply_{found.group(1)} reads {found.group(2)!r}") from error
    return table, supply


def analyse(table, case, vdd, cycles):
    time = table["time"]
    wave = {net: table[f"v({net}_{case})"] for net in ("ref", "div", "up", "upb", "dn", "dnb", "slip")}
    wave.update({net: table[f"v(xload_{case}.{net})"] for net in GATES})
    level = vdd / 2
    reference = measure.crossings(time, wave["ref"], level, "rise")
    centres = reference[cycles - MEASURED:cycles]
    if centres.size != MEASURED:
        raise measure.MeasurementError(f"{case}: {centres.size} reference edges in the measured cycles")
    divider = measure.crossings(time, wave["div"], level, "rise")
    pins = numpy.array([divider[numpy.argmin(numpy.abs(divider - centre))] - centre for centre in centres])
    result = {"lead": pins.mean()}
    for net, high in (("up", True), ("upb", False), ("dn", True), ("dnb", False),
                      ("upb_gate", False), ("up_gate", True), ("dn_gate", True), ("dnb_gate", False)):
        result[net] = per_cycle(pulses(time, wave[net], level, high), centres, f"{case} {net}")
    slips = pulses(time, wave["slip"], level)
    result["slip_count"] = count_per_cycle(slips, centres)
    measured = in_cycles(slips, centres)
    result["slip_width"] = measured[:, 1] - measured[:, 0]
    return result


def width(pairs):
    return float(numpy.mean(pairs[:, 1] - pairs[:, 0]))


def preset_hold(table, vdd, fall=PRESET_FALL):
    """Fail unless up, dn and slip stay low while preset is high, and up pulses once in every cycle after it
    falls. The mean width of those up pulses, in seconds."""
    time = table["time"]
    level = vdd / 2
    if time[-1] < fall + PERIOD:
        raise measure.MeasurementError(f"preset: the record ends at {time[-1] * 1e9:.2f} ns, before a cycle after preset")
    held = (time < fall) & (table["v(preset_preset)"] > level)
    if not numpy.any(held):
        raise measure.MeasurementError("preset: preset never reads high before it falls")
    for net in ("up", "dn", "slip"):
        highest = float(numpy.max(table[f"v({net}_preset)"][held]))
        if highest > level:
            raise measure.MeasurementError(f"preset: {net} reaches {highest:.2f} V while preset is high")
    reference = measure.crossings(time, table["v(ref_preset)"], level, "rise")
    centres = reference[(reference > fall) & (reference < time[-1] - PERIOD / 2)]
    if centres.size == 0:
        raise measure.MeasurementError("preset: no reference edge after preset falls")
    return width(per_cycle(pulses(time, table["v(up_preset)"], level), centres, "preset up"))


# BLIND ZONE

def seen_edges(table, copies, vdd):
    """For each copy (name, side, delay), whether the edge after the reset set its output."""
    time = table["time"]
    seen = {}
    for name, side, delay in copies:
        check = FIRST_EDGE + PERIOD + (PERIOD - delay) / 2
        if time[-1] < check:
            raise measure.MeasurementError(f"{name}: the record ends at {time[-1] * 1e9:.2f} ns, before its check")
        seen[name] = bool(numpy.interp(check, time, table[f"v({side}_{name})"]) > vdd / 2)
    return seen


def narrowed(delays, seen):
    """The shortest delay seen above every delay missed, and the longest missed below it."""
    delays, seen = numpy.asarray(delays, dtype=float), numpy.asarray(seen, dtype=bool)
    order = numpy.argsort(delays)
    delays, seen = delays[order], seen[order]
    if delays.size == 0 or not seen[-1]:
        raise measure.MeasurementError("the edge is missed even at the longest delay tried")
    first = delays.size - 1
    while first > 0 and seen[first - 1]:
        first -= 1
    return (delays[first - 1] if first > 0 else None), float(delays[first])


def blind_zone(vdd):
    """The blind zone after a reset on each side, in seconds: the shortest delay at which the edge is seen."""
    bounds = {side: BLIND_RANGE for side in ("up", "dn")}
    zone = {}
    for round_ in range(BLIND_ROUNDS):
        copies, parameters = [], {}
        for side, (low, high) in bounds.items():
            delays = numpy.linspace(low, high, BLIND_COPIES) if round_ == 0 else numpy.linspace(low, high, BLIND_COPIES + 2)[1:-1]
            for index, delay in enumerate(delays):
                copies.append((f"blind_{side}{index}", side, float(delay)))
                parameters[f"delay_{side}{index}"] = float(delay)
        table, _ = simulate(f"blind_{round_}", "pfd_blind", parameters)
        seen = seen_edges(table, copies, vdd)
        for side in bounds:
            mine = [(delay, seen[name]) for name, copy_side, delay in copies if copy_side == side]
            low, high = bounds[side]
            # The bounds of a later round are known, missed below and seen above
            delays = [delay for delay, _ in mine] + ([low, high] if round_ else [])
            flags = [flag for _, flag in mine] + ([False, True] if round_ else [])
            missed, zone[side] = narrowed(delays, flags)
            bounds[side] = (zone[side] if missed is None else missed, zone[side])
    return zone


def main():
    vdd = sim.vdd()

    table, supply = simulate("cases", "pfd_cases")
    if sorted(supply) != sorted(CASES):
        raise sim.SimulationError(f"the supply current was measured for {', '.join(sorted(supply)) or 'no copy'}")
    found = {case: analyse(table, case, vdd, CYCLES) for case in CASES}
    lock = found["lock"]
    overlap = numpy.minimum(lock["up"][:, 1], lock["dn"][:, 1]) - numpy.maximum(lock["up"][:, 0], lock["dn"][:, 0])
    skews = numpy.concatenate([lock["up"] - lock["upb"], lock["dn"] - lock["dnb"]])
    zone = blind_zone(vdd)

    figures = {
        "reset_ps": overlap.mean() * 1e12,
        "mismatch_ps": (width(lock["up"]) - width(lock["dn"]) - lock["lead"]) * 1e12,
        "switch_mismatch_ps": (width(lock["upb_gate"]) - width(lock["dn_gate"]) - lock["lead"]) * 1e12,
        "pair_skew_ps": float(numpy.max(numpy.abs(skews))) * 1e12,
        "ref_lead_ps": (width(found["ref_lead"]["up"]) - width(found["ref_lead"]["dn"])) * 1e12,
        "div_lead_ps": (width(found["div_lead"]["up"]) - width(found["div_lead"]["dn"])) * 1e12,
        "slip_1ns": min(float(numpy.mean(found[case]["slip_count"] == 1)) for case in ("ref_lead", "div_lead")),
        "slip_200ps": max(float(numpy.mean(found[case]["slip_count"] > 0)) for case in ("ref_near", "div_near")),
    }
    long_slips = numpy.concatenate([found[case]["slip_width"] for case in ("ref_lead", "div_lead")])
    if long_slips.size:
        figures["slip_ps"] = float(long_slips.min()) * 1e12
    slow = found["slow_ref"]
    figures["slow_ref_ps"] = (width(slow["up"]) - width(slow["dn"]) - slow["lead"]) * 1e12
    figures["preset_up_ps"] = preset_hold(table, vdd) * 1e12
    figures["pfd_ua"] = supply["lock"] * 1e6
    figures["blind_up_ns"] = zone["up"] * 1e9
    figures["blind_dn_ns"] = zone["dn"] * 1e9
    figures["blind_zone_ns"] = max(zone.values()) * 1e9
    sim.write_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
