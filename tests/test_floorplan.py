import importlib.util
from pathlib import Path

import pytest

from bhalane import floorplan_loads

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("floorplan", ROOT / "floorplan" / "floorplan.py")
floorplan = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(floorplan)


# Routing

def test_spanning_tree_of_an_l_and_a_branch():
    # three pins in an L: 10 um and 20 um, not the 30 um back to the start
    assert floorplan.spanning_length([(0, 0), (10, 0), (10, 20)]) == pytest.approx(30)
    assert floorplan.spanning_length([(10, 20), (0, 0), (10, 0)]) == pytest.approx(30)
    # the far pin joins (0, 0) by 100 um rather than (3, 4) by 101, in either order
    assert floorplan.spanning_length([(0, 0), (100, 0), (3, 4)]) == pytest.approx(107)
    assert floorplan.spanning_length([(100, 0), (3, 4), (0, 0)]) == pytest.approx(107)


def test_manhattan_takes_both_axes():
    assert floorplan.manhattan((1, 2), (4, -2)) == pytest.approx(7)


def test_net_load_and_elmore_follow_the_wire_figures():
    blocks = {"a": floorplan.Block("a", 1.0, 0.0, 0.0), "b": floorplan.Block("b", 1.0, 100.0, 0.0)}
    saved = dict(floorplan.NETS)
    try:
        floorplan.NETS.clear()
        floorplan.NETS["probe"] = ("tx", "signal", ["a", "b"], "probe")
        net = floorplan.measure_nets({"tx": (blocks, {})})["probe"]
    finally:
        floorplan.NETS.clear()
        floorplan.NETS.update(saved)
    ohms, farads = floorplan.WIRE["signal"]
    assert net["length_um"] == pytest.approx(100)
    assert net["farads"] == pytest.approx(100 * farads)
    assert net["farads"] == pytest.approx(17.3e-15, rel=1e-3)
    # r c L^2 / 2: 3.23 kohm and 17.3 fF give 28 ps
    assert net["elmore_ps"] == pytest.approx(0.5 * 100 * ohms * 100 * farads * 1e12)
    assert net["elmore_ps"] == pytest.approx(28.0, rel=0.01)


# Block sizes

def test_contents_count_fins_and_capacitors_through_the_hierarchy(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt leaf a vss params: unit=2f\n"
                    "N1 a a vss vss nmos_lvt l=20n nfin=3 $ reason\n"
                    "C1 a vss {unit*cap_scale}\n"
                    "Cw_a a vss {0.15f*wire_scale*cap_scale}\n"
                    ".ends leaf\n"
                    ".subckt top a vss\n"
                    "N2 a a vss vss pmos_lvt l=20n nfin=5\n"
                    "X1 a vss leaf\n"
                    "X2 a vss leaf unit=7f\n"
                    "C2 a vss {1p*cap_scale}\n"
                    ".ends top\n")
    cells = floorplan.subcircuits([path])
    fins, farads = floorplan.contents("top", cells)
    assert fins == 11
    # the wire load is not a drawn capacitor
    assert farads == pytest.approx(1e-12 + 2e-15 + 7e-15)


def test_garbled_capacitor_or_missing_cell_raises(tmp_path):
    with pytest.raises(ValueError):
        floorplan.capacitance("{2f}", {})
    with pytest.raises(ValueError):
        floorplan.capacitance("{two*cap_scale}", {})
    with pytest.raises(KeyError):
        floorplan.contents("absent", {})


def test_every_block_of_the_plan_has_a_size():
    areas = floorplan.block_areas()
    for die in floorplan.BLOCKS.values():
        for parts in die.values():
            for part in parts:
                assert areas[part] > 0
    # the driver's 950 fins at the stated density
    assert areas["tx_driver"] == pytest.approx(950 * floorplan.FIN_AREA / 0.25)


# The include

