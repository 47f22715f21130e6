#!/usr/bin/env python3
"""Floorplan of one bhalane slice on each die, and the long-net loads that it sets.

Both dies carry the same 110 um bump map at the die edge (y = 0 is the edge that faces the
other die). The slice is data lane 6 and the clock lane, whose bumps sit side by side in the
first row, and its blocks are placed in the channel between those two bumps. The pad nets are
straps on the top metal, the RX clock reaches every lane's delay line through a balanced tree
in the row channel, and the nets inside the slice are the rectilinear spanning trees of their
pins. Every net is checked against the landing pads and the other nets, and its width, R and
C are written as a SPICE include of .param lines.
"""

import argparse
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
WORD_STAGE = ROOT / "benches" / "kit_word_stage.sp"
KIT_CDL = Path("asap7") / "netlist" / "asap7sc7p5t_28_L.cdl"

# Bumps
PITCH = 110.0
COLUMNS = 9
ROWS = 4
# landing pad with the ESD diodes under it; no block is placed on it and no net crosses it
LANDING = 60.0
BUMP_MAP = {
    "tx": [["d0", "d2", "d4", "d6", "ck", "d8", "d10", "d12", "d14"],
           ["d1", "d3", "d5", "d7", "vss", "d9", "d11", "d13", "d15"],
           ["vss", "vddq", "vss", "vddq", "vss", "vddq", "vss", "vddq", "vss"],
           ["vdd", "vss", "vdd", "vss", "vdd", "vss", "vdd", "vss", "vdd"]],
    "rx": [["d0", "d2", "d4", "d6", "ck", "d8", "d10", "d12", "d14"],
           ["d1", "d3", "d5", "d7", "vss", "d9", "d11", "d13", "d15"],
           ["vss", "vdd", "vss", "vdd", "vss", "vdd", "vss", "vdd", "vss"],
           ["vdd", "vss", "vdd", "vss", "vdd", "vss", "vdd", "vss", "vdd"]],
}
DATA_BUMP = "d6"
CLOCK_BUMP = "ck"
# bump row, counted from the facing edge, whose centre line the slice's blocks sit on
SLICE_ROW = 0

# Block area rule: the kit's INVx4 is 0.324 um x 0.27 um for 24 fins (1x LEF), and analog
# blocks are drawn at 25% of that density for matching, guard rings and their own routing.
# Kit logic cells keep 70%. Capacitors are finger capacitors at 2 fF/um^2 over the devices'
# area, and the driver supply's decap is MOS decap at 10 fF/um^2.
FIN_AREA = 0.324 * 0.27 / 24
ANALOG_UTILISATION = 0.25
LOGIC_UTILISATION = 0.70
CAP_DENSITY = 2e-15
DECAP_DENSITY = 10e-15
DECAP = 100e-12
# RX training logic (word former, checker, sequencer, registers), estimated as about 150
# flip-flops and 300 gates until the flow gives its area
RX_LOGIC_AREA = 120.0
GAP = 2.0
GRID = 1.0

# Nets inside the slice: R and C a um from the set_wire_rc lines of the kit's
# platforms/asap7/setRC.tcl (there in kohm/um and fF/um), signal 3.23151E-02 and 1.73323E-01,
# clock 5.13971E-02 and 1.44549E-01, at minimum width. They are drawn across on M4 and up on
# M5, at those layers' width and pitch in the kit's 1x tech LEF.
WIRE = {"signal": (32.3151, 0.173323e-15), "clock": (51.3971, 0.144549e-15)}
LOWER_ACROSS = "M4"
LOWER_UP = "M5"
LOWER_WIDTH = 0.024
LOWER_PITCH = 0.048
LOWER_TRACKS = 16

# Top metal. setRC.tcl stops at M7, so M8 and M9 take M7's sheet resistance (12.53 ohm/um at
# 32 nm, 0.40 ohm/sq), which is pessimistic for the top layers. A shielded wire has M7's
# 0.147 fF/um for its two sidewalls to grounded shields at minimum spacing, plus 0.20 fF/um^2
# of plate to the layer below (relative permittivity 2.7 over 0.12 um). An unshielded strap
# keeps the plate and takes 0.15 fF/um of fringe for its two edges, about the shielded
# sidewalls, because an open edge couples down to the layer below and across to whatever
# runs beside it.
TOP_SHEET = 12.5311 * 0.032
SHIELDED_SIDEWALL = 0.147e-15
TOP_PLATE = 0.20e-15
STRAP_FRINGE = 0.15e-15
# M8 and M9 minimum width and spacing; a shield is one minimum-width wire
TOP_SPACE = 0.04
SHIELD_WIDTH = 0.04

# Pad straps on M9, um wide. The TX straps carry the termination current, so their R adds
# to the driver's 50 ohm source impedance: 7 um holds the 34 um run to about 2 ohm. The RX
# straps carry no DC current because the termination sits at the bump. Their R only feeds
# the switches' or the receiver's input (about 8 ohm into the receiver's 200 fF is 1.5 ps),
# so 2 um is enough, and it puts about a third of a 7 um strap's capacitance on the pad.
STRAP_WIDTH = {"tx_wire_driver_pad": 7.0, "tx_wire_clock_driver_pad": 7.0,
               "rx_wire_pad_comparator": 2.0, "rx_wire_clock_pad_receiver": 2.0}

# Wire resistance rises with temperature as copper's does (0.39% a kelvin), so a wire is about
# 30% more resistive at 105 C than at 25 C and 10% less at 0 C.
WIRE_TC1 = 3.9e-3

