import importlib.util
from pathlib import Path

import pytest

from bhalane import floorplan_loads

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("floorplan", ROOT / "floorplan" / "floorplan.py")
floorplan = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(floorplan)

Block = floorplan.Block
Segment = floorplan.Segment
Wire = floorplan.Wire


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


def test_l_route_runs_across_then_up_on_two_layers():
    route = floorplan.spanning_route([(0, 0), (10, 20)], "M4", "M5", 0.024)
    assert [(piece.layer, piece.start, piece.end) for piece in route] == [
        ("M4", (0, 0), (10, 0)), ("M5", (10, 0), (10, 20))]


@pytest.fixture
def probe_nets(monkeypatch):
    nets = {}
    monkeypatch.setattr(floorplan, "NETS", nets)
    return nets


def _probe_blocks():
    # clear of the landing pads, which start 25 um from the facing edge
    return {"a": Block("a", 1.0, 0.0, 0.0), "b": Block("b", 1.0, 100.0, 0.0),
            "c": Block("c", 1.0, 40.0, 0.0)}


def test_net_load_and_elmore_follow_the_wire_figures(probe_nets):
    probe_nets["probe"] = floorplan.NetPlan("tx", "signal", [["a", "b"]], "probe", 1000.0)
    nets, wires, tree = floorplan.measure_nets({"tx": (_probe_blocks(), {})})
    net = nets["probe"]
    ohms, farads = floorplan.WIRE["signal"]
    assert tree is None and len(wires["tx"]) == 1
    assert net["length_um"] == pytest.approx(100)
    assert net["farads"] == pytest.approx(100 * farads)
    assert net["farads"] == pytest.approx(17.3e-15, rel=1e-3)
    assert net["ohms"] == pytest.approx(3231.5, rel=1e-4)
    # R C / 2: 3.23 kohm and 17.3 fF give 28 ps
    assert net["elmore_ps"] == pytest.approx(28.0, rel=0.01)
    assert net["width_um"] == floorplan.LOWER_WIDTH


@pytest.mark.parametrize("routes", [[["a", "b"], ["a", "c"]], [["a", "c"], ["a", "b"]]])
def test_a_name_for_several_wires_takes_the_longest(probe_nets, routes):
    probe_nets["probe"] = floorplan.NetPlan("tx", "signal", routes, "probe", 1000.0)
    nets, wires, _ = floorplan.measure_nets({"tx": (_probe_blocks(), {})})
    assert nets["probe"]["length_um"] == pytest.approx(100)
    assert sorted(wire.length for wire in wires["tx"]) == pytest.approx([40, 100])


def test_a_minimum_width_net_too_slow_for_its_period_stops(probe_nets):
    # 100 um of signal wire has R C of 56 ps: under a tenth of 1 ns, over a tenth of 100 ps
    probe_nets["probe"] = floorplan.NetPlan("tx", "signal", [["a", "b"]], "probe", 1000.0)
    floorplan.measure_nets({"tx": (_probe_blocks(), {})})
    probe_nets["probe"] = floorplan.NetPlan("tx", "signal", [["a", "b"]], "probe", 100.0)
    with pytest.raises(SystemExit, match="probe"):
        floorplan.measure_nets({"tx": (_probe_blocks(), {})})


def test_nets_of_one_block_take_separate_tracks(probe_nets):
    probe_nets["probe"] = floorplan.NetPlan("tx", "signal", floorplan.copies(3, ["a", "b"]),
                                            "probe", 1000.0)
    _, wires, _ = floorplan.measure_nets({"tx": (_probe_blocks(), {})})
    heights = sorted(wire.segments[0].start[1] for wire in wires["tx"])
    assert heights == pytest.approx([-0.048, 0.0, 0.048])
    assert all(wire.length == pytest.approx(100) for wire in wires["tx"])


def test_more_alike_nets_than_tracks_in_their_blocks_stop(probe_nets):
    # a 1 um block holds its centre and ten pitches either side
    probe_nets["probe"] = floorplan.NetPlan("tx", "signal", floorplan.copies(22, ["a", "b"]),
                                            "probe", 1000.0)
    with pytest.raises(SystemExit, match="no free track"):
        floorplan.measure_nets({"tx": (_probe_blocks(), {})})


