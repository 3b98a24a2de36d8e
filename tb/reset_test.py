"""Reset test: every output of the logic must be known once reset is asserted and after its release."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from tb.harness import Checks


@cocotb.test()
async def reset_outputs(dut):
    checks = Checks("reset", dut._log)
    ports = [name for name in os.environ["TB_OUTPUTS"].split(",") if name]
    unknown = {name: [] for name in ports}

    def look(moment):
        for name in ports:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                unknown[name].append(f"{value} {moment}")

    # reset with no clocks, then with both clocks running, then released
    dut.rst_n.value = 0
    for name in ("ref_clk", "div8", "slip", "we", "addr", "wdata"):
        getattr(dut, name).value = 0
    await Timer(2, "ns")
    look("in reset, no clocks")

    reference = cocotb.start_soon(Clock(dut.ref_clk, 6666, unit="ps").start())
    divider = cocotb.start_soon(Clock(dut.div8, 3334, unit="ps").start())
    await Timer(100, "ns")
    look("in reset, clocks running")

    dut.rst_n.value = 1
    await Timer(400, "ns")
    look("after release")
    reference.cancel()
    divider.cancel()

    for name in ports:
        checks.check(name, not unknown[name], "; ".join(unknown[name]))
    checks.save()
