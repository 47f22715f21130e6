import numpy as np
import pytest

from bhalane import measure
from bhalane.prbs import prbs7

PS = 1e-12
UI = 62.5 * PS


def pwl(points):
    times, values = zip(*points)
    return np.array(times), np.array(values)


def dense(t, v, step=0.25 * PS):
    grid = np.arange(t[0], t[-1] + step / 2, step)
    return grid, np.interp(grid, t, v)


def clock(rises, falls, low=0.0, high=0.7, edge=4 * PS):
    """Clock with linear edges centred on the given times."""
    points = [(rises[0] - 20 * PS, low)]
    for time, kind in sorted([(time, "rise") for time in rises] +
                             [(time, "fall") for time in falls]):
        before, after = (low, high) if kind == "rise" else (high, low)
        points += [(time - edge / 2, before), (time + edge / 2, after)]
    points.append((points[-1][0] + 20 * PS, points[-1][1]))
    return pwl(points)


def ramp_nrz(bits, t0, zero, one, rise):
    """NRZ that ramps linearly over rise from each bit boundary, then stays flat."""
    levels = np.where(bits == 1, one, zero)
    points = [(t0 - UI, levels[0])]
    for k in range(1, bits.size):
        points += [(t0 + k * UI, levels[k - 1]), (t0 + k * UI + rise, levels[k])]
    points.append((t0 + bits.size * UI, levels[-1]))
    return dense(*pwl(points))


def peaked_nrz(bits, t0, middle, swing, peak):
    """Each bit starts and ends at middle and peaks to middle +- swing at t0 + k*UI + peak."""
    points = []
    for k, bit in enumerate(bits):
        start = t0 + k * UI
        points += [(start, middle), (start + peak, middle + (swing if bit else -swing))]
    points.append((t0 + bits.size * UI, middle))
    return pwl(points)


# Garbled traces

GOOD_T = np.linspace(0, 1e-9, 101)
GOOD_V = np.sin(2 * np.pi * 3e9 * GOOD_T - 1.0)
GARBLED = {
    "missing time": (None, GOOD_V),
    "missing values": (GOOD_T, None),
    "empty": (np.array([]), np.array([])),
    "one point": (GOOD_T[:1], GOOD_V[:1]),
    "nan": (GOOD_T, np.where(np.arange(101) == 40, np.nan, GOOD_V)),
    "reversed time": (GOOD_T[::-1], GOOD_V),
    "length mismatch": (GOOD_T, GOOD_V[:-1]),
    "text": (GOOD_T, ["a"] * 101),
}
TRACE_CALLS = {
    "crossings": lambda t, v: measure.crossings(t, v, 0.0, "rise"),
    "sample": lambda t, v: measure.sample(t, v, [0.5e-9]),
    "peak_to_peak": lambda t, v: measure.peak_to_peak(t, v, 0.1e-9, 0.9e-9),
    "duty_cycle": lambda t, v: measure.duty_cycle(t, v, 0.0, 0.0, 1e-9),
    "crossing_spread": lambda t, v: measure.crossing_spread(t, v, 0.0, 1 / 3e9, 0, 1e-9),
    "pad_eye": lambda t, v: measure.pad_eye(t, v, [0, 1] * 8, 0.0, 50 * PS, 0.0),
    "find_t0": lambda t, v: measure.find_t0(t, v, [0, 1] * 8, 50 * PS, 0.0, 0.0, 50 * PS),
    "energy_per_bit": lambda t, v: measure.energy_per_bit(t, [(0.7, v)], 0.1e-9, 0.9e-9, 10),
}


@pytest.mark.parametrize("function", sorted(TRACE_CALLS))
@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_trace_raises(function, case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        TRACE_CALLS[function](t, v)


def test_good_trace_passes_the_same_calls():
    assert measure.crossings(GOOD_T, GOOD_V, 0.0, "rise").size == 3
    assert measure.peak_to_peak(GOOD_T, GOOD_V, 0.1e-9, 0.9e-9) > 1.9


# Crossings

def test_crossings_on_a_triangle():
    t, v = pwl([(0, 0.0), (1e-9, 1.0), (2e-9, 0.0), (3e-9, 1.0), (4e-9, 0.0)])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9, 2.25e-9], abs=1e-15)
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75e-9, 3.75e-9], abs=1e-15)
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx(
        [0.25e-9, 1.75e-9, 2.25e-9, 3.75e-9], abs=1e-15)
    assert measure.crossings(t, v, 0.75) == pytest.approx(
        [0.75e-9, 1.25e-9, 2.75e-9, 3.25e-9], abs=1e-15)