# Wire figures

def test_top_metal_figures_a_um():
    ohms, farads = floorplan.top_figures(1.0, True)
    assert ohms == pytest.approx(0.401, rel=1e-3)
    assert farads == pytest.approx(0.347e-15)
    ohms, farads = floorplan.top_figures(4.0, True)
    assert ohms == pytest.approx(0.10025, rel=1e-3)
    assert farads == pytest.approx(0.947e-15)
    # a strap has no shields: plate and fringe
    ohms, farads = floorplan.top_figures(7.0, False)
    assert ohms == pytest.approx(0.0573, rel=1e-3)
    assert farads == pytest.approx(1.55e-15)


def test_committed_pad_straps():
    table, ohms = floorplan_loads.parse()
    # the TX straps add about 2 ohm to the driver's 50
    for name in ("tx_wire_driver_pad", "tx_wire_clock_driver_pad"):
        assert 1.5 < ohms[name] < 2.5
        assert 40e-15 < table[name] < 70e-15
    # the RX straps are narrower, so more ohms and less load a um
    for name in ("rx_wire_pad_comparator", "rx_wire_clock_pad_receiver"):
        assert 5 < ohms[name] < 12
        assert table[name] < table["tx_wire_driver_pad"]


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


def test_a_block_on_a_supply_landing_pad_stops():
    pads = floorplan.landing_pads("rx")
    # a vss bump at (275, 275)
    with pytest.raises(SystemExit, match="vss"):
        floorplan.check_overlaps("rx", {"probe": Block("probe", 4.0, 275.0, 250.0)}, pads)
    floorplan.check_overlaps("rx", {"probe": Block("probe", 4.0, 330.0, 250.0)}, pads)


# Net checks

def test_a_net_through_a_landing_pad_stops():
    pads = floorplan.landing_pads("rx")
    wire = Wire("probe", set(), [Segment("M9", (300.0, 55.0), (340.0, 55.0), 2.0)])
    with pytest.raises(SystemExit, match=r"probe crosses the landing pad of bump d4"):
        floorplan.check_nets("rx", [wire], {}, pads)


def test_a_net_in_the_channels_passes():
    pads = floorplan.landing_pads("rx")
    # up the column channel between d6 and ck, then along the row channel
    wire = Wire("probe", set(), floorplan.pieces([(440.0, 55.0), (440.0, 110.0), (100.0, 110.0)],
                                                 "M8", "M9", 4.0))
    floorplan.check_nets("rx", [wire], {}, pads)
    # the edge of a 4 um run 1 um from a pad still passes, and 1 um into it does not
    near = Wire("probe", set(), [Segment("M9", (440.0, 140.0), (300.0, 140.0), 4.0)])
    floorplan.check_nets("rx", [near], {}, [("vss", (300.0, 173.0))])
    with pytest.raises(SystemExit):
        floorplan.check_nets("rx", [near], {}, [("vss", (300.0, 171.0))])


def test_a_net_may_cross_its_own_bump():
    pads = floorplan.landing_pads("rx")
    strap = [Segment("M9", (385.0, 55.0), (440.0, 55.0), 2.0)]
    floorplan.check_nets("rx", [Wire("strap", {"d6"}, strap)], {}, pads)
    with pytest.raises(SystemExit, match="d6"):
        floorplan.check_nets("rx", [Wire("strap", {"ck"}, strap)], {}, pads)


def test_two_nets_overlapping_on_one_layer_stop():
    first = Wire("first", set(), [Segment("M9", (430.0, 100.0), (450.0, 100.0), 2.0)])
    second = Wire("second", set(), [Segment("M9", (440.0, 90.0), (440.0, 120.0), 1.0)])
    with pytest.raises(SystemExit, match="first overlaps net second on M9"):
        floorplan.check_nets("rx", [first, second], {}, [])
    with pytest.raises(SystemExit, match="second overlaps net first"):
        floorplan.check_nets("rx", [second, first], {}, [])


