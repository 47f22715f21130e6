"""Forced divider starts, their phases, and the block benches' readings around them."""

import sys
from pathlib import Path

import numpy as np
import pytest

from bhalane import divider_start, spice, tx_stimulus

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import demux_tb  # noqa: E402
import tx_serializer_tb  # noqa: E402

PERIOD = 125e-12
VDD = 0.7


def square(time, rises, width, edge=5e-12):
    """A 0..VDD wave high for width after each rise, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def chain(phases, count=64, delay=20e-12):
    """Input clock rising on edges 0, 1, 2 ... and three outputs rising on the given edges."""
    time = np.arange(0, (count + 1) * PERIOD, 1e-12)
    clock = square(time, 10e-12 + PERIOD * np.arange(count), PERIOD / 2)
    outputs = []
    for order, phase in enumerate(phases, start=1):
        period = 2 ** order
        edges = np.arange(phase, count, period)
        outputs.append(square(time, 10e-12 + delay * order + PERIOD * edges, PERIOD * period / 2))
    return time, clock, outputs


def test_latch_levels_follow_the_clock():
    assert divider_start.latch_levels(1, 0) == {"m": 0, "mb": 1, "s": 1, "sb": 0}
    assert divider_start.latch_levels(1, 1) == {"m": 1, "mb": 0, "s": 1, "sb": 0}
    assert divider_start.latch_levels(0, 1) == {"m": 0, "mb": 1, "s": 0, "sb": 1}


def test_initial_conditions_chain_the_clocks():
    text = divider_start.initial_conditions(("Xdiv4", "Xdiv2", "Xdiv1"), (1, 0, 1), VDD)
    assert text.startswith(".ic ") and text.endswith("\n")
    values = dict(item.split("=") for item in text.split()[1:])
    # ck4 starts high, so div2 holds its master at q; ck2 starts low, so div1's master is not q
    assert values["v(xdiv4.s)"] == "0.7" and values["v(xdiv4.m)"] == "0"
    assert values["v(xdiv2.s)"] == "0" and values["v(xdiv2.m)"] == "0"
    assert values["v(xdiv1.s)"] == "0.7" and values["v(xdiv1.m)"] == "0"
    assert len(values) == 12


def test_bad_starts_raise():
    with pytest.raises(ValueError):
        divider_start.parse_start("01")
    with pytest.raises(ValueError):
        divider_start.parse_start("0x1")
    with pytest.raises(ValueError):
        divider_start.initial_conditions(("Xdiv4", "Xdiv2"), (0, 0, 0), VDD)
    with pytest.raises(ValueError):
        divider_start.expected_phases((0, 2, 0))


def test_every_phase_has_one_start():
    phases = [divider_start.expected_phases(start) for start in divider_start.CASES]
    assert [phase[2] for phase in phases] == list(range(8))
    assert divider_start.expected_phases((1, 0, 1)) == (1, 1, 5)
    assert divider_start.expected_phases((0, 1, 0)) == (0, 2, 2)


@pytest.mark.parametrize("phases", [(1, 3, 7), (0, 2, 2), (1, 1, 5)])
def test_chain_phases_found(phases):
    time, clock, outputs = chain(phases)
    assert divider_start.chain_phases(time, clock, outputs, VDD / 2, 2e-9) == phases


def test_chain_phases_reject_a_drifting_or_dead_output():
    time, clock, outputs = chain((1, 3, 7))
    drifting = outputs[1].copy()
    drifting[time > 5e-9] = outputs[0][time > 5e-9]
    with pytest.raises(ValueError):
        divider_start.chain_phases(time, clock, [outputs[0], drifting, outputs[2]], VDD / 2, 2e-9)
    with pytest.raises(ValueError):
        divider_start.chain_phases(time, clock, [outputs[0], outputs[1], np.zeros_like(time)],
                                   VDD / 2, 2e-9)


def test_worst_margins_take_the_smaller_side_in_both_orders():
    for a, b in ((12.0, 30.0), (30.0, 12.0)):
        result = {"a_ck4_setup_ps": a, "b_ck4_setup_ps": b, "a_ck4_hold_ps": b, "b_ck4_hold_ps": a}
        worst = demux_tb.worst_margins(result, ("ck4",))
        assert worst == {"ck4_setup_worst_ps": 12.0, "ck4_hold_worst_ps": 12.0}
    with pytest.raises(KeyError):
        demux_tb.worst_margins({"a_ck4_setup_ps": 1.0}, ("ck4",))


def test_word_lines_move_with_ck2():
    bits = tx_serializer_tb.prbs7(16)
    assert tx_serializer_tb.word_sources(bits) == tx_stimulus.word_stage_sources(bits, breakpoints=False)
    plain = tx_serializer_tb.word_sources(bits, 1e-15)
    moved = tx_serializer_tb.word_sources(bits, 250e-12)
    first = f", {tx_stimulus.LINE_CHANGE_RISE:.6g}, "
    later = f", {tx_stimulus.LINE_CHANGE_RISE + 250e-12:.6g}, "
    assert first in plain and later in moved and first not in moved
    assert "PWL(" not in plain + moved
    assert tx_serializer_tb.stream_slip(None) == 0
    assert tx_serializer_tb.stream_slip((1, 1, 0)) == 6
    assert tx_serializer_tb.stream_slip((0, 0, 1)) == 0


def serial_raw(bits, slip, delay=20e-12):
    """ck8, the dummy clock and a stream whose bit 0 starts slip slots after the reset start's."""
    unit = tx_stimulus.UNIT_INTERVAL
    count = int((tx_stimulus.FIRST_BIT_TIME + (len(bits) + slip + 4) * unit) / 1e-12)
    time = np.arange(count) * 1e-12
    rises = np.arange(0, time[-1], PERIOD)
    ck8 = square(time, rises + 2e-12, PERIOD / 2)
    clock_q = square(time, rises + PERIOD / 4 + delay, PERIOD / 2)
    first = rises[rises + 2e-12 > tx_stimulus.FIRST_EDGE][0] + 2e-12
    starts = first + (2 * tx_stimulus.FIRST_BIT_EDGES + slip + np.arange(len(bits))) * unit + delay
    q = np.zeros_like(time)
    for begin, bit in zip(starts, bits):
        if bit:
            q = np.maximum(q, square(time, [begin], unit))
    return {"time": time, "v(q)": q, "v(ck8)": ck8, "v(clock_q)": clock_q}


