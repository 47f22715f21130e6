import re

import numpy as np
import pytest

from bhalane import driver_figures, package_figures, spice

LOG = """
pad_high            =  3.244560e-01
rise_ps = 1.0864950000e+01
rise_ps = 1.0900000000e+01
pullup_ohm = nan
"""


def test_printed_takes_the_last_value():
    assert driver_figures.printed(LOG, ["pad_high", "rise_ps"]) == {"pad_high": 0.324456,
                                                                    "rise_ps": 10.9}


def test_printed_missing_or_not_finite_raises():
    with pytest.raises(spice.SimulationError, match="fall_ps"):
        driver_figures.printed(LOG, ["fall_ps"])
    with pytest.raises(spice.SimulationError, match="pullup_ohm"):
        driver_figures.printed(LOG, ["pullup_ohm"])


def test_block_deck_holds_its_cells_and_kit_cells():
    deck = driver_figures.block_deck(driver_figures.EDGE_DECK, "ss")
    assert deck.splitlines()[0] == "tx_predriver and tx_driver at 16 Gb/s"
    assert ".param res_scale=1.15" in deck
    for name in ("tx_predriver", "tx_driver", "pad", "rx_termination", "INVx1_ASAP7_75t_L"):
        assert re.search(rf"^\.subckt\s+{name}\s", deck, re.M | re.I), name


def steps(rise=None, fall=None):
    length = round(package_figures.STEP_LENGTH / package_figures.DT)
    return {"low_a": 0.001, "high_a": 0.011,
            "rise": np.zeros(length) if rise is None else rise,
            "fall": np.zeros(length) if fall is None else fall}


def test_supply_current_of_one_driver():
    per_ui = package_figures.SAMPLES_PER_UI
    samples = 6 * per_ui
    rise = np.zeros(round(package_figures.STEP_LENGTH / package_figures.DT))
    rise[3] = 0.002
    current = package_figures.supply_current(steps(rise=rise), [[0, 1, 1, 0, 0, 0]], [0], samples)
    assert current[:per_ui] == pytest.approx(0.001)
    assert current[per_ui + 3] == pytest.approx(0.013)
    assert current[2 * per_ui + 10] == pytest.approx(0.011)
    assert current[4 * per_ui:] == pytest.approx(0.001)

    # a driver launched half a UI late moves its edge by half a UI
    late = package_figures.supply_current(steps(), [[0, 1, 1, 0, 0, 0]], [per_ui // 2], samples)
    assert late[per_ui + per_ui // 2 - 1] == pytest.approx(0.001)
    assert late[per_ui + per_ui // 2] == pytest.approx(0.011)


def test_droop_through_a_plain_resistance():
    samples = 512
    current = 0.05 + 0.01 * np.sin(np.arange(samples) / 7.0)
    impedance = np.full(samples + 1, 0.1 + 0j)
    droop = package_figures.droop(current, impedance, samples)
    assert droop == pytest.approx(0.1 * current, abs=1e-12)


def test_seventeen_patterns_of_their_own():
    levels, offsets = package_figures.patterns(300)
    assert len(levels) == package_figures.DRIVERS
    assert offsets[1] == package_figures.SAMPLES_PER_UI // 2
    rows = np.array([np.asarray(level[:300], dtype=int) for level in levels])
    assert len({row.tobytes() for row in rows}) == package_figures.DRIVERS


@pytest.mark.spice
def test_package_impedance_matches_its_elements(tmp_path):
    f_step = 100e6
    impedance, _ = package_figures.package_impedance("tt", tmp_path, 201, f_step)
    f = np.arange(1, 201) * f_step
    omega = 2j * np.pi * f
    series = 0.1 + omega * 0.1e-9
    decap = 0.15 + 1 / (omega * 1.7e-9)
    expected = series * decap / (series + decap)
    assert impedance[1:] == pytest.approx(expected, rel=0.01)
    assert impedance[0] == pytest.approx(expected[0].real, rel=0.01)


@pytest.mark.spice
def test_driver_current_steps(tmp_path):
    result = package_figures.driver_steps("tt", tmp_path)
    # about 0.36 V into 50 ohm when high, leakage when low
    assert result["high_a"] == pytest.approx(0.36 / 50, rel=0.05)
    assert abs(result["low_a"]) < 1e-4
    assert np.abs(result["rise"][-10:]).max() < 0.02 * result["high_a"]


@pytest.mark.spice
def test_driver_figures_at_typical(tmp_path):
    figures = driver_figures.measure("tt", tmp_path)
    assert figures["pullup_ohm"] == pytest.approx(50.0, rel=0.05)
    assert figures["pulldown_ohm"] == pytest.approx(50.0, rel=0.05)
    assert figures["high_v"] == pytest.approx(0.35, rel=0.05)
    assert abs(figures["low_v"]) < 5e-3
    assert 3.0 < figures["rise_ps"] < 15.0 and 3.0 < figures["fall_ps"] < 15.0
