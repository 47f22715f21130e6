"""Sampling-map readings on a synthetic clock path and comparators with known answers."""

import numpy as np
import pytest

from bhalane import sampling_map as sm

VDD = 0.7
STEP = 0.1e-12
EDGE = 4e-12
LINE_TO_CK = 25e-12
CAPTURE_DELAY = 20e-12


def square(t, rises, falls):
    """Rail-to-rail clock with linear edges centred on the given crossing times."""
    times = np.concatenate([rises, falls])
    targets = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(times)
    times, targets = times[order], targets[order]
    v = np.zeros_like(t)
    level = 0.0
    index = 0
    for time, target in zip(times, targets):
        stop = np.searchsorted(t, time - EDGE / 2)
        v[index:stop] = level
        ramp = (t >= time - EDGE / 2) & (t < time + EDGE / 2)
        v[ramp] = level + (target - level) * (t[ramp] - (time - EDGE / 2)) / EDGE
        level = target
        index = np.searchsorted(t, time + EDGE / 2)
    v[index:] = level
    return v * VDD


def held(t, times, values):
    """Output that takes values[k] at times[k] and holds it."""
    index = np.searchsorted(times, t, side="right") - 1
    out = np.where(index >= 0, np.asarray(values)[np.clip(index, 0, None)], 0)
    return out * VDD


def lane(lag_a=9e-12, lag_b=11.5e-12, trip_a=-0.012, trip_b=0.008, delay=211e-12, step=2e-12,
         a_on_fall=False, invert_a=False, inverted_line=False):
    """Waveforms of a clock path whose delay grows by step a code and two ideal comparators.

    Comparator A decides pad_data > VREF + trip_a at lag_a after each ck rise (or ck fall,
    when a_on_fall), B likewise after each ckb rise.
    """
    t = np.arange(0, sm.stop_time(), STEP)
    pad_clock = sm.VREF + 0.13 * np.sin(2 * np.pi * t / sm.PERIOD)
    points = np.array(sm.data_points(VDD))
    pad_data = np.interp(t, points[:, 0], points[:, 1])

    # each code is captured on the first line rise at least 30 ps after its pins move
    crossings = np.arange(int(sm.stop_time() / sm.PERIOD) + 1) * sm.PERIOD
    line_rises, captures, code = [], [], 0
    changes = [sm.code_change(c) for c in range(1, sm.CODES)]
    for crossing in crossings:
        rise = crossing + delay + step * code - LINE_TO_CK
        line_rises.append(rise)
        if code + 1 < sm.CODES and changes[code] < rise - 30e-12:
            captures.append(rise + (sm.UI if inverted_line else 0) + CAPTURE_DELAY)
            code += 1
    line_rises = np.array(line_rises)
    line_falls = line_rises + sm.UI
    keep = line_falls < t[-1] - sm.PERIOD
    ck_rises, ck_falls = line_rises[keep] + LINE_TO_CK, line_falls[keep] + LINE_TO_CK

    bits = np.zeros((5, t.size))
    for number, capture in enumerate(captures, 1):
        bits[:, t >= capture] = np.array([(sm.gray(number) >> bit) & 1 for bit in range(5)])[:, None]

    a_edges = ck_falls if a_on_fall else ck_rises
    a = np.interp(a_edges + lag_a, t, pad_data) > sm.VREF + trip_a
    if invert_a:
        a = ~a
    b = np.interp(ck_falls + 1e-12 + lag_b, t, pad_data) > sm.VREF + trip_b
    raw = {"time": t, "v(pad_clock)": pad_clock, "v(pad_data)": pad_data,
           "v(ck_line)": (square(t, line_falls[keep], line_rises[keep]) if inverted_line
                          else square(t, line_rises[keep], line_falls[keep])),
           "v(ck)": square(t, ck_rises, ck_falls),
           "v(ckb)": square(t, ck_falls + 1e-12, ck_rises[1:] + 1e-12),
           "v(da)": held(t, a_edges + 30e-12, a.astype(float)),
           "v(db)": held(t, ck_falls + 31e-12, b.astype(float))}
    for bit in range(5):
        raw[f"v(xline.g{bit})"] = bits[bit] * VDD
    return raw