def test_serializer_check_reads_the_stream_at_its_slip():
    bits = tx_serializer_tb.prbs7(40)
    raw = serial_raw(bits, 4)
    assert tx_serializer_tb.check(raw, bits, VDD, 4)["serial_errors"] == 0
    assert tx_serializer_tb.check(raw, bits, VDD, 2)["serial_errors"] > 5
    assert tx_serializer_tb.check(serial_raw(bits, 0), bits, VDD, 0)["serial_errors"] == 0
    with pytest.raises(ValueError):
        tx_serializer_tb.check(raw, bits, VDD, 3)


@pytest.mark.spice
def test_forced_start_holds_in_ngspice(tmp_path):
    start = (1, 1, 0)
    vdd = spice.corner_values("tt")["vdd"]
    deck = ("divider chain started unreset\n" + spice.corner_header("tt")
            + spice.cells_text(["analog/clock_divider.sp"])
            + "Vck ck 0 PULSE(0 {vdd} 100p 10p 10p 52.5p 125p)\n"
            + "Vckb ckb 0 PULSE({vdd} 0 100p 10p 10p 52.5p 125p)\n"
            + "Vrst rst 0 0\n"
            + "Xdiv4 ck ckb rst ck4 ck4b vdd 0 clock_divider\n"
            + "Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider\n"
            + "Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider\n"
            + "Vdd vdd 0 {vdd}\n"
            + divider_start.initial_conditions(("Xdiv4", "Xdiv2", "Xdiv1"), start, vdd)
            + ".control\ntran 1p 2.6n\nwrite chain.raw v(ck) v(ck4) v(ck2) v(ck1)\n.endc\n.end\n")
    spice.run(deck, tmp_path, "chain")
    raw = spice.read_raw(tmp_path / "chain.raw")
    outputs = [raw[f"v({name})"] for name in ("ck4", "ck2", "ck1")]
    found = divider_start.chain_phases(raw["time"], raw["v(ck)"], outputs, vdd / 2, 0.0)
    assert found == divider_start.expected_phases(start)