def test_crossings_through_a_sample_on_the_level():
    t, v = pwl([(0, 0.0), (1e-9, 0.5), (2e-9, 1.0), (3e-9, 0.5), (4e-9, 0.0)])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1e-9], abs=1e-15)
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3e-9], abs=1e-15)


def test_crossings_repeated_time_point():
    t = np.array([0, 1e-9, 1e-9, 2e-9])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1e-9], abs=1e-15)


@pytest.mark.parametrize("level, direction", [(2.0, "both"), (-2.0, "rise"), (0.5, "up"),
                                              (float("nan"), "rise"), (None, "rise")])
def test_crossings_undecided_raise(level, direction):
    t, v = pwl([(0, 0.0), (1e-9, 1.0), (2e-9, 0.0)])
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, direction)


def test_crossings_monotonic_ramp_has_no_fall():
    t, v = pwl([(0, 0.0), (1e-9, 1.0)])
    with pytest.raises(ValueError, match="no fall"):
        measure.crossings(t, v, 0.5, "fall")


# Sampling

def test_sample_interpolates():
    t = np.linspace(0, 1e-9, 11)
    v = 2e9 * t - 0.3
    assert measure.sample(t, v, 0.33e-9) == pytest.approx(0.36)
    assert isinstance(measure.sample(t, v, 0.33e-9), float)
    assert measure.sample(t, v, [0, 0.55e-9, 1e-9]) == pytest.approx([-0.3, 0.8, 1.7])


@pytest.mark.parametrize("times", [1.01e-9, [-1e-12], [0.5e-9, 2e-9], [], [np.nan], None])
def test_sample_outside_or_garbled_raises(times):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.sample(t, t * 1e9, times)


# Bit comparison

def test_compare_finds_latency():
    sent = prbs7(200)
    assert measure.compare_bits(sent, sent[5:125], 12) == (0, 120, 5)


def test_compare_counts_errors():
    sent = prbs7(300)
    received = sent[3:203].copy()
    received[[10, 50, 51]] ^= 1
    assert measure.compare_bits(sent, received, 8) == (3, 200, 3)


def test_compare_stops_where_sent_runs_out():
    sent = prbs7(100)
    received = np.concatenate([sent[4:], np.ones(30, dtype=np.uint8)])
    assert measure.compare_bits(sent, received, 10) == (0, 90, 4)


@pytest.mark.parametrize("early_flips, late_flips, expected", [
    (3, 1, (1, 64, 5)),
    (1, 3, (1, 64, 1)),
])
def test_compare_picks_fewest_errors_both_orders(early_flips, late_flips, expected):
    # A period-4 pattern matches at latency 1 and 5, and each flip region is seen by one of them
    sent = np.tile([0, 0, 1, 1], 18).astype(np.uint8)
    received = sent[1:65].copy()
    sent[1:1 + early_flips] ^= 1
    sent[65:65 + late_flips] ^= 1
    assert measure.compare_bits(sent, received, 8) == expected


def test_compare_tie_takes_smallest_latency():
    # Latencies 2 and 129 both match a PRBS7 that runs past one period
    sent = prbs7(300)
    assert measure.compare_bits(sent, sent[2:142], 130) == (0, 140, 2)


def test_compare_inverted_stream_is_all_errors():
    sent = prbs7(127)
    assert measure.compare_bits(sent, 1 - sent, 0) == (127, 127, 0)
    errors, compared, _ = measure.compare_bits(sent, 1 - sent[:119], 8)
    assert errors > compared // 4


def test_compare_accepts_bool_and_float():
    sent = prbs7(64)
    assert measure.compare_bits(sent.astype(bool), sent.astype(float), 0) == (0, 64, 0)


