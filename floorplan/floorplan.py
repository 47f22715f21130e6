#!/usr/bin/env python3
"""Floorplan of one bhalane slice on each die, and the long-net loads that it sets.

Both dies carry the same 110 um bump map at the die edge (y = 0 is the edge that faces the
other die). The slice is data lane 6 and the clock lane, whose bumps sit side by side in the
first row, and its blocks are placed in the channel between those two bumps. Each long net is
routed as the rectilinear minimum spanning tree of its pins, and its capacitance is written
as a SPICE include of .param lines.
"""

import argparse
import math
import os
import re
from dataclasses import dataclass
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
# landing pad with the ESD diodes under it; no block is placed on it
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

# Wire R and C a um, from the set_wire_rc lines of the kit's platforms/asap7/setRC.tcl
# (there in kohm/um and fF/um): signal 3.23151E-02 and 1.73323E-01, clock 5.13971E-02 and
# 1.44549E-01
WIRE = {"signal": (32.3151, 0.173323e-15), "clock": (51.3971, 0.144549e-15),
        "spine": (0.4010, 0.347e-15)}
# The RX clock spine is a 1 um M9 wire between grounded M9 shields at minimum spacing.
# setRC.tcl stops at M7, so M9 takes M7's sheet resistance (12.53 ohm/um at 32 nm, 0.40
# ohm/sq), which is pessimistic for a top layer. Its capacitance is M7's 0.147 fF/um for the
# two sidewalls plus 0.20 fF/um^2 of plate to M8 (relative permittivity 2.7 over 0.12 um).
SPINE_LAYER = "M9, 1 um wide, shielded"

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

# name: (die, kind, pins, what it is); a pin is a block or a bump
NETS = {
    "tx_wire_driver_pad": ("tx", "signal", ["driver", DATA_BUMP], "driver to the data bump"),
    "tx_wire_clock_driver_pad": ("tx", "signal", ["clock_driver", CLOCK_BUMP],
                                 "clock driver to the clock bump"),
    "tx_wire_word_stage": ("tx", "signal", ["word_stage", "mux4"],
                           "8:4 stage to the 4:2 mux, each of d0 to d3"),
    "tx_wire_clock_tree": ("tx", "clock", ["div4", "mux4", "div2"],
                           "ck4 from its divider to the 4:2 mux and the next divider"),
    "rx_wire_pad_comparator": ("rx", "signal", [DATA_BUMP, "switch_a", "switch_b"],
                               "data bump to both calibration switches"),
    "rx_wire_clock_pad_receiver": ("rx", "clock", [CLOCK_BUMP, "receiver"],
                                   "clock bump to the clock receiver"),
    "rx_wire_receiver_line": ("rx", "clock", ["receiver", "delay_line"],
                              "clock receiver to the delay line"),
    "rx_wire_line_buffer": ("rx", "clock", ["delay_line", "buffer"],
                            "delay line to the clock buffer"),
    "rx_wire_clock_tree": ("rx", "clock", ["buffer", "comparator_a", "demux_a", "div4"],
                           "ck from the buffer to comparator A, demux A and the divider"),
    "rx_wire_clock_tree_b": ("rx", "clock", ["buffer", "comparator_b", "demux_b", "div4"],
                             "ckb from the buffer to comparator B, demux B and the divider"),
    "rx_wire_divider_demux": ("rx", "clock", ["div4", "demux_a", "demux_b", "div2"],
                              "ck4 from its divider to both demuxes and the next divider"),
}


# The spine runs along the slice row from the clock receiver to the delay lines of the
# other 15 lanes. Each lane's line sits at the same offset from its data bump as lane 6's,
# mirrored right of the clock bump, and the second-row lanes hang on a drop from the row.
SPINE = {"rx_wire_clock_spine_left": "clock spine from the receiver to the lines left of it",
         "rx_wire_clock_spine_right": "clock spine from the receiver to the lines right of it",
         "rx_wire_clock_spine_drop": "one drop from the spine to a second-row lane's line"}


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
        logic = blocks["logic"]
        logic.x, logic.y = (data_x + clock_x) / 2, PITCH
    check_overlaps(die, blocks, bumps)
    return blocks, bumps


def check_overlaps(die, blocks, bumps):
    """No two blocks overlap, and no block but the decap sits on a landing pad."""
    boxes = [(name, block.box()) for name, block in blocks.items()]
    for index, (name, box) in enumerate(boxes):
        for other, second in boxes[index + 1:]:
            if box[0] < second[2] and second[0] < box[2] and box[1] < second[3] and second[1] < box[3]:
                raise SystemExit(f"{die}: {name} overlaps {other}")
        if name == "decap":
            continue
        for bump, (x, y) in bumps.items():
            half = LANDING / 2
            if box[0] < x + half and x - half < box[2] and box[1] < y + half and y - half < box[3]:
                raise SystemExit(f"{die}: {name} sits on the landing pad of bump {bump}")


