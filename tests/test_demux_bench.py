"""The demux bench's logic nets and its margins at the logic's end."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from bhalane import floorplan_loads

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import demux_tb  # noqa: E402

VDD = 0.7
CK2_PERIOD = 500e-12
OUTPUTS = [f"q{side}{k}" for side in "ab" for k in range(4)]


def ramp(time, changes, edge=4e-12):
    """A 0..VDD line that toggles at each change time, with linear edges."""
    wave = np.zeros_like(time)
    for count, change in enumerate(changes):
        step = np.clip((time - change) / edge + 0.5, 0, 1)
        wave = wave + (step if count % 2 == 0 else -step)
    return VDD * wave


def logic_waves(arrivals, periods=8):
    """ck2 high for the first half of each period; each output toggles arrivals[name] after
    every ck2 rising edge."""
    time = np.arange(0, periods * CK2_PERIOD, 0.5e-12)
    rises = 20e-12 + CK2_PERIOD * np.arange(periods)
    clock = np.zeros_like(time)
    for rise in rises:
        clock = np.maximum(clock, ramp(time, [rise, rise + CK2_PERIOD / 2]))
    waves = {"time": time, "v(ck2)": clock}
    for name in OUTPUTS:
        waves[f"v({name})"] = ramp(time, rises + arrivals.get(name, 30e-12))
    return waves


def test_logic_margins_against_ck2_falling():
    waves = logic_waves({})
    result = demux_tb.logic_margins(waves["time"], waves, VDD / 2, 1e-9)
    # a change 30 ps after ck2 rises leaves 220 ps to the fall and 280 ps after it
    for side in "ab":
        assert result[f"{side}_logic_setup_ps"] == pytest.approx(220, abs=1)
        assert result[f"{side}_logic_hold_ps"] == pytest.approx(280, abs=1)


def test_logic_margins_take_the_latest_line_in_both_orders():
    for late, early in (("qa1", "qa2"), ("qa2", "qa1")):
        waves = logic_waves({late: 130e-12, early: 10e-12})
        result = demux_tb.logic_margins(waves["time"], waves, VDD / 2, 1e-9)
        assert result["a_logic_setup_ps"] == pytest.approx(120, abs=1)
        assert result["a_logic_hold_ps"] == pytest.approx(260, abs=1)
        assert result["b_logic_setup_ps"] == pytest.approx(220, abs=1)
    for late, side, other in (("qa3", "a", "b"), ("qb3", "b", "a")):
        waves = logic_waves({late: 90e-12})
        result = demux_tb.logic_margins(waves["time"], waves, VDD / 2, 1e-9)
        assert result[f"{side}_logic_setup_ps"] == pytest.approx(160, abs=1)
        assert result[f"{other}_logic_setup_ps"] == pytest.approx(220, abs=1)
        worst = demux_tb.worst_margins(result, ("logic",))
        assert worst["logic_setup_worst_ps"] == pytest.approx(160, abs=1)


def test_logic_margins_fail_on_a_missing_or_still_line():
    waves = logic_waves({})
    del waves["v(qb3)"]
    with pytest.raises(KeyError):
        demux_tb.logic_margins(waves["time"], waves, VDD / 2, 1e-9)
    waves = logic_waves({})
    waves["v(qa0)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        demux_tb.logic_margins(waves["time"], waves, VDD / 2, 1e-9)


def test_every_logic_net_is_its_floorplan_pi_section():
    text = demux_tb.deck_text(35e-12, 35e-12, 40)
    assert ".include $ROOT/analog/floorplan_loads.sp" in text
    wires = {name: "rx_wire_demux_logic" for name in OUTPUTS}
    wires.update({"ck2": "rx_wire_ck2_tree", "ck1": "rx_wire_ck1_logic"})
    for net, wire in wires.items():
        assert floorplan_loads.load(wire) > 0 and floorplan_loads.resistance(wire) > 0
        near = f"{net}_drive" if net in ("ck2", "ck1") else f"{net}_near"
        assert f"\nRwire_{net} {near} {net} {{{wire}_r*res_scale}} tc1={{wire_tc1}}\n" in text, net
        for node in (near, net):
            assert f"\nCw_{node} {node} 0 {{{wire}/2*wire_scale*cap_scale}}\n" in text, node
        # the load sits at the logic's end alone
        assert re.search(rf"^Xload_{net} 0 vdd {net} ", text, re.M), net
        assert not re.search(rf"^X\S+ .*\b{net}_near\b.*INVx1", text, re.M), net

    # demuxes drive the near ends, and ck2's demux and divider branches stay short
    assert re.search(r"^Xa da ck ck4 ck4b ck2_near ck2b qa0_near qa1_near qa2_near qa3_near ", text, re.M)
    assert re.search(r"^Xb db ckb ck4 ck4b ck2_near ck2b qb0_near qb1_near qb2_near qb3_near ", text, re.M)
    assert re.search(r"^Xdiv1 ck2_near ck2b rst ck1_near ck1b ", text, re.M)
    assert not re.search(r"^Xdiv\d .*\bck[12]\b ", text, re.M)
    # the clocks reach their wires through the slice's driver, not from the divider outputs
    for net in ("ck2", "ck1"):
        assert re.search(rf"^Xdrive_{net} {net}_near {net}_drive vdd_divider 0 rx_logic_clock_driver$",
                         text, re.M), net


def test_deck_saves_both_ends_of_the_clock_nets():
    text = demux_tb.deck_text(35e-12, 35e-12, 40)
    saved = re.search(r"^save (.*)$", text, re.M).group(1).split()
    for node in ("ck2_near", "ck2b", "ck1_near", "ck2", "ck1", "xa.c2", "xa.c2b", "xb.c2", "xb.c2b"):
        assert f"v({node})" in saved


def complementary(rise_lag, fall_lag, periods=8):
    """A ck2-like clock and its complement, whose falls lag the clock's rises by rise_lag and
    whose rises lag the clock's falls by fall_lag."""
    time = np.arange(0, periods * CK2_PERIOD, 0.5e-12)
    rises = 60e-12 + CK2_PERIOD * np.arange(periods)
    falls = rises + CK2_PERIOD / 2
    true = ramp(time, np.sort(np.concatenate([rises, falls])))
    complement = VDD - ramp(time, np.sort(np.concatenate([rises + rise_lag, falls + fall_lag])))
    return time, true, complement


