import pytest

from bhalane import datasheet

HEADER = "row,where,value,unit,netlist\n"
SPECS = [
    {"name": "prbs_typical", "about": "PRBS7 bit errors, typical corner",
     "figure": "lane.prbs_errors", "max": 0, "unit": "bits", "corners": ["tt"]},
    {"name": "prbs", "about": "PRBS7 bit errors", "figure": "lane.prbs_errors", "max": 0,
     "unit": "bits"},
    {"name": "model_eye_width", "about": "estimated eye width", "figure": "model.eye_width_ui",
     "min": 0.4, "unit": "UI"},
    {"name": "trim_step", "about": "largest trim step", "figure": "trim_dac.max_step_mv",
     "max": 2.9, "unit": "mV"},
    {"name": "flow_violations", "about": "routing violations", "figure": "flow.route_violations",
     "max": 0},
]


def write(tmp_path, body, comment=""):
    path = tmp_path / "values.csv"
    path.write_text(comment + HEADER + body)
    return path


def test_known_rows(tmp_path):
    path = write(tmp_path, "model_eye_width,ss,0.4438,UI,schematic\n"
                           "trim_step,ff wire_scale=2,2.77,mV,schematic\n",
                 comment="# values of run X on commit abc1234\n")
    comments, values = datasheet.read_values(path)
    assert comments == ["values of run X on commit abc1234"]
    assert [(v.row, v.corner, v.setting, v.value) for v in values] == \
        [("model_eye_width", "ss", "", 0.4438), ("trim_step", "ff", "wire_scale=2", 2.77)]


def test_table_keeps_corners_apart_and_drops_doubled_wires(tmp_path):
    path = write(tmp_path, "prbs,tt,0,bits,schematic\nprbs,ff,3,bits,schematic\n"
                           "prbs_typical,tt,0,bits,schematic\n"
                           "model_eye_width,tt,0.57,UI,schematic\n"
                           "model_eye_width,ss,0.44,UI,schematic\n"
                           "trim_step,ss wire_scale=1,2.43,mV,schematic\n"
                           "trim_step,ss wire_scale=2,2.29,mV,schematic\n")
    _, values = datasheet.read_values(path)
    rows, missing = datasheet.performance(values, SPECS)
    by_figure = {row[0]: row for row in rows}
    prbs = by_figure["PRBS7 bit errors"]
    assert prbs[2] == "at most 0" and prbs[3:6] == ("0", "", "3")
    width = by_figure["Estimated eye width"]
    assert width[3:6] == ("0.57", "0.44", "") and width[6] == "model bench, model"
    assert by_figure["Largest trim step"][3:6] == ("", "2.43", "")
    assert missing == ["flow_violations"]


@pytest.mark.parametrize("body", [
    "model_eye_width,ss,wide,UI,schematic\n",
    "model_eye_width,ss,nan,UI,schematic\n",
    "model_eye_width,xx,0.4,UI,schematic\n",
    "model_eye_width,ss,0.4,UI\n",
    "",
])
def test_garbled_values_raise(tmp_path, body):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, body))


def test_wrong_columns_raise(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nprbs,0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_record_without_header_raises(tmp_path):
    record = write(tmp_path, "prbs,tt,0,bits,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.value_source(tmp_path / "absent.csv", record)


def test_run_values_win_over_the_record(tmp_path):
    run = tmp_path / "run.csv"
    run.write_text(HEADER + "prbs,tt,5,bits,schematic\n")
    record = write(tmp_path, "prbs,tt,0,bits,schematic\n", comment="# record\n")
    values, _ = datasheet.value_source(run, record)
    assert values[0].value == 5
    values, source = datasheet.value_source(tmp_path / "absent.csv", record)
    assert values[0].value == 0 and "record" in source


def test_cursors_of_a_known_pulse():
    item = datasheet.Cursors("test", [0.0, 0.02, 0.5, 0.1, 0.03, 0.0, 0.0, -0.01], 2)
    assert list(item.values) == [0.02, 0.5, 0.1, 0.03, 0.0]
    assert item.later == pytest.approx(0.01)
    assert item.eye == pytest.approx(0.5 - 0.16)
    tap, eye = datasheet.best_de_emphasis(item)
    assert 0.1 < tap < 0.25 and eye > item.eye


def test_channel_cursors_leave_most_of_the_eye():
    item = datasheet.cursors("line alone", samples_per_ui=32)
    assert item.values[0] < 0.01 * item.values[1]
    assert 0.05 < item.values[2] / item.values[1] < 0.2
    assert 0.7 < item.eye / item.values[1] < 0.95


RST = """Registers
---------

=========  =======  ======
Register   Address  Fields
=========  =======  ======
CTRL       0x0      0 start
                    training
WORD_SLIP  0x6      3:0 slip
=========  =======  ======
"""


def test_registers_are_checked_against_the_rtl(tmp_path):
    rst, sv = tmp_path / "logic.rst", tmp_path / "regs.sv"
    rst.write_text(RST)
    sv.write_text("localparam logic [2:0] Ctrl = 3'h0, WordSlip = 3'h6;\n")
    assert datasheet.registers(rst, sv) == [("CTRL", "0x0", "0 start training"),
                                            ("WORD_SLIP", "0x6", "3:0 slip")]
    sv.write_text("localparam logic [2:0] Ctrl = 3'h0, WordSlip = 3'h5;\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.registers(rst, sv)


def test_every_port_needs_a_description():
    described = {"a b": "pair", "vss": "ground"}
    assert datasheet.group_ports(["a", "b", "vss"], described, "cell") == \
        [("`a`, `b`", "pair"), ("`vss`", "ground")]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.group_ports(["a", "b", "c", "vss"], described, "cell")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.group_ports(["a", "vss"], described, "cell")


def test_results_table_alone(tmp_path, capsys):
    path = write(tmp_path, "prbs,tt,0,bits,schematic\nprbs,ss,2,bits,schematic\n", comment="# a run\n")
    assert datasheet.main(["--table", "--values", str(path)]) == 0
    text = capsys.readouterr().out
    assert "| Figure | Unit | Limit | tt | ss | ff | Run |" in text
    assert "| 0 | 2 |" in text


def test_supply_rows_take_both_ripples_at_each_corner():
    Value = datasheet.Value
    values = [Value("supply_ripple_rtl", "tt", "", 23.97, "mV", "schematic"),
              Value("supply_ripple_rtl", "ff", "", 29.5, "mV", "schematic"),
              Value("supply_ripple_same_data", "ff", "", 56.8, "mV", "schematic"),
              Value("supply_ripple_same_data", "ff", "wire_scale=2", 99.0, "mV", "schematic")]
    own, same = datasheet.supply_rows(values)
    assert own[1:4] == ("24.0", "not run", "29.5")
    assert same[1:4] == ("not run", "not run", "56.8")
    assert own[4] == "at most 40" and same[4] == "reported"
