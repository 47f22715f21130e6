import re

import numpy as np
import pytest

from bhalane import tx_stimulus as stimulus


def parse_sources(text):
    """Source name -> list of (seconds, level 0/1) from the PWL lines."""
    sources = {}
    for match in re.finditer(r"^V(w\d) \S+ 0 PWL\((.*)\)$", text, re.M):
        tokens = match.group(2).split()
        points = []
        for time, level in zip(tokens[::2], tokens[1::2]):
            points.append((float(time.rstrip("p")) * 1e-12, 0 if level == "0" else 1))
        sources[match.group(1)] = points
    return sources


def level_at(points, when, margin=100e-12):
    """Level of an inverted line at when, which must hold still within the margin."""
    def value(time):
        level = points[0][1]
        for point_time, point_level in points:
            if point_time <= time:
                level = point_level
        return 1 - level
    assert value(when - margin) == value(when) == value(when + margin), f"line moves near {when}"
    return value(when)


def serial_model(sources, count):
    """Ideal cycle model of word stage, tx_mux4 and tx_mux2, clocked from FIRST_EDGE.

    The word stage takes its inputs CK2_DELAY after the ck8 edge that moves the divider's ck2,
    and its lines reach tx_mux4 ahead of the third ck4 rise after that edge.
    """
    period = stimulus.CK8_PERIOD
    rise = {0: "w0", 1: "w2", 2: "w1", 3: "w3"}
    fall = {0: "w4", 1: "w6", 2: "w5", 3: "w7"}
    flop_rise, flop_fall = [0] * 4, [0] * 4
    capture, retimed = [0, 0], [0, 0]
    last_q = [0, 0]
    slots, words = [], []
    edges = stimulus.FIRST_BIT_EDGES + count // 2 + 1
    for edge in range(edges):
        time = stimulus.FIRST_EDGE + edge * period + stimulus.CK2_DELAY
        # tx_mux2 captures what tx_mux4 sent in the previous ck8 period
        slots += last_q if edge else [None, None]
        # word-stage flops on the retimed ck2 edges
        if edge % 4 == 0:
            flop_rise = [level_at(sources[rise[line]], time) for line in range(4)]
        if edge % 4 == 2:
            flop_fall = [level_at(sources[fall[line]], time) for line in range(4)]
        ck2_high = edge % 4 in (0, 1)
        words.append(flop_fall if ck2_high else flop_rise)
        # tx_mux4 capture latches close and the retiming latches open on ck4 rising
        if edge % 2 == 0:
            word = words[edge - 3] if edge >= 3 else [0, 0, 0, 0]
            capture = [word[0], word[2]]
            retimed = [word[1], word[3]]
            last_q = capture
        else:
            last_q = retimed
    first = 2 * stimulus.FIRST_BIT_EDGES
    return slots[first:first + count]


def same_points(points, expected):
    return len(points) == len(expected) and all(
        level == want_level and time == pytest.approx(want_time, abs=1e-15)
        for (time, level), (want_time, want_level) in zip(points, expected))


def test_known_pattern_breakpoints():
    bits = [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    sources = parse_sources(stimulus.word_stage_sources(bits))
    assert sorted(sources) == [f"w{line}" for line in range(8)]
    change = stimulus.LINE_CHANGE_RISE
    # w0 carries 1 then 0, inverted at the source
    assert same_points(sources["w0"], [(0.0, 0), (change, 0), (change + stimulus.LINE_EDGE, 1)])
    change = stimulus.LINE_CHANGE_FALL
    assert same_points(sources["w7"], [(0.0, 1), (change, 1), (change + stimulus.LINE_EDGE, 0)])
    assert same_points(sources["w3"], [(0.0, 1), (stimulus.LINE_CHANGE_RISE, 1),
                                      (stimulus.LINE_CHANGE_RISE + stimulus.LINE_EDGE, 1)])


def test_inverters_follow_sources():
    text = stimulus.word_stage_sources([0] * 8)
    assert "Xw5 0 vdd w5_source w5 INVx2_ASAP7_75t_L" in text
    assert text.count("PWL(") == 8


def test_stream_order_through_ideal_pipeline():
    bits = [(index * 37 + index // 3) % 2 for index in range(64)]
    sources = parse_sources(stimulus.word_stage_sources(bits))
    assert serial_model(sources, len(bits)) == bits


@pytest.mark.parametrize("bits", [[], [1] * 7, [0] * 12])
def test_wrong_length_fails(bits):
    with pytest.raises(ValueError):
        stimulus.word_stage_sources(bits)


def test_non_binary_fails():
    with pytest.raises(ValueError):
        stimulus.word_stage_sources([2] + [0] * 7)


def test_first_bit_time():
    expected = stimulus.FIRST_EDGE + 7 * stimulus.CK8_PERIOD + stimulus.FIRST_BIT_DELAY
    assert stimulus.FIRST_BIT_TIME == pytest.approx(expected)
    low_start = stimulus.FIRST_EDGE - stimulus.CK8_PERIOD / 2
    assert low_start < stimulus.RESET_RELEASE < stimulus.FIRST_EDGE - stimulus.CK8_PERIOD / 4


def sine_value(text, source, time, vdd=0.7):
    match = re.search(rf"^V{source} \S+ 0 SIN\(\{{vdd/2\}} \{{(-?)vdd/2\}} (\S+) 0 0 (\S+)\)$",
                      text, re.M)
    sign = -1 if match.group(1) else 1
    frequency, degrees = float(match.group(2)), float(match.group(3))
    return vdd / 2 + sign * vdd / 2 * np.sin(2 * np.pi * frequency * time + np.radians(degrees))


@pytest.mark.parametrize("phase", [0.0, stimulus.CK8_PERIOD / 4])
def test_sine_clock_crosses_where_the_pulse_does(phase):
    text = stimulus.ck8_sine_sources("ck", phase=phase)
    middle = phase + stimulus.CK8_EDGE / 2
    for period in range(3):
        at = middle + period * stimulus.CK8_PERIOD
        assert sine_value(text, "ck", at) == pytest.approx(0.35, abs=1e-6)
        assert sine_value(text, "ck", at + 5e-12) > 0.4
        assert sine_value(text, "ckb", at + 5e-12) < 0.3
    # a quarter period off would give a peak here, not a crossing
    assert sine_value(text, "ck", middle + stimulus.CK8_PERIOD / 4) == pytest.approx(0.7, abs=1e-6)


def test_function_sources_follow_the_same_points():
    bits = [(index * 37 + index // 3) % 2 for index in range(32)]
    sources = parse_sources(stimulus.word_stage_sources(bits))
    text = stimulus.word_stage_sources(bits, breakpoints=False)
    assert "PWL(" not in text
    for match in re.finditer(r"^B(w\d) \S+ 0 V=\{vdd\}\*pwl\(time, (.*)\)$", text, re.M):
        numbers = [float(value) for value in match.group(2).split(",")]
        points = list(zip(numbers[::2], [int(level) for level in numbers[1::2]]))
        # pwl() extrapolates its last segment, so the source must end on a flat one
        assert points[-1][1] == points[-2][1]
        assert points[-1][0] >= points[-2][0] + 0.5
        assert same_points(points[:-1], sources[match.group(1)])
        del sources[match.group(1)]
    assert not sources
