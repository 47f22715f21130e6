"""PRBS7 checker of rx_logic against errors injected by the plant."""

import cocotb
from cocotb.triggers import ClockCycles

from bhalane.logic_plant import Plant, synthetic_view
from harness import CTRL, ERRORS, Bench, ctrl_value

LIMIT = {"timeout_time": 10, "timeout_unit": "us"}


@cocotb.test(**LIMIT)
async def prbs7_checker_counts_injected_errors(dut):
    view = synthetic_view(error_probability=[0.0] * 32)
    bench = Bench(dut, Plant(view, seed=7))
    channel = bench.plant.channel
    await bench.start()
    await bench.write(CTRL, ctrl_value("prbs7", enable=True))
    await ClockCycles(dut.ck1, 8)
    assert bench.status()["locked"], "checker did not lock on a clean stream"

    await bench.write(ERRORS, 0)
    await ClockCycles(dut.ck1, 4)
    before = channel.injected
    channel.error_probability[0] = 4e-3
    for _ in range(600):
        await ClockCycles(dut.ck1, 1)
        assert bench.status()["locked"], "checker lost lock on sparse errors"
    channel.error_probability[0] = 0.0
    await ClockCycles(dut.ck1, 8)
    injected = channel.injected - before
    counted = await bench.read(ERRORS)
    bench.stop()
    assert injected > 20, f"only {injected} errors injected"
    assert counted == injected, f"{counted} errors counted, {injected} injected"
