"""Cases of the logic bench, each a cocotb test around the model's plant."""

import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tb import parameter_sets
from tb.harness import Bus, Checks, Loop, read_word

US = 1e6                       # ps in a microsecond
LOCK_LIMIT_US = 8.0            # lock from reset, the specification's limit
CALIBRATION_PERIODS = 6000     # 40 us: every retry and every trim candidate fits
WINDOW_PERIODS = 2 * 36        # one band window with its settle and handshake, in reference periods
CASE_LIMIT_US = 2000           # a case still running then cannot finish: the bench stops
PUMP_WAKE_NS = 16.0            # slowest rise of the pump's current sources after cp_en, at ss

DEFAULTS = {0x4: 16, 0x5: 4, 0x6: 16, 0x7: 128, 0x8: 0xFF, 0x9: 32, 0xA: 0x00, 0xB: 0x01,
            0xC: 0x42, 0xD: 0x52, 0xE: 0x2C, 0xF: 0x01}


# RUN CONTROL
async def start(dut, parameters, seed=0, hold_periods=4, release_fraction=0.25, before_release=None):
    """Resets the logic, closes the plant around it and releases reset inside a reference period."""
    for name in ("ref_clk", "div8", "slip", "we", "addr", "wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(1, "ns")
    loop = Loop(dut, parameters, seed=seed)
    loop.start()
    await loop.periods_pass(hold_periods)
    if round(release_fraction * loop.period_ps) > 0:
        await Timer(round(release_fraction * loop.period_ps), "ps")
    dut.rst_n.value = 1
    loop.release_ps = loop.now_ps()
    return loop


async def bus_ready(dut):
    """The register block leaves reset on the second rising edge of clk_logic after rst_n rises."""
    for _ in range(2):
        await RisingEdge(dut.clk_logic)


def alignments():
    """Eight starting phases of the divider, reset holds of both parities and release instants."""
    return [(run, 4 + run, 0.05 + 0.11 * run) for run in range(8)]


def first_time(loop, predicate, after_ps=None):
    after_ps = loop.release_ps if after_ps is None else after_ps
    for when, status in loop.history:
        if when >= after_ps and predicate(status):
            return when
    return None


def releases(loop, after_ps=None):
    """Times at which preset fell, after reset was released."""
    after_ps = loop.release_ps if after_ps is None else after_ps
    times, previous = [], None
    for when, status in loop.history:
        if previous is not None and previous["preset"] and not status["preset"] and when >= after_ps:
            times.append(when)
        previous = status
    return times


def nearest(values, goal):
    return min(range(len(values)), key=lambda k: abs(values[k] - goal))


async def calibrate(dut, parameters, checks, seed=0, hold_periods=4, release_fraction=0.25, name=""):
    """Runs from reset to lock or cal_fail; the lock time in us, or None."""
    loop = await start(dut, parameters, seed, hold_periods, release_fraction)
    status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
    locked = status is not None and status["lock"] == 1
    checks.check(f"{name}locks", locked, f"status {status}")
    lock_us = (first_time(loop, lambda s: s["lock"]) - loop.release_ps) / US if locked else None
    return loop, lock_us


def changes(history, name, value):
    """Times at which a control or status changed to value."""
    return [when for (_, before), (when, status) in zip(history, history[1:])
            if before[name] != value and status[name] == value]


# PUMP WAKE
def pump_faults(history, lead, cycle_ps):
    """Where cp_en breaks its order with preset in a run's history.

    cp_en must rise exactly lead logic cycles before every release of preset and stay high, with
    preset high and the codes steady in between, must rise at no other time, and must fall with
    every raise of preset. Gives each release with its lead in cycles (None when cp_en was low),
    the stray rises of cp_en, and the raises of preset with cp_en still high.
    """
    released = changes(history, "preset", 0)
    rises, falls = changes(history, "cp_en", 1), changes(history, "cp_en", 0)

    leads = []
    for release in released:
        rise = max((when for when in rises if when <= release), default=None)
        on = rise is not None and not any(rise < when <= release for when in falls)
        leads.append((release, round((release - rise) / cycle_ps, 2) if on else None))

    stray = []
    for rise in rises:
        release = next((when for when in released if abs((when - rise) / cycle_ps - lead) < 0.25), None)
        held = [status for when, status in history if release is not None and rise <= when < release]
        codes = {(status["band"], status["trim"]) for status in held}
        if not held or len(codes) > 1 or any(status["preset"] != 1 or status["cp_en"] != 1 for status in held):
            stray.append(rise)

    at = dict(history)
    raised = [when for when in changes(history, "preset", 1) if at[when]["cp_en"]]
    return leads, stray, raised


def check_pump(loop, checks, name=""):
    lead = int(loop.dut.control.PUMP_LEAD.value)
    cycle_ps = 2 * loop.period_ps
    lead_ns = lead * cycle_ps / 1e3
    leads, stray, raised = pump_faults(loop.history, lead, cycle_ps)
    wrong = [(round(when / US, 3), cycles) for when, cycles in leads
             if cycles is None or abs(cycles - lead) >= 0.25 or cycles * cycle_ps / 1e3 <= PUMP_WAKE_NS]
    checks.check(f"{name}cp_en rises {lead} cycles ({lead_ns:.1f} ns, over the pump's {PUMP_WAKE_NS:g} ns wake) "
                 "before every release", not wrong and lead_ns > PUMP_WAKE_NS,
                 f"release (us) and lead (cycles): {wrong}" if wrong else f"{len(leads)} releases")
    checks.check(f"{name}cp_en rises only ahead of a release, never in a search", not stray,
                 f"cp_en rose at {[round(when / US, 3) for when in stray]} us" if stray else "")
    checks.check(f"{name}cp_en falls with every raise of preset", not raised,
                 f"cp_en high as preset rose at {[round(when / US, 3) for when in raised]} us" if raised else "")


def close(loop, checks, name=""):
    check_pump(loop, checks, name)
    loop.stop()


def finish(loop, checks):
    close(loop, checks)
    checks.save()


# NOMINAL
async def nominal(dut, set_name):
    checks = Checks(f"nominal_{set_name}", dut._log)
    parameters = parameter_sets.load(f"corner_{set_name}.json")
    target = parameters["f_ref_hz"] * parameters["n"]
    worst = 0.0
    unlocked = 0
    for run, (seed, hold, fraction) in enumerate(alignments()):
        loop, lock_us = await calibrate(dut, parameters, checks, seed, hold, fraction, name=f"run {run} ")
        if lock_us is None:
            unlocked += 1
            close(loop, checks, f"run {run} ")
            continue
        worst = max(worst, lock_us)
        checks.check(f"run {run} lock within {LOCK_LIMIT_US} us", lock_us <= LOCK_LIMIT_US, f"{lock_us:.3f} us")
        checks.check(f"run {run} no retry", len(releases(loop)) == 1, f"preset released {len(releases(loop))} times")
        status = loop.status
        best_trim = nearest(parameters["ilfd_free_hz"], target / 2)
        checks.check(f"run {run} trim next to the nearest free-running code", abs(status["trim"] - best_trim) <= 1,
                     f"trim {status['trim']}, nearest {best_trim}")
        best_band = nearest(parameters["vco_hz"], target)
        checks.check(f"run {run} band next to the nearest at preset", abs(status["band"] - best_band) <= 1,
                     f"band {status['band']}, nearest {best_band}")
        state = loop.plant.state()
        checks.check(f"run {run} ILFD locked", state["ilfd_locked"])
        checks.check(f"run {run} vctrl within 0.25 V of the preset", abs(state["vctrl"] - parameters["v_preset"]) <= 0.25,
                     f"vctrl {state['vctrl']:.3f} V")
        checks.check(f"run {run} cal_done, no cal_fail, no lol",
                     status["cal_done"] == 1 and status["cal_fail"] == 0 and status["lol"] == 0, status)

        # holds lock
        lost = await loop.until(lambda s: not s["lock"] or s["lol"], 8 * WINDOW_PERIODS)
        checks.check(f"run {run} holds lock over 8 windows", lost is None, f"status {lost}")
        close(loop, checks, f"run {run} ")
    checks.figure("lock_time_us", round(worst, 3) if not unlocked else f"none, {unlocked} runs did not lock")
    checks.save()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def nominal_tt(dut):
    await nominal(dut, "tt")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def nominal_ss(dut):
    await nominal(dut, "ss")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def nominal_ff(dut):
    await nominal(dut, "ff")


# ILFD UNLOCKED AT THE FIRST BAND TRIAL
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ilfd_unlocked_first_band(dut):
    checks = Checks("ilfd_unlocked_first_band", dut._log)
    parameters = parameter_sets.load("logic_ff_vco_high.json")
    first_trial = []
    seen = {"moved": False}

    def watch(loop):
        status = loop.status
        if status["vco_en"] and status["preset"] and not seen["moved"]:
            if status["band"] != 4:
                seen["moved"] = True
            else:
                first_trial.append(loop.plant.ilfd_locked)

    loop = await start(dut, parameters)
    loop.on_period = watch
    status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
    checks.check("ILFD unlocked at the first band trial", first_trial and not any(first_trial[1:]),
                 f"locked in {sum(first_trial)} of {len(first_trial)} periods")
    checks.check("locks", status is not None and status["lock"] == 1, f"status {status}")
    trims = {s["trim"] for when, s in loop.history if s["vco_en"]}
    checks.check("trim kept through the band search", len(trims) == 1, f"trims tried {sorted(trims)}")
    if status is not None and status["lock"]:
        lock_us = (first_time(loop, lambda s: s["lock"]) - loop.release_ps) / US
        checks.check(f"lock within {LOCK_LIMIT_US} us", lock_us <= LOCK_LIMIT_US, f"{lock_us:.3f} us")
    finish(loop, checks)


# LOWEST FC NEAR THE TIME-OUT
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def low_fc_timeout(dut):
    checks = Checks("low_fc_timeout", dut._log)
    parameters = parameter_sets.load("logic_low_fc.json")
    checks.figure("fc_mhz", round(parameter_sets.fc_hz(parameters) / 1e6, 3))
    bus = Bus(dut)
    worst = 0.0
    for run, (seed, hold, fraction) in enumerate(alignments()):

        # first run: when the first good window comes
        loop, lock_us = await calibrate(dut, parameters, checks, seed, hold, fraction, name=f"run {run} ")
        if lock_us is None:
            finish(loop, checks)
            return
        worst = max(worst, lock_us)
        checks.check(f"run {run} no retry", len(releases(loop)) == 1, f"preset released {len(releases(loop))} times")
        checks.check(f"run {run} lock within {LOCK_LIMIT_US} us", lock_us <= LOCK_LIMIT_US, f"{lock_us:.3f} us")
        lock_cycles = lock_us * US / (2 * loop.period_ps)
        release_cycles = (releases(loop)[0] - loop.release_ps) / (2 * loop.period_ps) if releases(loop) else lock_cycles
        close(loop, checks, f"run {run} ")

        # second run: the time-out falls between the first good window and its confirmation
        timeout = max(int(lock_cycles - release_cycles) - 36 - 12, 1)
        loop = await start(dut, parameters, seed, hold, fraction)
        await bus_ready(dut)
        await bus.write(0xE, timeout & 0xFF)
        await bus.write(0xF, timeout >> 8)
        status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
        steps = len(releases(loop))
        checks.check(f"run {run} time-out of {timeout} cycles while a good window awaits: no band step",
                     status is not None and status["lock"] == 1 and steps == 1,
                     f"status {status}, preset released {steps} times")
        close(loop, checks, f"run {run} short time-out ")
    checks.figure("lock_time_us", round(worst, 3))
    checks.save()


# REGISTERS IN BOTH REFERENCE PHASES
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def registers_both_phases(dut):
    checks = Checks("registers_both_phases", dut._log)
    parameters = parameter_sets.load("corner_tt.json")
    bus = Bus(dut)
    phases = set()
    for hold in (4, 5):
        loop = await start(dut, parameters, hold_periods=hold)
        await RisingEdge(dut.clk_logic)
        phases.add(round((loop.now_ps() - loop.start_ps) / loop.period_ps) % 2)
        await RisingEdge(dut.clk_logic)

        for address, value in DEFAULTS.items():
            read = await bus.read(address)
            checks.check(f"hold {hold} reset value of register {address:#x}", read == value, f"{read:#x}")
        patterns = {address: (0xA5 ^ (address * 0x11)) & (0x0F if address in (0xB, 0xF) else 0xFF)
                    for address in DEFAULTS}
        for address, value in patterns.items():
            await bus.write(address, value)
        for address, value in patterns.items():
            read = await bus.read(address)
            checks.check(f"hold {hold} write and read register {address:#x}", read == value, f"{read:#x} for {value:#x}")
        for address, value in DEFAULTS.items():
            await bus.write(address, value)

        status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
        checks.check(f"hold {hold} locks after the writes", status is not None and status["lock"] == 1, f"status {status}")
        read = await bus.read(0x0)
        checks.check(f"hold {hold} status register shows lock and cal_done", read & 0x0F == 0x05, f"{read:#x}")
        read = await bus.read(0x1)
        codes = (loop.status["band"] << 4) | loop.status["trim"]
        checks.check(f"hold {hold} codes register", read == codes, f"{read:#x} for {codes:#x}")
        count = await bus.read(0x2) | (await bus.read(0x3) << 8)
        checks.check(f"hold {hold} count register within 2 of 256", abs(count - 256) <= 2, count)
        close(loop, checks, f"hold {hold} ")
    checks.check("both reference phases of the logic clock", phases == {0, 1}, sorted(phases))
    checks.save()


# ODD COUNTS
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def odd_counts(dut):
    checks = Checks("odd_counts", dut._log)
    parameters = parameter_sets.load("corner_tt.json")
    windows = []

    async def gates(loop):
        while True:
            await RisingEdge(dut.counting_window.gate)
            opened = loop.now_ps()
            await FallingEdge(dut.counting_window.gate)
            closed = loop.now_ps()
            await RisingEdge(dut.counting_window.valid)
            await Timer(1, "ps")
            windows.append((opened, closed, read_word(dut.counting_window.count),
                            read_word(dut.count_rise), read_word(dut.count_fall)))

    loop = await start(dut, parameters)
    loop.record_div8 = True
    watcher = cocotb.start_soon(gates(loop))
    status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
    watcher.cancel()
    checks.check("locks", status is not None and status["lock"] == 1, f"status {status}")

    counts = []
    for opened, closed, count, rise, fall in windows:
        if count == 0:
            continue
        delivered = sum(1 for when in loop.div8_times if opened < when <= closed)
        counts.append(count)
        checks.check(f"window at {opened / US:.3f} us counts the edges delivered", abs(count - delivered) <= 2,
                     f"count {count}, delivered {delivered}")
        checks.check(f"window at {opened / US:.3f} us edges counted apart", abs(rise - fall) <= 1,
                     f"rising {rise}, falling {fall}")
    odd = [count for count in counts if count % 2]
    checks.check("some window reads an odd count", len(odd) > 0, f"counts {counts}")
    finish(loop, checks)


# RETRY AFTER A TIME-OUT
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def retry_band_step(dut):
    checks = Checks("retry_band_step", dut._log)
    parameters = parameter_sets.load("logic_retry_band.json")
    loop = await start(dut, parameters)
    status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
    checks.check("locks", status is not None and status["lock"] == 1, f"status {status}")
    times = releases(loop)
    checks.check("one band step after the time-out", len(times) == 2, f"preset released {len(times)} times")
    if len(times) == 2:
        band_first = next((s["band"] for when, s in loop.history if when >= times[0]), None)
        checks.check("band stepped down, toward the target", band_first is not None and loop.status["band"] == band_first - 1,
                     f"band {band_first} then {loop.status['band']}")
        checks.check("time-out after 4 us", (times[1] - times[0]) / US >= 4.0, f"{(times[1] - times[0]) / US:.3f} us")
        raised = first_time(loop, lambda s: s["preset"], times[0])
        held_us = (times[1] - raised) / US if raised is not None else 0.0
        checks.check("preset held for its wait and one window before the second release", held_us >= 1.07 + 0.43,
                     f"{held_us:.3f} us")
    trims = {s["trim"] for when, s in loop.history if s["vco_en"]}
    checks.check("trim kept", len(trims) == 1, sorted(trims))
    finish(loop, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def retry_trim(dut):
    checks = Checks("retry_trim", dut._log)
    parameters = parameter_sets.load("logic_retry_trim.json")
    loop = await start(dut, parameters)
    first_trim = None

    def watch(loop):
        nonlocal first_trim
        if first_trim is None and loop.status["vco_en"]:
            first_trim = loop.status["trim"]

    loop.on_period = watch
    status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
    checks.check("locks", status is not None and status["lock"] == 1, f"status {status}")
    if first_trim is not None:
        checks.check("trim stepped +1 after the band search found no movement", loop.status["trim"] == first_trim + 1,
                     f"trim {first_trim} then {loop.status['trim']}")
    checks.check("ILFD locked", loop.plant.state()["ilfd_locked"])
    finish(loop, checks)


# NO TRIM CODE LOCKS
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def cal_fail(dut):
    checks = Checks("cal_fail", dut._log)
    parameters = parameter_sets.load("logic_cal_fail.json")
    loop = await start(dut, parameters)
    status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
    checks.check("cal_fail set", status is not None and status["cal_fail"] == 1, f"status {status}")
    trims = sorted({s["trim"] for when, s in loop.history if s["vco_en"]})
    checks.check("five trim candidates tried", len(trims) == 5, trims)
    await loop.periods_pass(4 * WINDOW_PERIODS)
    status = loop.status
    checks.check("loop left open at the preset", status["preset"] == 1 and status["cp_en"] == 0, status)
    checks.check("no lock, cal_done set", status["lock"] == 0 and status["cal_done"] == 1, status)
    checks.check("no lock ever", first_time(loop, lambda s: s["lock"]) is None)
    finish(loop, checks)


# LOSS OF LOCK
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lol_frequency_jump(dut):
    checks = Checks("lol_frequency_jump", dut._log)
    parameters = parameter_sets.load("corner_tt.json")
    bus = Bus(dut)
    loop, lock_us = await calibrate(dut, parameters, checks)
    if lock_us is None:
        return finish(loop, checks)
    band = loop.status["band"]
    loop.plant.vco_offset_hz = 150e6
    jump_ps = loop.now_ps()
    status = await loop.until(lambda s: s["lol"] and not s["lock"], 3 * WINDOW_PERIODS)
    checks.check("lol within three windows of a 150 MHz jump", status is not None, f"status {loop.status}")
    status = await loop.until(lambda s: s["lock"], CALIBRATION_PERIODS)
    checks.check("locks again", status is not None, f"status {loop.status}")
    checks.check("a lower band takes the jump", loop.status["band"] < band, f"band {band} then {loop.status['band']}")
    checks.check("lol held after the relock", loop.status["lol"] == 1)
    await bus.write(0x0, 0x02)
    await loop.periods_pass(4)
    checks.check("lol cleared by writing its status bit", loop.status["lol"] == 0 and loop.status["lock"] == 1,
                 loop.status)
    lol_ps = first_time(loop, lambda s: s["lol"] and not s["lock"], jump_ps)
    relock_ps = first_time(loop, lambda s: s["lock"], lol_ps) if lol_ps is not None else None
    if relock_ps is not None:
        checks.figure("lol_after_jump_ns", round((lol_ps - jump_ps) / 1e3, 1))
        checks.figure("relock_us", round((relock_ps - jump_ps) / US, 3))
    finish(loop, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lol_slips(dut):
    checks = Checks("lol_slips", dut._log)
    parameters = parameter_sets.load("corner_tt.json")
    loop, lock_us = await calibrate(dut, parameters, checks)
    if lock_us is None:
        return finish(loop, checks)

    # one slip: lock stays
    loop.extra_slips = [(1000.0, 1000.0)]
    lost = await loop.until(lambda s: s["lol"] or not s["lock"], 3 * WINDOW_PERIODS)
    checks.check("a slip in one window keeps lock", lost is None, f"status {lost}")

    # runts in successive windows: lol
    def runts(loop):
        if loop.periods % 24 == 0:
            loop.extra_slips = [(2000.0, 300.0)]

    loop.on_period = runts
    status = await loop.until(lambda s: s["lol"] and not s["lock"], 4 * WINDOW_PERIODS)
    checks.check("0.3 ns slips in two successive windows set lol", status is not None, f"status {loop.status}")
    loop.on_period = None
    status = await loop.until(lambda s: s["lock"], CALIBRATION_PERIODS)
    checks.check("locks again once the slips stop", status is not None and status["lol"] == 1, f"status {loop.status}")
    finish(loop, checks)


# STOPPED REFERENCE AND DIVIDER
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def stopped_reference(dut):
    checks = Checks("stopped_reference", dut._log)
    parameters = parameter_sets.load("corner_tt.json")
    loop, lock_us = await calibrate(dut, parameters, checks)
    if lock_us is None:
        return finish(loop, checks)
    loop.reference = False
    await loop.periods_pass(8)
    checks.check("lol within eight reference periods of the stop", loop.status["lol"] == 1 and loop.status["lock"] == 0,
                 loop.status)
    await loop.periods_pass(40)
    checks.check("lol holds while the reference is stopped", loop.status["lol"] == 1 and loop.status["lock"] == 0,
                 loop.status)
    loop.reference = True
    await loop.periods_pass(20)
    checks.check("lol held once the reference returns", loop.status["lol"] == 1, loop.status)
    status = await loop.until(lambda s: s["lock"], CALIBRATION_PERIODS)
    checks.check("locks again", status is not None, f"status {loop.status}")
    finish(loop, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def stopped_divider(dut):
    checks = Checks("stopped_divider", dut._log)
    parameters = parameter_sets.load("corner_tt.json")
    loop, lock_us = await calibrate(dut, parameters, checks)
    if lock_us is None:
        return finish(loop, checks)
    loop.plant.divider_running = False
    status = await loop.until(lambda s: s["lol"] and not s["lock"], 2 * WINDOW_PERIODS)
    checks.check("lol within two windows of the stop", status is not None, f"status {loop.status}")
    checks.check("the window with no div8 counts zero", read_word(dut.counting_window.count) == 0,
                 read_word(dut.counting_window.count))
    await loop.periods_pass(2 * WINDOW_PERIODS)
    checks.check("no lock while the divider is stopped", first_time(loop, lambda s: s["lock"], loop.now_ps() - 2 * WINDOW_PERIODS * loop.period_ps) is None and loop.status["lock"] == 0, loop.status)
    loop.plant.divider_running = True
    status = await loop.until(lambda s: s["lock"], CALIBRATION_PERIODS)
    checks.check("locks again once the divider runs", status is not None, f"status {loop.status}")
    finish(loop, checks)


# RESET DURING CALIBRATION
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reset_during_calibration(dut):
    checks = Checks("reset_during_calibration", dut._log)
    parameters = parameter_sets.load("corner_tt.json")
    loop = await start(dut, parameters)
    status = await loop.until(lambda s: s["vco_en"] and s["band"] != 4, CALIBRATION_PERIODS)
    checks.check("band search reached", status is not None)
    await Timer(round(0.6 * loop.period_ps), "ps")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    values = {name: int(getattr(dut, name).value) for name in
              ("bias_en", "vco_en", "cp_en", "preset", "lock", "lol", "cal_done", "cal_fail", "clk_logic")}
    expected = {"bias_en": 0, "vco_en": 0, "cp_en": 0, "preset": 1, "lock": 0, "lol": 0, "cal_done": 0,
                "cal_fail": 0, "clk_logic": 0}
    checks.check("outputs at their reset values at once", values == expected, values)
    checks.check("codes back to the search start", read_word(dut.band) == 4 and read_word(dut.trim) == 8,
                 f"band {read_word(dut.band)}, trim {read_word(dut.trim)}")
    await loop.periods_pass(3)
    await Timer(round(0.3 * loop.period_ps), "ps")
    dut.rst_n.value = 1
    loop.release_ps = loop.now_ps()
    status = await loop.until(lambda s: s["lock"] or s["cal_fail"], CALIBRATION_PERIODS)
    checks.check("locks after the second reset", status is not None and status["lock"] == 1, f"status {status}")
    lock_us = (first_time(loop, lambda s: s["lock"]) - loop.release_ps) / US if status and status["lock"] else 99
    checks.check(f"lock within {LOCK_LIMIT_US} us of the second release", lock_us <= LOCK_LIMIT_US, f"{lock_us:.3f} us")
    checks.check("no retry", len(releases(loop)) == 1, f"preset released {len(releases(loop))} times")
    finish(loop, checks)
