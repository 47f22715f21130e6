"""vddq ripple in periodic steady state: known answers, the worst of a period, bad input."""

import numpy as np
import pytest

from bhalane import lane, package_figures as pf

PER_UI = pf.SAMPLES_PER_UI
STEP_SAMPLES = round(pf.STEP_LENGTH / pf.DT)


def steps(rise=None, fall=None, low=0.001, high=0.011):
    return {"low_a": low, "high_a": high,
            "rise": np.zeros(STEP_SAMPLES) if rise is None else rise,
            "fall": np.zeros(STEP_SAMPLES) if fall is None else fall}


def edge_residues():
    """An overshoot on the rise and an undershoot on the fall, each decaying in about 10 ps."""
    t = np.arange(STEP_SAMPLES) * pf.DT
    shape = np.exp(-t / 10e-12) * np.sin(2 * np.pi * t / 40e-12)
    return 0.004 * shape, -0.003 * shape


def package_z(f):
    """The package cell's elements at tt: 0.1 nH and 0.1 ohm to the board, 1.7 nF and 0.15 ohm."""
    f = np.asarray(f, dtype=float)
    omega = 2j * np.pi * np.where(f == 0, 1.0, f)
    series = 0.1 + omega * 0.1e-9
    decap = 0.15 + 1 / (omega * 1.7e-9)
    return np.where(f == 0, 0.1 + 0j, series * decap / (series + decap))


def harmonics(samples):
    return np.arange(samples // 2 + 1) / (samples * pf.DT)


# Known answers

def test_one_driver_through_a_resistance_gives_its_step_times_r():
    levels = [[0, 0, 0, 1, 1, 1, 1, 0]]
    current = pf.periodic_current(steps(), levels, [0])
    droop = pf.periodic_droop(current, np.full(current.size // 2 + 1, 0.25 + 0j))
    assert pf.periodic_ripple([droop]) == pytest.approx(0.25 * 0.010, rel=1e-9)
    # more current draws vddq down, so the droop is highest on the high bits
    assert droop[3 * PER_UI + 5] == pytest.approx(0.25 * 0.011, rel=1e-9)
    assert droop[PER_UI] == pytest.approx(0.25 * 0.001, rel=1e-9)


def test_sine_at_the_resonance_gives_z_times_its_amplitude():
    samples = 127 * PER_UI
    f = harmonics(samples)
    z = package_z(f)
    peak = int(np.argmax(np.abs(z)))
    assert 300e6 < f[peak] < 500e6
    amplitude = 0.02
    n = np.arange(samples)
    current = 0.05 + amplitude * np.sin(2 * np.pi * peak * n / samples)
    droop = pf.periodic_droop(current, z)
    assert pf.periodic_ripple([droop]) == pytest.approx(2 * amplitude * abs(z[peak]), rel=1e-4)
    assert droop.mean() == pytest.approx(0.05 * 0.1, rel=1e-9)


def test_periodic_current_is_the_last_period_of_a_long_run():
    rise, fall = edge_residues()
    levels = [[1, 0, 0, 1, 1, 1, 0, 1, 0, 0], [0, 1, 1, 0, 1, 0, 1, 1, 0, 1]]
    offsets = [0, PER_UI // 2]
    period = 10 * PER_UI
    # the residues last 14.4 UI, so the periodic current wraps them round the period
    long = pf.supply_current(steps(rise, fall), [np.tile(row, 5) for row in levels], offsets,
                             5 * period)
    periodic = pf.periodic_current(steps(rise, fall), levels, offsets)
    assert periodic == pytest.approx(long[3 * period:4 * period], abs=1e-12)


def test_periodic_droop_is_the_settled_end_of_a_long_transient():
    rise, fall = edge_residues()
    driver_steps = steps(rise, fall)
    streams = lane.neighbour_bits(127)[:4]
    period = 127 * PER_UI
    periodic = pf.periodic_droop(pf.periodic_current(driver_steps, streams, [0] * 4),
                                 package_z(harmonics(period)))

    repeats = 6
    samples = repeats * period
    current = pf.supply_current(driver_steps, [np.tile(row, repeats) for row in streams],
                                [0] * 4, samples)
    grid = np.arange(samples + 1) / (2 * samples * pf.DT)
    transient = pf.droop(current, package_z(grid), samples)
    assert transient[-period:] == pytest.approx(periodic, abs=2e-6)


# The worst of a period

@pytest.mark.parametrize("droop", [[0.0, 3.0, 1.0, -2.0], [-2.0, 1.0, 3.0, 0.0]])
def test_ripple_takes_highest_and_lowest_in_either_order(droop):
    assert pf.periodic_ripple([np.array(droop)]) == pytest.approx(5.0)


def test_ripple_adds_droops_of_different_periods():
    # a pulse every 4 samples and a square wave of 2: they meet once in 4
    assert pf.periodic_ripple([np.array([1.0, 0, 0, 0]), np.array([0.0, 1.0])]) == \
        pytest.approx(1.0)
    assert pf.periodic_ripple([np.array([0.0, 1.0]), np.array([0.0, 1.0, 0, 0])]) == \
        pytest.approx(2.0)


def test_lanes_in_phase_ripple_more_than_lanes_apart():
    period = 127
    same = [lane.victim_bits(period)] * 16
    apart = lane.neighbour_bits(period) + [lane.victim_bits(period)]
    data_z = package_z(harmonics(period * PER_UI))
    clock_z = package_z(harmonics(2 * PER_UI))
    in_phase = pf.lanes_ripple(steps(), same, data_z, clock_z)
    spread = pf.lanes_ripple(steps(), apart, data_z, clock_z)
    assert in_phase > 2 * spread > 0

    # sixteen lanes in phase droop sixteen times as far as one
    rise, fall = edge_residues()
    one = pf.periodic_droop(pf.periodic_current(steps(rise, fall), same[:1], [0]), data_z)
    all_lanes = pf.periodic_droop(pf.periodic_current(steps(rise, fall), same, [0] * 16), data_z)
    assert all_lanes == pytest.approx(16 * one, rel=1e-9, abs=1e-12)


# Bad input

@pytest.mark.parametrize("call", [
    lambda: pf.periodic_current(steps(), [[0, 2, 1]], [0]),
    lambda: pf.periodic_current(steps(), [[0, 1, 1]], [0, 0]),
    lambda: pf.periodic_current(steps(), [[1]], [0]),
    lambda: pf.periodic_current(steps(), [[0, 1], [0, 1, 1]], [0, 0]),
    lambda: pf.periodic_current(steps(low=float("nan")), [[0, 1]], [0]),
    lambda: pf.periodic_droop(np.ones(8), np.ones(4)),
    lambda: pf.periodic_droop(np.array([1.0, np.nan, 0, 0]), np.ones(3)),
    lambda: pf.periodic_droop(np.ones(8), np.array([1, 1, np.nan, 1, 1])),
    lambda: pf.periodic_ripple([]),
    lambda: pf.periodic_ripple([np.array([])]),
    lambda: pf.periodic_ripple([np.ones(7), np.ones(11)]),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
