"""Lane decks around the channels: stimulus, neighbours, and the behavioural stand-in lane."""

import os
import re
from pathlib import Path

import numpy as np

from bhalane import lane_streams, measure, spice, tx_stimulus

ROOT = spice.ROOT
UI = 62.5e-12
CK8_PERIOD = 2 * UI
CK2_PERIOD = 8 * UI
VREF = 0.175

# Bit 0 is looked for at the far pad over 8 UI after its launch, which holds the TX
# latency and the 38 mm line's flight of about 3.6 UI with room for a longer line
ARRIVAL_SPAN = 8 * UI
EDGE = 10e-12
NEIGHBOURS = 15
SOURCE_OHMS = 50.0

# RTL lanes of the victim and of nb0..nb14: lanes 5 and 7 run beside d6's trace in the package,
# and lanes 8 and 9 beside the clock's.
VICTIM_LANE = 6
NEIGHBOUR_LANES = (5, 7, 8, 9, 0, 1, 2, 3, 4, 10, 11, 12, 13, 14, 15)


def _level_points(levels, start, ui, edge):
    levels = [int(level) for level in levels]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = start + index * ui
            points.append((at - edge / 2, levels[index - 1]))
            points.append((at + edge / 2, levels[index]))
    return points


def pwl(name, node, levels, start, ui, high="vdd", edge=EDGE):
    """A PWL source holding levels[k] (0 or the parameter high) from start + k*ui."""
    value = {0: "0", 1: "{" + high + "}"}
    points = _level_points(levels, start, ui, edge)
    body = " ".join(f"{t:.5e} {value[level]}" for t, level in points)
    return f"{name} {node} 0 PWL({body})\n"


def victim_bits(length):
    """The victim's PRBS7 bits, as the RTL's lane sends them after the TX reset."""
    return lane_streams.streams("prbs7", length)[VICTIM_LANE]


def neighbour_bits(length, count=NEIGHBOURS):
    """PRBS7 bits of the first count neighbour drivers, nb0 first, from the same reset."""
    streams = lane_streams.streams("prbs7", length)
    return [streams[index] for index in NEIGHBOUR_LANES[:count]]


def behavioural_bench(bits, start, stop, neighbours=True):
    """Ideal 50 ohm Thevenin drivers with 15 ps edges into the pads and coupled channels."""
    text = "* victim and its two neighbours on the data channel\n"
    text += pwl("Vdata", "src_data", bits, start, UI, edge=15e-12)
    text += f"Rdata src_data pad_near_data {SOURCE_OHMS}\n"
    patterns = neighbour_bits(len(bits), 2) if neighbours else [np.zeros(len(bits))] * 2
    for index, pattern in enumerate(patterns):
        text += pwl(f"Vnb{index}", f"src_nb{index}", pattern, start, UI, edge=15e-12)
        text += f"Rnb{index} src_nb{index} nb{index}_near {SOURCE_OHMS}\n"
    for node in ("pad_near_data", "nb0_near", "nb1_near", "pad_far_data", "nb0_far", "nb1_far"):
        text += f"Xpad_{node} {node} 0 pad\n"
    for node in ("pad_far_data", "nb0_far", "nb1_far"):
        text += f"Xterm_{node} {node} 0 rx_termination\n"
    text += "Xch nb0_near pad_near_data nb1_near nb0_far pad_far_data nb1_far 0 channel\n"
    text += f"""
.options klu
.control
tran 0.5p {stop:.5e} 0 0.5p
write lane.raw v(pad_far_data) v(pad_near_data)
.endc
"""
    return text


def behavioural_deck(bits, corner, start, stop, neighbours=True, netlist="channel/channel.sp"):
    cells = spice.cells_text(["analog/pad.sp", "analog/rx_termination.sp", netlist])
    return ("bhalane behavioural lane\n" + spice.corner_header(corner) + cells
            + behavioural_bench(bits, start, stop, neighbours) + ".end\n")