@pytest.mark.parametrize("sent, received, max_latency", [
    (prbs7(64), prbs7(64)[:20], 0),
    (prbs7(64), prbs7(64), 64),
    (prbs7(40), prbs7(64), 20),
    (prbs7(64), [], 0),
    (None, prbs7(64), 0),
    (prbs7(64), None, 0),
    (prbs7(64), np.where(prbs7(64) == 1, 2, 0), 0),
    (prbs7(64), prbs7(64) * 0.5, 0),
    (prbs7(64), np.where(np.arange(64) == 3, np.nan, prbs7(64)), 0),
    (np.full(64, 0.9), prbs7(64), 0),
    (prbs7(64), prbs7(64), -1),
    (prbs7(64), prbs7(64), 1.5),
])
def test_compare_bad_inputs_raise(sent, received, max_latency):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, max_latency)


# Demux interleave

def test_interleave_default_order():
    words = np.array([[1, 0, 0, 0, 1, 1, 0, 1],
                      [0, 1, 1, 0, 0, 0, 1, 1],
                      [1, 1, 1, 0, 1, 0, 0, 0]], dtype=np.uint8)
    a = [words[:, 2 * j] for j in range(4)]
    b = [words[:, 2 * j + 1] for j in range(4)]
    assert np.array_equal(measure.interleave(a + b), words.reshape(-1))


def test_interleave_explicit_order():
    streams = [np.full(2, bit) for bit in (1, 1, 0, 0, 0, 1, 0, 1)]
    assert list(measure.interleave(streams, order=range(8))) == [1, 1, 0, 0, 0, 1, 0, 1] * 2
    assert list(measure.interleave(streams)) == [1, 0, 1, 1, 0, 0, 0, 1] * 2


@pytest.mark.parametrize("streams, order", [
    (None, measure.DEMUX_ORDER),
    ([], measure.DEMUX_ORDER),
    ([[0, 1]] * 7 + [[0]], measure.DEMUX_ORDER),
    ([[0, 1]] * 8, (0, 4, 1, 5, 2, 6, 3, 3)),
    ([[0, 1]] * 6, measure.DEMUX_ORDER),
    ([[0, 1]] * 7 + [[0, 2]], measure.DEMUX_ORDER),
    ([[0, 1]] * 7 + [[]], measure.DEMUX_ORDER),
])
def test_interleave_bad_inputs_raise(streams, order):
    with pytest.raises(ValueError):
        measure.interleave(streams, order)


# Pad eye

def test_pad_eye_ramps_across_the_window_edge():
    # Rise time UI/2 and vref at 80% of the swing: open from 0.4 UI to 1.1 UI, so 0.7 UI
    bits = prbs7(127)
    t, v = ramp_nrz(bits, 100 * PS, 0.05, 0.30, UI / 2)
    height, width, phase = measure.pad_eye(t, v, bits, 100 * PS, UI, 0.25)
    assert height == pytest.approx(0.25, abs=1e-6)
    assert width == pytest.approx(0.7, abs=1.5 / 64)
    assert UI / 2 - 1e-15 <= phase < UI


@pytest.mark.parametrize("peak", [0.25, 0.75])
def test_pad_eye_best_phase_both_orders(peak):
    # Triangular eye, 250 mV at its peak; above 20% of the swing it is 0.8 UI wide
    bits = prbs7(127)
    t, v = peaked_nrz(bits, 100 * PS, 0.175, 0.125, peak * UI)
    height, width, phase = measure.pad_eye(t, v, bits, 100 * PS, UI, 0.2)
    assert height == pytest.approx(0.25, abs=1e-6)
    assert phase == pytest.approx(peak * UI, abs=1e-16)
    assert width == pytest.approx(0.8, abs=1.5 / 64)

    heights_off = measure.pad_eye(t, v, bits, 100 * PS, UI, 0.2, phases=32)
    assert heights_off[0] == pytest.approx(0.25, abs=1e-6)


