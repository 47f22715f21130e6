"""Regeneration reading, trip placement and range figures of the trim bench on known answers."""

import math

import numpy as np
import pytest

from bhalane import trim_range

VDD = 0.7
TAU = 4.3e-12
TIMES = np.arange(0, 95e-12, trim_range.READ_STEP)


def profile(distance, tau=TAU, gain=2.0, start=15e-12):
    """lp - ln of a latch that integrates until start and then grows with time constant tau,
    from an imbalance proportional to the input's distance from the trip (V)."""
    growth = np.exp(np.clip(TIMES - start, 0, None) / tau)
    return VDD * np.tanh(gain * distance * growth / VDD)


def records(trip, levels, tau=TAU):
    resolved, taus = zip(*(trim_range.regeneration(TIMES, profile(level - trip, tau), VDD)
                           for level in levels))
    levels = np.asarray(levels, dtype=float)
    return levels, levels > trip, np.array(resolved), np.array(taus)


def test_regeneration_reads_the_time_constant_and_the_resolve_time():
    resolved, tau = trim_range.regeneration(TIMES, profile(0.5e-3), VDD)
    # tanh bends the growth by about 1% between the two levels
    assert tau == pytest.approx(TAU, rel=0.02)
    expected = 15e-12 + TAU * math.log(math.atanh(trim_range.RESOLVED) * VDD / (2.0 * 0.5e-3))
    assert resolved == pytest.approx(expected, abs=0.05e-12)


def test_a_latch_that_never_resolves_reads_nan():
    resolved, tau = trim_range.regeneration(TIMES, np.full(TIMES.size, 0.01), VDD)
    assert math.isnan(resolved) and math.isnan(tau)


@pytest.mark.parametrize("trip", [-12.30e-3, -12.95e-3, -11.81e-3])
def test_trip_is_placed_inside_its_bracket(trip):
    # a 1.2 mV bracket with the trip in its middle and near either end
    shift, decision, resolved, tau = records(trip, [-13.0e-3, -11.8e-3])
    assert trim_range.bracket_trip(shift, decision, resolved, tau) == pytest.approx(trip, abs=3e-6)


def test_bracket_is_found_in_either_order_among_more_decisions():
    levels = [-20e-3, -11.8e-3, -13.0e-3, -4e-3]
    shift, decision, resolved, tau = records(-12.4e-3, levels)
    forward = trim_range.bracket_trip(shift, decision, resolved, tau)
    order = [3, 2, 1, 0]
    backward = trim_range.bracket_trip(shift[order], decision[order], resolved[order], tau[order])
    assert forward == pytest.approx(-12.4e-3, abs=3e-6) and backward == pytest.approx(forward)


def test_an_end_that_never_resolved_is_the_trip():
    shift = np.array([-13.0e-3, -12.0e-3])
    trip = trim_range.bracket_trip(shift, np.array([False, True]), np.array([40e-12, math.nan]),
                                   np.array([TAU, math.nan]))
    assert trip == pytest.approx(-12.0e-3)


def test_inverted_decisions_raise():
    shift, decision, resolved, tau = records(-12.4e-3, [-13.0e-3, -11.8e-3])
    with pytest.raises(ValueError, match="not above"):
        trim_range.bracket_trip(shift, ~decision, resolved, tau)


def test_no_flip_raises():
    shift, decision, resolved, tau = records(5e-3, [-13.0e-3, -11.8e-3])
    with pytest.raises(ValueError, match="never flip"):
        trim_range.bracket_trip(shift, decision, resolved, tau)


def test_mismatched_inputs_raise():
    with pytest.raises(ValueError, match="mismatched"):
        trim_range.bracket_trip([0.0, 1e-3], [False, True], [1e-11], [TAU, TAU])


# Range figures

def curve(code0=-66.0, slope=2.0):
    return {code: code0 + slope * code for code in range(trim_range.CODES)}


def test_range_takes_the_worse_comparator_in_both_orders():
    walked = curve()
    ends = {0: -65.0, 63: 61.0}
    figures = trim_range.range_figures(walked, ends)
    assert figures["code0_mv"] == pytest.approx(-65.0)
    assert figures["code63_mv"] == pytest.approx(60.0)
    swapped = trim_range.range_figures({**walked, 0: -65.0, 63: 61.0}, {0: -66.0, 63: 60.0})
    assert swapped["code0_mv"] == pytest.approx(-65.0)
    assert swapped["code63_mv"] == pytest.approx(60.0)


def test_steps_catch_a_large_and_a_backward_step():
    walked = curve()
    walked[16] -= 33.0
    figures = trim_range.range_figures(walked, {0: -66.0, 63: 60.0})
    assert figures["min_step_mv"] == pytest.approx(-31.0)
    assert figures["max_step_mv"] == pytest.approx(35.0)
    plain = trim_range.range_figures(curve(), {0: -66.0, 63: 60.0})
    assert plain["min_step_mv"] == pytest.approx(2.0) and plain["max_step_mv"] == pytest.approx(2.0)