def behavioural_lane(folder, corner="tt", count=200, settle=16, neighbours=True, invert=False,
                     netlist="channel/channel.sp"):
    """Runs the stand-in lane and samples the far pad with an ideal sampler at the eye centre.

    invert flips the sampler's decisions; the tests use it to show that the comparison sees
    a sign slip. netlist is the channel.sp to use, which the tests point at a coarse ladder.
    """
    bits = victim_bits(count)
    start = 50e-12
    stop = start + count * UI
    deck = behavioural_deck(bits, corner, start, stop, neighbours, netlist)
    log, cpu = spice.run(deck, folder, "lane", cpu=True)
    raw = spice.read_raw(Path(folder) / "lane.raw")
    t, pad = raw["time"], raw["v(pad_far_data)"]

    window = (t >= start + settle * UI)
    t_window, pad_window = t[window], pad[window]
    t0 = measure.find_t0(t_window, pad_window, bits, UI, VREF, start, ARRIVAL_SPAN)
    height, width, phase = measure.pad_eye(t_window, pad_window, bits, t0, UI, VREF)

    instants = t0 + np.arange(count) * UI + phase
    usable = (instants > t_window[0]) & (instants < t_window[-1])
    decisions = (measure.sample(t, pad, instants[usable]) > VREF).astype(np.uint8)
    if invert:
        decisions = 1 - decisions
    first = int(np.argmax(usable))
    errors, compared, latency = measure.compare_bits(bits[first:], decisions, 4)
    return {"prbs_errors": errors, "prbs_bits": compared, "latency_bits": latency,
            "pad_eye_height_mv": height * 1e3, "pad_eye_width_ui": width,
            "channel_delay_ps": (t0 - start) * 1e12, "cpu_s": cpu}


# Transistor lane

SETTLE_BITS = 24
COMPARED_BITS = 128
DEMUX_MARGIN = 16
BIAS_CURRENT = 20e-6
RX_RESET_RELEASE = 1.2e-9
MAX_STEP = 2e-12
# At ff the 2 ps limit stalled Newton at the package node between its inductor and resistor
# (5.24 ns into the lane on the retimed word clock), so that corner takes 1 ps.
CORNER_MAX_STEP = {"ff": 1e-12}
DUTY_WINDOW_PERIODS = 10
# Latest arrival (ps) of the routed 8:4 stage's word lines after its ck2 port edge, clock
# tree included, from the flow bench's timing with the kit's typical, slow and fast cells
# (word_arrival_*_max_ps, wires as drawn, flow closed for doubled wires). The flow bench
# prints its gap to these figures.
ROUTED_WORD_ARRIVAL_PS = {"tt": 125.5, "ss": 180.2, "ff": 95.5}
# Inverter pairs on the slice's retimed ck2 (ck2w) ahead of the kit-cell word stage, so that
# its lines arrive as late as the routed stage's. A pair adds about 6.3, 8.3 and 5.1 ps at tt, ss and ff (kit-cell deck,
# schematic), and the lane prints the arrival it gets (word_arrival_ps).
WORD_CLOCK_PAIRS = {"tt": 13, "ss": 15, "ff": 12}
WORD_LINES = ["d0", "d1", "d2", "d3"]

LEAF_CELLS = ["clock_divider", "tx_clock_retime", "tx_mux4", "tx_mux2", "tx_predriver", "tx_driver", "pad",
              "rx_termination", "rx_input_switch", "rx_comparator", "rx_trim_dac", "rx_bias",
              "rx_demux", "rx_clock_receiver", "rx_clock_tree", "rx_delay_line", "rx_clock_buffer",
              "package"]
LEVELS = ["analog/floorplan_loads.sp", "analog/tx_slice.sp", "analog/rx_slice.sp",
          "channel/channel.sp", "benches/kit_word_stage.sp"]
KIT_CELLS = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L",
             "DFFHQNx1_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_L"]
# Slow bias nodes, as named in the bias-point deck and in the lane
BIAS_NODES = {"ibias": "ibias", "bias_cmp": "xrx.bias_cmp", "bias_dly": "xrx.bias_dly",
              "xbias.nd": "xrx.xbias.nd", "xline.pbias": "xrx.xlane_clock.xline.pbias",
              "xreceiver.x": "xrx.xclock.xreceiver.x", "xreceiver.y": "xrx.xclock.xreceiver.y"}
