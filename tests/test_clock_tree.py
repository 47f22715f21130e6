"""The clock tree bench's readings on clocks with known arrival, swing and duty."""

import numpy as np
import pytest

from bhalane import clock_tree

VDD = 0.7
LEVEL = VDD / 2
PERIOD = clock_tree.PERIOD
STEP = 0.1e-12
EDGE = 10e-12


def clock(t, delay=0.0, duty=0.5, low=0.0, high=VDD, fall_extra=0.0):
    """Trapezoid clock whose edges cross mid-swing at the root's times plus delay.

    The root falls at 15 ps and every period after, and every clock starts high, so each
    holds the root's level at the start of the trace. fall_extra delays the falls alone.
    """
    falls = 15e-12 + np.arange(int(t[-1] / PERIOD) + 2) * PERIOD
    rises = falls + (1 - duty) * PERIOD
    times, levels = [t[0]], [high]
    for fall, rise in zip(falls + delay + fall_extra, rises + delay):
        times += [fall - EDGE / 2, fall + EDGE / 2, rise - EDGE / 2, rise + EDGE / 2]
        levels += [high, low, low, high]
    return np.interp(t, times, levels)


def shifted(t, v, delay, start):
    """v delayed by delay, holding start before it."""
    return np.interp(t - delay, t, v, left=start)


def time_axis(stop=clock_tree.STOP):
    return np.arange(0, stop + STEP / 2, STEP)


def arrival_ps(tap, root=None, t=None):
    t = time_axis() if t is None else t
    root = clock(t) if root is None else root
    return clock_tree.arrival(t, root, tap, LEVEL, clock_tree.READ_START,
                              clock_tree.READ_STOP) * 1e12


def raw_run(tap_delays=None, stop=clock_tree.STOP):
    t = time_axis(stop)
    tap_delays = tap_delays or [30e-12] * clock_tree.LANES
    raw = {"time": t, "v(pad_clock)": clock(t), f"v({clock_tree.ROOT_NODE})": clock(t)}
    for lane, delay in enumerate(tap_delays):
        tap = clock(t, delay)
        raw[f"v({clock_tree.tap_node(lane)})"] = VDD - tap if clock_tree.TREE_INVERTS else tap
        raw[f"v({clock_tree.leaf_node(lane)})"] = 0.6 - clock(t, delay - 5e-12, low=0.1, high=0.5)
    return raw


# Arrival

@pytest.mark.parametrize("delay", [12e-12, 37e-12, 70e-12])
def test_arrival_of_a_delayed_tap(delay):
    t = time_axis()
    assert arrival_ps(clock(t, delay), t=t) == pytest.approx(delay * 1e12, abs=0.05)


def test_arrival_averages_rising_and_falling_edges():
    t = time_axis()
    tap = clock(t, 30e-12, fall_extra=8e-12)
    assert arrival_ps(tap, t=t) == pytest.approx(34.0, abs=0.05)


@pytest.mark.parametrize("delay", [12e-12, 70e-12])
def test_arrival_of_an_inverting_tree(delay):
    t = time_axis()
    root = clock(t)
    tap = VDD - clock(t, delay)
    arrival = clock_tree.arrival(t, root, tap, LEVEL, clock_tree.READ_START,
                                 clock_tree.READ_STOP, inverting=True)
    assert arrival * 1e12 == pytest.approx(delay * 1e12, abs=0.05)
    with pytest.raises(ValueError, match="polarity swapped"):
        clock_tree.arrival(t, root, clock(t, delay), LEVEL, clock_tree.READ_START,
                           clock_tree.READ_STOP, inverting=True)


def test_swapped_polarity_fails():
    t = time_axis()
    root = clock(t)
    with pytest.raises(ValueError, match="polarity swapped"):
        arrival_ps(VDD - shifted(t, root, 20e-12, VDD), root=root, t=t)


def test_half_period_late_tap_fails():
    # Once running, this tap is the swapped one, and only its start tells them apart from a
    # tap that keeps the root's polarity.
    t = time_axis()
    root = clock(t)
    tap = shifted(t, root, 20e-12 + PERIOD / 2, 0.0)
    with pytest.raises(ValueError, match="polarity swapped"):
        arrival_ps(tap, root=root, t=t)


def test_tap_that_keeps_the_root_level_reads_past_half_a_period():
    t = time_axis()
    root = clock(t)
    tap = shifted(t, root, 20e-12 + PERIOD / 2, VDD)
    assert arrival_ps(tap, root=root, t=t) == pytest.approx(82.5, abs=0.05)


