"""Sixteen lane generators from one reset: streams of their own, each lane 0's stream moved on."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from bhalane import prbs

LIMIT = {"timeout_time": 60, "timeout_unit": "us"}
LANES = prbs.LANES


async def lane_bits(dut, long_pattern, words):
    """Each lane's bits after the reset, bit 0 of each word first, as a (lane, bit) array."""
    dut.reset.value = 1
    dut.long_pattern.value = int(long_pattern)
    clock = Clock(dut.ck1, 1000, unit="ps").start()
    await ClockCycles(dut.ck1, 3)
    await Timer(300, unit="ps")
    dut.reset.value = 0
    captured = []
    for _ in range(words):
        await RisingEdge(dut.ck1)
        await Timer(300, unit="ps")
        captured.append(int(dut.words.value))
    clock.cancel()
    bits = np.array([[(value >> bit) & 1 for bit in range(16 * LANES)] for value in captured],
                    dtype=np.uint8)
    return bits.reshape(words, LANES, 16).transpose(1, 0, 2).reshape(LANES, 16 * words)


@cocotb.test(**LIMIT)
@cocotb.parametrize(kind=["prbs7", "prbs15"])
async def lanes_send_their_own_phases(dut, kind):
    length = prbs.period(kind)
    step = prbs.LANE_STEP[kind]
    # lane 0 over a whole period and past it, so every lane's phase can be read from it
    words = -(-(length + 16 * 8) // 16)
    bits = await lane_bits(dut, kind == "prbs15", words)

    assert np.array_equal(bits[0], prbs.prbs_phase(kind, bits.shape[1], 0)), \
        f"lane 0 does not send {kind} from all ones"
    first = bits[0][:length]
    index = np.arange(bits.shape[1])
    for lane in range(1, LANES):
        wrong = np.flatnonzero(bits[lane] != first[(index + step * lane) % length])
        assert wrong.size == 0, (f"{kind} lane {lane} is not lane 0 moved on by {step * lane} "
                                 f"bits (bit {wrong[0]} differs)")

    # Two phases of one m-sequence differ in (period + 1) / 2 bits of every period
    for lane in range(LANES):
        for other in range(lane + 1, LANES):
            differing = int(np.count_nonzero(bits[lane][:length] != bits[other][:length]))
            assert differing == (length + 1) // 2, \
                f"{kind} lanes {lane} and {other} differ in {differing} of {length} bits"