DEMUX_OUTPUTS = ["qa0", "qa1", "qa2", "qa3", "qb0", "qb1", "qb2", "qb3"]
NEIGHBOUR_PADS = [f"nb{index}_pad" for index in range(NEIGHBOURS)]
SUPPLIES = ["vdd_bench", "vdd_tx_data", "vdd_tx_clock", "vdd_rx_data", "vdd_rx_clock",
            "vdd_neighbours"]
# Each comparator's own clock pin: A hangs on the slice's ck port, B on the slice's inner ckb.
CLOCK_PINS = {"a": "ck_rx", "b": "xrx.ckb"}


def gray(code):
    """Gray code of a non-negative integer: a one-step move changes one bit."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code < 0:
        raise ValueError(f"code must be a non-negative integer, got {code!r}")
    return int(code) ^ (int(code) >> 1)


def code_bits(code, width):
    """The low width bits of code, least significant first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code must be an integer, got {code!r}")
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(int(code) >> bit) & 1 for bit in range(width)]


def subcircuits(text):
    """Names of the subcircuits that a netlist text defines, lower case."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def clock_chain(prefix, phase):
    """True and complement 8 GHz sine clocks squared by matched kit inverter chains."""
    text = tx_stimulus.ck8_sine_sources(prefix, phase=phase)
    for suffix in ("", "b"):
        name = prefix + suffix
        text += (f"X{name}_1 0 vdd_bench {name}_source {name}_m INVx2_ASAP7_75t_L\n"
                 f"X{name}_2 0 vdd_bench {name}_m {name} INVx4_ASAP7_75t_L\n")
    return text


def neighbour_source(name, node, levels, start, ui, edge=EDGE):
    """A B source through the levels, one a UI from start, with no breakpoints."""
    points = _level_points(levels, start, ui, edge)
    return tx_stimulus.source_text(name, node, points, breakpoints=False) + "\n"


def strap(name, near, far, wire):
    """A floorplan strap as one pi section: half its C at each end, its R between."""
    return (f"R{name}_strap {near} {far} {{{wire}_r*res_scale}} tc1={{wire_tc1}}\n"
            f"Cw_{near} {near} 0 {{{wire}/2*wire_scale*cap_scale}}\n"
            f"Cw_{far} {far} 0 {{{wire}/2*wire_scale*cap_scale}}\n")


def static_input(name, level):
    """A static control from a DC level through 1 kohm of source resistance."""
    return (f"V{name}_source {name}_source 0 {{vdd*{level}}}\n"
            f"R{name}_source {name}_source {name} 1k\n")


def word_stage(pairs, root="ck2w_tx", root_b="ck2wb_tx", supply="vdd_bench", ground="0"):
    """The kit-cell word stage behind a chain of inverter pairs on the retimed ck2.

    With no pair the stage takes the slice's ck2w and ck2wb. Behind a chain, ck2b is the
    chain's end through one more inverter.
    """
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 0:
        raise ValueError(f"pairs must be a non-negative integer, got {pairs!r}")
    if pairs == 0:
        return (f"Xword w0 w1 w2 w3 w4 w5 w6 w7 {root} {root_b} d0 d1 d2 d3 {supply} {ground} "
                "kit_word_stage\n")
    text, clock = "", root
    for index in range(1, pairs + 1):
        late = f"ck2_word{index}"
        text += f"Xword_pair{index} {clock} {late} {supply} {ground} word_clock_pair\n"
        text += f"Cw_{late} {late} {ground} {{0.15f*wire_scale*cap_scale}}\n"
        clock = late
    text += (f"Xword_ck2b {ground} {supply} {clock} ck2b_word INVx2_ASAP7_75t_L\n"
             f"Cw_ck2b_word ck2b_word {ground} {{0.15f*wire_scale*cap_scale}}\n")
    return text + (f"Xword w0 w1 w2 w3 w4 w5 w6 w7 {clock} ck2b_word d0 d1 d2 d3 {supply} {ground} "
                   "kit_word_stage\n")


def word_arrival(t, ck2, lines, level, start, stop):
    """Latest time (s) from a ck2 edge to the next change of any word line, in [start, stop].

    Each line change is paired with the last ck2 edge, either way, before it. A change that
    follows its edge by half a ck2 period or more leaves the pairing ambiguous and raises.
    """
    edges = measure.crossings(t, ck2, level, "both")
    latest = None
    for v in lines:
        changes = measure.crossings(t, v, level, "both")
        changes = changes[(changes >= start) & (changes <= stop)]
        for change in changes:
            before = edges[edges < change]
            if before.size == 0:
                raise ValueError(f"a word line changes at {change:.4g} s before any ck2 edge")
            delay = change - before[-1]
            if delay >= CK2_PERIOD / 2:
                raise ValueError(f"a word line changes {delay * 1e12:.1f} ps after its ck2 edge, "
                                 "half a period or more")
            latest = delay if latest is None else max(latest, delay)
    if latest is None:
        raise ValueError("no word line changes in the window")
    return latest


def lane_bench(bits, vdd, delay_code, trim_a, trim_b, stop, bias=None, idle_neighbours=False,
               word_pairs=0, max_step=MAX_STEP):
    """Supplies, clocks, stimulus, neighbours and receiver controls around the two levels.

    bias maps lane nodes to their running voltages (see running_bias), used as initial
    conditions. With idle_neighbours, every neighbour driver holds its first level.
    """
    text = "* supplies, one for each block group\n"
    for name in SUPPLIES:
        text += f"V{name} {name} 0 {{vdd}}\n"
    # Half of the 17 drivers high, each drawing vdd over about 100 ohm
    text += ("Vvddq_board vddq_board 0 {vdd}\n"
             "Xpackage vddq_board vddq 0 package start_current={8.5*vdd/(100*res_scale)}\n")
    text += "Vsense_data vddq vddq_data 0\nVsense_clock vddq vddq_clock 0\n"

    text += "\n* quadrature 8 GHz clock and TX reset\n"
    text += clock_chain("ck8i", 0.0)
    text += clock_chain("ck8q", CK8_PERIOD / 4)
    wired = ["ck8i_m", "ck8ib_m", "ck8q_m", "ck8qb_m", "rst_tx_m", "rst_tx", "rst_rx"]
    wired += [f"w{line}" for line in range(tx_stimulus.GROUP)]
    text += tx_stimulus.reset_source("rst_tx_source", breakpoints=False)
    text += ("Xrst_tx_1 0 vdd_bench rst_tx_source rst_tx_m INVx2_ASAP7_75t_L\n"
             "Xrst_tx_2 0 vdd_bench rst_tx_m rst_tx INVx2_ASAP7_75t_L\n")

    text += "\n* word stage and transmitters\n"
    # The word-stage sources' own kit inverters sit on a rail named after the vdd parameter.
    text += "Vvdd_word_sources vdd 0 {vdd}\n"
    text += tx_stimulus.word_stage_sources(bits, vdd="vdd", breakpoints=False)
    text += word_stage(word_pairs)
    text += ("Xtx d0 d1 d2 d3 ck8i ck8ib ck8q ck8qb rst_tx ck4_tx ck4b_tx ck2_tx ck2b_tx "
             "ck1_tx ck1b_tx ck2w_tx ck2wb_tx pad_near_data pad_near_clock vdd_tx_data vdd_tx_clock "
             "vddq_data vddq_clock 0 tx_slice\n")

    text += "\n* neighbour drivers on the shared vddq\n"
    patterns = neighbour_bits(len(bits))
    if idle_neighbours:
        patterns = [np.full(len(bits), index % 2) for index in range(NEIGHBOURS)]
    for index, pattern in enumerate(patterns):
        # Half of them start high, so the package starts near its mean current.
        levels = [index % 2] + [int(bit) for bit in pattern]
        node = f"nb{index}"
        text += neighbour_source(node, f"{node}_source", [1 - level for level in levels],
                                 tx_stimulus.FIRST_BIT_TIME - UI, UI)
        text += f"X{node}_in 0 vdd_neighbours {node}_source {node}_a INVx2_ASAP7_75t_L\n"
        wired.append(f"{node}_a")
        text += f"X{node}_pre {node}_a {node}_pu_n {node}_pd vdd_neighbours 0 tx_predriver\n"
        text += f"X{node}_drv {node}_pu_n {node}_pd {node}_drv vddq 0 tx_driver\n"
        text += strap(node, f"{node}_drv", f"{node}_pad", "tx_wire_driver_pad")
        text += f"X{node}_near {node}_pad 0 pad\n"
        if index >= 4:
            text += f"X{node}_term {node}_pad 0 rx_termination\n"

    text += "\n* channels: data between neighbours 0 and 1, clock between 2 and 3\n"
    text += "Xch_data nb0_pad pad_near_data nb1_pad nb0_far pad_far_data nb1_far 0 channel\n"
    text += "Xch_clock nb2_pad pad_near_clock nb3_pad nb2_far pad_far_clock nb3_far 0 channel\n"
    for index in range(4):
        node = f"nb{index}_far"
        text += f"X{node}_pad {node} 0 pad\nX{node}_term {node} 0 rx_termination\n"
        text += strap(node, node, f"{node}_end", "rx_wire_pad_comparator")

    text += "\n* receiver controls and RX reset\n"
    text += f"Vref_source vref_source 0 {VREF}\nRref vref_source vref 1k\nCref vref 0 1p\n"
    text += f"Ibias ibias 0 {BIAS_CURRENT}\n"
    text += tx_stimulus.source_text("rst_rx_source", "rst_rx_source",
                                    [(0.0, 0), (RX_RESET_RELEASE - EDGE / 2, 0),
                                     (RX_RESET_RELEASE + EDGE / 2, 1)], breakpoints=False) + "\n"
    text += "Xrst_rx_driver 0 vdd_bench rst_rx_source rst_rx INVx2_ASAP7_75t_L\n"
    text += static_input("cal", 0)
    for side, code in (("a", trim_a), ("b", trim_b)):
        for bit, level in enumerate(code_bits(code, 6)):
            text += static_input(f"trim{side}{bit}", level)
    for bit, level in enumerate(code_bits(gray(delay_code), 5)):
        text += static_input(f"code{bit}", level)
    text += ("Xrx pad_far_data pad_far_clock vref ibias cal "
             "trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 "
             "code0 code1 code2 code3 code4 rst_rx " + " ".join(DEMUX_OUTPUTS)
             + " ck_rx ck2_rx ck2b_rx ck1_rx vdd_rx_data vdd_rx_clock 0 rx_slice\n")
    for name in DEMUX_OUTPUTS:
        text += f"X{name}_load 0 vdd_bench {name} {name}_load INVx1_ASAP7_75t_L\n"
        wired.append(f"{name}_load")

    # An unloaded kit-cell output swings in about 2 ps and stalled Newton with a 2 ps step
    # limit, so the bench's own nets carry the same wire load as the blocks' nets.
    text += "\n* wire loads on the bench's own nets\n"
    text += "".join(f"Cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}\n" for net in wired)

    saved = ["pad_far_data", "pad_near_data", "pad_far_clock", "vddq", "ck_rx", "ck2_rx",
             "w0", "ck2_tx", "ck2w_tx", "ck4_tx", "rst_tx", "rst_rx"] + WORD_LINES
    saved += [node for node in CLOCK_PINS.values() if node not in saved]
    saved += DEMUX_OUTPUTS + NEIGHBOUR_PADS
    currents = ["vsense_data", "vsense_clock"] + [f"v{name}" for name in SUPPLIES[1:]]
    vectors = " ".join([f"v({node})" for node in saved] + [f"i({source})" for source in currents])
    # The whole deck finds no operating point, so it starts from initial conditions: rails,
    # reference, bias mirrors and the clock receiver's coupling capacitor at their running
    # voltages, every other node at 0 V. The rails must be listed, or every capacitor to a
    # rail starts with the rail at 0 V and kicks its node by vdd at the first step.
    start = {name: vdd for name in SUPPLIES + ["vdd", "vddq", "vddq_data",
                                              "vddq_clock", "xpackage.pkg", "xpackage.damp"]}
    start.update({"vref": VREF, "pad_far_clock": vdd / 4})
    start.update(bias or {})
    text += ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()) + "\n"
    # Trapezoidal integration with a 2 ps step limit matched a Gear run with a 1 ps limit at
    # tt (pad eye within 0.4 mV, sampling offsets within 0.1 ps) in 40% fewer iterations.
    # No PULSE or PWL source remains, so nothing sets a breakpoint.
    text += f"""