def test_pair_skew_has_size_and_sign():
    time, true, complement = complementary(20e-12, 20e-12)
    assert demux_tb.pair_skew(time, true, complement, VDD / 2, 1e-9) == pytest.approx(20e-12, abs=0.5e-12)
    time, true, complement = complementary(-20e-12, -20e-12)
    assert demux_tb.pair_skew(time, true, complement, VDD / 2, 1e-9) == pytest.approx(-20e-12, abs=0.5e-12)


def test_pair_skew_takes_the_larger_edge_in_both_orders():
    for rise_lag, fall_lag in ((10e-12, -35e-12), (-35e-12, 10e-12)):
        time, true, complement = complementary(rise_lag, fall_lag)
        assert demux_tb.pair_skew(time, true, complement, VDD / 2, 1e-9) == pytest.approx(-35e-12, abs=0.5e-12)


def test_pair_skew_fails_on_a_still_complement():
    time, true, _ = complementary(5e-12, 5e-12)
    with pytest.raises(ValueError):
        demux_tb.pair_skew(time, true, np.full_like(time, VDD), VDD / 2, 1e-9)
    with pytest.raises(ValueError):
        demux_tb.pair_skew(time, true, true, VDD / 2, time[-1])


def test_pair_skew_leaves_out_an_edge_the_run_ends_on():
    time, true, complement = complementary(20e-12, 20e-12)
    # the run ends 10 ps after the clock's last edge, before its complement follows
    keep = time <= 60e-12 + 7.5 * CK2_PERIOD + 10e-12
    assert demux_tb.pair_skew(time[keep], true[keep], complement[keep], VDD / 2, 1e-9) == \
        pytest.approx(20e-12, abs=0.5e-12)
    # a complement that misses an edge in the middle of the run is seen
    time, true, complement = complementary(20e-12, 20e-12)
    stuck = (time > 60e-12 + 4 * CK2_PERIOD - 50e-12) & (time < 60e-12 + 4 * CK2_PERIOD + 300e-12)
    complement[stuck] = VDD
    assert abs(demux_tb.pair_skew(time, true, complement, VDD / 2, 1e-9)) > 200e-12
