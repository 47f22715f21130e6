"""Setup and hold of the word lines against the 4:2 mux's ck4 rising edges."""

import numpy as np
import pytest

from bhalane import measure

STEP = 0.5e-12
CK4_PERIOD = 250e-12
FIRST_RISE = 100e-12


def _square(t, edges, start=0.0):
    """0/1 wave starting at start and toggling at each of the edge times."""
    index = np.searchsorted(np.asarray(edges, dtype=float), t)
    return np.where(index % 2 == 0, start, 1.0 - start)


def _traces(leads):
    """ck4 rising every 250 ps from FIRST_RISE; line j changes leads[j] before every rise."""
    t = np.arange(0.0, 3e-9, STEP)
    rises = np.arange(FIRST_RISE, 3e-9, CK4_PERIOD)
    clock_edges = np.sort(np.concatenate([rises, rises + CK4_PERIOD / 2]))
    clock = _square(t, clock_edges, start=0.0)
    lines = [_square(t, rises[1:] - lead) for lead in leads]
    return t, clock, lines


def test_known_setup_and_hold():
    t, clock, lines = _traces([80e-12])
    setup, hold = measure.capture_window(t, clock, lines, 0.5, 0.5e-9, 2.5e-9)
    assert setup == pytest.approx(80e-12, abs=1e-12)
    assert hold == pytest.approx(170e-12, abs=1e-12)


def test_falling_edge_is_not_the_capture():
    # On the inverted clock the rises are the falls, half a ck4 period away.
    t, clock, lines = _traces([80e-12])
    setup, hold = measure.capture_window(t, 1.0 - clock, lines, 0.5, 0.5e-9, 2.5e-9)
    assert setup == pytest.approx(205e-12, abs=1e-12)
    assert hold == pytest.approx(45e-12, abs=1e-12)


def test_worst_line_in_either_order():
    t, clock, lines = _traces([80e-12, 150e-12])
    forward = measure.capture_window(t, clock, lines, 0.5, 0.5e-9, 2.5e-9)
    backward = measure.capture_window(t, clock, lines[::-1], 0.5, 0.5e-9, 2.5e-9)
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(80e-12, abs=1e-12)
    assert forward[1] == pytest.approx(100e-12, abs=1e-12)


def test_one_late_change_sets_the_setup():
    t, clock, lines = _traces([120e-12])
    rises = np.arange(FIRST_RISE, 3e-9, CK4_PERIOD)
    late = np.sort(np.concatenate([rises[1:6] - 120e-12, [rises[6] - 20e-12], rises[7:] - 120e-12]))
    lines.append(_square(t, late))
    setup, hold = measure.capture_window(t, clock, lines, 0.5, 0.5e-9, 2.5e-9)
    assert setup == pytest.approx(20e-12, abs=1e-12)
    assert hold == pytest.approx(130e-12, abs=1e-12)


def test_changes_only_outside_the_window_fail():
    t, clock, _ = _traces([])
    line = _square(t, np.array([0.2e-9]))
    with pytest.raises(ValueError):
        measure.capture_window(t, clock, [line], 0.5, 0.5e-9, 2.5e-9)


def test_missing_or_garbled_input_fails():
    t, clock, lines = _traces([80e-12])
    with pytest.raises(ValueError):
        measure.capture_window(t, clock, [], 0.5, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.capture_window(t, clock, None, 0.5, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.capture_window(t, clock, [lines[0][:-5]], 0.5, 0.5e-9, 2.5e-9)
    garbled = lines[0].copy()
    garbled[1000] = np.nan
    with pytest.raises(ValueError):
        measure.capture_window(t, clock, [garbled], 0.5, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.capture_window(t, np.zeros(t.size), lines, 0.5, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.capture_window(t, clock, lines, 0.5, 0.5e-9, 4e-9)