# Nets

def manhattan(first, second):
    return abs(first[0] - second[0]) + abs(first[1] - second[1])


def spanning_length(points):
    """Length of the rectilinear minimum spanning tree over points (Prim)."""
    inside, outside, total = [points[0]], list(points[1:]), 0.0
    while outside:
        length, point = min((manhattan(a, b), b) for a in inside for b in outside)
        total += length
        inside.append(point)
        outside.remove(point)
    return total


def pin(name, blocks, bumps):
    """A bump's pin is its centre, where its ESD sits; a block's pin is its centre."""
    if name in bumps:
        return bumps[name]
    block = blocks[name]
    return (block.x, block.y)


def wire(die, kind, about, length, segments):
    ohms_per_um, farads_per_um = WIRE[kind]
    resistance, load = ohms_per_um * length, farads_per_um * length
    return {"die": die, "about": about, "kind": kind, "length_um": length, "farads": load,
            "ohms": resistance, "elmore_ps": 0.5 * resistance * load * 1e12,
            "segments": segments}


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


def spine(blocks, bumps):
    """Left and right runs of the spine along the slice row, and one drop to the next row."""
    receiver = (blocks["receiver"].x, blocks["receiver"].y)
    lines = lane_lines(blocks, bumps)
    row = [point for point in lines.values() if point[1] == receiver[1]]
    below = [point for point in lines.values() if point[1] != receiver[1]]
    if len(row) + len(below) != 15 or len(below) != 8:
        raise SystemExit(f"rx: spine expects 7 lines on the slice row and 8 below, "
                         f"found {len(row)} and {len(below)}")
    left = min(x for x, _ in row)
    right = max(x for x, _ in row)
    drop = below[0][1] - receiver[1]
    if any(y - receiver[1] != drop for _, y in below):
        raise SystemExit("rx: the second-row lines do not sit on one row")
    drops = [((x, receiver[1]), (x, y)) for x, y in below]
    return {"rx_wire_clock_spine_left": (receiver[0] - left, [(receiver, (left, receiver[1]))]),
            "rx_wire_clock_spine_right": (right - receiver[0], [(receiver, (right, receiver[1]))]),
            "rx_wire_clock_spine_drop": (drop, drops)}


def measure_nets(plans):
    nets = {}
    for name, (die, kind, pins, about) in NETS.items():
        blocks, bumps = plans[die]
        points = [pin(item, blocks, bumps) for item in pins]
        nets[name] = wire(die, kind, about, spanning_length(points),
                          list(zip(points, points[1:])))
    if "rx" in plans:
        for name, (length, segments) in spine(*plans["rx"]).items():
            nets[name] = wire("rx", "spine", SPINE[name], length, segments)
    return nets


# Outputs

def include_text(nets):
    lines = ["* Generated by floorplan/floorplan.py from the floorplan; do not edit, run make floorplan.",
             "* Long-net loads in farads at nominal. A user writes {NAME*wire_scale*cap_scale}.",
             "*",
             "* Each net is the rectilinear spanning tree of its pins (bump and block centres).",
             "* Wire per um from the set_wire_rc lines of the kit's platforms/asap7/setRC.tcl:",
             f"* signal nets {WIRE['signal'][1] * 1e15:.6f} fF and {WIRE['signal'][0]:.4f} ohm,"
             f" clock nets {WIRE['clock'][1] * 1e15:.6f} fF and {WIRE['clock'][0]:.4f} ohm.",
             f"* The RX clock spine is on {SPINE_LAYER}: {WIRE['spine'][1] * 1e15:.3f} fF and"
             f" {WIRE['spine'][0]:.3f} ohm a um,",
             "* estimated in floorplan/floorplan.py. Its eight drops are alike, one is given.",
             "* elmore is r c L^2 / 2 of the wire alone; a load C at its far end adds r L C.",
             "*",
             "* net                          length_um  load_fF  wire_ohm  elmore_ps"]
    for name, net in nets.items():
        lines.append(f"* {name:<28} {net['length_um']:9.1f} {net['farads'] * 1e15:8.3f} "
                     f"{net['ohms']:9.0f} {net['elmore_ps']:10.2f}")
    lines.append("")
    for name, net in nets.items():
        lines.append(f"* {net['about']}")
        lines.append(f".param {name}={net['farads'] * 1e15:.3f}f")
    return "\n".join(lines) + "\n"


