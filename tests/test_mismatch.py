"""Threshold mismatch drawn onto renamed copies of the comparator cells."""

import re

import numpy as np
import pytest

from bhalane import mismatch, spice

NETLIST = """* cells
.subckt rx_trim_dac t0 xp xn vdd vss
Ninv t0b t0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nsw bn t0 vss vss nmos_lvt l=20n nfin=1
C1 xn bn 1f
.ends rx_trim_dac
.subckt rx_comparator in vref ck bias q qb vdd vss
Ninp xp in t2 vdd pmos_lvt l=20n nfin=20 $ integration current
Ninn xn vref t2
+ vdd pmos_lvt l=20n nfin=20
Cx xp vss 1f
Xtrim q xp xn vdd vss rx_trim_dac
.ends rx_comparator
.subckt other a b vdd vss
Nx a b vss vss nmos_lvt l=20n nfin=1
.ends other
"""


def device_lines(text):
    """Logical device lines (continuations joined) of a netlist text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line[:1].lower() == "n"]


def test_same_seed_same_draws():
    first = mismatch.apply(NETLIST, "rx_comparator", 5, suffix="_a")
    second = mismatch.apply(NETLIST, "rx_comparator", 5, suffix="_a")
    assert first == second


def test_suffix_and_seed_change_the_draws():
    base = mismatch.apply(NETLIST, "rx_comparator", 5, suffix="_a")[1]
    other_side = mismatch.apply(NETLIST, "rx_comparator", 5, suffix="_b")[1]
    other_seed = mismatch.apply(NETLIST, "rx_comparator", 6, suffix="_a")[1]
    assert list(base.values()) != list(other_side.values())
    assert list(base.values()) != list(other_seed.values())


def test_switch_and_comparator_draw_independently():
    comparator = mismatch.apply(NETLIST, "rx_comparator", 5, suffix="_a")[1]
    trim = mismatch.apply(NETLIST, "rx_trim_dac", 5, suffix="_a")[1]
    assert next(iter(comparator.values())) != next(iter(trim.values()))


def test_every_device_gets_exactly_one_draw():
    text, drawn = mismatch.apply(NETLIST, "rx_comparator", 5, suffix="_a")
    devices = device_lines(text)
    assert len(devices) == 4 == len(drawn)
    for line in devices:
        assert len(re.findall(r"delvtrand=", line)) == 1
    # the comment stays a comment, after the new parameter
    assert "nfin=20 delvtrand=" in text and "$ integration current" in text


def test_copy_is_renamed_with_its_children():
    text, drawn = mismatch.apply(NETLIST, "rx_comparator", 5, suffix="_a")
    assert ".subckt rx_comparator_a " in text and ".ends rx_comparator_a" in text
    assert ".subckt rx_trim_dac_a " in text and ".ends rx_trim_dac_a" in text
    assert re.search(r"^Xtrim .* rx_trim_dac_a$", text, re.M)
    assert "other" not in text
    assert "rx_comparator_a:Xtrim.Ninv" in drawn


def test_values_are_volts_at_the_sigma():
    body = "\n".join(f"N{index} d g s b nmos_lvt l=20n nfin=1" for index in range(4000))
    netlist = f".subckt rx_comparator d g s b\n{body}\n.ends rx_comparator\n"
    drawn = np.array(list(mismatch.apply(netlist, "rx_comparator", 1, suffix="_a")[1].values()))
    assert np.std(drawn) == pytest.approx(mismatch.SIGMA_V, rel=0.05)
    assert abs(np.mean(drawn)) < 0.001


def test_missing_subcircuit_raises():
    with pytest.raises(ValueError, match="no subcircuit"):
        mismatch.apply(NETLIST.replace("rx_comparator", "rx_other"), "rx_comparator", 5, suffix="_a")


def test_missing_child_raises():
    netlist = NETLIST.split(".subckt rx_comparator")[0].replace("rx_trim_dac", "rx_gone")
    netlist += ".subckt rx_comparator a b vdd vss\nXtrim a b vdd vss rx_trim_dac\nN1 a b vss vss nmos_lvt l=20n nfin=1\n.ends\n"
    with pytest.raises(ValueError, match="does not define"):
        mismatch.apply(netlist, "rx_comparator", 5, suffix="_a")


def test_device_with_its_own_draw_raises():
    with pytest.raises(ValueError, match="already carries"):
        mismatch.apply(NETLIST.replace("nfin=20 $", "nfin=20 delvtrand=0.01 $"), "rx_comparator", 5, suffix="_a")


def test_suffix_is_required():
    with pytest.raises(ValueError, match="suffix"):
        mismatch.apply(NETLIST, "rx_comparator", 5)


def test_lane_cells_get_a_draw_on_every_device():
    netlist = spice.cells_text(["analog/rx_trim_dac.sp", "analog/rx_comparator.sp",
                                "analog/rx_input_switch.sp"])
    expected = sum(1 for line in netlist.splitlines() if line[:1] == "N")
    comparator = mismatch.apply(netlist, "rx_comparator", mismatch.LANE_SEED, suffix="_a")[1]
    switch = mismatch.apply(netlist, "rx_input_switch", mismatch.LANE_SEED, suffix="_a")[1]
    assert len(comparator) + len(switch) == expected
