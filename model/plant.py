import math
from dataclasses import dataclass, field

import numpy
from model.parameters import BANDS, ParameterError, validate

SUBSTEPS = 32            # filter steps in a reference period
DIV8_ILFD_CYCLES = 4     # div8 toggles every four ILFD output cycles (three TSPC stages)
DIV_TOGGLES = 4          # the feedback divider rises on every fourth div8 toggle, 16 ILFD cycles
CONTROLS = ("bias_en", "vco_en", "cp_en", "preset", "band", "trim")
WINDOW = (0.40, 1.30)    # control-voltage window over which every band tunes, V


@dataclass
class Events:
    div8: list = field(default_factory=list)  # div8 toggle times in the period, s
    slip: list = field(default_factory=list)  # slip pulse start times in the period, s
    div: list = field(default_factory=list)   # feedback divider rising edges in the period, s


def filter_step(vctrl, vzero, interval, current, r1_ohm, c1_f, c2_f):
    """vctrl, vzero and the integral of vctrl after interval, for R1 in series with C1, shunted by C2.

    The charge C1 vzero + C2 vctrl grows with the pump current, and the drop across R1 settles
    toward current tau / C2 with tau = R1 C1 C2 / (C1 + C2).
    """
    total = c1_f + c2_f
    tau = r1_ohm * c1_f * c2_f / total
    charge = c1_f * vzero + c2_f * vctrl
    drop = vctrl - vzero
    drop_end = current * tau / c2_f
    decay = math.exp(-interval / tau)
    drop_after = drop_end + (drop - drop_end) * decay
    charge_after = charge + current * interval
    charge_integral = charge * interval + current * interval ** 2 / 2
    drop_integral = drop_end * interval + (drop - drop_end) * tau * (1 - decay)
    return ((charge_after + c1_f * drop_after) / total, (charge_after - c2_f * drop_after) / total,
            (charge_integral + c1_f * drop_integral) / total)


