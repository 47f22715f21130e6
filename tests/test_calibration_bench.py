"""Readings of the calibration bench and the shared comparator deck."""

import sys
from pathlib import Path

import pytest

from bhalane import comparator_bench as bench, mismatch, spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import calibration  # noqa: E402


def log_text(values, **changes):
    lines = ["Circuit: calibration", "No. of Data Rows : 700"]
    for mode in calibration.MODES:
        for side in bench.SIDES:
            name = f"{mode}_{side}"
            items = {"trip_mv": values[name], "ones": 5, "zeros": 7, "undecided": 0}
            items.update(changes.get(name, {}))
            lines += [f"{name}_{item} = {value:.10e}" for item, value in items.items()]
    return "\n".join(lines) + "\n"


TRIPS = {"cal_a": -12.158, "cal_b": -12.256, "data_a": -11.377, "data_b": -11.475}


def test_trips_are_read_by_name():
    assert calibration.trips(log_text(TRIPS)) == pytest.approx(TRIPS)


def test_cal_shift_takes_the_worse_comparator_in_both_orders():
    assert calibration.cal_shift(TRIPS) == pytest.approx(0.781)
    swapped = {"cal_a": -12.256, "cal_b": -12.158, "data_a": -11.475, "data_b": -11.377}
    assert calibration.cal_shift(swapped) == pytest.approx(0.781)
    opposite = dict(TRIPS, cal_b=-9.0)
    assert calibration.cal_shift(opposite) == pytest.approx(2.475)


def test_search_without_flip_raises():
    with pytest.raises(ValueError, match="no flip"):
        calibration.trips(log_text(TRIPS, cal_b={"ones": 0, "zeros": 12}))


def test_undecided_comparator_raises():
    with pytest.raises(ValueError, match="undecided"):
        calibration.trips(log_text(TRIPS, data_a={"undecided": 2}))


def test_missing_figure_raises():
    text = "\n".join(line for line in log_text(TRIPS).splitlines() if not line.startswith("data_b_trip"))
    with pytest.raises(ValueError, match="data_b_trip_mv"):
        calibration.trips(text)


def test_figures_keep_the_last_value():
    assert bench.figures("x = 1\nx = 2.5e-3\n", ["x"]) == {"x": 2.5e-3}


def test_read_time_follows_each_clock():
    assert bench.read_time("a", 1) == pytest.approx(bench.edge_time("a", 2) + bench.READ_LEAD)
    assert bench.edge_time("b", 0) - bench.edge_time("a", 0) == pytest.approx(bench.PERIOD / 2)
    with pytest.raises(ValueError):
        bench.trim_sources("a", 64)


@pytest.mark.spice
def test_mismatched_copies_run_in_ngspice(tmp_path):
    netlist = spice.bench_netlist("tt", bench.CELLS)
    copies = ""
    for side in bench.SIDES:
        for cell in ("rx_comparator", "rx_input_switch"):
            copies += mismatch.apply(netlist, cell, mismatch.LANE_SEED, suffix=f"_{side}")[0]
    deck = ("mismatched comparators at their operating point\n" + netlist + copies
            + spice.kit_schematic_cells(bench.KIT)
            + bench.front_end(comparators=("rx_comparator_a", "rx_comparator_b"),
                              switches=("rx_input_switch_a", "rx_input_switch_b"))
            + ".control\nop\nprint @n.xcomp_a.ninp[delvtrand] @n.xcomp_b.ninp[delvtrand]\n.endc\n.end\n")
    log = spice.run(deck, tmp_path, "op")
    values = bench.figures(log.replace("@n.xcomp_a.ninp[delvtrand]", "draw_a")
                           .replace("@n.xcomp_b.ninp[delvtrand]", "draw_b"), ["draw_a", "draw_b"])
    assert values["draw_a"] != values["draw_b"]
    assert 0 < abs(values["draw_a"]) < 0.06
