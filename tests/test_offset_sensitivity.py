"""Trip shifts, sigma and shifted device copies of the sensitivity bench on known answers."""

import re

import numpy as np
import pytest

from bhalane import mismatch, offset_sensitivity as sensitivity

VDD = 0.7
LIMIT = sensitivity.LINEAR_FRACTION * VDD
READS = sensitivity.LATCH_READS
GAIN_STEP = sensitivity.GAIN_STEP


def growth(gain=1.0):
    """Latch gain (V/V) at every read, rising from 2 to well past the linear limit."""
    return gain * 2.0 * np.exp(READS / 10e-12)


def latch(distances, gain=1.0, saturate=False):
    """lp - ln of copies at these distances (V) above their own trips."""
    profile = np.outer(distances, growth(gain))
    return VDD * np.tanh(profile / VDD) if saturate else profile


# Linear read

@pytest.mark.parametrize("order", [1, -1])
def test_linear_read_ends_before_the_first_copy_leaves(order):
    quiet = np.full(READS.size, 0.5 * LIMIT)
    loud = quiet.copy()
    loud[5:] = 1.5 * LIMIT
    assert sensitivity.linear_read(np.array([quiet, loud])[::order], VDD) == 4
    # a negative excursion counts the same
    assert sensitivity.linear_read(np.array([quiet, -loud])[::order], VDD) == 4


def test_linear_read_stays_at_the_first_exit():
    profile = np.full((2, READS.size), 0.5 * LIMIT)
    profile[1, 7] = 1.5 * LIMIT
    assert sensitivity.linear_read(profile, VDD) == 6


def test_linear_read_takes_the_last_read_when_no_copy_leaves():
    assert sensitivity.linear_read(np.full((3, READS.size), 0.5 * LIMIT), VDD) == READS.size - 1


@pytest.mark.parametrize("first", [1.5 * LIMIT, float("nan")])
def test_linear_read_raises_without_a_linear_start(first):
    profile = np.full((2, READS.size), 0.5 * LIMIT)
    profile[1, 0] = first
    with pytest.raises(ValueError, match="linearly"):
        sensitivity.linear_read(profile, VDD)


# Trip shifts

def copies_at(trip_shifts_mv, reference_mv=0.0):
    """Reference, plus and minus copies, then copies whose trips lie this far (mV) above the
    reference's, all at the reference's input, which lies reference_mv above its own trip."""
    x = reference_mv * 1e-3
    return [x, x + GAIN_STEP, x - GAIN_STEP] + [x - shift * 1e-3 for shift in trip_shifts_mv]


def test_trip_one_millivolt_above_reads_minus_gain():
    profile = latch(copies_at([1.0]))
    read = sensitivity.linear_read(profile, VDD)
    gain = growth()[read]
    assert profile[3, read] == pytest.approx(-gain * 1e-3)
    shifts, found = sensitivity.trip_shifts(profile, VDD)
    assert found == read
    assert shifts * 1e3 == pytest.approx([0.0, -1.0, 1.0, 1.0], abs=1e-9)


@pytest.mark.parametrize("reference_mv", [0.0, 0.4, -0.7])
def test_trip_shifts_are_against_the_reference(reference_mv):
    # copies 1.5 mV above and 0.5 mV below the reference's trip
    shifts, _ = sensitivity.trip_shifts(latch(copies_at([1.5, -0.5], reference_mv)), VDD)
    assert shifts[3:] * 1e3 == pytest.approx([1.5, -0.5], abs=1e-9)


def test_trip_shifts_read_where_the_latch_is_linear():
    # At the last read every copy has saturated at vdd, where the 2 mV copy would read as 1 mV.
    profile = latch(copies_at([2.0, -0.5]), saturate=True)
    assert abs(profile[3, -1]) == pytest.approx(VDD, rel=1e-3)
    shifts, read = sensitivity.trip_shifts(profile, VDD)
    assert read < READS.size - 1
    assert shifts[3:] * 1e3 == pytest.approx([2.0, -0.5], rel=0.05)


def test_doubled_gain_halves_the_shifts():
    profile = latch(copies_at([1.0, -2.0]))
    profile[1:3] *= 2
    shifts, _ = sensitivity.trip_shifts(profile, VDD)
    assert shifts[3:] * 1e3 == pytest.approx([0.5, -1.0], abs=1e-9)


@pytest.mark.parametrize("plus, minus", [(2, 1), (1, 1)])
def test_gain_of_the_wrong_sign_or_none_raises(plus, minus):
    with pytest.raises(ValueError, match="not positive"):
        sensitivity.trip_shifts(latch(copies_at([1.0])), VDD, plus=plus, minus=minus)


def test_garbled_gain_copy_raises():
    profile = latch(copies_at([1.0]))
    profile[1] = np.nan
    with pytest.raises(ValueError):
        sensitivity.trip_shifts(profile, VDD)


# Operating input