def test_pad_eye_vref_moves_width():
    bits = prbs7(127)
    t, v = peaked_nrz(bits, 100 * PS, 0.175, 0.125, 0.5 * UI)
    _, centred, _ = measure.pad_eye(t, v, bits, 100 * PS, UI, 0.175 + 0.0625)
    _, high, _ = measure.pad_eye(t, v, bits, 100 * PS, UI, 0.175 + 0.1)
    assert centred == pytest.approx(0.5, abs=1.5 / 64)
    assert high == pytest.approx(0.2, abs=1.5 / 64)


def test_pad_eye_closed_by_wrong_labels():
    bits = prbs7(127)
    t, v = ramp_nrz(bits, 100 * PS, 0.05, 0.30, UI / 2)
    height, width, _ = measure.pad_eye(t, v, 1 - bits, 100 * PS, UI, 0.175)
    assert height == pytest.approx(-0.25, abs=1e-6)
    assert width == 0.0
    height, width, _ = measure.pad_eye(t, v, np.roll(bits, 3), 100 * PS, UI, 0.175)
    assert height < -0.2
    assert width == 0.0


@pytest.mark.parametrize("bits, t0, ui, vref, phases", [
    (np.ones(127), 100 * PS, UI, 0.2, 64),
    (prbs7(127), 1e-6, UI, 0.2, 64),
    (prbs7(127), 100 * PS, 0.0, 0.2, 64),
    (prbs7(127), 100 * PS, UI, np.nan, 64),
    (prbs7(127), None, UI, 0.2, 64),
    (prbs7(127), 100 * PS, UI, 0.2, 0),
    (np.full(127, 3), 100 * PS, UI, 0.2, 64),
])
def test_pad_eye_bad_inputs_raise(bits, t0, ui, vref, phases):
    t, v = peaked_nrz(prbs7(127), 100 * PS, 0.175, 0.125, 0.5 * UI)
    with pytest.raises(ValueError):
        measure.pad_eye(t, v, bits, t0, ui, vref, phases)


@pytest.mark.parametrize("start", [100 * PS - 0.3 * UI, 100 * PS - 2.6 * UI])
def test_find_t0_centres_the_eye(start):
    bits = prbs7(127)
    t, v = peaked_nrz(bits, 100 * PS, 0.175, 0.125, 0.5 * UI)
    t0 = measure.find_t0(t, v, bits, UI, 0.175, start, 3 * UI)
    assert t0 == pytest.approx(100 * PS, abs=UI / 32)


def test_find_t0_moves_with_the_eye():
    # Peak early in the bit, so the best t0 sits a quarter UI before the bit boundary
    bits = prbs7(127)
    t, v = peaked_nrz(bits, 300 * PS, 0.175, 0.125, 0.25 * UI)
    t0 = measure.find_t0(t, v, bits, UI, 0.175, 0.0, 6 * UI)
    assert t0 == pytest.approx(300 * PS - 0.25 * UI, abs=UI / 32)
    height, _, phase = measure.pad_eye(t, v, bits, t0, UI, 0.175)
    assert height == pytest.approx(0.25, abs=0.01)
    assert phase == pytest.approx(UI / 2, abs=UI / 16)


def test_find_t0_centres_a_flat_top():
    # Flat from UI/2 to UI after each boundary, so mid-bit scores best for t0 in [100, 131.25] ps
    bits = prbs7(127)
    t, v = ramp_nrz(bits, 100 * PS, 0.05, 0.30, UI / 2)
    t0 = measure.find_t0(t, v, bits, UI, 0.175, 100 * PS - 2 * UI, 4 * UI)
    assert t0 == pytest.approx(100 * PS + UI / 4, abs=UI / 16)


@pytest.mark.parametrize("start, span, step", [
    (0.0, 0.0, None),
    (0.0, UI, UI / 8),
    (1e-6, UI, None),
    (None, UI, None),
])
def test_find_t0_bad_inputs_raise(start, span, step):
    bits = prbs7(127)
    t, v = peaked_nrz(bits, 100 * PS, 0.175, 0.125, 0.5 * UI)
    with pytest.raises(ValueError):
        measure.find_t0(t, v, bits, UI, 0.175, start, span, step)


# Peak to peak

