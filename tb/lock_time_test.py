"""Lock time from reset over starting phase and window alignment, for the model bench."""

import os

import cocotb

from model import parameters as model_parameters
from tb.cases import alignments, calibrate
from tb.harness import Checks


@cocotb.test(timeout_time=1000, timeout_unit="us")
async def lock_time(dut):
    checks = Checks("lock_time", dut._log)
    parameters = model_parameters.load(os.environ["TB_PARAMETERS"])
    for run, (seed, hold, fraction) in enumerate(alignments()):
        loop, lock_us = await calibrate(dut, parameters, checks, seed, hold, fraction, name=f"run {run} ")
        checks.figure(f"run {run}", lock_us)
        loop.stop()
    checks.save()