.options method=trap klu
.control
tran {max_step:.3g} {stop:.5e} 0 {max_step:.3g} uic
rusage all
write lane.raw {vectors}
.endc
"""
    return text, patterns


def _kit_text(netlist):
    defined = subcircuits(netlist)
    kit = [name for name in KIT_CELLS if name.lower() not in defined]
    return spice.kit_schematic_cells(kit, wire_loads=True) if kit else ""


def bias_point_deck(corner):
    """Operating point of the bias mirror, the delay line's mirror and the clock receiver.

    The 20 uA mirror charges the delay line's bias for about 2 ns from 0 V, and the line
    passes no clock until then, so the lane starts these nodes at this operating point.
    """
    netlist = spice.bench_netlist(corner, LEAF_CELLS)
    vectors = " ".join(f"v({node})" for node in BIAS_NODES)
    codes = " ".join(f"code{bit}" for bit in range(5))
    sources = "".join(f"Vcode{bit} code{bit} 0 0\n" for bit in range(5))
    return (f"bhalane lane bias point\n{netlist}{_kit_text(netlist)}"
            f"Vvdd vdd 0 {{vdd}}\nIbias ibias 0 {BIAS_CURRENT}\n"
            f"Xbias ibias bias_cmp bias_dly vdd 0 rx_bias\n"
            f"Vck ck_in 0 0\n{sources}"
            f"Xline ck_in {codes} bias_dly ck_line vdd 0 rx_delay_line\n"
            f"Vpad pad 0 {{vdd/4}}\nXreceiver pad ck vdd 0 rx_clock_receiver\n"
            f".control\nop\nprint {vectors}\n.endc\n.end\n")


def running_bias(folder, corner):
    """Lane node -> voltage at the bias point, from a short ngspice run in folder."""
    log = spice.run(bias_point_deck(corner), folder, "bias")
    bias = {}
    for node, lane_node in BIAS_NODES.items():
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise spice.SimulationError(f"no v({node}) in the bias point log in {folder}")
        bias[lane_node] = float(match.group(1))
    return bias


def lane_deck(bits, delay_code, trim_a, trim_b, stop, corner, bias=None, idle_neighbours=False):
    """Header and leaf cells as signoff gives them, then the levels and the bench.

    A kit cell that the leaf cells already bring is not defined again, because ngspice keeps
    the first definition and ignores the second without an error. The others come from the
    kit's CDL with a wire load on each internal net. Without one, a stack node between two
    off devices floats on almost no charge and stalled Newton with a 2 ps step limit.
    """
    netlist = spice.bench_netlist(corner, LEAF_CELLS)
    levels = "".join(f".include {ROOT / path}\n" for path in LEVELS)
    vdd = corner_vdd(corner)
    body, patterns = lane_bench(bits, vdd, delay_code, trim_a, trim_b, stop, bias, idle_neighbours,
                                WORD_CLOCK_PAIRS[corner], CORNER_MAX_STEP.get(corner, MAX_STEP))
    return "bhalane lane\n" + netlist + _kit_text(netlist) + levels + body + ".end\n", patterns


def received_bits(raw, vdd, start):
    """Demux outputs read at each RX ck2 falling edge after start, interleaved A0 B0 A1 B1 ..."""
    t = raw["time"]
    edges = measure.crossings(t, raw["v(ck2_rx)"], vdd / 2, "fall")
    edges = edges[(edges > start) & (edges < t[-1] - 20e-12)]
    streams = [(measure.sample(t, raw[f"v({name})"], edges) > vdd / 2).astype(np.uint8)
               for name in DEMUX_OUTPUTS]
    return measure.interleave(streams), edges


def eye_centre(t, v, level, ui, start, stop):
    """Middle of the eye: half a UI from the circular mean of the level crossings."""
    edges = measure.crossings(*_window_trace(t, v, start, stop), level, "both")
    angles = 2 * np.pi * np.mod(edges, ui) / ui
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(np.mod(mean / (2 * np.pi) * ui + ui / 2, ui))


def _window_trace(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples in {start:g}..{stop:g} s")
    return t[keep], v[keep]


def sampling_offset(clock_edges, centre, ui):
    """Median time of the given RX clock edges after the pad-eye centre, folded into one UI."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size == 0 or not np.all(np.isfinite(clock_edges)):
        raise ValueError("no RX clock edges to place against the eye")
    offsets = np.mod(clock_edges - centre + ui / 2, ui) - ui / 2
    return float(np.median(offsets))


