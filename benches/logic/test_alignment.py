"""Word alignment of rx_logic at every slip, with the TX at least eight words away."""

import cocotb
from cocotb.triggers import ClockCycles

from bhalane import logic_plant
from bhalane.logic_plant import Plant, Transmitter, synthetic_view
from harness import FAIL_CODES, Bench

LIMIT = {"timeout_time": 10, "timeout_unit": "us"}


@cocotb.test(**LIMIT)
@cocotb.parametrize(slip=list(range(16)))
async def word_slip(dut, slip):
    latency_words = 8 + slip % 3
    transmitter = Transmitter("prbs7", latency_words=latency_words, slip=slip)
    view = synthetic_view(error_probability=[0.0] * 32)
    bench = Bench(dut, Plant(view, seed=slip + 1, transmitter=transmitter))
    await bench.start()
    await ClockCycles(dut.ck1, 20)

    bench.switch_tx("word")
    result = await bench.align(limit_cycles=1000)
    bench.stop()
    assert result["cycles"] is not None, "alignment hung"
    assert result["done"] == 1 and result["fail_code"] == 0, \
        f"alignment failed: {FAIL_CODES.get(result['fail_code'])}"
    assert result["word_slip"] == slip, f"slip {result['word_slip']} found, {slip} sent"
    assert int(dut.word.value) == logic_plant.ALIGN_WORD
    # The word needs the TX latency plus four equal words before the search starts
    assert result["cycles"] >= latency_words + 4
