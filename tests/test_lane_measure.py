"""The lane's own readings: demux sampling, sampling phase and the energy split."""

import numpy as np
import pytest

from bhalane import lane

VDD = 0.7
CK2_PERIOD = 8 * lane.UI


def demux_raw(words, change_after=20e-12):
    """ck2 with falling edges mid-period; the outputs change just after each ck2 rising edge."""
    t = np.arange(0, (len(words) + 1) * CK2_PERIOD, 1e-12)
    phase = np.mod(t, CK2_PERIOD)
    raw = {"time": t, "v(ck2_rx)": np.where(phase < CK2_PERIOD / 2, VDD, 0.0)}
    index = np.clip(((t - change_after) // CK2_PERIOD).astype(int), 0, len(words) - 1)
    for position, name in enumerate(lane.DEMUX_OUTPUTS):
        raw[f"v({name})"] = VDD * np.array([words[k][position] for k in index])
    return raw


def test_demux_outputs_interleave_in_word_order():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 0, 0], [0, 0, 0, 1, 0, 0, 0, 0]]
    bits, reads = lane.received_bits(demux_raw(words), VDD, 0.0)
    # A0 B0 A1 B1 A2 B2 A3 B3 for each word
    expected = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0]
    assert list(bits[:24]) == expected
    assert reads[0] == pytest.approx(CK2_PERIOD / 2, abs=2e-12)


def test_demux_read_on_the_falling_edge():
    # Read on a rising edge, every word would show the one before it.
    words = [[k % 2] * 8 for k in range(4)]
    bits, _ = lane.received_bits(demux_raw(words), VDD, 0.0)
    assert list(bits[:8]) == [0] * 8
    assert list(bits[8:16]) == [1] * 8


def test_garbled_demux_trace_fails():
    raw = demux_raw([[0] * 8, [1] * 8])
    raw["v(qb2)"] = raw["v(qb2)"][:-5]
    with pytest.raises(ValueError):
        lane.received_bits(raw, VDD, 0.0)
    del raw["v(qb2)"]
    with pytest.raises(KeyError):
        lane.received_bits(raw, VDD, 0.0)


def test_sampling_offset_sign_and_fold():
    centre = 1e-9 + 20e-12
    late = 1e-9 + 30e-12 + np.arange(5) * lane.UI
    early = 1e-9 + 5e-12 + np.arange(5) * lane.UI
    assert lane.sampling_offset(late, centre, lane.UI) == pytest.approx(10e-12)
    assert lane.sampling_offset(early, centre, lane.UI) == pytest.approx(-15e-12)
    # 40 ps late folds to 22.5 ps early
    assert lane.sampling_offset(late + 30e-12, centre, lane.UI) == pytest.approx(-22.5e-12)
    with pytest.raises(ValueError):
        lane.sampling_offset([], centre, lane.UI)


def energy_raw(data_ma, clock_ma):
    t = np.linspace(0, 10e-9, 1001)
    ones = np.ones_like(t)
    return {"time": t, "v(vddq)": VDD * ones,
            "i(vvdd_tx_data)": -data_ma * 1e-3 * ones, "i(vvdd_rx_data)": -data_ma * 1e-3 * ones,
            "i(vsense_data)": data_ma * 1e-3 * ones,
            "i(vvdd_tx_clock)": -clock_ma * 1e-3 * ones, "i(vvdd_rx_clock)": -clock_ma * 1e-3 * ones,
            "i(vsense_clock)": clock_ma * 1e-3 * ones}


def test_energy_counts_a_sixteenth_of_the_clock_lane():
    bits = 160
    # 3 mA in each of three data groups and 1.6 mA in each clock group over 10 ns
    energy = lane.lane_energy(energy_raw(3.0, 1.6), VDD, 0.0, 10e-9, bits)
    expected = (3 * 3e-3 + 3 * 1.6e-3 / 16) * VDD * 10e-9 / bits
    assert energy == pytest.approx(expected, rel=1e-6)
    swapped = lane.lane_energy(energy_raw(1.6, 3.0), VDD, 0.0, 10e-9, bits)
    assert swapped < energy / 1.5


def test_energy_sign_slip_fails():
    raw = energy_raw(3.0, 1.6)
    for key in ("i(vvdd_tx_data)", "i(vvdd_rx_data)", "i(vsense_data)"):
        raw[key] = -raw[key]
    with pytest.raises(ValueError):
        lane.lane_energy(raw, VDD, 0.0, 10e-9, 160)


def test_eye_centre_is_half_a_ui_from_the_crossings():
    t = np.arange(0, 40 * lane.UI, 0.5e-12)
    # crossings at 10 ps and 12 ps past each UI boundary, alternating
    square = np.sign(np.sin(np.pi * (t - 11e-12) / lane.UI))
    wobble = np.sign(np.sin(np.pi * (t - 11e-12 + 1e-12 * np.cos(np.pi * t / lane.UI)) / lane.UI))
    for wave in (square, wobble):
        centre = lane.eye_centre(t, wave, 0.0, lane.UI, 2e-9, 2.4e-9)
        assert centre == pytest.approx(11e-12 + lane.UI / 2, abs=1.5e-12)
    late = np.sign(np.sin(np.pi * (t - 51e-12) / lane.UI))
    assert lane.eye_centre(t, late, 0.0, lane.UI, 2e-9, 2.4e-9) == pytest.approx(51e-12 - lane.UI / 2,
                                                                                 abs=1.5e-12)
    with pytest.raises(ValueError):
        lane.eye_centre(t, np.zeros_like(t), 0.0, lane.UI, 2e-9, 2.4e-9)