def test_peak_to_peak_of_a_sine():
    t = np.linspace(0, 2e-9, 4001)
    v = 0.35 + 0.2 * np.sin(2 * np.pi * 2e9 * t)
    v[t > 1.8e-9] += 1.0
    assert measure.peak_to_peak(t, v, 0.1e-9, 1.7e-9) == pytest.approx(0.4, abs=1e-4)


def test_peak_to_peak_interpolates_window_ends():
    t, v = pwl([(0, 0.0), (1e-9, 1.0), (2e-9, 0.0)])
    assert measure.peak_to_peak(t, v, 0.2e-9, 0.6e-9) == pytest.approx(0.4)


@pytest.mark.parametrize("start, stop", [(0.5e-9, 0.5e-9), (0.6e-9, 0.2e-9), (-1e-9, 1e-9),
                                         (0.0, 3e-9), (None, 1e-9)])
def test_peak_to_peak_bad_window_raises(start, stop):
    t, v = pwl([(0, 0.0), (1e-9, 1.0), (2e-9, 0.0)])
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, v, start, stop)


# Energy

def test_energy_of_constant_power():
    # 0.7 V at 10 mA for 10 ns over 160 bits; ngspice reports the supply current as -10 mA
    t = np.linspace(0, 12e-9, 1201)
    i_vdd = np.full(t.size, -10e-3)
    energy = measure.energy_per_bit(t, [(0.7, -i_vdd)], 1e-9, 11e-9, 160)
    assert energy == pytest.approx(0.7 * 10e-3 * 10e-9 / 160, rel=1e-9, abs=0)


def test_energy_sums_terms_and_cuts_the_window():
    # Current ramps 0 to 20 mA over 10 ns on a 0.7 V array, plus 1 mA from a 0.5 V supply
    t = np.linspace(0, 10e-9, 11)
    ramp = 2e6 * t
    terms = [(np.full(t.size, 0.7), ramp), (0.5, np.full(t.size, 1e-3))]
    energy = measure.energy_per_bit(t, terms, 2.5e-9, 7.5e-9, 4)
    expected = (0.7 * 2e6 * (7.5e-9 ** 2 - 2.5e-9 ** 2) / 2 + 0.5e-3 * 5e-9) / 4
    assert energy == pytest.approx(expected, rel=1e-9, abs=0)


def test_energy_with_ngspice_sign_raises():
    t = np.linspace(0, 12e-9, 1201)
    with pytest.raises(ValueError, match="-i"):
        measure.energy_per_bit(t, [(0.7, np.full(t.size, -10e-3))], 1e-9, 11e-9, 160)


@pytest.mark.parametrize("terms, bits", [
    ([], 160),
    (None, 160),
    ([(0.7, np.full(10, 1e-3))], 160),
    ([(np.full(10, 0.7), np.full(1201, 1e-3))], 160),
    ([(0.7,)], 160),
    ([(None, np.full(1201, 1e-3))], 160),
    ([(0.7, np.full(1201, np.nan))], 160),
    ([(0.7, np.full(1201, 1e-3))], 0),
    ([(0.7, np.full(1201, 1e-3))], None),
])
def test_energy_bad_inputs_raise(terms, bits):
    t = np.linspace(0, 12e-9, 1201)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, terms, 1e-9, 11e-9, bits)


# Duty cycle

def square(period, duty, count, edge=2 * PS, delay=7 * PS):
    rises = delay + np.arange(count) * period
    return clock(rises, rises + duty * period, edge=edge)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_of_a_square_wave(duty):
    t, v = square(100 * PS, duty, 12)
    assert measure.duty_cycle(t, v, 0.35, 50 * PS, 1150 * PS) == pytest.approx(duty, abs=1e-9)


def test_duty_cycle_uses_whole_periods_only():
    # Start inside a high phase so a partial high time would bias the result
    t, v = square(100 * PS, 0.3, 12)
    assert measure.duty_cycle(t, v, 0.35, 20 * PS, 960 * PS) == pytest.approx(0.3, abs=1e-9)


