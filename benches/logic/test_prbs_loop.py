"""PRBS7 and PRBS15 generator against bhalane.prbs, and the PRBS15 checker's counter."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from bhalane import prbs

LIMIT = {"timeout_time": 60, "timeout_unit": "us"}


async def started(dut, long_pattern):
    dut.reset.value = 1
    dut.long_pattern.value = int(long_pattern)
    dut.checker_enable.value = 0
    dut.clear.value = 0
    dut.error_mask.value = 0
    clock = Clock(dut.ck1, 1000, unit="ps").start()
    await ClockCycles(dut.ck1, 3)
    await Timer(300, unit="ps")
    dut.reset.value = 0
    return clock


async def next_word(dut):
    await RisingEdge(dut.ck1)
    await Timer(300, unit="ps")
    return int(dut.tx_word.value)


def reference_words(kind, count):
    bits = prbs.prbs7(16 * count) if kind == "prbs7" else prbs.prbs15(16 * count)
    return [int(sum(int(bit) << j for j, bit in enumerate(bits[16 * n:16 * n + 16])))
            for n in range(count)]


@cocotb.test(**LIMIT)
@cocotb.parametrize(kind=["prbs7", "prbs15"])
async def generator_matches_reference(dut, kind):
    clock = await started(dut, kind == "prbs15")
    words = [await next_word(dut) for _ in range(160)]
    clock.cancel()
    expected = reference_words(kind, 160)
    wrong = [n for n in range(160) if words[n] != expected[n]]
    assert not wrong, f"word {wrong[0]}: {words[wrong[0]]:04x}, {expected[wrong[0]]:04x} wanted"


async def locked_checker(dut):
    clock = await started(dut, True)
    dut.checker_enable.value = 1
    await ClockCycles(dut.ck1, 6)
    assert int(dut.locked.value), "PRBS15 checker did not lock"
    await Timer(300, unit="ps")
    dut.clear.value = 1
    await next_word(dut)
    dut.clear.value = 0
    return clock


@cocotb.test(**LIMIT)
async def prbs15_checker_counts_errors(dut):
    clock = await locked_checker(dut)
    rng = np.random.default_rng(15)
    injected = 0
    for _ in range(300):
        mask = 0
        for bit in rng.choice(16, size=int(rng.integers(0, 4)), replace=False):
            mask |= 1 << int(bit)
        injected += bin(mask).count("1")
        dut.error_mask.value = mask
        await next_word(dut)
        assert int(dut.locked.value), "checker lost lock on fewer than four errors a word"
    dut.error_mask.value = 0
    await ClockCycles(dut.ck1, 3)
    counted = int(dut.error_count.value)
    assert counted == injected, f"{counted} errors counted, {injected} injected"

    # A stream slipped by one bit errs about half the time, and the checker must relock
    dut.error_mask.value = 0x5A5A
    await ClockCycles(dut.ck1, 6)
    assert not int(dut.locked.value), "checker held lock through persistent errors"
    dut.error_mask.value = 0
    await ClockCycles(dut.ck1, 6)
    clock.cancel()
    assert int(dut.locked.value), "checker did not relock on a clean stream"


@cocotb.test(**LIMIT)
async def prbs15_counter_saturates(dut):
    # Three errors a word reach 65535 after 21845 words
    clock = await locked_checker(dut)
    dut.error_mask.value = 0x0421
    await ClockCycles(dut.ck1, 21844)
    await Timer(300, unit="ps")
    below = int(dut.error_count.value)
    await ClockCycles(dut.ck1, 400)
    await Timer(300, unit="ps")
    full = int(dut.error_count.value)
    locked = int(dut.locked.value)
    dut.clear.value = 1
    await next_word(dut)
    dut.clear.value = 0
    await Timer(1, unit="ps")
    cleared = int(dut.error_count.value)
    clock.cancel()
    assert 65500 <= below < 65535, f"{below} counted after 21844 words of three errors"
    assert full == 65535, f"counter at {full} after saturation"
    assert locked, "checker relocked on three errors a word"
    assert cleared == 0
