"""Trip, slope, window and noise readings of the comparator figures on known answers."""

import numpy as np
import pytest

from bhalane import comparator_bench as bench
from bhalane import comparator_figures as figures

VDD = 0.7
READS = figures.LATCH_READS


def latch(shift, trip, gain=60.0, tau=4e-12):
    """lp - ln of a latch that grows exponentially from the input's distance to the trip."""
    growth = gain * np.exp(READS / tau) / np.exp(READS[-1] / tau) * 200
    return VDD * np.tanh(np.outer(shift - trip, growth) / VDD)


def curve(trip, shifts):
    shifts = np.asarray(shifts, dtype=float)
    return shifts, shifts > trip, latch(shifts, trip)


def test_known_curve_gives_its_trip():
    shifts, decisions, profiles = curve(-12.3e-3, [-20e-3, -12.1e-3, -12.6e-3, -4e-3])
    value, width = figures.bracket_trip(shifts, decisions, profiles, VDD)
    assert value == pytest.approx(-12.3e-3, abs=5e-6)
    assert width == pytest.approx(0.5e-3)


def test_saturated_bracket_falls_back_to_its_middle():
    shifts = np.array([-15e-3, -10e-3])
    profiles = np.array([np.full(READS.size, -VDD), np.full(READS.size, VDD)])
    value, _ = figures.bracket_trip(shifts, np.array([False, True]), profiles, VDD)
    assert value == pytest.approx(-12.5e-3)


def test_sign_slip_raises():
    shifts, decisions, profiles = curve(0.0, np.linspace(-10e-3, 10e-3, 9))
    with pytest.raises(ValueError, match="inverted"):
        figures.bracket_trip(shifts, ~decisions, profiles, VDD)


def test_no_flip_raises():
    shifts, decisions, profiles = curve(50e-3, np.linspace(-10e-3, 10e-3, 9))
    with pytest.raises(ValueError, match="never flip"):
        figures.bracket_trip(shifts, decisions, profiles, VDD)


def test_small_disorder_from_history_is_kept():
    shifts = np.array([1.0e-3, 0.6e-3])
    profiles = np.zeros((2, READS.size))
    value, width = figures.bracket_trip(shifts, np.array([False, True]), profiles, VDD)
    assert value == pytest.approx(0.8e-3) and width == 0.0


@pytest.mark.parametrize("hysteresis", [1.0e-3, -0.4e-3])
def test_history_groups_give_mean_trip_and_hysteresis(hysteresis):
    centre = 2.0e-3
    after = {0: centre + hysteresis / 2, 1: centre - hysteresis / 2}
    shifts = centre + np.array([0, 1.2, 1.2, -1.2, -1.2, 1.2, 0.4, -0.4]) * 1e-3
    decisions, previous, last = [], [], None
    for shift in shifts:
        threshold = after[last] if last is not None else centre
        decisions.append(bool(shift > threshold))
        previous.append(last)
        last = int(decisions[-1])
    profiles = np.array([latch(np.array([shift]), after[p] if p is not None else centre)[0]
                         for shift, p in zip(shifts, previous)])
    value, width = figures.trip(shifts, decisions, profiles, VDD, previous)
    assert value == pytest.approx(centre, abs=0.02e-3)
    assert width == pytest.approx(hysteresis, abs=0.04e-3)


def test_trip_without_both_histories_has_no_hysteresis():
    shifts, decisions, profiles = curve(1e-3, [0.0, 2e-3])
    value, width = figures.trip(shifts, decisions, profiles, VDD, [None, False])
    assert value == pytest.approx(1e-3, abs=5e-6) and width is None


def records_for(trips):
    # a warm-up decision from the operating point comes first and must be left out
    codes, shifts = [0], [trips[0] + 5e-3]
    for code, value in enumerate(trips):
        codes += [code, code]
        shifts += [value - 0.3e-3, value + 0.2e-3]
    shifts = np.array(shifts)
    trip_of = np.concatenate([[trips[0]], np.repeat(trips, 2)])
    decisions = shifts > trip_of
    decisions[0] = False
    return {"code": np.array(codes), "shift": shifts, "decision": decisions,
            "latch": np.array([latch(np.array([s]), t)[0] for s, t in zip(shifts, trip_of)])}


def test_trip_curve_and_slope():
    trips = -70e-3 + 2.2e-3 * np.arange(figures.CODES)
    found, _ = figures.trip_curve(records_for(trips), VDD)
    assert np.allclose(found, trips * 1e3, atol=0.01)
    other = np.array(found) + 5.0
    assert figures.slope([found, other]) == pytest.approx(2.2, rel=1e-6)
    assert figures.trained_code(found) == 32


def test_missing_code_raises():
    records = records_for(-70e-3 + 2.2e-3 * np.arange(figures.CODES))
    keep = records["code"] != 17
    records = {name: value[keep] for name, value in records.items()}
    with pytest.raises(ValueError, match="code 17"):
        figures.trip_curve(records, VDD)


def test_falling_trim_raises():
    falling = list(70.0 - 2.2 * np.arange(figures.CODES))
    with pytest.raises(ValueError, match="sign slip"):
        figures.slope([falling, falling])


def test_worst_noise_in_both_orders():
    assert figures.worst_noise({"a": {"noise_mv": 1.2}, "b": {"noise_mv": 0.9}}) == 1.2
    assert figures.worst_noise({"a": {"noise_mv": 0.9}, "b": {"noise_mv": 1.2}}) == 1.2