def test_a_missing_code_raises():
    walked = curve()
    del walked[40]
    with pytest.raises(ValueError, match="code 40"):
        trim_range.range_figures(walked, {0: -66.0, 63: 60.0})
    with pytest.raises(ValueError, match="code 63"):
        trim_range.range_figures(curve(), {0: -66.0})


def test_a_trip_that_is_not_finite_raises():
    with pytest.raises(ValueError, match="finite"):
        trim_range.range_figures({**curve(), 5: math.nan}, {0: -66.0, 63: 60.0})


# Deck

def test_deck_searches_both_comparators_behind_their_switches():
    text = trim_range.deck("* netlist\n")
    assert "Xswitch_a switch_in vref cal in_a ref_a vdd 0 rx_input_switch" in text
    assert "Xswitch_b switch_in vref cal in_b ref_b vdd 0 rx_input_switch" in text
    assert "Xbuffer ck_line ckb ck vdd 0 rx_clock_buffer" in text
    assert "Vcal cal 0 0" in text
    # the starting level, then each comparator sets it at its own pause
    assert text.count("alter vpad dc") == 3


# Reading decisions from a waveform

def synthetic_run(levels, codes, trip_of_code, measured, end_short=0.4e-12):
    """A raw-file dict of one comparator A deciding at each level with its code set, on a
    clock from edge_time, with lp - ln growing from the level's distance to its code's trip.
    The run stops end_short before the last decision's pause, as ngspice does."""
    step = 0.1e-12
    count = len(levels)
    stop = trim_range.pause_time("a", count - 1) - end_short
    t = np.arange(0, stop, step)
    vdd = VDD
    ck = np.zeros(t.size)
    pad, measure, q = np.full(t.size, trim_range.VREF), np.zeros(t.size), np.zeros(t.size)
    latch = np.zeros(t.size)
    trims = {bit: np.zeros(t.size) for bit in range(6)}
    for index, (level, code, on) in enumerate(zip(levels, codes, measured)):
        edge = trim_range.edge_time("a", index) + 20e-12
        window = (t >= edge - 2e-12) & (t < edge + trim_range.PERIOD / 2)
        ck[window] = np.clip((t[window] - edge + 2e-12) / 4e-12, 0, 1) * vdd
        span = (t >= edge - 30e-12) & (t < edge + trim_range.PERIOD - 30e-12)
        pad[span] = trim_range.VREF + level
        measure[span] = 1.0 if on else 0.0
        for bit in range(6):
            trims[bit][span] = vdd * ((code >> bit) & 1)
        after = (t >= edge) & (t < edge + trim_range.PERIOD - 25e-12)
        distance = level - trip_of_code[code]
        latch[after] = vdd * np.tanh(2.0 * distance * np.exp(np.clip(t[after] - edge - 15e-12, 0, None) / TAU) / vdd)
        q[(t >= edge) & (t < edge + trim_range.PERIOD)] = vdd if distance > 0 else 0.0
    raw = {"time": t, "v(ck)": ck, "v(ckb)": np.zeros(t.size), "v(pad_source)": pad,
           "v(measure_a)": measure, "v(q_a)": q, "v(qb_a)": vdd - q,
           "v(xcomp_a.lp)": latch / 2, "v(xcomp_a.ln)": -latch / 2}
    raw.update({f"v(trima{bit})": trims[bit] for bit in range(6)})
    return raw


def test_records_read_code_level_and_decision_and_keep_the_last_one():
    trip_of_code = {5: -12.4e-3, 6: -10.1e-3}
    levels = [-30e-3, -13.0e-3, -11.8e-3, -30e-3, -10.7e-3, -9.5e-3]
    codes = [5, 5, 5, 6, 6, 6]
    measured = [False, True, True, False, True, True]
    records = trim_range.decision_records(synthetic_run(levels, codes, trip_of_code, measured), "a", VDD)
    assert list(records["code"]) == [5, 5, 6, 6]
    assert records["shift"] == pytest.approx([-13.0e-3, -11.8e-3, -10.7e-3, -9.5e-3], abs=1e-9)
    assert list(records["decision"]) == [False, True, False, True]
    found = trim_range.trips(records)
    assert found[5] == pytest.approx(-12.4, abs=0.01) and found[6] == pytest.approx(-10.1, abs=0.01)


def test_a_latch_against_its_sr_output_raises():
    trip_of_code = {5: -12.4e-3}
    raw = synthetic_run([-13.0e-3, -11.8e-3], [5, 5], trip_of_code, [True, True])
    raw["v(q_a)"], raw["v(qb_a)"] = raw["v(qb_a)"], raw["v(q_a)"]
    with pytest.raises(ValueError, match="against the SR output"):
        trim_range.decision_records(raw, "a", VDD)


def test_a_run_without_measured_decisions_raises():
    raw = synthetic_run([-13.0e-3, -11.8e-3], [5, 5], {5: -12.4e-3}, [False, False])
    with pytest.raises(ValueError, match="no measured decision"):
        trim_range.decision_records(raw, "a", VDD)
