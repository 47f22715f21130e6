"""Setup and hold of the 4:2 inputs from the window bench's readings."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import tx_mux4_window_tb as bench  # noqa: E402

VDD = 0.7
PS = 1e-12
CK4_DELAY = 20 * PS


def steps(time, edges, levels, edge=4 * PS):
    """A wave at levels[0] that ramps to levels[j + 1] across edges[j]."""
    wave = np.full_like(time, float(levels[0]))
    for when, before, after in zip(edges, levels, levels[1:]):
        ramp = np.clip((time - when) / edge + 0.5, 0, 1)
        wave += (after - before) * ramp
    return VDD * wave


def synthetic_raw(plan, setup_rise, setup_fall):
    """ck8, ck4, d0..d3 and q of latches that send a line when it changed more than setup before ck4."""
    count = len(plan[0])
    time = np.arange(0, (count + 4) * 250 + 1, 0.5) * PS
    ck8_edges = np.arange(2, time[-1] / PS, 62.5) * PS
    ck8 = steps(time, ck8_edges, [k % 2 for k in range(len(ck8_edges) + 1)])
    ck4_rising = (2 + np.arange(1, count + 3) * 250) * PS + CK4_DELAY
    ck4_edges = np.sort(np.concatenate([ck4_rising, ck4_rising + 125 * PS]))
    ck4 = steps(time, ck4_edges, [k % 2 for k in range(len(ck4_edges) + 1)])
    raw = {"time": time, "v(ck8)": ck8, "v(ck4)": ck4}

    levels = [k % 2 for k in range(count + 1)]
    slots = {}
    for line, offsets in enumerate(plan):
        raw[f"v(d{line})"] = steps(time, ck4_rising[:count] + np.asarray(offsets), levels)
        for k, (rise, offset) in enumerate(zip(ck4_rising, offsets)):
            setup = setup_rise if levels[k + 1] else setup_fall
            start = rise - CK4_DELAY + 125 * PS + bench.SLOTS[line] * 62.5 * PS
            slots[start] = levels[k + 1] if offset < -setup else levels[k]
    q_edges, q_levels = [], [0]
    for start in sorted(slots):
        q_edges += [start + 5 * PS, start + 60 * PS]
        q_levels += [slots[start], 0]
    raw["v(q)"] = steps(time, q_edges, q_levels, edge=2 * PS)
    return raw


def test_window_of_a_sharp_latch():
    offsets = np.arange(-10, 11) * PS
    setup, hold = bench.window(offsets, offsets < -3.5 * PS)
    assert setup == pytest.approx(4 * PS)
    assert hold == pytest.approx(-3 * PS)


def test_window_ignores_order_and_takes_the_outer_runs():
    offsets = np.array([3, -5, -4, 8, -3, -9, 0]) * PS
    took_new = np.array([False, True, False, False, True, True, False])
    setup, hold = bench.window(offsets, took_new)
    assert setup == pytest.approx(5 * PS)
    assert hold == pytest.approx(0.0)
    setup, hold = bench.window(offsets[::-1], took_new[::-1])
    assert (setup, hold) == pytest.approx((5 * PS, 0.0))


@pytest.mark.parametrize("took_new", [[True, True, True], [False, False, False]])
def test_window_needs_both_ends(took_new):
    with pytest.raises(ValueError):
        bench.window([-5 * PS, 0.0, 5 * PS], took_new)


def test_window_rejects_missing_results():
    with pytest.raises(ValueError):
        bench.window([], [])
    with pytest.raises(ValueError):
        bench.window([-5 * PS, 5 * PS], [True])


# Offsets -30..30 ps in 1 ps steps give each line every fourth one. With a latch that
# needs 6 ps the lines last send at -10, -9, -8 and -7 ps and first hold at -6, -5, -4 and
# -3 ps. With 12 ps they last send at -14, -13, -16 and -15 ps and hold from -10, -9, -12, -11.
WINDOWS = {6: (10, -3), 12: (16, -9)}


@pytest.mark.parametrize("setup_rise, setup_fall", [(6, 12), (12, 6)])
def test_measure_takes_each_direction_and_the_worst_line(setup_rise, setup_fall):
    plan = bench.line_offsets(np.arange(-30, 31) * PS)
    raw = synthetic_raw(plan, setup_rise * PS, setup_fall * PS)
    figures = bench.measure(raw, VDD, plan)
    assert figures["setup_rise_ps"] == pytest.approx(WINDOWS[setup_rise][0], abs=0.1)
    assert figures["hold_rise_ps"] == pytest.approx(WINDOWS[setup_rise][1], abs=0.1)
    assert figures["setup_fall_ps"] == pytest.approx(WINDOWS[setup_fall][0], abs=0.1)
    assert figures["hold_fall_ps"] == pytest.approx(WINDOWS[setup_fall][1], abs=0.1)
    assert figures["setup_ps"] == pytest.approx(16, abs=0.1)
    assert figures["hold_ps"] == pytest.approx(-3, abs=0.1)


def test_measure_rejects_a_missing_edge_or_wave():
    plan = bench.line_offsets(np.arange(-30, 31, 2) * PS)
    raw = synthetic_raw(plan, 6 * PS, 6 * PS)
    with pytest.raises(RuntimeError):
        bench.measure(raw, VDD, [offsets + [0.0] for offsets in plan])
    del raw["v(q)"]
    with pytest.raises(KeyError):
        bench.measure(raw, VDD, plan)


def test_lines_take_each_offset_rising_and_falling():
    plan = bench.line_offsets(np.arange(1, 7) * PS)
    assert len(plan) == 4 and all(len(offsets) == 4 for offsets in plan)
    assert plan[0] == pytest.approx([1 * PS, 1 * PS, 5 * PS, 5 * PS])
    assert plan[3] == pytest.approx([4 * PS, 4 * PS, 6 * PS, 6 * PS])


def test_source_alternates_around_each_ck4_edge():
    points = bench.source_points(np.array([-20, -20, 20, 20]) * PS)
    assert [level for _, level in points] == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    starts = [when for when, _ in points[1::2]]
    assert np.diff(starts) == pytest.approx([250 * PS, 290 * PS, 250 * PS])


@pytest.mark.spice
def test_far_edges_are_sent_and_held_in_ngspice(tmp_path):
    figures = bench.run("tt", tmp_path, np.array([-60, -60, -60, -60, 60, 60, 60, 60]) * PS)
    assert figures["setup_rise_ps"] > 40 and figures["setup_fall_ps"] > 40
    assert figures["hold_rise_ps"] > 40 and figures["hold_fall_ps"] > 40