# RX clock tree, shielded, um wide a level. Level 3 is 2 um so that each column's pair of
# drops gets full-swing edges from the level-1 repeater at ss.
TREE_WIDTH = {"trunk": 4.0, "level1": 4.0, "level2": 2.0, "level3": 2.0, "level4": 1.0}
# The tree's runs across the row channel sit on their own tracks, 5 um apart, which clears
# a 4 um run and its shields from the next.
TREE_TRACK = 5.0
# The tree runs across on M8 and up on M9, the kit's preferred directions. M9 alone cannot
# hold it: every column's drops span the row channel and would cross the runs above them.
TREE_ACROSS = "M8"
TREE_UP = "M9"
STRAP_LAYER = "M9"

BLOCKS = {
    "tx": {"driver": ["tx_driver"], "predriver": ["tx_predriver"], "mux2": ["tx_mux2"],
           "mux4": ["tx_mux4"], "word_stage": ["kit:word_stage"],
           "div4": ["clock_divider"], "div2": ["clock_divider"], "div1": ["clock_divider"],
           "clock_driver": ["tx_driver"], "clock_predriver": ["tx_predriver"],
           "clock_mux2": ["tx_mux2"], "decap": ["decap"]},
    "rx": {"switch_a": ["rx_input_switch"], "switch_b": ["rx_input_switch"],
           "comparator_a": ["rx_comparator"], "comparator_b": ["rx_comparator"],
           "demux_a": ["rx_demux"], "demux_b": ["rx_demux"], "bias": ["rx_bias"],
           "div4": ["clock_divider"], "div2": ["clock_divider"], "div1": ["clock_divider"],
           "receiver": ["rx_clock_receiver"], "delay_line": ["rx_delay_line"],
           "buffer": ["rx_clock_buffer"], "logic": ["logic"]},
}


@dataclass
class NetPlan:
    die: str
    kind: str          # signal, clock or strap
    routes: list       # pins of each wire that the name stands for
    about: str
    period_ps: float   # bit time or clock period of the signal


def copies(count, pins):
    return [list(pins) for _ in range(count)]


# A pin is a block or a bump. A name that stands for several alike wires carries the longest.
NETS = {
    "tx_wire_driver_pad": NetPlan("tx", "strap", [[DATA_BUMP, "driver"]],
                                  "driver to the data bump", 62.5),
    "tx_wire_clock_driver_pad": NetPlan("tx", "strap", [[CLOCK_BUMP, "clock_driver"]],
                                        "clock driver to the clock bump", 125.0),
    "tx_wire_word_stage": NetPlan("tx", "signal", copies(4, ["word_stage", "mux4"]),
                                  "8:4 stage to the 4:2 mux, each of d0 to d3", 250.0),
    "tx_wire_clock_tree": NetPlan("tx", "clock", copies(2, ["div4", "mux4", "div2"]),
                                  "ck4 from its divider to the 4:2 mux and the next divider,"
                                  " and ck4b alike", 250.0),
    "rx_wire_pad_comparator": NetPlan("rx", "strap", [[DATA_BUMP, "switch_a", "switch_b"]],
                                      "data bump to both calibration switches", 62.5),
    "rx_wire_clock_pad_receiver": NetPlan("rx", "strap", [[CLOCK_BUMP, "receiver"]],
                                          "clock bump to the clock receiver", 125.0),
    "rx_wire_receiver_line": NetPlan("rx", "clock", [["receiver", "delay_line"]],
                                     "clock receiver to the delay line", 125.0),
    "rx_wire_line_buffer": NetPlan("rx", "clock", [["delay_line", "buffer"]],
                                   "delay line to the clock buffer", 125.0),
    "rx_wire_clock_tree": NetPlan("rx", "clock",
                                  [["buffer", "comparator_a", "demux_a", "div4"]],
                                  "ck from the buffer to comparator A, demux A and the divider",
                                  125.0),
    "rx_wire_clock_tree_b": NetPlan("rx", "clock",
                                    [["buffer", "comparator_b", "demux_b", "div4"]],
                                    "ckb from the buffer to comparator B, demux B and the"
                                    " divider", 125.0),
    "rx_wire_divider_demux": NetPlan("rx", "clock",
                                     copies(2, ["div4", "demux_a", "demux_b", "div2"]),
                                     "ck4 from its divider to both demuxes and the next"
                                     " divider, and ck4b alike", 250.0),
    "rx_wire_demux_logic": NetPlan("rx", "signal",
                                   copies(4, ["demux_a", "logic"])
                                   + copies(4, ["demux_b", "logic"]),
                                   "each demux output to the logic, the longest of the eight",
                                   500.0),
    "rx_wire_ck1_logic": NetPlan("rx", "clock", [["div1", "logic"]],
                                 "ck1 from its divider to the logic", 1000.0),
    "rx_wire_ck2_tree": NetPlan("rx", "clock",
                                copies(2, ["div2", "demux_a", "demux_b", "div1", "logic"]),
                                "ck2 from its divider to both demuxes, the ck1 divider and the"
                                " logic, and ck2b alike", 500.0),
    "rx_wire_code_line": NetPlan("rx", "signal", copies(5, ["logic", "delay_line"]),
                                 "each Gray delay-code line from the logic to the delay line",
                                 1000.0),
}

TREE_ABOUT = {
    "trunk": "clock tree trunk from the receiver to the root",
    "level1": "one clock tree level-1 segment, root to a group of four columns",
    "level2": "one clock tree level-2 segment, group to a pair of columns",
    "level3": "one clock tree level-3 segment, pair to a column",
    "level4": "one clock tree level-4 drop, row channel to a lane's delay line",
}