@pytest.fixture(scope="module")
def known():
    return sm.readings(lane(), VDD)


def test_lags_and_trips(known):
    assert known["a"]["lag_ps"] == pytest.approx(9.0, abs=0.6)
    assert known["b"]["lag_ps"] == pytest.approx(11.5, abs=0.6)
    assert known["a"]["trip_mv"] == pytest.approx(-12.0, abs=2.5)
    assert known["b"]["trip_mv"] == pytest.approx(8.0, abs=2.5)


def test_map_centre_and_step(known):
    # A: 211 + 9 ps after a rise is 95 ps, one UI and a half before the next eye centre
    # but 2 ps a code later, so the instants run -30 + 2k ps and code 15 is the centre.
    a = np.array(known["a"]["sample_ps"])
    assert a == pytest.approx(-30.0 + 2.0 * np.arange(32), abs=0.6)
    assert known["a"]["centre_code"] == 15
    # B samples 1 ps (ckb skew) and 2.5 ps (lag) later than A: -26.5 + 2k, centre 13.
    b = np.array(known["b"]["sample_ps"])
    assert b == pytest.approx(-26.5 + 2.0 * np.arange(32), abs=0.6)
    assert known["b"]["centre_code"] == 13
    assert known["span_ps"] == pytest.approx(62.0, abs=0.3)
    assert known["step_ps"] == pytest.approx(2.0, abs=0.05)


def test_longer_fixed_delay_moves_the_centre_down():
    result = sm.readings(lane(delay=231e-12), VDD)
    assert result["a"]["centre_code"] == 5


def test_a_swapped_clock_edge_is_caught():
    with pytest.raises(ValueError, match="swapped clock edge"):
        sm.readings(lane(a_on_fall=True), VDD)


def test_an_inverted_output_is_caught():
    with pytest.raises(ValueError, match="swapped clock edge|inverted"):
        sm.readings(lane(invert_a=True), VDD)


def test_a_missing_output_fails():
    raw = lane()
    del raw["v(db)"]
    with pytest.raises(ValueError, match="v\\(db\\)"):
        sm.readings(raw, VDD)


