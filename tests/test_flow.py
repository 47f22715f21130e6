"""Readings of the flow bench's reports."""

import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing.log").read_text()


def drop_section(text, title):
    return re.sub(rf"^== {title}\n.*?(?=^== |\Z)", "", text, flags=re.M | re.S)


# Worst slack

def test_worst_slacks_known():
    assert flow.worst_slacks(flow.section(TIMING, "worst slack")) == {"setup": 12.345, "hold": 3.5}


def test_worst_slacks_either_order():
    lines = ["worst slack min -7.25", "worst slack max 40"]
    assert flow.worst_slacks("\n".join(lines)) == {"setup": 40.0, "hold": -7.25}
    assert flow.worst_slacks("\n".join(reversed(lines))) == {"setup": 40.0, "hold": -7.25}


@pytest.mark.parametrize("text", [
    "worst slack max 12.3",
    "worst slack max 12.3\nworst slack min INF",
    "worst slack max 1\nworst slack max 2\nworst slack min 3",
    "",
])
def test_worst_slacks_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# Word line arrivals

def test_word_arrivals_known():
    # the latest is d[3] launched by the falling edge, the earliest d[0] by the rising edge
    assert flow.word_arrivals(TIMING) == pytest.approx({"min": 40.0, "max": 71.0})


def test_path_arrivals_take_off_edge_and_source_latency():
    arrivals = flow.path_arrivals(flow.section(TIMING, "word fall max"))
    assert arrivals == pytest.approx({"d[0]": 61.0, "d[1]": 63.0, "d[2]": 65.0, "d[3]": 71.0})


def reverse_paths(text, title):
    section = flow.section(text, title)
    first, *paths = section.split("Startpoint:")
    return text.replace(section, first + "".join("Startpoint:" + path for path in reversed(paths)))


def test_word_arrivals_worst_in_either_order():
    reordered = reverse_paths(reverse_paths(TIMING, "word fall max"), "word rise min")
    assert flow.word_arrivals(reordered) == pytest.approx({"min": 40.0, "max": 71.0})


def test_word_arrivals_missing_section():
    with pytest.raises(flow.FlowError):
        flow.word_arrivals(drop_section(TIMING, "word fall min"))


def test_word_arrivals_missing_line():
    section = flow.section(TIMING, "word rise max")
    short = "Startpoint:".join(section.split("Startpoint:")[:-1])
    with pytest.raises(flow.FlowError):
        flow.word_arrivals(TIMING.replace(section, short))


def test_word_arrivals_garbled_path():
    with pytest.raises(flow.FlowError):
        flow.word_arrivals(TIMING.replace("data arrival time", "data arival time", 1))


# Doubled wires

DOUBLED = "doubled rc "


def test_doubled_sections_known():
    # the latest is d[1] launched by the falling edge, the earliest d[0] by the falling edge
    assert flow.worst_slacks(flow.section(TIMING, DOUBLED + "worst slack")) == {"setup": -4.125, "hold": 2.75}
    assert flow.word_arrivals(TIMING, DOUBLED) == pytest.approx({"min": 147.25, "max": 197.5})


def test_path_arrivals_take_off_retimed_edge_and_negative_latency():
    arrivals = flow.path_arrivals(flow.section(TIMING, DOUBLED + "word fall min"))
    assert arrivals == pytest.approx({"d[0]": 147.25, "d[1]": 153.0, "d[2]": 155.5, "d[3]": 154.0})


def test_doubled_worst_in_either_order():
    reordered = reverse_paths(reverse_paths(TIMING, DOUBLED + "word fall max"), DOUBLED + "word fall min")
    assert flow.word_arrivals(reordered, DOUBLED) == pytest.approx({"min": 147.25, "max": 197.5})


def test_doubled_and_drawn_sections_stay_apart():
    without_doubled = drop_section(TIMING, DOUBLED + "word rise max")
    assert flow.word_arrivals(without_doubled) == pytest.approx({"min": 40.0, "max": 71.0})
    with pytest.raises(flow.FlowError):
        flow.word_arrivals(without_doubled, DOUBLED)
    with pytest.raises(flow.FlowError):
        flow.word_arrivals(drop_section(TIMING, "word rise max"))