def test_nets_on_other_layers_or_apart_pass():
    first = Wire("first", set(), [Segment("M8", (430.0, 100.0), (450.0, 100.0), 2.0)])
    second = Wire("second", set(), [Segment("M9", (440.0, 90.0), (440.0, 120.0), 1.0)])
    floorplan.check_nets("rx", [first, second], {}, [])
    # parallel runs 2 um apart between centres, 1 um wide each
    third = Wire("third", set(), [Segment("M8", (430.0, 102.0), (450.0, 102.0), 1.0)])
    fourth = Wire("fourth", set(), [Segment("M8", (430.0, 104.0), (450.0, 104.0), 1.0)])
    floorplan.check_nets("rx", [third, fourth], {}, [])


def test_shields_keep_their_clearance():
    # two 1 um runs 1.05 um apart overlap once the first one's shields are counted
    bare = Wire("first", set(), [Segment("M8", (0.0, 100.0), (20.0, 100.0), 1.0)])
    shielded = Wire("first", set(), [Segment("M8", (0.0, 100.0), (20.0, 100.0), 1.0, 0.08)])
    second = Wire("second", set(), [Segment("M8", (0.0, 101.05), (20.0, 101.05), 1.0)])
    floorplan.check_nets("rx", [bare, second], {}, [])
    with pytest.raises(SystemExit):
        floorplan.check_nets("rx", [shielded, second], {}, [])


def test_nets_meeting_inside_a_block_they_both_join_pass():
    blocks = {"receiver": Block("receiver", 121.0, 457.5, 55.0)}
    strap = Wire("strap", {"receiver"}, [Segment("M9", (495.0, 55.0), (457.5, 55.0), 2.0)])
    trunk = Wire("trunk", {"receiver"}, [Segment("M9", (457.5, 55.0), (457.5, 100.0), 4.0)])
    floorplan.check_nets("rx", [strap, trunk], blocks, [])
    # the same two wires meeting outside the block stop
    strap.segments[0] = Segment("M9", (495.0, 70.0), (450.0, 70.0), 2.0)
    with pytest.raises(SystemExit, match="strap overlaps net trunk"):
        floorplan.check_nets("rx", [strap, trunk], blocks, [])
    # and so do nets that do not both join it
    strap.segments[0] = Segment("M9", (495.0, 55.0), (457.5, 55.0), 2.0)
    strap.pins = set()
    with pytest.raises(SystemExit):
        floorplan.check_nets("rx", [strap, trunk], blocks, [])


# RX clock tree

def _rx_plan():
    # receiver and line where the RX slice puts them
    blocks = {"receiver": Block("receiver", 121.0, 457.5, 55.0),
              "delay_line": Block("delay_line", 49.0, 446.5, 55.0)}
    return blocks, floorplan.bump_centres("rx")


def test_other_lines_sit_at_the_slice_offset_mirrored_right_of_the_clock():
    blocks, bumps = _rx_plan()
    lines = floorplan.lane_lines(blocks, bumps)
    assert len(lines) == 15 and floorplan.DATA_BUMP not in lines
    # d6 at x = 385 puts its line 61.5 um right of its bump
    assert lines["d0"] == pytest.approx((116.5, 55))
    assert lines["d7"] == pytest.approx((446.5, 165))
    assert lines["d8"] == pytest.approx((543.5, 55))
    assert lines["d15"] == pytest.approx((873.5, 165))


def test_tree_reaches_every_line_once():
    blocks, bumps = _rx_plan()
    tree = floorplan.clock_tree(blocks, bumps)
    lines = floorplan.lane_lines(blocks, bumps)
    lines["d6"] = (446.5, 55.0)
    ends = sorted(drop[-1].end for drop in tree.segments["level4"])
    assert ends == sorted(lines.values())
    assert sorted(tree.paths) == sorted(lines)
    assert [len(tree.segments[level]) for level in floorplan.TREE_WIDTH] == [1, 2, 4, 8, 16]


def test_tree_is_balanced_from_its_root():
    blocks, bumps = _rx_plan()
    tree = floorplan.clock_tree(blocks, bumps)
    track = floorplan.TREE_TRACK
    assert tree.root == pytest.approx((495.0, 110.0 + 2 * track))
    # each run crosses half its node's span, then steps down one track to the next level
    assert tree.lengths("level1") == pytest.approx([213.5 + track] * 2)
    assert tree.lengths("level2") == pytest.approx([110 + track] * 4)
    assert tree.lengths("level3") == pytest.approx([55] * 8)
    assert tree.lengths("level4") == pytest.approx([55] * 16)
    # up 50 to the trunk's track, across 37.5, up 15 into the root
    assert tree.lengths("trunk") == pytest.approx([102.5])
    assert list(tree.paths.values()) == pytest.approx([102.5 + 218.5 + 115 + 55 + 55] * 16)