def test_white_noise_through_the_integrator():
    frequency = np.logspace(6, 12.5, 4000)
    density = np.full(frequency.size, 4e-9)
    window = 12e-12
    expected = 4e-9 * np.sqrt(1 / (2 * window))
    assert figures.integrated_noise(frequency, density, window) == pytest.approx(expected, rel=0.02)
    assert figures.integrated_noise(frequency, density, 2 * window) == pytest.approx(
        expected / np.sqrt(2), rel=0.02)


def test_band_limited_noise_is_weighted_by_sinc_squared():
    # density only up to the first null: the integral of sinc^2 from 0 to 1 is 0.4514
    window = 12e-12
    frequency = np.linspace(1e6, 30 / window, 200001)
    density = np.where(frequency < 1 / window, 4e-9, 1e-15)
    expected = 4e-9 * np.sqrt(0.4514 / window)
    assert figures.integrated_noise(frequency, density, window) == pytest.approx(expected, rel=0.01)


def test_short_spectrum_or_bad_window_raises():
    frequency = np.logspace(6, 11, 100)
    with pytest.raises(ValueError, match="stops below"):
        figures.integrated_noise(frequency, np.full(100, 4e-9), 12e-12)
    with pytest.raises(ValueError, match="positive"):
        figures.integrated_noise(frequency, np.full(100, 4e-9), 0.0)


def test_garbled_spectrum_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e6 4e-9\n2e6 4e-9\n")
    with pytest.raises(ValueError, match="no noise spectrum"):
        figures.read_spectrum(path)
    rows = "\n".join(f"{f:g} {'nan' if i == 5 else '4e-9'}" for i, f in enumerate(np.logspace(6, 12, 30)))
    path.write_text(rows)
    with pytest.raises(ValueError, match="positive and finite"):
        figures.read_spectrum(path)


def ramp_raw(edges, rise, side="a"):
    """Integration nodes ramping from 0 to vdd in `rise` after each edge, then reset."""
    t = np.arange(0, edges[-1] + 100e-12, 0.25e-12)
    mean = np.zeros_like(t)
    for edge in edges:
        inside = (t >= edge) & (t < edge + 60e-12)
        mean[inside] = np.clip((t[inside] - edge) / rise, 0, 1) * VDD
    return {"time": t, f"v(xcomp_{side}.xp)": mean, f"v(xcomp_{side}.xn)": mean}


def test_integration_window_of_a_known_ramp():
    edges = np.array([100e-12, 225e-12, 350e-12])
    raw = ramp_raw(edges, 20e-12)
    records = {"edge": edges, "code": np.array([3, 4, 4])}
    window, level = figures.integration_window(raw, records, "a", VDD, 4)
    assert window == pytest.approx(0.7 * 20e-12, rel=0.02)
    assert level == pytest.approx(0.45 * VDD)
    with pytest.raises(ValueError, match="no integration ramp"):
        figures.integration_window(raw, records, "a", VDD, 9)


def schedule_raw(decisions, codes, shifts, delay=18e-12):
    """Clock, SR outputs, trims and shift for comparator A, one decision a cycle."""
    count = len(decisions)
    t = np.arange(0, bench.edge_time("a", count) + 60e-12, 0.5e-12)
    ck = np.zeros_like(t)
    q = np.zeros_like(t)
    shift = np.zeros_like(t)
    trims = {bit: np.zeros_like(t) for bit in range(6)}
    for k in range(count):
        start = bench.edge_time("a", k) + delay
        ck[(t >= start) & (t < start + bench.PERIOD / 2)] = VDD
        settle = start + 30e-12
        q[t >= settle] = VDD if decisions[k] else 0.0
        window = t >= bench.edge_time("a", k) + figures.PAUSE_AFTER_EDGE - bench.PERIOD
        shift[window] = shifts[k]
        for bit in range(6):
            trims[bit][window] = VDD if (codes[k] >> bit) & 1 else 0.0
    raw = {"time": t, "v(ck)": ck, "v(q_a)": q, "v(qb_a)": VDD - q, "v(sw_a)": np.full(t.size, 0.175),
           "v(in_a)": 0.175 + shift, "v(xcomp_a.lp)": np.zeros_like(t), "v(xcomp_a.ln)": np.zeros_like(t)}
    for bit in range(6):
        raw[f"v(trima{bit})"] = trims[bit]
    return raw


def test_decision_records_read_the_schedule():
    decisions, codes, shifts = [True, False, True, True], [0, 0, 5, 63], [1e-3, -2e-3, 3e-3, 4e-3]
    records = figures.decision_records(schedule_raw(decisions, codes, shifts), "a", VDD)
    assert list(records["decision"]) == decisions
    assert list(records["code"]) == codes
    assert np.allclose(records["shift"], shifts)


def test_clock_off_the_pause_schedule_raises():
    raw = schedule_raw([True, False], [0, 0], [0.0, 0.0], delay=80e-12)
    with pytest.raises(ValueError, match="pause schedule"):
        figures.decision_records(raw, "a", VDD)


def test_input_stage_needs_its_devices():
    text = ("Ntail t1 bias vdd vdd pmos_lvt l=20n nfin=96\nNsw t2 ckn t1 vdd pmos_lvt l=20n nfin=64\n"
            "Ninp xp in t2 vdd pmos_lvt l=20n nfin=20 delvtrand=1e-3 $ pair\n")
    with pytest.raises(ValueError, match="ninn"):
        figures.input_stage(text, "a")
    stage = figures.input_stage(text + "Ninn xn vref t2 vdd pmos_lvt l=20n nfin=20\n", "b")
    assert "Ninp_b xp_b gate_in_b t2_b vdd pmos_lvt l=20n nfin=20 delvtrand=1e-3" in stage
    assert "Nsw_b t2_b 0 t1_b vdd" in stage and "$" not in stage