@pytest.mark.parametrize("old, new", [
    ("worst slack max -4.125", "worst slack max -4.1.25"),
    ("worst slack min 2.750", ""),
])
def test_doubled_worst_slack_garbled(old, new):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(flow.section(TIMING.replace(old, new), DOUBLED + "worst slack"))


def fake_timing(tmp_path, monkeypatch, text, written=("TIMING_READBACK", "TIMING_DOUBLED_SPEF")):
    """time_corner on a canned log, with the timer writing only the files named."""
    contents = {"TIMING_READBACK": (CASES / "flow_readback.sdc").read_text(), "TIMING_DOUBLED_SPEF": ""}

    def run(command, log, cwd, env):
        assert env["TIMING_RCX_RULES"] == "rules"
        for variable in written:
            Path(env[variable]).write_text(contents[variable])
        return text
    monkeypatch.setattr(flow, "run_logged", run)
    return flow.time_corner("slow", ["cells.lib"], "rules", tmp_path, tmp_path, {})


def test_time_corner_reads_both_wire_scales(tmp_path, monkeypatch):
    timed, derate = fake_timing(tmp_path, monkeypatch, TIMING)
    slacks, arrivals = timed[""]
    assert slacks == {"setup": 12.345, "hold": 3.5}
    assert arrivals == pytest.approx({"min": 40.0, "max": 71.0})
    slacks, arrivals = timed[DOUBLED]
    assert slacks == {"setup": -4.125, "hold": 2.75}
    assert arrivals == pytest.approx({"min": 147.25, "max": 197.5})
    assert derate == pytest.approx(5.0)


def test_time_corner_without_doubled_spef_fails(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError, match="doubled_rc.spef"):
        fake_timing(tmp_path, monkeypatch, TIMING, ["TIMING_READBACK"])


def test_time_corner_without_doubled_section_fails(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError, match="doubled rc worst slack"):
        fake_timing(tmp_path, monkeypatch, drop_section(TIMING, DOUBLED + "worst slack"))


# Derate read back from the timer

def test_derate_known():
    assert flow.derate_pct((CASES / "flow_readback.sdc").read_text()) == pytest.approx(5.0)


@pytest.mark.parametrize("lines", [
    ["set_timing_derate -early -cell_delay 0.97", "set_timing_derate -early -net_delay 0.95",
     "set_timing_derate -late 1.05"],
    ["set_timing_derate -early 0.95", "set_timing_derate -late -net_delay 1.05",
     "set_timing_derate -late -cell_delay 1.03"],
])
def test_derate_smallest_in_either_order(lines):
    assert flow.derate_pct("\n".join(lines)) == pytest.approx(3.0)
    assert flow.derate_pct("\n".join(reversed(lines))) == pytest.approx(3.0)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.95",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late 1.05",
    "",
])
def test_derate_missing(text):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


# Route

def test_route_violations():
    metrics = json.loads((CASES / "flow_route.json").read_text())
    assert flow.route_violations(metrics) == 0
    assert flow.route_violations(dict(metrics, detailedroute__route__drc_errors=3)) == 3


def test_route_violations_missing():
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__wirelength": 9876})


# Bench

def test_bench_fails_without_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_arrival_gap_takes_the_worst_corner():
    figures = {"word_arrival_typical_max_ps": 130.0, "word_arrival_slow_max_ps": 200.0,
               "word_arrival_fast_max_ps": 99.0}
    table = {"tt": 132.1, "ss": 191.7, "ff": 99.2}
    assert flow.arrival_gap(figures, table) == pytest.approx(8.3)
    swapped = {"tt": 191.7, "ss": 132.1, "ff": 99.2}
    assert flow.arrival_gap(figures, swapped) == pytest.approx(67.9)


def test_arrival_gap_without_a_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.arrival_gap({"word_arrival_slow_max_ps": 200.0}, {"tt": 1, "ss": 2, "ff": 3})