def lane_energy(raw, vdd, start, stop, bits):
    """Data lane plus a sixteenth of the clock lane, in J/bit."""
    t = raw["time"]
    data = [(vdd, -raw["i(vvdd_tx_data)"]), (vdd, -raw["i(vvdd_rx_data)"]),
            (raw["v(vddq)"], raw["i(vsense_data)"])]
    clock = [(vdd, -raw["i(vvdd_tx_clock)"]), (vdd, -raw["i(vvdd_rx_clock)"]),
             (raw["v(vddq)"], raw["i(vsense_clock)"])]
    return (measure.energy_per_bit(t, data, start, stop, bits)
            + measure.energy_per_bit(t, clock, start, stop, bits) / 16)


def toggles(t, v, level, band, start, stop):
    """True when v crosses level both ways inside [start, stop].

    A crossing counts once v has gone from below level - band to above level + band, or back,
    so crosstalk and ripple on a pad that holds still do not count.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError(f"trace of {v.size} points does not match {t.size} time points")
    if not band > 0 or not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"band {band:g} or window {start:g}..{stop:g} s does not fit the trace")
    values = v[(t >= start) & (t <= stop)]
    state = np.where(values > level + band, 1, np.where(values < level - band, -1, 0))
    state = state[state != 0]
    moves = np.diff(state)
    return bool(np.any(moves > 0) and np.any(moves < 0))


def toggling_pads(raw, names, vdd, start, stop):
    """How many of the named pads toggle around half their swing (vdd/4) in the window."""
    if not names:
        raise ValueError("no pads named")
    return sum(toggles(raw["time"], raw[f"v({name})"], vdd / 4, vdd / 16, start, stop)
               for name in names)


def duty_range(t, v, level, start, stop, period, periods=DUTY_WINDOW_PERIODS):
    """Lowest and highest duty cycle over windows of periods clock periods covering the window.

    The windows follow each other from start, and the last one ends at stop.
    """
    span = periods * period
    if not span > 0 or stop - start < span:
        raise ValueError(f"window {start:g}..{stop:g} s is shorter than {periods} periods")
    starts = list(np.arange(start, stop - span + span * 1e-6, span))
    if starts[-1] + span < stop - span * 1e-6:
        starts.append(stop - span)
    duties = [measure.duty_cycle(t, v, level, begin, begin + span) for begin in starts]
    return min(duties), max(duties)


def corner_vdd(corner):
    """The supply that signoff sets, else the corner's own."""
    return float(os.environ.get("SIGNOFF_VDD") or spice.corner_values(corner)["vdd"])