@pytest.mark.parametrize("trip_mv", [3.3, -5.1, 0.2])
def test_operating_input_on_a_scan(trip_mv):
    levels = np.array(sensitivity.SCAN)
    distances = levels - trip_mv * 1e-3
    found = sensitivity.operating_input(latch(distances), distances > 0, VDD, levels)
    assert found * 1e3 == pytest.approx(trip_mv, abs=0.01)


def test_operating_input_without_a_flip_raises():
    levels = np.array(sensitivity.SCAN)
    with pytest.raises(ValueError, match="never flip"):
        sensitivity.operating_input(latch(levels - 0.05), levels > 0.05, VDD, levels)


def test_operating_input_on_inverted_decisions_raises():
    levels = np.array(sensitivity.SCAN)
    distances = levels - 3.3e-3
    with pytest.raises(ValueError, match="inverted"):
        sensitivity.operating_input(latch(distances), distances < 0, VDD, levels)


# Sigma

def test_one_device_moving_by_its_shift_gives_the_device_sigma():
    assert sensitivity.combine([sensitivity.SHIFT]) == pytest.approx(0.012)
    assert sensitivity.combine([-sensitivity.SHIFT]) == pytest.approx(0.012)


def test_devices_add_in_quadrature():
    half = sensitivity.SHIFT / 2
    assert sensitivity.combine([half, -half]) == pytest.approx(0.006 * np.sqrt(2))
    assert sensitivity.combine([2 * half] * 4) == pytest.approx(0.024)
    assert sensitivity.combine([4 * half]) == pytest.approx(0.024)


@pytest.mark.parametrize("shifts", [[], [0.001, float("nan")], [float("inf")]])
def test_combine_rejects_garbled_shifts(shifts):
    with pytest.raises(ValueError):
        sensitivity.combine(shifts)


# Shifted device copies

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
Xtrim q xp xn vdd vss rx_trim_dac
.ends rx_comparator
.subckt rx_input_switch pad vref cal in ref vdd vss
Nseries in cal pad vss nmos_lvt l=20n nfin=10
Nref ref vdd vref vss nmos_lvt l=20n nfin=10
.ends rx_input_switch
"""
COMPARATOR = ["Ninp", "Ninn", "Xtrim.Ninv", "Xtrim.Nsw"]


def delvtrand(text):
    """delvtrand of every device line of a copy, by device name, continuations joined."""
    values = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line[:1] == "N":
            values[line.split()[0]] = [float(value) for value in re.findall(r"delvtrand=(\S+)", line)]
    return values


def test_devices_are_listed_in_drawing_order():
    assert mismatch.devices(NETLIST, "rx_comparator") == [f"rx_comparator_list:{name}" for name in COMPARATOR]
    assert mismatch.devices(NETLIST, "rx_input_switch") == ["rx_input_switch_list:Nseries",
                                                            "rx_input_switch_list:Nref"]


@pytest.mark.parametrize("index", range(len(COMPARATOR)))
def test_shift_lands_on_exactly_the_device_named(index):
    text, values = mismatch.shifted(NETLIST, "rx_comparator", index, 0.002, "_s7")
    expected = {f"rx_comparator_s7:{name}": 0.002 if number == index else 0.0
                for number, name in enumerate(COMPARATOR)}
    assert values == expected
    lines = delvtrand(text)
    assert lines == {name.split(".")[-1]: [0.002 if number == index else 0.0]
                     for number, name in enumerate(COMPARATOR)}
    assert ".subckt rx_comparator_s7 " in text and ".subckt rx_trim_dac_s7 " in text


def test_no_index_leaves_every_device_at_zero():
    _, values = mismatch.shifted(NETLIST, "rx_comparator", -1, 0.002, "_s0")
    assert list(values.values()) == [0.0] * len(COMPARATOR)


@pytest.mark.parametrize("index", [len(COMPARATOR), len(COMPARATOR) + 3, -2])
def test_index_outside_the_devices_raises(index):
    with pytest.raises(ValueError):
        mismatch.shifted(NETLIST, "rx_comparator", index, 0.002, "_s0")


def test_missing_cell_raises():
    with pytest.raises(ValueError, match="no subcircuit"):
        mismatch.shifted(NETLIST, "rx_bias", 0, 0.002, "_s0")


def test_device_list_covers_both_cells():
    assert sensitivity.device_list(NETLIST) == (
        [("rx_comparator", index, name) for index, name in enumerate(COMPARATOR)]
        + [("rx_input_switch", 0, "Nseries"), ("rx_input_switch", 1, "Nref")])


def test_copy_shifts_one_device_of_one_cell():
    text = sensitivity.copies(NETLIST, {"rx_input_switch": 1}, "_s3")
    assert ".subckt rx_comparator_s3 " in text and ".subckt rx_input_switch_s3 " in text
    shifted = {name: value for name, value in delvtrand(text).items() if value != [0.0]}
    assert shifted == {"Nref": [sensitivity.SHIFT]}
