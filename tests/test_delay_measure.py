"""The delay bench's readings on clocks with known delays."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import delay  # noqa: E402

LEVEL = 0.35
STEP = 0.2e-12


def square(t, rises, falls, ramp=5e-12):
    """0.7 V clock with linear edges at the given crossing times."""
    v = np.zeros_like(t)
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    state = 0.0
    last = t[0] - 1
    for time, level in edges:
        segment = (t >= last) & (t < time - ramp / 2)
        v[segment] = state * 0.7
        ramp_part = (t >= time - ramp / 2) & (t < time + ramp / 2)
        fraction = (t[ramp_part] - (time - ramp / 2)) / ramp
        v[ramp_part] = 0.7 * (state + (level - state) * fraction)
        state, last = float(level), time + ramp / 2
    v[t >= last] = state * 0.7
    return v


def clocks(rise_delay, fall_delay, skew=0.0):
    """ck_in, ck and ckb, with ck's delays chosen by the code held at each input edge."""
    t = np.arange(0, delay.START + (len(delay.CODES) * delay.HOLD + 2) * delay.PERIOD, STEP)
    # The bench's kit inverters put ck_in about 15 ps after its source edges.
    first = delay.START - 3 * delay.PERIOD + 15e-12
    in_rises = first + np.arange(int((t[-1] - first) / delay.PERIOD)) * delay.PERIOD
    in_falls = in_rises + delay.PERIOD / 2

    def code_at(time):
        index = int((time - delay.START) // (delay.HOLD * delay.PERIOD))
        return delay.CODES[min(max(index, 0), len(delay.CODES) - 1)]

    out_rises = [time + rise_delay(code_at(time)) for time in in_rises]
    out_falls = [time + fall_delay(code_at(time)) for time in in_falls]
    ck_in = square(t, in_rises, in_falls)
    ck = square(t, out_rises, out_falls)
    ckb = square(t, [time + skew for time in out_falls], [time + skew for time in out_rises])
    return t, ck_in, ck, ckb


def figures(rise_delay, fall_delay, skew=0.0):
    t, ck_in, ck, ckb = clocks(rise_delay, fall_delay, skew)
    return delay.summary(delay.code_table(t, ck_in, ck, ckb, LEVEL))


def test_uniform_steps_and_span():
    result = figures(lambda code: 100e-12 + 2e-12 * code, lambda code: 100e-12 + 2e-12 * code)
    assert result["max_step_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["min_step_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["span_ps"] == pytest.approx(62.0, abs=0.1)
    assert result["code0_delay_ps"] == pytest.approx(100.0, abs=0.1)
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("rise_step, fall_step", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_each_edge_counts_in_both_orders(rise_step, fall_step):
    result = figures(lambda code: 90e-12 + rise_step * code, lambda code: 90e-12 + fall_step * code)
    assert result["max_step_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["min_step_ps"] == pytest.approx(1.0, abs=0.05)
    assert result["span_ps"] == pytest.approx(46.5, abs=0.1)


def test_a_backward_step_reads_negative():
    def backward(code):
        return 100e-12 + 2e-12 * code - (3e-12 if code >= 20 else 0.0)

    result = figures(backward, backward)
    assert result["min_step_ps"] == pytest.approx(-1.0, abs=0.05)
    assert result["max_step_ps"] == pytest.approx(2.0, abs=0.05)


def test_duty_and_skew_signs():
    # A fall delayed 5 ps more than the rise stretches the high phase to 54%.
    result = figures(lambda code: 100e-12, lambda code: 105e-12, skew=3e-12)
    assert result["duty_pct"] == pytest.approx(54.0, abs=0.1)
    assert result["skew_ps"] == pytest.approx(3.0, abs=0.1)
    early = figures(lambda code: 100e-12, lambda code: 95e-12, skew=-3e-12)
    assert early["duty_pct"] == pytest.approx(46.0, abs=0.1)
    assert early["skew_ps"] == pytest.approx(-3.0, abs=0.1)


def test_a_dead_output_fails():
    t, ck_in, ck, ckb = clocks(lambda code: 100e-12, lambda code: 100e-12)
    with pytest.raises(ValueError):
        delay.summary(delay.code_table(t, ck_in, np.zeros_like(ck), ckb, LEVEL))


def test_a_line_too_slow_for_the_hold_fails():
    # At 300 ps a rising edge leaves after the next pin change while the read fall is in the line.
    with pytest.raises(ValueError, match="reached the loads"):
        figures(lambda code: 300e-12, lambda code: 300e-12)
    figures(lambda code: 170e-12, lambda code: 170e-12)