def test_committed_include_gives_every_named_load():
    table = floorplan_loads.loads()
    for name in ("tx_wire_driver_pad", "tx_wire_word_stage", "tx_wire_clock_tree",
                 "rx_wire_pad_comparator", "rx_wire_receiver_line", "rx_wire_line_buffer",
                 "rx_wire_clock_tree"):
        assert 0 < table[name] < 1e-12


def test_include_round_trip(tmp_path):
    path = tmp_path / "loads.sp"
    path.write_text("* a comment\n.param rx_wire_a=12.5f\n.param tx_wire_b=0.797f\n")
    assert floorplan_loads.loads(path) == {"rx_wire_a": pytest.approx(12.5e-15),
                                           "tx_wire_b": pytest.approx(0.797e-15)}
    assert floorplan_loads.load("tx_wire_b", path) == pytest.approx(0.797e-15)
    with pytest.raises(KeyError):
        floorplan_loads.load("rx_wire_c", path)


@pytest.mark.parametrize("text", ["* nothing\n", ".param rx_wire_a=12.5p\n",
                                  ".param rx_wire_a=\n", ".param rx_wire_a=1f\n.param rx_wire_a=2f\n"])
def test_garbled_include_raises(tmp_path, text):
    path = tmp_path / "loads.sp"
    path.write_text(text)
    with pytest.raises(ValueError):
        floorplan_loads.loads(path)


def test_missing_include_raises(tmp_path):
    with pytest.raises(OSError):
        floorplan_loads.loads(tmp_path / "absent.sp")
    with pytest.raises(FileNotFoundError):
        floorplan_loads.include(tmp_path / "absent.sp")


def test_wire_scale_from_the_tool(monkeypatch):
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
    assert floorplan_loads.wire_scale() == 1.0
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2")
    assert floorplan_loads.wire_scale() == 2.0
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "two")
    with pytest.raises(ValueError):
        floorplan_loads.wire_scale()


# Clock spine

def _rx_plan():
    blocks = {"receiver": floorplan.Block("receiver", 1.0, 460.0, 55.0),
              "delay_line": floorplan.Block("delay_line", 1.0, 445.0, 55.0)}
    return blocks, floorplan.bump_centres("rx")


def test_other_lines_sit_at_the_slice_offset_mirrored_right_of_the_clock():
    blocks, bumps = _rx_plan()
    lines = floorplan.lane_lines(blocks, bumps)
    assert len(lines) == 15 and floorplan.DATA_BUMP not in lines
    # d6 at x = 385 puts its line 60 um right of its bump
    assert lines["d4"] == pytest.approx((275 + 60, 55))
    assert lines["d7"] == pytest.approx((385 + 60, 165))
    assert lines["d8"] == pytest.approx((605 - 60, 55))
    assert lines["d15"] == pytest.approx((935 - 60, 165))


def test_spine_runs_and_drops():
    blocks, bumps = _rx_plan()
    runs = floorplan.spine(blocks, bumps)
    # left to d0's line at 115, right to d14's at 875, one row pitch down to the second row
    assert runs["rx_wire_clock_spine_left"][0] == pytest.approx(460 - 115)
    assert runs["rx_wire_clock_spine_right"][0] == pytest.approx(875 - 460)
    assert runs["rx_wire_clock_spine_drop"][0] == pytest.approx(110)
    assert len(runs["rx_wire_clock_spine_drop"][1]) == 8


def test_spine_without_its_lines_raises():
    blocks, bumps = _rx_plan()
    del bumps["d15"]
    with pytest.raises(SystemExit):
        floorplan.spine(blocks, bumps)


def test_committed_include_gives_the_spine():
    table = floorplan_loads.loads()
    _, farads = floorplan.WIRE["spine"]
    total = (table["rx_wire_clock_spine_left"] + table["rx_wire_clock_spine_right"]
             + 8 * table["rx_wire_clock_spine_drop"])
    # about 1.6 mm of spine along the row and down to the second row
    assert 1400 < total / farads < 1800
