import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("wire_sweep", Path(__file__).parent.parent / "benches" / "wire_sweep.py")
wire_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_sweep)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_move_is_double_minus_single(tmp_path):
    path = write(tmp_path, "trim_low,ff wire_scale=1.0,-65.9,mV,schematic\n"
                           "trim_low,ff wire_scale=2.0,-52.1,mV,schematic\n")
    values, units = wire_sweep.read_values(path)
    [(row, corner, single, double, move)] = wire_sweep.rows(values)
    assert (row, corner, single, double) == ("trim_low", "ff", -65.9, -52.1)
    assert move == pytest.approx(13.8)
    assert units["trim_low"] == "mV"


def test_order_of_lines_does_not_matter(tmp_path):
    forward = write(tmp_path, "a,tt wire_scale=1.0,1,ps,schematic\na,tt wire_scale=2.0,3,ps,schematic\n")
    first = wire_sweep.rows(wire_sweep.read_values(forward)[0])
    backward = write(tmp_path, "a,tt wire_scale=2.0,3,ps,schematic\na,tt wire_scale=1.0,1,ps,schematic\n")
    assert wire_sweep.rows(wire_sweep.read_values(backward)[0]) == first
    assert first[0][4] == 2


def test_corners_in_tt_ss_ff_order(tmp_path):
    body = "".join(f"a,{corner} wire_scale={scale},1,ps,schematic\n"
                   for corner in ("ff", "tt", "ss") for scale in ("1.0", "2.0"))
    assert [row[1] for row in wire_sweep.rows(wire_sweep.read_values(write(tmp_path, body))[0])] == ["tt", "ss", "ff"]


def test_missing_scale_fails(tmp_path):
    values, _ = wire_sweep.read_values(write(tmp_path, "a,tt wire_scale=1.0,1,ps,schematic\n"))
    with pytest.raises(wire_sweep.SweepError):
        wire_sweep.rows(values)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(wire_sweep.SweepError):
        wire_sweep.read_values(write(tmp_path, "a,tt wire_scale=1.0,nan?,ps,schematic\n"))


def test_where_without_scale_fails(tmp_path):
    with pytest.raises(wire_sweep.SweepError):
        wire_sweep.read_values(write(tmp_path, "a,tt,1,ps,schematic\n"))


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(wire_sweep.SweepError):
        wire_sweep.read_values(tmp_path / "none.csv")
    with pytest.raises(wire_sweep.SweepError):
        wire_sweep.read_values(write(tmp_path, ""))
    (tmp_path / "table.md").write_text("| Row |\n|---|\n| garbled |\n")
    with pytest.raises(wire_sweep.SweepError):
        wire_sweep.read_status(tmp_path / "table.md")


def test_failed_run_shows_in_the_table(tmp_path):
    values, units = wire_sweep.read_values(write(tmp_path, "a,ss wire_scale=1.0,5,ps,schematic\n"
                                                           "a,tt wire_scale=1.0,1,ps,schematic\n"
                                                           "a,tt wire_scale=2.0,2,ps,schematic\n"))
    [first, second] = wire_sweep.rows(values, allow_missing=True)
    assert first == ("a", "tt", 1, 2, 1)
    assert second == ("a", "ss", 5, None, None)
    text = wire_sweep.table(values, units)
    assert "| a | ss | 5 | no value, the run failed | no value, the run failed | ps |" in text


def test_runs_fill_rows_that_values_leave_out(tmp_path):
    for scale, errors in (("1.0", "0"), ("2.0", "3")):
        run = tmp_path / "spec" / "lane" / f"ss_wire_scale_{scale}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"prbs_bits = 128\nprbs_errors = {errors}\nnote = text\n")
    specs = {"prbs": ("lane", "prbs_errors", "bits"), "other": ("lane", "missing_figure", "")}
    values, units = wire_sweep.read_runs(tmp_path, {}, {}, specs)
    assert values == {("prbs", "ss"): {"1.0": 0.0, "2.0": 3.0}}
    assert units == {"prbs": "bits"}


def test_spec_rows_read_the_included_limits():
    rows = wire_sweep.spec_rows()
    assert rows["prbs"] == ("lane", "prbs_errors", "bits")
    assert rows["trim_step"] == ("trim_dac", "max_step_mv", "mV")