def test_duty_cycle_inverted_is_complement():
    t, v = square(100 * PS, 0.3, 12)
    assert measure.duty_cycle(t, 0.7 - v, 0.35, 50 * PS, 1150 * PS) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("start, stop, level", [
    (50 * PS, 140 * PS, 0.35),
    (50 * PS, 1150 * PS, 0.9),
    (50 * PS, 1150 * PS, None),
    (50 * PS, 1e-6, 0.35),
])
def test_duty_cycle_undecided_raises(start, stop, level):
    t, v = square(100 * PS, 0.3, 12)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, level, start, stop)


# Crossing spread

PERIOD = 125 * PS


def jittered_clock(rise_jitter, fall_jitter, offset=30 * PS):
    n = np.arange(len(rise_jitter))
    rises = offset + n * PERIOD + np.array(rise_jitter)
    falls = offset + (n + 0.5) * PERIOD + np.array(fall_jitter)
    return clock(rises, falls)


@pytest.mark.parametrize("jitter, spread", [
    ([0, 3, -2, 1, 0, 0], 5),
    ([0, -2, 3, 1, 0, 0], 5),
    ([0, 0, 4, 0, 1, 0], 4),
    ([0, 1, 0, 4, 0, 0], 4),
])
def test_crossing_spread_known_jitter(jitter, spread):
    t, v = jittered_clock(np.array(jitter) * PS, np.zeros(len(jitter)))
    result = measure.crossing_spread(t, v, 0.35, PERIOD, t[0], t[-1], "rise")
    assert result == pytest.approx(spread * PS, abs=1e-16)


def test_crossing_spread_picks_the_direction():
    t, v = jittered_clock(np.array([0, 2, 0, 0, 1, 0]) * PS, np.array([0, -3, 3, 0, 0, 0]) * PS)
    assert measure.crossing_spread(t, v, 0.35, PERIOD, t[0], t[-1], "rise") == \
        pytest.approx(2 * PS, abs=1e-16)
    assert measure.crossing_spread(t, v, 0.35, PERIOD, t[0], t[-1], "fall") == \
        pytest.approx(6 * PS, abs=1e-16)


@pytest.mark.parametrize("offset", [0.0, 1.5 * PS, PERIOD - 1.5 * PS])
def test_crossing_spread_across_the_wrap(offset):
    # Edges alternate 1 ps early and 2 ps late around the period boundary
    t, v = jittered_clock(np.array([-1, 2, -1, 2, -1, 2]) * PS, np.zeros(6),
                          offset=PERIOD + offset)
    result = measure.crossing_spread(t, v, 0.35, PERIOD, t[0], t[-1], "rise")
    assert result == pytest.approx(3 * PS, abs=1e-16)


@pytest.mark.parametrize("period, start, stop, direction", [
    (0.0, None, None, "rise"),
    (PERIOD, None, 100 * PS, "rise"),
    (PERIOD, None, None, "sideways"),
    (None, None, None, "rise"),
])
def test_crossing_spread_bad_inputs_raise(period, start, stop, direction):
    t, v = jittered_clock(np.zeros(6), np.zeros(6))
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    with pytest.raises(ValueError):
        measure.crossing_spread(t, v, 0.35, period, start, stop, direction)


# CPU time

NGSPICE_LOG = """No. of Data Rows : 2125

Total analysis time (seconds) = 0.0248883

Total elapsed time (seconds) = 0.030 
Total DRAM available = 24103.855 MB.
Total analysis time (seconds) = 0.048548
Total elapsed time (seconds) = 0.054 
"""


def test_cpu_seconds_takes_last_analysis_time():
    assert measure.cpu_seconds(NGSPICE_LOG) == pytest.approx(0.048548)


def test_cpu_seconds_falls_back_to_elapsed():
    text = "Doing analysis at TEMP = 27.0\nTotal elapsed time (seconds) = 1.25e+02 \n"
    assert measure.cpu_seconds(text) == pytest.approx(125.0)


@pytest.mark.parametrize("text", [None, "", "No. of Data Rows : 2125\n",
                                  "Total analysis time (seconds) = \n"])
def test_cpu_seconds_absent_raises(text):
    with pytest.raises(ValueError):
        measure.cpu_seconds(text)