def test_a_dead_comparator_fails():
    raw = lane()
    raw["v(da)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError):
        sm.readings(raw, VDD)


def test_trip_in_both_directions():
    levels = np.linspace(-0.04, 0.04, 40)
    assert sm.trip(levels, levels > 0.01) == pytest.approx(0.01, abs=0.002)
    assert sm.trip(levels[::-1], levels[::-1] > -0.02) == pytest.approx(-0.02, abs=0.002)
    with pytest.raises(ValueError, match="did not cross"):
        sm.trip(levels, levels > 0.05)


def test_centre_code_takes_the_nearest_in_either_order():
    assert sm.centre_code([-10.0, -3.0, 5.0, 70.0]) == 1
    assert sm.centre_code([-5.0, 3.0, 10.0, 55.0]) == 1
    # 61.5 ps folds to -1 ps, nearer than 3 ps
    assert sm.centre_code([3.0, 61.5]) == 1


def test_register_moves_out_of_gray_order_fail():
    raw = lane()
    raw["v(xline.g0)"], raw["v(xline.g1)"] = raw["v(xline.g1)"], raw["v(xline.g0)"]
    with pytest.raises(ValueError, match="Gray"):
        sm.readings(raw, VDD)


def test_every_net_the_bench_drives_carries_a_load():
    # Nets driven only by the bench's own inverters, with no capacitance, stalled the time
    # step at ff.
    import re
    for lanes in ((sm.SLICE_LANE,), (sm.NEAR_LANE, sm.FAR_LANE)):
        text = sm.bench(VDD, lanes)
        loaded = set(re.findall(r"^C\S*\s+(\S+)\s+0\s", text, re.M))
        driven = set(re.findall(r"^N\S*\s+(\S+)\s", text, re.M))
        driven |= set(re.findall(r"^Xcode\d\s+\S+\s+\S+\s+\S+\s+(\S+)\s", text, re.M))
        for lane in lanes:
            driven |= {f"ck4_{lane}", f"ck4b_{lane}", f"da_n_{lane}", f"db_n_{lane}"}
            assert {f"qa_n_{lane}", f"qb_n_{lane}"} <= driven
        assert {"code0", "code4"} <= driven
        assert driven - loaded == set()


def test_mapped_lanes_hang_on_their_own_tree_taps():
    text = sm.bench(VDD, (sm.NEAR_LANE, sm.FAR_LANE))
    assert text.count("rx_clock_distribution") == 1
    for lane in range(sm.LANES):
        mapped = lane in (sm.NEAR_LANE, sm.FAR_LANE)
        assert (f"Xclock_{lane} ck_lane{lane} " in text) == mapped
        assert (f"Xload{lane} ck_lane{lane} vdd 0 rx_clock_tree_load" in text) != mapped
    with pytest.raises(ValueError):
        sm.bench(VDD, (6, 6))
    with pytest.raises(ValueError):
        sm.bench(VDD, (16,))
    with pytest.raises(ValueError):
        sm.bench(VDD, ())


def test_lane_nodes_follow_the_lane_number():
    nodes = sm.lane_nodes(15)
    assert nodes["ck"] == "ck_15" and nodes["pad_data"] == "pad_data_15"
    assert nodes["register"][4] == "xclock_15.xline.g4"
    assert "v(xclock_15.xline.g0)" in " ".join(f"v({name})" for name in sm.saved((6, 15)))


def test_worst_centre_code_is_the_one_farthest_from_the_middle():
    assert sm.worst_centre_code([7, 25]) == 25
    assert sm.worst_centre_code([25, 7]) == 25
    assert sm.worst_centre_code([3, 20]) == 3
    assert sm.worst_centre_code([20, 3]) == 3
    assert sm.worst_centre_code([16]) == 16
    with pytest.raises(ValueError):
        sm.worst_centre_code([])
    with pytest.raises(ValueError):
        sm.worst_centre_code([5, 32])


def test_a_path_that_inverts_before_the_buffer_gives_the_same_map(known):
    # the line output is inverted and ck rises follow its falls; the register still
    # takes each code on the line's own rise, now half a period later
    result = sm.readings(lane(inverted_line=True), VDD)
    for side in ("a", "b"):
        assert result[side]["sample_ps"] == pytest.approx(known[side]["sample_ps"], abs=0.3)
        assert result[side]["centre_code"] == known[side]["centre_code"]


def test_clocking_direction_in_both_senses():
    line_rises = np.arange(20) * sm.PERIOD
    line_falls = line_rises + sm.UI
    assert sm.clocking_direction(line_rises + 13e-12, line_rises, line_falls) == "rise"
    assert sm.clocking_direction(line_falls + 13e-12, line_rises, line_falls) == "fall"
    # a ck at twice the rate follows both, which no buffer gives
    both = np.sort(np.concatenate([line_rises, line_falls])) + 13e-12
    with pytest.raises(ValueError, match="no single clocking edge"):
        sm.clocking_direction(both, line_rises, line_falls)
    with pytest.raises(ValueError, match="too few"):
        sm.clocking_direction(line_rises[:3] + 13e-12, line_rises[:3], line_falls[:3])


def test_the_clock_path_comes_with_the_slice_level(tmp_path):
    assert sm.slice_include().strip().endswith("analog/rx_slice.sp")
    text = sm.SLICE.read_text()
    for name in ("rx_clock_distribution", "rx_lane_clock", "rx_clock_tree_load"):
        assert f".subckt {name} " in text
    with pytest.raises(FileNotFoundError):
        sm.slice_include(tmp_path / "absent.sp")