def test_tree_runs_across_on_m8_and_up_on_m9():
    blocks, bumps = _rx_plan()
    tree = floorplan.clock_tree(blocks, bumps)
    for level, segments in tree.segments.items():
        for segment in segments:
            for piece in segment:
                across = piece.start[1] == piece.end[1]
                assert piece.layer == ("M8" if across else "M9")
                assert piece.width == floorplan.TREE_WIDTH[level]


def test_tree_without_its_lines_stops():
    blocks, bumps = _rx_plan()
    del bumps["d15"]
    with pytest.raises(SystemExit):
        floorplan.clock_tree(blocks, bumps)


def _tree(pieces):
    return floorplan.Tree((0, 0), {}, {"level1": [pieces]}, {}, {})


def test_tree_pieces_may_meet_only_at_their_ends():
    # a T: two runs leaving one point on one layer
    floorplan.check_tree(_tree([Segment("M8", (0.0, 0.0), (10.0, 0.0), 1.0),
                                Segment("M8", (0.0, 0.0), (-10.0, 0.0), 1.0)]))
    # a run lying along another shorts past the branch point
    with pytest.raises(SystemExit):
        floorplan.check_tree(_tree([Segment("M8", (0.0, 0.0), (10.0, 0.0), 1.0),
                                    Segment("M8", (0.0, 0.0), (5.0, 0.0), 1.0)]))
    # and so does a drop crossing a run on the same layer
    with pytest.raises(SystemExit):
        floorplan.check_tree(_tree([Segment("M9", (0.0, 0.0), (10.0, 0.0), 1.0),
                                    Segment("M9", (5.0, -5.0), (5.0, 5.0), 1.0)]))


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_near_and_far_lanes_by_path_then_distance(order):
    paths = {"a": 500.0, "b": 510.0, "c": 520.0}
    distances = {"a": 300.0, "b": 10.0, "c": 100.0}
    tree = floorplan.Tree((0, 0), {}, {}, {lane: paths[lane] for lane in order},
                          {lane: distances[lane] for lane in order})
    assert floorplan.near_and_far(tree) == ("a", "c")
    # equal paths go by the straight distance
    tree.paths = {lane: 500.0 for lane in order}
    assert floorplan.near_and_far(tree) == ("b", "a")


def test_whole_floorplan_routes_and_names_its_lanes():
    areas = floorplan.block_areas()
    plans = {die: floorplan.place(die, areas) for die in floorplan.BLOCKS}
    nets, wires, tree = floorplan.measure_nets(plans)
    assert floorplan.near_and_far(tree) == ("d6", "d15")
    text = floorplan.include_text(nets, tree)
    assert "near lane d6" in text and "far lane d15" in text
    # every RX long net but the tree sits inside the slice or on its pad straps
    names = {wire.name.split("[")[0] for wire in wires["rx"]}
    assert {"rx_wire_demux_logic", "rx_wire_ck1_logic", "rx_wire_ck2_tree",
            "rx_wire_code_line", "rx_clock_tree"} <= names
    assert sum(wire.name.startswith("rx_wire_demux_logic") for wire in wires["rx"]) == 8
    assert sum(wire.name.startswith("rx_wire_code_line") for wire in wires["rx"]) == 5


# The include

TREE_NAMES = ["rx_tree_trunk", "rx_tree_level1", "rx_tree_level2", "rx_tree_level3",
              "rx_tree_level4"]


def test_committed_include_gives_every_named_load():
    table, ohms = floorplan_loads.parse()
    for name in ("tx_wire_driver_pad", "tx_wire_clock_driver_pad", "tx_wire_word_stage",
                 "tx_wire_clock_tree", "rx_wire_pad_comparator", "rx_wire_clock_pad_receiver",
                 "rx_wire_receiver_line", "rx_wire_line_buffer", "rx_wire_clock_tree",
                 "rx_wire_clock_tree_b", "rx_wire_divider_demux", "rx_wire_demux_logic",
                 "rx_wire_ck1_logic", "rx_wire_ck2_tree", "rx_wire_code_line", *TREE_NAMES):
        assert 0 < table[name] < 1e-12
        assert ohms[name] > 0
    assert set(ohms) == set(table)
    assert not any("spine" in name for name in table)


