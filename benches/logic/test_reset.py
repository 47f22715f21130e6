"""Unknown outputs of rx_logic after an asynchronous reset, with the clocks stopped and running."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer

from bhalane.logic_plant import Plant, synthetic_view
from harness import Bench, unknown_outputs

@cocotb.test(timeout_time=10, timeout_unit="us")
async def reset_leaves_no_unknown_output(dut):
    dut.demux_a.value = 0
    dut.demux_b.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    dut.write_enable.value = 0
    dut.reset.value = 0
    await Timer(1, unit="ns")

    # Reset with no clock running, as when the RX dividers hold ck1
    dut.reset.value = 1
    await Timer(1, unit="ns")
    unknown = unknown_outputs(dut)

    # Clocks and data start, then reset falls
    bench = Bench(dut, Plant(synthetic_view(), seed=3))
    await bench.start(reset_cycles=4)
    for _ in range(24):
        await ClockCycles(dut.ck1, 1)
        await Timer(300, unit="ps")
        unknown |= unknown_outputs(dut)
    for address in range(8):
        await bench.read(address)
        unknown |= unknown_outputs(dut)
    bench.stop()

    folder = Path(os.environ.get("BHALANE_RESULT_DIR", "."))
    (folder / "reset_unknown.json").write_text(
        json.dumps({"reset_unknown_outputs": len(unknown), "bits": sorted(unknown)}) + "\n")
    assert not unknown, f"{len(unknown)} unknown output bits: {sorted(unknown)[:8]}"