def library(plans, nets):
    layers = {"bump": 1, "landing": 2, "block": 10, "net": 20, "text": 30}
    lib = gdstk.Library("bhalane_floorplan", unit=1e-6, precision=1e-9)
    for die, (blocks, bumps) in plans.items():
        cell = lib.new_cell(f"{die}_slice")
        for row, names in enumerate(BUMP_MAP[die]):
            for column, name in enumerate(names):
                x, y = PITCH / 2 + PITCH * column, PITCH / 2 + PITCH * row
                cell.add(gdstk.ellipse((x, y), 25, layer=layers["bump"]))
                cell.add(gdstk.rectangle((x - LANDING / 2, y - LANDING / 2),
                                         (x + LANDING / 2, y + LANDING / 2), layer=layers["landing"]))
                cell.add(gdstk.Label(name, (x, y), layer=layers["text"]))
        for block in blocks.values():
            x0, y0, x1, y1 = block.box()
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layers["block"]))
            cell.add(gdstk.Label(block.name, (block.x, block.y), layer=layers["text"]))
        for net in nets.values():
            if net["die"] != die:
                continue
            for first, second in net["segments"]:
                corner = (second[0], first[1])
                cell.add(gdstk.FlexPath([first, corner, second], 0.5, layer=layers["net"]))
    return lib


def plot(plans, nets, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Circle, Rectangle

    figure, axes = plt.subplots(2, 2, figsize=(11, 7.5), dpi=80)
    for column, (die, (blocks, bumps)) in enumerate(plans.items()):
        whole, zoom = axes[0][column], axes[1][column]
        for row, names in enumerate(BUMP_MAP[die]):
            for index, name in enumerate(names):
                x, y = PITCH / 2 + PITCH * index, PITCH / 2 + PITCH * row
                colour = {"v": "#d9534f", "d": "#5b8dd6", "c": "#2e9c4f"}.get(name[0], "#999999")
                if name == "vss":
                    colour = "#555555"
                for axis in (whole, zoom):
                    axis.add_patch(Circle((x, y), 25, color=colour, alpha=0.35, lw=0))
                    axis.text(x, y, name, ha="center", va="center", fontsize=7, clip_on=True)
        for block in blocks.values():
            x0, y0, x1, y1 = block.box()
            for axis in (whole, zoom):
                axis.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fc="#f0ad4e", ec="k", lw=0.4))
            if block.name != "decap":
                zoom.text(block.x, block.y, block.name.replace("_", " "), fontsize=6,
                          ha="center", va="center", rotation=90)
        for net in nets.values():
            if net["die"] != die:
                continue
            for first, second in net["segments"]:
                for axis in (zoom, whole) if net["kind"] == "spine" else (zoom,):
                    axis.plot([first[0], second[0], second[0]], [first[1], first[1], second[1]],
                              color="#1f4e9c" if net["kind"] == "signal" else "#2e9c4f", lw=0.8)
        whole.set_title(f"{die.upper()} die: bump map and slice (y = 0 is the facing edge)",
                        fontsize=9)
        whole.set_xlim(0, COLUMNS * PITCH)
        whole.set_ylim(ROWS * PITCH, 0)
        zoom.set_title(f"{die.upper()} slice between bumps d6 and ck", fontsize=9)
        zoom.set_xlim(400, 480)
        zoom.set_ylim(75, 35) if die == "tx" else zoom.set_ylim(120, 35)
        for axis in (whole, zoom):
            axis.set_aspect("equal")
            axis.tick_params(labelsize=7)
            axis.set_xlabel("um", fontsize=7)
    figure.subplots_adjust(left=0.05, right=0.98, top=0.95, bottom=0.07, hspace=0.25, wspace=0.15)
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
    nets = measure_nets(plans)

    Path(args.include).parent.mkdir(parents=True, exist_ok=True)
    Path(args.include).write_text(include_text(nets))
    if args.gds:
        Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        library(plans, nets).write_gds(args.gds)
    if args.plot:
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(plans, nets, args.plot)

    for die, (blocks, _) in plans.items():
        print(f"{die}_slice_area_um2 = {sum(block.area for block in blocks.values()):.1f}")
        if "decap" in blocks:
            print(f"{die}_decap_area_um2 = {blocks['decap'].area:.1f}")
    for name, net in nets.items():
        print(f"{name}: {net['length_um']:.1f} um, {net['farads'] * 1e15:.3f} fF, "
              f"{net['elmore_ps']:.2f} ps")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