def test_tap_that_loses_an_edge_fails():
    t = time_axis()
    tap = clock(t, 20e-12)
    tap[(t > 1.0e-9) & (t < 1.0e-9 + PERIOD)] = VDD
    with pytest.raises(ValueError):
        arrival_ps(tap, t=t)


def test_flat_tap_fails():
    t = time_axis()
    with pytest.raises(ValueError):
        arrival_ps(np.full_like(t, VDD), t=t)


def test_tap_that_stops_toggling_fails():
    t = time_axis()
    tap = np.where(t < 2.0e-9, clock(t, 20e-12), VDD)
    with pytest.raises(ValueError):
        arrival_ps(tap, t=t)


def test_drifting_arrival_fails():
    t = time_axis()
    root = clock(t)
    tap = np.interp(t - 20e-12 - 0.002 * (t - t[0]), t, root)
    with pytest.raises(ValueError, match="not settled"):
        arrival_ps(tap, root=root, t=t)


# Duty and swing

@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_of_a_tap(duty):
    t = time_axis()
    value = clock_tree.duty_pct(t, clock(t, 20e-12, duty=duty), LEVEL, clock_tree.READ_START,
                                clock_tree.READ_STOP)
    assert value == pytest.approx(duty * 100, abs=0.1)


def test_swing_as_share_of_vdd():
    t = time_axis()
    tap = clock(t, 20e-12, low=0.05, high=0.63)
    value = clock_tree.swing_pct(t, tap, VDD, clock_tree.READ_START, clock_tree.READ_STOP)
    assert value == pytest.approx(100 * 0.58 / 0.7, abs=0.01)


def test_swing_is_read_in_the_window_only():
    t = time_axis()
    tap = clock(t, 20e-12, low=0.2, high=0.5)
    tap[t < 1e-9] = 0.0
    value = clock_tree.swing_pct(t, tap, VDD, clock_tree.READ_START, clock_tree.READ_STOP)
    assert value == pytest.approx(100 * 0.3 / 0.7, abs=0.01)


# Summary

@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    taps = [{"arrival_ps": 40.0, "swing_pct": 95.0, "duty_pct": 49.0, "leaf_swing_pct": 60.0},
            {"arrival_ps": 43.5, "swing_pct": 99.0, "duty_pct": 51.5, "leaf_swing_pct": 80.0},
            {"arrival_ps": 41.0, "swing_pct": 97.0, "duty_pct": 50.0, "leaf_swing_pct": 70.0}]
    figures = clock_tree.summary(taps[::order])
    assert figures["tap_skew_ps"] == pytest.approx(3.5)
    assert figures["tree_delay_ps"] == pytest.approx(41.5)
    assert figures["tap_swing_min_pct"] == 95.0
    assert figures["tap_duty_min_pct"] == 49.0
    assert figures["tap_duty_max_pct"] == 51.5
    assert figures["leaf_swing_min_pct"] == 60.0


def test_summary_of_no_taps_fails():
    with pytest.raises(ValueError):
        clock_tree.summary([])


# Whole run

@pytest.mark.parametrize("order", [1, -1])
def test_readings_of_unequal_taps(order):
    delays = [30e-12 + 0.5e-12 * lane for lane in range(clock_tree.LANES)][::order]
    taps, figures = clock_tree.readings(raw_run(delays), VDD)
    assert [tap["arrival_ps"] for tap in taps] == pytest.approx(
        [delay * 1e12 for delay in delays], abs=0.05)
    assert figures["tap_skew_ps"] == pytest.approx(7.5, abs=0.05)
    assert figures["tree_delay_ps"] == pytest.approx(33.75, abs=0.05)
    assert figures["tap_duty_min_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["leaf_swing_min_pct"] == pytest.approx(100 * 0.4 / 0.7, abs=0.01)


def test_missing_node_fails():
    raw = raw_run()
    del raw[f"v({clock_tree.leaf_node(9)})"]
    with pytest.raises(ValueError, match="missing"):
        clock_tree.readings(raw, VDD)


def test_flat_tap_in_a_run_fails():
    raw = raw_run()
    raw[f"v({clock_tree.tap_node(3)})"] = np.full_like(raw["time"], VDD)
    with pytest.raises(ValueError, match="tap 3"):
        clock_tree.readings(raw, VDD)


def test_run_that_stopped_early_fails():
    raw = raw_run(stop=clock_tree.STOP - 0.3e-9)
    with pytest.raises(ValueError, match="ends at"):
        clock_tree.readings(raw, VDD)