def transistor_lane(folder, corner, delay_code, trim_a, trim_b, compared_bits=COMPARED_BITS,
                    netlist_filter=None, idle_neighbours=False):
    """Runs the whole transistor deck and returns its figures.

    delay_code is binary and goes onto the delay line's pins in Gray code.
    netlist_filter, if given, maps the composed deck text to the text that is run.
    """
    vdd = corner_vdd(corner)
    first_bit = tx_stimulus.FIRST_BIT_TIME
    count = SETTLE_BITS + compared_bits + DEMUX_MARGIN
    count += -count % tx_stimulus.GROUP
    bits = victim_bits(count)
    stop = first_bit + (count - 8) * UI
    bias = running_bias(folder, corner)
    text, _ = lane_deck(bits, delay_code, trim_a, trim_b, stop, corner, bias, idle_neighbours)
    if netlist_filter is not None:
        text = netlist_filter(text)
        if not isinstance(text, str) or not text.strip():
            raise ValueError("the netlist filter returned no deck text")
    log, cpu = spice.run(text, folder, "lane", minutes=60, cpu=True)
    raw = spice.read_raw(Path(folder) / "lane.raw")
    figures = lane_figures(raw, bits, vdd, compared_bits)
    settle = first_bit + SETTLE_BITS * UI
    stop_window = settle + figures["prbs_bits"] * UI
    lines = [raw[f"v({line})"] for line in WORD_LINES]
    arrival = word_arrival(raw["time"], raw["v(ck2w_tx)"], lines, vdd / 2, settle, stop_window)
    figures["word_arrival_ps"] = arrival * 1e12
    figures["word_arrival_gap_ps"] = abs(arrival * 1e12 - ROUTED_WORD_ARRIVAL_PS[corner])
    setup, hold = measure.capture_window(raw["time"], raw["v(ck4_tx)"], lines, vdd / 2, settle,
                                         stop_window)
    figures["word_setup_min_ps"] = setup * 1e12
    figures["word_hold_min_ps"] = hold * 1e12
    figures.update({"delay_code": delay_code, "trim_a_code": trim_a, "trim_b_code": trim_b,
                    "cpu_s": cpu, "cpu_s_per_bit": cpu / figures["prbs_bits"]})
    return figures