def test_committed_include_gives_the_tree():
    table, ohms = floorplan_loads.parse()
    counts = [1, 2, 4, 8, 16]
    total = sum(count * table[name] for count, name in zip(counts, TREE_NAMES))
    # about 2.3 mm of shielded top metal, 1.2 pF
    assert 1.0e-12 < total < 1.4e-12
    # a 55 um drop at 1 um: 22 ohm and 19 fF
    assert ohms["rx_tree_level4"] == pytest.approx(22.05, rel=0.01)
    assert table["rx_tree_level4"] == pytest.approx(19.1e-15, rel=0.01)


def test_include_round_trip(tmp_path):
    path = tmp_path / "loads.sp"
    path.write_text("* a comment\n.param rx_wire_a=12.5f\n.param rx_wire_a_r=1987.379\n"
                    ".param tx_wire_b=0.797f\n")
    assert floorplan_loads.loads(path) == {"rx_wire_a": pytest.approx(12.5e-15),
                                           "tx_wire_b": pytest.approx(0.797e-15)}
    assert floorplan_loads.resistances(path) == {"rx_wire_a": pytest.approx(1987.379)}
    assert floorplan_loads.load("tx_wire_b", path) == pytest.approx(0.797e-15)
    assert floorplan_loads.resistance("rx_wire_a", path) == pytest.approx(1987.379)
    with pytest.raises(KeyError):
        floorplan_loads.load("rx_wire_c", path)
    with pytest.raises(KeyError):
        floorplan_loads.resistance("tx_wire_b", path)


def test_written_include_reads_back(tmp_path):
    nets = {"rx_wire_a": floorplan.figures("rx", "probe", "signal", 0.024, 100.0,
                                           *floorplan.WIRE["signal"])}
    path = tmp_path / "loads.sp"
    path.write_text(floorplan.include_text(nets))
    assert floorplan_loads.load("rx_wire_a", path) == pytest.approx(17.332e-15)
    assert floorplan_loads.resistance("rx_wire_a", path) == pytest.approx(3231.51)


@pytest.mark.parametrize("text", ["* nothing\n", ".param rx_wire_a=12.5p\n",
                                  ".param rx_wire_a=\n", ".param rx_wire_a=1f\n.param rx_wire_a=2f\n",
                                  ".param rx_wire_a=1f\n.param rx_wire_a_r=2f\n",
                                  ".param rx_wire_a=1f\n.param rx_wire_a_r=\n",
                                  ".param rx_wire_a=1f\n.param rx_wire_a_r=two\n",
                                  ".param rx_wire_a=1f\n.param rx_wire_a_r=2\n.param rx_wire_a_r=3\n",
                                  ".param rx_wire_a=1f\n.param rx_wire_b_r=2\n",
                                  ".param rx_wire_a_r=2\n"])
def test_garbled_include_raises(tmp_path, text):
    path = tmp_path / "loads.sp"
    path.write_text(text)
    with pytest.raises(ValueError):
        floorplan_loads.parse(path)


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


def test_wire_temperature_coefficient_is_read_once(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text(".param wire_tc1=0.0039\n.param net=1.5f\n.param net_r=20\n")
    assert floorplan_loads.temperature_coefficient(good) == pytest.approx(3.9e-3)
    assert floorplan_loads.loads(good) == {"net": pytest.approx(1.5e-15)}
    missing = tmp_path / "missing.sp"
    missing.write_text(".param net=1.5f\n")
    with pytest.raises(ValueError, match="wire_tc1"):
        floorplan_loads.temperature_coefficient(missing)
    twice = tmp_path / "twice.sp"
    twice.write_text(".param wire_tc1=0.0039\n.param wire_tc1=0.004\n.param net=1.5f\n")
    with pytest.raises(ValueError, match="wire_tc1"):
        floorplan_loads.temperature_coefficient(twice)
    assert floorplan_loads.temperature_coefficient() == pytest.approx(3.9e-3)
