"""The model's plant closed around the logic in Icarus, one reference period at a time."""

import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, Timer

from model.plant import Plant

CONTROLS = ("bias_en", "vco_en", "cp_en", "preset")
STATUS = ("lock", "lol", "cal_done", "cal_fail")


def read_bit(signal):
    value = signal.value
    if not value.is_resolvable:
        raise RuntimeError(f"{signal._name} is {value}")
    return int(value)


def read_word(signal):
    value = signal.value
    if not value.is_resolvable:
        raise RuntimeError(f"{signal._name} is {value}")
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Loop:
    """Drives ref, div8 and slip from the plant and the controls that the logic gives."""

    def __init__(self, dut, parameters, seed=0):
        self.dut = dut
        self.plant = Plant(parameters, seed=seed)
        self.period_ps = 1e12 / self.plant.parameters["f_ref_hz"]
        self.slip_width_ps = self.plant.parameters["slip_pulse_s"] * 1e12
        self.reference = True
        self.extra_slips = []          # (offset in the period in ps, width in ps) added next period
        self.record_div8 = False
        self.div8_times = []           # absolute toggle times in ps, while record_div8
        self.periods = 0
        self.start_ps = None
        self.status = {}
        self.history = []              # (time in ps, controls and status) at every change
        self.on_period = None          # called with the loop after each period's controls are read
        self._waiter = None
        self._task = None
        self._level = 0

    def start(self):
        self._task = cocotb.start_soon(self._run())

    def stop(self):
        if self._task is not None and not self._task.done():
            self._task.cancel()
        self._task = None

    def now_ps(self):
        return float(get_sim_time("ps"))

    # STATUS
    def _sample(self):
        dut = self.dut
        status = {name: read_bit(getattr(dut, name)) for name in CONTROLS + STATUS}
        status["band"] = read_word(dut.band)
        status["trim"] = read_word(dut.trim)
        if status != self.status:
            self.history.append((self.now_ps(), dict(status)))
        self.status = status
        return status

    async def until(self, predicate, periods):
        """Waits until predicate(status) holds, at most this many periods; the status, or None."""
        if predicate(self.status):
            return self.status
        event = Event()
        self._waiter = (predicate, self.periods + periods, event, [])
        await event.wait()
        result = self._waiter[3][0]
        self._waiter = None
        return result

    async def periods_pass(self, periods):
        await self.until(lambda status: False, periods)

    # PLANT
    async def _run(self):
        dut = self.dut
        self.start_ps = self.now_ps()
        pending = []
        order = 0
        while True:
            base = self.start_ps + self.periods * self.period_ps
            end = base + self.period_ps
            status = self._sample()
            if self.on_period is not None:
                self.on_period(self)
            waiter = self._waiter
            if waiter is not None and not waiter[2].is_set():
                if waiter[0](status):
                    waiter[3].append(status)
                    waiter[2].set()
                elif self.periods >= waiter[1]:
                    waiter[3].append(None)
                    waiter[2].set()

            controls = {name: status[name] for name in CONTROLS} | {"band": status["band"], "trim": status["trim"]}
            events = self.plant.cycle(controls, reference=self.reference)
            if self.reference:
                pending.append((base, order, "ref_clk", 1))
                pending.append((base + self.period_ps / 2, order + 1, "ref_clk", 0))
                order += 2
            for toggle in events.div8:
                self._level ^= 1
                pending.append((base + toggle * 1e12, order, "div8", self._level))
                order += 1
                if self.record_div8:
                    self.div8_times.append(base + toggle * 1e12)
            slips = [(offset * 1e12, self.slip_width_ps) for offset in events.slip] + self.extra_slips
            self.extra_slips = []
            for offset, width in slips:
                pending.append((base + offset, order, "slip", 1))
                pending.append((base + offset + width, order + 1, "slip", 0))
                order += 2

            pending.sort()
            while pending and pending[0][0] < end:
                when, _, name, value = pending.pop(0)
                delay = round(when) - round(self.now_ps())
                if delay > 0:
                    await Timer(delay, unit="ps")
                getattr(dut, name).value = value
            delay = round(end) - round(self.now_ps())
            if delay > 0:
                await Timer(delay, unit="ps")
            self.periods += 1


class Bus:
    """Register host timed on the logic clock port."""

    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        from cocotb.triggers import FallingEdge, RisingEdge
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        await RisingEdge(dut.clk_logic)
        await FallingEdge(dut.clk_logic)
        dut.we.value = 0

    async def read(self, address):
        from cocotb.triggers import FallingEdge, RisingEdge
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        dut.we.value = 0
        await RisingEdge(dut.clk_logic)
        await FallingEdge(dut.clk_logic)
        return read_word(dut.rdata)


class Checks:
    """Records every check of a case; a failed check is counted, never raised."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.results = []

    def check(self, label, passed, detail=""):
        passed = bool(passed)
        self.results.append({"case": self.case, "check": label, "passed": passed, "detail": str(detail)})
        self.log.info("%s %s: %s %s", self.case, label, "pass" if passed else "FAIL", detail)
        return passed

    def figure(self, name, value):
        self.results.append({"case": self.case, "figure": name, "value": value})
        self.log.info("%s %s = %s", self.case, name, value)

    def save(self):
        path = os.environ.get("TB_RESULTS")
        if not path:
            raise RuntimeError("TB_RESULTS is not set")
        with open(path, "a") as handle:
            for result in self.results:
                handle.write(json.dumps(result) + "\n")