def lane_figures(raw, bits, vdd, compared_bits):
    """Bit comparison, pad eye, supply, energy and RX clock figures of a lane run."""
    t = raw["time"]
    first_bit = tx_stimulus.FIRST_BIT_TIME

    # Bits after settling, compared with latency and word alignment found by search
    settle = first_bit + SETTLE_BITS * UI
    received, _ = received_bits(raw, vdd, settle)
    if received.size < compared_bits:
        raise ValueError(f"{received.size} bits read after settling, {compared_bits} wanted")
    received = received[:compared_bits]
    errors, compared, latency = measure.compare_bits(bits, received, bits.size - received.size)
    start, stop_window = settle, settle + compared * UI

    # Pad eye over the same stretch of the line
    keep = (t >= start) & (t <= stop_window)
    pad = raw["v(pad_far_data)"]
    t0 = measure.find_t0(t[keep], pad[keep], bits, UI, VREF, first_bit, ARRIVAL_SPAN)
    height, width, phase = measure.pad_eye(t[keep], pad[keep], bits, t0, UI, VREF)
    centre = eye_centre(t, pad, VREF, UI, start, stop_window)
    offsets = {}
    for side, direction in (("a", "rise"), ("b", "fall")):
        edges = measure.crossings(t, raw["v(ck_rx)"], vdd / 2, direction)
        edges = edges[(edges > start) & (edges < stop_window)]
        offsets[side] = sampling_offset(edges, centre, UI) * 1e12
    duty_min, duty_max = duty_range(t, raw["v(ck_rx)"], vdd / 2, start, stop_window, CK8_PERIOD)

    return {
        "prbs_errors": errors,
        "prbs_bits": compared,
        "latency_bits": latency,
        "neighbour_drivers": toggling_pads(raw, NEIGHBOUR_PADS, vdd, start, stop_window),
        "pad_eye_height_mv": height * 1e3,
        "pad_eye_width_ui": width,
        "sampling_offset_a_ps": offsets["a"],
        "sampling_offset_b_ps": offsets["b"],
        "supply_ripple_mv": measure.peak_to_peak(t, raw["v(vddq)"], start, stop_window) * 1e3,
        "energy_pj_per_bit": lane_energy(raw, vdd, start, stop_window, compared) * 1e12,
        "rx_duty_min_pct": 100 * duty_min,
        "rx_duty_max_pct": 100 * duty_max,
        "rx_duty_start_pct": 100 * measure.duty_cycle(t, raw["v(ck_rx)"], vdd / 2, start,
                                                      start + DUTY_WINDOW_PERIODS * CK8_PERIOD),
        "rx_duty_end_pct": 100 * measure.duty_cycle(
            t, raw["v(ck_rx)"], vdd / 2, stop_window - DUTY_WINDOW_PERIODS * CK8_PERIOD,
            stop_window),
        "clock_pad_spread_ps": measure.crossing_spread(t, raw["v(pad_far_clock)"], VREF,
                                                       CK8_PERIOD, start, stop_window) * 1e12,
    }