class Plant:
    def __init__(self, parameters, seed=0):
        self.parameters = validate(parameters)
        p = self.parameters
        self.period = 1 / p["f_ref_hz"]
        self.step = self.period / SUBSTEPS

        # the VCO's fit is carried out to the control window, which the vco bench shows every band
        # tuning across, and held flat beyond it
        self.span = (min(p["vctrl_min"], WINDOW[0]), max(p["vctrl_max"], WINDOW[1]))
        for band in range(BANDS):
            if min(self.vco_gain(vctrl, band) for vctrl in self.span) <= 0:
                raise ParameterError(f"the VCO in band {band} does not rise with vctrl across {self.span[0]:g} "
                                     f"to {self.span[1]:g} V")

        # starting phase of the divider chain, in ILFD cycles, from the seed
        random = numpy.random.default_rng(seed)
        self.divider_phase = float(random.uniform(0, DIV8_ILFD_CYCLES))
        self.toggle_phase = float(DIV8_ILFD_CYCLES)
        self.toggles = int(random.integers(0, DIV_TOGGLES))

        self.divider_running = True
        self.vco_offset_hz = 0.0
        self.vctrl = p["v_preset"]
        self.vzero = p["v_preset"]
        self.pfd = 0                # +1 up, -1 dn
        self.pulse_start = None     # absolute time the pump pulse began
        self.slip_due = None        # absolute time at which a pulse still on sets slip
        self.time = 0.0             # absolute time of the current period's start
        self.phase_error = 0.0      # div edge minus reference edge, last pair
        self.ilfd_locked = False
        self.vco_hz = 0.0
        self.controls = None

    # CONTROLS
    def _read(self, controls):
        missing = [name for name in CONTROLS if name not in controls]
        if missing:
            raise KeyError(f"controls without {', '.join(missing)}")
        band, trim = int(controls["band"]), int(controls["trim"])
        if not 0 <= band < 8 or not 0 <= trim < 16:
            raise ValueError(f"band {band} or trim {trim} out of range")
        return {name: bool(controls[name]) for name in CONTROLS[:4]} | {"band": band, "trim": trim}

    # OSCILLATORS
    def vco_frequency(self, vctrl, band):
        """f = vco_hz + K (v - v_preset) + K2 ((v - v_gain)^2 - (v_preset - v_gain)^2).

        K is the gain at v_gain (the lock point in the lock band), where the small-signal loop takes it,
        and the curvature K2 bends the line about that point without moving vco_hz at the preset.
        """
        p = self.parameters
        vctrl = min(max(vctrl, self.span[0]), self.span[1])
        gain, curvature, at = p["kvco_hz_per_v"][band], p["kvco2_hz_per_v2"][band], p["v_gain"]
        bend = curvature * ((vctrl - at) ** 2 - (p["v_preset"] - at) ** 2)
        return p["vco_hz"][band] + gain * (vctrl - p["v_preset"]) + bend + self.vco_offset_hz

    def vco_gain(self, vctrl, band):
        p = self.parameters
        return p["kvco_hz_per_v"][band] + 2 * p["kvco2_hz_per_v2"][band] * (vctrl - p["v_gain"])

    def ilfd_frequency(self, vctrl, c):
        """ILFD output frequency and whether it is locked to the VCO."""
        p = self.parameters
        if not c["bias_en"]:
            return 0.0, False, 0.0
        free = p["ilfd_free_hz"][c["trim"]]
        if not c["vco_en"]:
            return free, False, 0.0
        vco = self.vco_frequency(vctrl, c["band"])
        locked = p["ilfd_lock_low"] <= vco / (2 * free) <= p["ilfd_lock_high"]
        if locked:
            return vco / 2, True, vco

        # pulled, by Adler: the mean output frequency beats away from half the injection
        centre = free * (p["ilfd_lock_low"] + p["ilfd_lock_high"]) / 2
        half_range = free * (p["ilfd_lock_high"] - p["ilfd_lock_low"]) / 2
        detuning = vco / 2 - centre
        beat = math.sqrt(max(detuning ** 2 - half_range ** 2, 0.0))
        return vco / 2 - math.copysign(beat, detuning), False, vco

    # FILTER
    def advance_filter(self, state, interval, current, c):
        """vctrl, vzero and the integral of vctrl after interval, the pump current held."""
        p = self.parameters
        if c["preset"]:
            return p["v_preset"], p["v_preset"], p["v_preset"] * interval
        vctrl, vzero, integral = filter_step(state[0], state[1], interval, current, p["r1_ohm"], p["c1_f"], p["c2_f"])
        return min(max(vctrl, 0.0), p["vdd"]), vzero, integral  # the pump cannot drive vctrl past the rails

    def pump_current(self, c):
        if c["bias_en"] and c["cp_en"] and not c["preset"]:
            return self.parameters["icp_a"] * self.pfd
        return 0.0

    # PFD
    def pfd_edge(self, direction, when):
        """direction +1 for a reference edge, -1 for a divider edge, at absolute time when."""
        before = self.pfd
        self.pfd = max(-1, min(1, self.pfd + direction))
        if before == 0 and self.pfd != 0:
            self.pulse_start = when
            self.slip_due = when + self.parameters["slip_s"]
        elif before != 0 and self.pfd == 0:
            self.phase_error = before * (when - self.pulse_start)
            self.pulse_start = None
            self.slip_due = None

    # ONE REFERENCE PERIOD
    def cycle(self, controls, reference=True, reference_delay_s=0.0):
        c = self._read(controls)
        self.controls = c
        events = Events()
        t = 0.0
        reference_at = reference_delay_s if reference else None
        if reference_at is not None and not 0 <= reference_at < self.period:
            raise ValueError("the reference edge must fall inside the period")
        state = (self.vctrl, self.vzero, 0.0)

        while t < self.period:
            if reference_at is not None and t >= reference_at:
                self.pfd_edge(+1, self.time + t)
                reference_at = None
            if self.slip_due is not None and self.time + t >= self.slip_due - 1e-18:
                events.slip.append(t)
                self.slip_due = None

            end = min(t + self.step, self.period)
            if reference_at is not None:
                end = min(end, reference_at)
            if self.slip_due is not None:
                end = min(end, max(self.slip_due - self.time, t))
            if end <= t:
                continue

            current = self.pump_current(c)
            after = self.advance_filter(state, end - t, current, c)
            mean = after[2] / (end - t)
            ilfd_hz, self.ilfd_locked, self.vco_hz = self.ilfd_frequency(mean, c)
            travel = ilfd_hz * (end - t) if self.divider_running else 0.0
            target = self.toggle_phase

            if travel > 0 and self.divider_phase + travel >= target:
                crossing = t + (target - self.divider_phase) / travel * (end - t)
                # one Newton step on the exact integral of the frequency
                if crossing > t:
                    trial = self.advance_filter(state, crossing - t, current, c)
                    hz, _, _ = self.ilfd_frequency(trial[2] / (crossing - t), c)
                    reached = self.divider_phase + hz * (crossing - t)
                    edge_hz, _, _ = self.ilfd_frequency(trial[0], c)
                    if edge_hz > 0:
                        crossing = min(max(crossing + (target - reached) / edge_hz, t), end)
                if crossing > t:
                    state = self.advance_filter(state, crossing - t, current, c)
                self.divider_phase = target
                self.toggle_phase = target + DIV8_ILFD_CYCLES
                self.toggles += 1
                t = crossing
                events.div8.append(t)
                if self.toggles % DIV_TOGGLES == 0:
                    events.div.append(t)
                    self.pfd_edge(-1, self.time + t)
                self.vctrl, self.vzero = state[0], state[1]
                state = (state[0], state[1], 0.0)
                continue

            self.divider_phase += travel
            state = (after[0], after[1], 0.0)
            t = end

        self.vctrl, self.vzero = float(state[0]), float(state[1])
        self.time += self.period
        # keep the phase bounded over long runs
        shift = math.floor(self.divider_phase / (DIV8_ILFD_CYCLES * DIV_TOGGLES)) * DIV8_ILFD_CYCLES * DIV_TOGGLES
        self.divider_phase -= shift
        self.toggle_phase -= shift
        return events

    def place_divider(self, controls, delay_s):
        """Set the divider chain so that its next feedback edge falls delay_s into the next period."""
        c = self._read(controls)
        hz, _, _ = self.ilfd_frequency(self.vctrl, c)
        if hz <= 0 or not 0 <= delay_s < self.period:
            raise ValueError("the divider can only be placed while it runs, inside one period")
        self.toggles = DIV_TOGGLES - 1 + DIV_TOGGLES * (self.toggles // DIV_TOGGLES + 1)
        self.toggle_phase = self.divider_phase + hz * delay_s

    def state(self):
        return {"vctrl": float(self.vctrl), "vzero": float(self.vzero), "vco_hz": float(self.vco_hz),
                "phase_error_s": float(self.phase_error), "ilfd_locked": bool(self.ilfd_locked),
                "time_s": float(self.time)}