@dataclass
class Block:
    name: str
    area: float
    x: float = 0.0
    y: float = 0.0

    @property
    def side(self):
        """Side of the square block, rounded up to the placement grid."""
        return GRID * math.ceil(math.sqrt(self.area) / GRID)

    def box(self):
        half = self.side / 2
        return (self.x - half, self.y - half, self.x + half, self.y + half)


@dataclass
class Segment:
    """A straight piece of wire; clearance is kept on both sides for its shields."""
    layer: str
    start: tuple
    end: tuple
    width: float
    clearance: float = 0.0

    @property
    def length(self):
        return manhattan(self.start, self.end)

    def box(self, clear=True):
        half = self.width / 2 + (self.clearance if clear else 0.0)
        (x0, y0), (x1, y1) = self.start, self.end
        return (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


@dataclass
class Wire:
    """One drawn wire: its name for messages, the blocks and bumps it joins, its pieces."""
    name: str
    pins: set
    segments: list = field(default_factory=list)

    @property
    def length(self):
        return sum(segment.length for segment in self.segments)


# Block sizes

def number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def subcircuits(paths):
    """Subcircuit name -> (default params, element lines), continuation lines joined."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
            header = match.group(2)
            params = dict(re.findall(r"(\w+)=(\S+)", header.partition("params:")[2]))
            lines = [line.split("$")[0].strip() for line in match.group(3).splitlines()]
            found[match.group(1).lower()] = (params, [line for line in lines
                                                      if line and line[0] not in "*."])
    return found


def expression(text, params):
    """A number, or a {...} expression of numbers and the subcircuit's params."""
    body = text.strip("{}")
    for name in sorted(params, key=len, reverse=True):
        body = re.sub(rf"\b{name}\b", f"({number(params[name])!r})", body)
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", body):
        raise ValueError(f"cannot evaluate {text!r}")
    return float(eval(body, {"__builtins__": {}}, {}))


def capacitance(value, params):
    """A capacitor's value, {number*cap_scale} or {param*cap_scale}, at nominal."""
    factors = value.strip("{}").split("*")
    if factors[1:] != ["cap_scale"]:
        raise ValueError(f"capacitor value {value} is not {{C*cap_scale}}")
    return number(params.get(factors[0], factors[0]))


def contents(name, cells, params=None):
    """(fins, device farads) of a subcircuit and everything it instantiates."""
    if name not in cells:
        raise KeyError(f"no subcircuit {name}")
    defaults, lines = cells[name]
    params = {**defaults, **(params or {})}
    fins, farads = 0, 0.0
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N":
            found = re.search(r"\bnfin=(\S+)", line)
            if not found:
                raise ValueError(f"device without nfin in {name}: {line}")
            fins += round(expression(found.group(1), params))
        elif kind == "C" and not words[0].lower().startswith("cw"):
            farads += capacitance(words[3], params)
        elif kind == "X":
            given = dict(word.split("=", 1) for word in words if "=" in word)
            child = [word for word in words if "=" not in word][-1].lower()
            more_fins, more_farads = contents(child, cells, given)
            fins += more_fins
            farads += more_farads
    return fins, farads


def kit_fins(path, cdl, name="word_stage_core"):
    """Fins of the kit cells that one subcircuit of a netlist instantiates."""
    cells = subcircuits([cdl])
    body = subcircuits([path]).get(name)
    if body is None:
        raise SystemExit(f"{path} defines no subcircuit {name}")
    fins = 0
    for line in body[1]:
        if line.startswith("X"):
            cell = line.split()[-1].lower()
            if cell not in cells:
                raise SystemExit(f"{name} instantiates {cell}, which is not a kit cell")
            fins += sum(int(value) for value in
                        re.findall(r"\bnfin=(\d+)", "\n".join(cells[cell][1])))
    return fins


def block_areas():
    """Area of every kind of block in um^2, by the rule above."""
    cells = subcircuits(sorted(ANALOG.glob("*.sp")))
    areas = {}
    for die in BLOCKS.values():
        for parts in die.values():
            for part in parts:
                if part in areas:
                    continue
                if part == "kit:word_stage":
                    pdk = os.environ.get("PDK_ROOT")
                    if not pdk:
                        raise SystemExit("PDK_ROOT is not set; the word stage's kit cells are read there")
                    fins = kit_fins(WORD_STAGE, Path(pdk) / KIT_CDL)
                    areas[part] = fins * FIN_AREA / LOGIC_UTILISATION
                elif part == "decap":
                    areas[part] = DECAP / DECAP_DENSITY
                elif part == "logic":
                    areas[part] = RX_LOGIC_AREA
                else:
                    fins, farads = contents(part, cells)
                    areas[part] = fins * FIN_AREA / ANALOG_UTILISATION + farads / CAP_DENSITY
    return areas


# Placement

def bump_centres(die):
    return {name: (PITCH / 2 + PITCH * column, PITCH / 2 + PITCH * row)
            for row, names in enumerate(BUMP_MAP[die]) for column, name in enumerate(names)
            if name.startswith(("d", "ck"))}


def landing_pads(die):
    """(bump name, centre) of every bump, supplies included."""
    return [(name, (PITCH / 2 + PITCH * column, PITCH / 2 + PITCH * row))
            for row, names in enumerate(BUMP_MAP[die]) for column, name in enumerate(names)]


def landing_box(centre):
    half = LANDING / 2
    return (centre[0] - half, centre[1] - half, centre[0] + half, centre[1] + half)


def abut(blocks, names, start, y, direction):
    """Places blocks in a row at height y from start, each GAP after the last, along direction."""
    edge = start
    for name in names:
        block = blocks[name]
        edge += direction * GAP
        block.x, block.y = edge + direction * block.side / 2, y
        edge += direction * block.side


def place(die, areas):
    """Blocks of one die around the data and clock bumps."""
    blocks = {name: Block(name, sum(areas[part] for part in parts))
              for name, parts in BLOCKS[die].items()}
    bumps = bump_centres(die)
    data_x = bumps[DATA_BUMP][0]
    clock_x = bumps[CLOCK_BUMP][0]
    data_y = clock_y = PITCH / 2 + PITCH * SLICE_ROW
    # the channel between the two landing pads
    data_edge = data_x + LANDING / 2
    clock_edge = clock_x - LANDING / 2

    if die == "tx":
        abut(blocks, ["driver", "predriver", "mux2", "mux4"], data_edge, data_y, +1)
        abut(blocks, ["clock_driver", "clock_predriver", "clock_mux2"], clock_edge, clock_y, -1)
        mux2, mux4 = blocks["mux2"], blocks["mux4"]
        below = data_y + blocks["driver"].side / 2 + GAP
        abut(blocks, ["div4", "div2", "div1"], mux2.x - mux2.side / 2 - GAP,
             below + blocks["div4"].side / 2, +1)
        word = blocks["word_stage"]
        word.x, word.y = mux4.x, data_y - blocks["driver"].side / 2 - GAP - word.side / 2
        # decap under the slice's supply bumps, between rows 2 and 3
        decap = blocks["decap"]
        decap.x, decap.y = (data_x + clock_x) / 2, 3 * PITCH
    else:
        comparator = blocks["comparator_a"].side
        abut(blocks, ["switch_a", "comparator_a", "demux_a"], data_edge,
             data_y - comparator / 2 - GAP / 2, +1)
        abut(blocks, ["switch_b", "comparator_b", "demux_b"], data_edge,
             data_y + comparator / 2 + GAP / 2, +1)
        abut(blocks, ["receiver", "delay_line", "buffer"], clock_edge, clock_y, -1)
        bias = blocks["bias"]
        bias.x = blocks["comparator_b"].x
        bias.y = blocks["comparator_b"].box()[3] + GAP + bias.side / 2
        abut(blocks, ["div4", "div2", "div1"], bias.box()[2], bias.y, +1)
        # logic in the row channel beside the slice
        logic = blocks["logic"]
        logic.x, logic.y = (data_x + clock_x) / 2, data_y + PITCH / 2
    check_overlaps(die, blocks, landing_pads(die))
    return blocks, bumps


def overlap(first, second):
    """The common part of two boxes (x0, y0, x1, y1), or None where they share no area."""
    common = (max(first[0], second[0]), max(first[1], second[1]),
              min(first[2], second[2]), min(first[3], second[3]))
    return common if common[0] < common[2] and common[1] < common[3] else None


def inside(box, outer):
    return (outer[0] <= box[0] and outer[1] <= box[1]
            and box[2] <= outer[2] and box[3] <= outer[3])


def check_overlaps(die, blocks, pads):
    """No two blocks overlap, and no block but the decap sits on a landing pad."""
    boxes = [(name, block.box()) for name, block in blocks.items()]
    for index, (name, box) in enumerate(boxes):
        for other, second in boxes[index + 1:]:
            if overlap(box, second):
                raise SystemExit(f"{die}: {name} overlaps {other}")
        if name == "decap":
            continue
        for bump, centre in pads:
            if overlap(box, landing_box(centre)):
                raise SystemExit(f"{die}: {name} sits on the landing pad of bump {bump} "
                                 f"at {centre}")


# Routing

def manhattan(first, second):
    return abs(first[0] - second[0]) + abs(first[1] - second[1])


def spanning_edges(points):
    """Edges of the rectilinear minimum spanning tree over points (Prim), each from the
    point already in the tree."""
    inside_tree, outside, edges = [points[0]], list(points[1:]), []
    while outside:
        _, first, second = min((manhattan(a, b), a, b) for a in inside_tree for b in outside)
        edges.append((first, second))
        inside_tree.append(second)
        outside.remove(second)
    return edges


def spanning_length(points):
    return sum(manhattan(a, b) for a, b in spanning_edges(points))


def pieces(points, across, up, width, clearance=0.0):
    """Straight segments along a polyline, across on one layer and up on the other."""
    found = []
    for start, end in zip(points, points[1:]):
        if start == end:
            continue
        if start[0] != end[0] and start[1] != end[1]:
            raise ValueError(f"{start} to {end} is not straight")
        layer = across if start[1] == end[1] else up
        found.append(Segment(layer, start, end, width, clearance))
    return found


def spanning_route(points, across, up, width):
    """The spanning tree's edges as L routes, across from the first point, then up."""
    found = []
    for first, second in spanning_edges(points):
        found += pieces([first, (second[0], first[1]), second], across, up, width)
    return found


def pin(name, blocks, bumps):
    """A bump's pin is its centre, where its ESD sits; a block's pin is its centre."""
    if name in bumps:
        return bumps[name]
    block = blocks[name]
    return (block.x, block.y)


# Net checks. No net is checked against the blocks: a block sits on the lower metals, so the
# top-metal nets pass over it, and the slice's own M4 and M5 nets are left to the block router.

def crossing(wire, pads):
    """(segment, bump, centre) where the wire crosses a landing pad other than its own bump's."""
    for segment in wire.segments:
        for bump, centre in pads:
            if bump not in wire.pins and overlap(segment.box(), landing_box(centre)):
                return segment, bump, centre
    return None


def clash(wire, other, blocks):
    """A segment of each wire that overlap on one layer, or None. Pins are block centres, so
    two nets of one block meet inside it; overlap inside a block that both wires join is
    not counted, since the block's own pins lie apart."""
    shared = [blocks[name].box() for name in wire.pins & other.pins if name in blocks]
    for segment in wire.segments:
        for second in other.segments:
            if segment.layer != second.layer:
                continue
            common = overlap(segment.box(), second.box())
            if common and not any(inside(common, box) for box in shared):
                return segment, second
    return None


def check_nets(die, wires, blocks, pads):
    """No net crosses a landing pad, and no two nets overlap on one layer."""
    for wire in wires:
        found = crossing(wire, pads)
        if found:
            segment, bump, centre = found
            raise SystemExit(f"{die}: net {wire.name} crosses the landing pad of bump {bump} "
                             f"at {centre} on {segment.layer}")
    for index, wire in enumerate(wires):
        for other in wires[index + 1:]:
            found = clash(wire, other, blocks)
            if found:
                raise SystemExit(f"{die}: net {wire.name} overlaps net {other.name} on "
                                 f"{found[0].layer} near {found[0].start}")


def shift_fits(name, shift, blocks, bumps):
    """A pin moved by shift in x and y stays inside its block or landing pad."""
    if name in bumps:
        return abs(shift) < LANDING / 2
    return abs(shift) < blocks[name].side / 2


def track_order():
    yield 0
    for step in range(1, LOWER_TRACKS + 1):
        yield step
        yield -step


def lower_wire(name, pins, blocks, bumps, placed):
    """A net inside the slice on the first free track. Nets that share a block would share
    its centre, so each is moved by a whole number of M4/M5 pitches in x and y until it
    clears every net already drawn; its length does not change."""
    points = [pin(item, blocks, bumps) for item in pins]
    for step in track_order():
        shift = step * LOWER_PITCH
        if not all(shift_fits(item, shift, blocks, bumps) for item in pins):
            break
        moved = [(x + shift, y + shift) for x, y in points]
        wire = Wire(name, set(pins), spanning_route(moved, LOWER_ACROSS, LOWER_UP, LOWER_WIDTH))
        if not any(clash(wire, other, blocks) for other in placed):
            return wire
    raise SystemExit(f"no free track for net {name} within its pins' blocks")


# RX clock tree

def lane_lines(blocks, bumps):
    """Delay-line centre of every data lane but the slice's own, by the slice's offset."""
    own = blocks["delay_line"]
    offset = (own.x - bumps[DATA_BUMP][0], own.y - bumps[DATA_BUMP][1])
    clock_x = bumps[CLOCK_BUMP][0]
    lines = {}
    for name, (x, y) in bumps.items():
        if name in (DATA_BUMP, CLOCK_BUMP):
            continue
        side = 1 if x < clock_x else -1
        lines[name] = (x + side * offset[0], y + offset[1])
    return lines


def centre(columns):
    """x of the tree node over columns: halfway between its two halves' nodes."""
    if len(columns) == 1:
        return columns[0]
    half = len(columns) // 2
    return (centre(columns[:half]) + centre(columns[half:])) / 2


@dataclass
class Tree:
    root: tuple
    tracks: dict           # level -> y of its runs
    segments: dict         # level -> [[Segment, ...] for each segment of the level]
    paths: dict            # lane -> um of tree from the receiver to its line
    distances: dict        # lane -> straight (Manhattan) um from the receiver to its line

    def lengths(self, level):
        return [sum(piece.length for piece in segment) for segment in self.segments[level]]


def clock_tree(blocks, bumps):
    """H-tree from the clock receiver to the delay line of every lane, the slice's own too.

    The root sits in the row channel between the two rows of lines, above the middle of the
    columns. Level 1 runs to the centre of each group of four columns, level 2 to each pair,
    level 3 to each column, and level 4 drops from the channel to the row-0 and row-1 lines.
    Each level runs across the channel on its own track and steps onto the next level's track
    at its far end, so no run lies on top of another. Level 3 runs on the channel's centre
    line, which makes the two drops of a column equal. The trunk rises from the receiver to
    a track of its own below the levels, crosses to under the root and rises into it, since
    the levels' tracks are taken and the clock bump's landing pad lies below the root."""
    receiver = (blocks["receiver"].x, blocks["receiver"].y)
    lines = lane_lines(blocks, bumps)
    lines[DATA_BUMP] = (blocks["delay_line"].x, blocks["delay_line"].y)
    columns = sorted({x for x, _ in lines.values()})
    rows = sorted({y for _, y in lines.values()})
    if len(lines) != 16 or len(columns) != 8 or len(rows) != 2:
        raise SystemExit(f"rx: the clock tree expects 16 lines in 8 columns and 2 rows, found "
                         f"{len(lines)} lines in {len(columns)} columns and {len(rows)} rows")
    channel = (rows[0] + rows[1]) / 2
    toward = 1 if receiver[1] < channel else -1
    tracks = {level: channel + toward * (3 - level) * TREE_TRACK for level in (1, 2, 3)}
    tracks[4] = channel
    jog = channel - toward * TREE_TRACK
    clearance = TOP_SPACE + SHIELD_WIDTH

    def route(points, level):
        return pieces(points, TREE_ACROSS, TREE_UP, TREE_WIDTH[level], clearance)

    root = (centre(columns), tracks[1])
    trunk = route([receiver, (receiver[0], jog), (root[0], jog), root], "trunk")
    segments = {"trunk": [trunk], "level1": [], "level2": [], "level3": [], "level4": []}
    paths = {}
    by_column = {}
    for lane, (x, y) in lines.items():
        by_column.setdefault(x, []).append((lane, y))
    if any(len(found) != 2 for found in by_column.values()):
        raise SystemExit("rx: every column of the clock tree must hold a row-0 and a row-1 line")

    def branch(part, level, start, reached):
        x = start[0]
        half = len(part) // 2
        for group in (part[:half], part[half:]):
            child = centre(group)
            segment = route([(x, tracks[level]), (child, tracks[level]),
                             (child, tracks[level + 1])], f"level{level}")
            segments[f"level{level}"].append(segment)
            length = reached + sum(piece.length for piece in segment)
            if len(group) > 1:
                branch(group, level + 1, (child, tracks[level + 1]), length)
                continue
            for lane, y in by_column[child]:
                drop = route([(child, channel), (child, y)], "level4")
                segments["level4"].append(drop)
                paths[lane] = length + sum(piece.length for piece in drop)

    branch(columns, 1, root, sum(piece.length for piece in trunk))
    distances = {lane: manhattan(receiver, point) for lane, point in lines.items()}
    tree = Tree(root, tracks, segments, paths, distances)
    check_tree(tree)
    return tree


def check_tree(tree):
    """The tree's own pieces on one layer meet only at the ends they share, so that no run
    shorts past a branch point and the levels stay as drawn."""
    every = [piece for level in tree.segments.values() for segment in level for piece in segment]
    for index, piece in enumerate(every):
        for other in every[index + 1:]:
            if piece.layer != other.layer:
                continue
            common = overlap(piece.box(False), other.box(False))
            if not common:
                continue
            half = max(piece.width, other.width) / 2
            shared = {piece.start, piece.end} & {other.start, other.end}
            if not any(inside(common, (x - half, y - half, x + half, y + half))
                       for x, y in shared):
                raise SystemExit(f"rx: the clock tree's piece from {piece.start} to "
                                 f"{piece.end} overlaps its piece from {other.start} to "
                                 f"{other.end} on {piece.layer}")


def near_and_far(tree):
    """Lanes whose lines are nearest and farthest from the receiver along the tree; equal
    paths go by the straight distance."""
    def key(lane):
        return (round(tree.paths[lane], 6), tree.distances[lane])
    return min(tree.paths, key=key), max(tree.paths, key=key)


# Net figures

def top_figures(width, shielded):
    """(ohm, farad) a um of a top-metal wire of this width."""
    sidewall = SHIELDED_SIDEWALL if shielded else STRAP_FRINGE
    return TOP_SHEET / width, sidewall + TOP_PLATE * width


def figures(die, about, layer, width, length, ohms_per_um, farads_per_um):
    resistance, load = ohms_per_um * length, farads_per_um * length
    return {"die": die, "about": about, "layer": layer, "width_um": width,
            "length_um": length, "farads": load, "ohms": resistance,
            "elmore_ps": 0.5 * resistance * load * 1e12}


def check_rc(name, net, period_ps):
    """A minimum-width net's own R C must stay under a tenth of its signal's period."""
    rc_ps = net["ohms"] * net["farads"] * 1e12
    if rc_ps > period_ps / 10:
        raise SystemExit(f"{net['die']}: net {name} at minimum width has R C {rc_ps:.1f} ps, "
                         f"over a tenth of its {period_ps:.1f} ps period; widen it")


def wire_name(name, plan, index):
    return name if len(plan.routes) == 1 else f"{name}[{index}]"


def measure_nets(plans):
    """Figures of every long net by name, the wires of each die, and the RX clock tree."""
    nets, wires, tree = {}, {die: [] for die in plans}, None
    for name, plan in NETS.items():
        if plan.die not in plans or plan.kind != "strap":
            continue
        blocks, bumps = plans[plan.die]
        width = STRAP_WIDTH[name]
        drawn = [Wire(wire_name(name, plan, index), set(pins),
                      spanning_route([pin(item, blocks, bumps) for item in pins],
                                     STRAP_LAYER, STRAP_LAYER, width))
                 for index, pins in enumerate(plan.routes)]
        wires[plan.die] += drawn
        nets[name] = figures(plan.die, plan.about, STRAP_LAYER, width,
                             max(wire.length for wire in drawn), *top_figures(width, False))

    if "rx" in plans:
        tree = clock_tree(*plans["rx"])
        blocks, _ = plans["rx"]
        every = [piece for level in tree.segments.values() for segment in level
                 for piece in segment]
        wires["rx"].append(Wire("rx_clock_tree", {"receiver", "delay_line"}, every))
        for level, width in TREE_WIDTH.items():
            nets[f"rx_tree_{level}"] = figures("rx", TREE_ABOUT[level], "M8/M9 sh", width,
                                               max(tree.lengths(level)),
                                               *top_figures(width, True))

    for name, plan in NETS.items():
        if plan.die not in plans or plan.kind == "strap":
            continue
        blocks, bumps = plans[plan.die]
        drawn = []
        for index, pins in enumerate(plan.routes):
            wire = lower_wire(wire_name(name, plan, index), pins, blocks, bumps,
                              wires[plan.die])
            wires[plan.die].append(wire)
            drawn.append(wire)
        ohms, farads = WIRE[plan.kind]
        nets[name] = figures(plan.die, plan.about, plan.kind, LOWER_WIDTH,
                             max(wire.length for wire in drawn), ohms, farads)
        check_rc(name, nets[name], plan.period_ps)

    for die, (blocks, _) in plans.items():
        check_nets(die, wires[die], blocks, landing_pads(die))
    order = [name for name in NETS if name in nets] + [name for name in nets if name not in NETS]
    return {name: nets[name] for name in order}, wires, tree


# Outputs

def tree_lines(tree):
    """Comment lines of the include on the tree's shape, levels and lanes."""
    counts = ", ".join(f"{len(tree.segments[level])} {level}" for level in TREE_WIDTH)
    tracks = ", ".join(f"{tree.tracks[level]:.1f}" for level in (1, 2, 3))
    lines = [f"* RX clock tree: root at ({tree.root[0]:.1f}, {tree.root[1]:.1f}) um, levels 1 to 3 "
             f"across the row channel",
             f"* at y = {tracks} um. Segments: {counts}."]
    unequal = [level for level in TREE_WIDTH if len(set(tree.lengths(level))) > 1]
    for level in unequal:
        lengths = ", ".join(f"{length:.1f}" for length in tree.lengths(level))
        lines.append(f"* The {level} segments are not equal ({lengths} um); the longest is given.")
    if not unequal:
        lines.append("* The segments of each level are equal in length.")
    near, far = near_and_far(tree)
    if tree.paths[near] == tree.paths[far]:
        lines += [f"* Every line is {tree.paths[near]:.1f} um of tree from the receiver, so the "
                  f"straight distance from the receiver",
                  f"* decides: near lane {near} ({tree.distances[near]:.1f} um), far lane {far} "
                  f"({tree.distances[far]:.1f} um)."]
    else:
        lines.append(f"* Near lane {near} ({tree.paths[near]:.1f} um of tree from the receiver),"
                     f" far lane {far} ({tree.paths[far]:.1f} um).")
    return lines


def include_text(nets, tree=None):
    signal_ohms, signal_farads = WIRE["signal"]
    clock_ohms, clock_farads = WIRE["clock"]
    lines = ["* Generated by floorplan/floorplan.py from the floorplan; do not edit, run make floorplan.",
             "* Long-net loads at nominal. NAME is the wire's capacitance in farads, used as",
             "* {NAME*wire_scale*cap_scale}, and NAME_r its resistance in ohms at 25 C, used as",
             "* {NAME_r*res_scale} with tc1=wire_tc1 (copper's temperature coefficient).",
             "*",
             "* Each net is the rectilinear spanning tree of its pins (bump and block centres).",
             "* A name that stands for several alike wires gives the longest of them.",
             "* Layers:",
             f"*   signal, clock  inside the slice at minimum width, on M4 and M5, with the kit's set_wire_rc",
             f"*                  figures (platforms/asap7/setRC.tcl): signal {signal_farads * 1e15:.6f} fF"
             f" and {signal_ohms:.4f} ohm a um,",
             f"*                  clock {clock_farads * 1e15:.6f} fF and {clock_ohms:.4f} ohm a um",
             f"*   M9             unshielded strap: {TOP_SHEET:.3f}/w ohm, {TOP_PLATE * 1e15:.2f} fF/um^2"
             f" of plate and {STRAP_FRINGE * 1e15:.2f} fF of fringe a um",
             f"*   M8/M9 sh       RX clock tree between grounded shields, across on M8 and up on M9:",
             f"*                  {TOP_SHEET:.3f}/w ohm, {TOP_PLATE * 1e15:.2f} fF/um^2 of plate and"
             f" {SHIELDED_SIDEWALL * 1e15:.3f} fF of sidewall a um",
             "* The top-metal figures are estimated in floorplan/floorplan.py.",
             "* elmore is R C / 2 of the wire alone; a load C at its far end adds R C.",
             "*",
             "* net                         layer     width_um length_um  load_fF  wire_ohm elmore_ps"]
    for name, net in nets.items():
        lines.append(f"* {name:<27} {net['layer']:<9} {net['width_um']:8.3f} {net['length_um']:9.1f} "
                     f"{net['farads'] * 1e15:8.3f} {net['ohms']:9.3f} {net['elmore_ps']:9.3f}")
    if tree is not None:
        lines.append("*")
        lines += tree_lines(tree)
    lines.append("")
    lines.append("* copper's resistance temperature coefficient, per kelvin")
    lines.append(f".param wire_tc1={WIRE_TC1:g}")
    for name, net in nets.items():
        lines.append(f"* {net['about']}")
        lines.append(f".param {name}={net['farads'] * 1e15:.3f}f")
        lines.append(f".param {name}_r={net['ohms']:.3f}")
    return "\n".join(lines) + "\n"


METAL_LAYERS = {"M4": 24, "M5": 25, "M8": 28, "M9": 29}


def library(plans, wires):
    layers = {"bump": 1, "landing": 2, "block": 10, "text": 30}
    lib = gdstk.Library("bhalane_floorplan", unit=1e-6, precision=1e-9)
    for die, (blocks, _) in plans.items():
        cell = lib.new_cell(f"{die}_slice")
        for name, (x, y) in landing_pads(die):
            cell.add(gdstk.ellipse((x, y), 25, layer=layers["bump"]))
            cell.add(gdstk.rectangle(*_corners(landing_box((x, y))), layer=layers["landing"]))
            cell.add(gdstk.Label(name, (x, y), layer=layers["text"]))
        for block in blocks.values():
            cell.add(gdstk.rectangle(*_corners(block.box()), layer=layers["block"]))
            cell.add(gdstk.Label(block.name, (block.x, block.y), layer=layers["text"]))
        for wire in wires[die]:
            for segment in wire.segments:
                cell.add(gdstk.rectangle(*_corners(segment.box(False)),
                                         layer=METAL_LAYERS[segment.layer]))
    return lib


def _corners(box):
    return (box[0], box[1]), (box[2], box[3])


NET_COLOURS = {"M4": "#1f4e9c", "M5": "#2e9c4f", "M8": "#8e44ad", "M9": "#c0392b"}


def plot(plans, wires, tree, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.patches import Circle, Rectangle

    figure, axes = plt.subplots(2, 2, figsize=(11, 8), dpi=80)
    for column, (die, (blocks, _)) in enumerate(plans.items()):
        whole, zoom = axes[0][column], axes[1][column]
        for name, (x, y) in landing_pads(die):
            colour = {"v": "#d9534f", "d": "#5b8dd6", "c": "#2e9c4f"}.get(name[0], "#999999")
            if name == "vss":
                colour = "#555555"
            for axis in (whole, zoom):
                axis.add_patch(Rectangle((x - LANDING / 2, y - LANDING / 2), LANDING, LANDING,
                                         fc="none", ec=colour, lw=0.4, alpha=0.5))
                axis.add_patch(Circle((x, y), 25, color=colour, alpha=0.3, lw=0))
                axis.text(x, y, name, ha="center", va="center", fontsize=7, clip_on=True)
        for block in blocks.values():
            x0, y0, x1, y1 = block.box()
            for axis in (whole, zoom):
                axis.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fc="#f0ad4e", ec="k",
                                         lw=0.4, alpha=0.8))
            if block.name != "decap":
                zoom.text(block.x, block.y, block.name.replace("_", " "), fontsize=5.5,
                          ha="center", va="center", rotation=90, clip_on=True)
        for wire in wires[die]:
            for segment in wire.segments:
                colour = NET_COLOURS[segment.layer]
                (x0, y0), (x1, y1) = segment.start, segment.end
                if segment.layer in ("M8", "M9"):
                    x, y, right, top = segment.box(False)
                    zoom.add_patch(Rectangle((x, y), right - x, top - y, fc=colour, lw=0,
                                             alpha=0.35))
                    whole.plot([x0, x1], [y0, y1], color=colour,
                               lw=0.5 + 0.35 * segment.width, solid_capstyle="butt")
                else:
                    zoom.plot([x0, x1], [y0, y1], color=colour, lw=0.6)
        whole.set_title(f"{die.upper()} die: bumps, landing pads, slice and top-metal nets "
                        f"(y = 0 is the facing edge)", fontsize=8)
        whole.set_xlim(0, COLUMNS * PITCH)
        whole.set_ylim(ROWS * PITCH, 0)
        zoom.set_title(f"{die.upper()} slice between bumps d6 and ck", fontsize=9)
        if die == "tx":
            zoom.set_xlim(400, 480)
            zoom.set_ylim(75, 35)
        else:
            zoom.set_xlim(400, 505)
            zoom.set_ylim(125, 35)
        for axis in (whole, zoom):
            axis.set_aspect("equal")
            axis.tick_params(labelsize=7)
            axis.set_xlabel("um", fontsize=7)
    handles = [Line2D([], [], color=colour, lw=2, label=label) for label, colour in
               [("M4, across", NET_COLOURS["M4"]), ("M5, up", NET_COLOURS["M5"]),
                ("M8, tree across", NET_COLOURS["M8"]),
                ("M9, straps and tree up", NET_COLOURS["M9"])]]
    figure.legend(handles=handles, fontsize=7, loc="lower center", ncol=4, frameon=False)
    figure.subplots_adjust(left=0.05, right=0.98, top=0.96, bottom=0.08, hspace=0.15, wspace=0.15)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--include", default=str(ANALOG / "floorplan_loads.sp"))
    parser.add_argument("--gds", default=None, help="also write the floorplan as GDS")
    parser.add_argument("--plot", default=None, help="also draw the floorplan as a PNG")
    args = parser.parse_args(argv)

    areas = block_areas()
    plans = {die: place(die, areas) for die in BLOCKS}
    nets, wires, tree = measure_nets(plans)

    Path(args.include).parent.mkdir(parents=True, exist_ok=True)
    Path(args.include).write_text(include_text(nets, tree))
    if args.gds:
        Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        library(plans, wires).write_gds(args.gds)
    if args.plot:
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(plans, wires, tree, args.plot)

    for die, (blocks, _) in plans.items():
        print(f"{die}_slice_area_um2 = {sum(block.area for block in blocks.values()):.1f}")
        if "decap" in blocks:
            print(f"{die}_decap_area_um2 = {blocks['decap'].area:.1f}")
    for name, net in nets.items():
        print(f"{name}: {net['layer']} {net['width_um']:g} um wide, {net['length_um']:.1f} um, "
              f"{net['farads'] * 1e15:.3f} fF, {net['ohms']:.3f} ohm, {net['elmore_ps']:.3f} ps")
    near, far = near_and_far(tree)
    print(f"rx_tree_near_lane = {near}")
    print(f"rx_tree_far_lane = {far}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
