"""Both comparators behind their calibration switches, with the receiver's bias, vref and pad."""

import re

from bhalane import floorplan_loads

CELLS = ["rx_bias", "rx_trim_dac", "rx_comparator", "rx_input_switch"]
KIT = ["INVx2_ASAP7_75t_L", "INVx8_ASAP7_75t_L"]
VREF = 0.175
BIAS_CURRENT = 20e-6
PERIOD = 125e-12
EDGE = 10e-12
FIRST_EDGE = 20e-12
SIDES = ("a", "b")

# A comparator's decision is read on its SR output this long after its clock source starts
# the next edge, while the clock inverters have not yet passed that edge on.
READ_LEAD = 5e-12


def ps(seconds):
    return f"{seconds * 1e12:.4g}p"


def edge_time(side, index):
    """Start of the clock source's rising edge for decision `index` (0 first) of side a or b."""
    return FIRST_EDGE + (PERIOD / 2 if side == "b" else 0.0) + index * PERIOD


def read_time(side, index):
    """Time at which decision `index` of side a or b is held on its SR outputs."""
    return edge_time(side, index + 1) + READ_LEAD


def clocks():
    """ck for A and ckb for B, each from a 10 ps source edge through kit inverters.

    Both start low, so the operating point has both comparators in reset.
    """
    high = PERIOD / 2 - EDGE
    text = ""
    for side, name, wire in zip(SIDES, ("ck", "ckb"), ("rx_wire_clock_tree", "rx_wire_clock_tree_b")):
        text += (f"V{name} {name}_source 0 PULSE(0 {{vdd}} {ps(edge_time(side, 0))} {ps(EDGE)} "
                 f"{ps(EDGE)} {ps(high)} {ps(PERIOD)})\n"
                 f"X{name}_1 0 vdd {name}_source {name}_m INVx2_ASAP7_75t_L\n"
                 f"X{name}_2 0 vdd {name}_m {name} INVx8_ASAP7_75t_L\n"
                 f"Cw_{name} {name} 0 {{{wire}*wire_scale*cap_scale}}\n")
    return text


def trim_sources(side, code):
    """Static trim code for one comparator, bits as DC levels through 1 kohm."""
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0..63")
    text = ""
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        text += f"Vtrim{side}{bit} trim{side}{bit}_source 0 {level}\nRtrim{side}{bit} trim{side}{bit}_source trim{side}{bit} 1k\n"
    return text


def front_end(codes=(32, 32), comparators=("rx_comparator", "rx_comparator"),
              switches=("rx_input_switch", "rx_input_switch"), calon=1, pad_level=VREF, trims=None):
    """Bias, vref, pad, clocks, both switches and both comparators.

    Parameters of the deck: calon (1 puts both switches in calibration), pad_level (V at the
    pad source), shift_a and shift_b (V added between each switch's output and its comparator's
    input, which sweeps the input in calibration). trims, if given, replaces the static trim
    sources with the caller's own text.
    """
    text = floorplan_loads.include() + f"""
.param calon={calon} pad_level={pad_level} shift_a=0 shift_b=0

* supplies and bias
Vdd vdd 0 {{vdd}}
Ibias ibias 0 {BIAS_CURRENT:g}
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias
Cw_bias_cmp bias_cmp 0 {{0.15f*wire_scale*cap_scale}}

* clocks, A on ck and B on ckb
{clocks()}
* vref as the lane has it, 1 kohm and 1 pF
Vref vref_source 0 {VREF}
Rref vref_source vref 1k
Cref vref 0 1p

* pad as its Thevenin source, driver and termination in parallel, with pad and wire load
Vpad pad_source 0 {{pad_level}}
Rpad pad_source pad 25
Cpad pad 0 {{150f*cap_scale}}
Cw_pad pad 0 {{rx_wire_pad_comparator*wire_scale*cap_scale}}

* calibration control through 1 kohm
Vcal cal_source 0 {{vdd*calon}}
Rcal cal_source cal 1k

* Each comparator's input follows its switch through its own DC shift, so that a
* calibration trip can be searched while vref keeps its real source impedance.
"""
    text += "\n* trim codes\n"
    if trims is None:
        text += "".join(trim_sources(side, code) for side, code in zip(SIDES, codes))
    else:
        text += trims
    text += "\n* switches and comparators\n"
    for side, clock, comparator, switch in zip(SIDES, ("ck", "ckb"), comparators, switches):
        trim = " ".join(f"trim{side}{bit}" for bit in range(6))
        text += (f"Xswitch_{side} pad vref cal sw_{side} ref_{side} vdd 0 {switch}\n"
                 f"Vshift_{side} in_{side} sw_{side} {{shift_{side}}}\n"
                 f"Cw_in_{side} in_{side} 0 {{0.15f*wire_scale*cap_scale}}\n"
                 f"Xcomp_{side} in_{side} ref_{side} {clock} {trim} bias_cmp q_{side} qb_{side} vdd 0 {comparator}\n"
                 f"Xload_q_{side} 0 vdd q_{side} q_{side}_load INVx2_ASAP7_75t_L\n"
                 f"Xload_qb_{side} 0 vdd qb_{side} qb_{side}_load INVx2_ASAP7_75t_L\n")
    return text


def lowest_bits(codes=64):
    """Control line with the lowest set bit of every code (0 for code 0), read by index."""
    values = [0] + [(code & -code).bit_length() - 1 for code in range(1, codes)]
    return "compose lowest values " + " ".join(str(value) for value in values)


def read_decision(side):
    """Control lines that set `decision` to 1 where the side's SR output holds q above qb at
    the last point before the pause."""
    return ["let npoints = length(time)",
            f"let q_trace = v(q_{side})",
            f"let qb_trace = v(qb_{side})",
            "let decision = 0",
            "if q_trace[npoints - 1] > qb_trace[npoints - 1]",
            "  let decision = 1",
            "end"]


def take_decision(side, level):
    """Control lines that close the side's bracket on a decision just made at `level`."""
    return ["if decision > 0",
            f"  let hi_{side} = {level}",
            f"  let hashi_{side} = 1",
            "else",
            f"  let lo_{side} = {level}",
            f"  let haslo_{side} = 1",
            "end"]


def file_trip(side, slope_limits):
    """Control lines that file `middle` as the side's trip at its code: the step from the code
    before, kept under the code's lowest set bit, and the mean slope since code 0, held within
    slope_limits (V a code)."""
    s = side
    return [f"if code_{s} > 0",
            f"  let j = lowest[code_{s}]",
            f"  let steps_{s}[j] = middle - last_{s}",
            f"  let known_{s}[j] = 1",
            f"  let mean_{s} = (middle - first_{s})/code_{s}",
            f"  if mean_{s} < {slope_limits[0]}",
            f"    let mean_{s} = {slope_limits[0]}",
            "  end",
            f"  if mean_{s} > {slope_limits[1]}",
            f"    let mean_{s} = {slope_limits[1]}",
            "  end",
            "else",
            f"  let first_{s} = middle",
            "end",
            f"let last_{s} = middle"]


def paused_search(first_pauses, stop, max_step, step_a, step_b, max_cycles, saved):
    """Control lines of one transient that pauses once a cycle for A and then for B, runs each
    side's step lines at its pause, and ends once both set done_a and done_b; then writes
    trips.raw and prints search_done and unresolved."""
    lines = [f"let pause_a = {first_pauses[0]:.6e}",
             f"let pause_b = {first_pauses[1]:.6e}",
             "let cycle = 0",
             "stop when time > $&pause_a",
             f"tran 0.5p {stop:.6e} 0 {max_step}",
             f"while cycle < {max_cycles}"]
    lines += ["  " + line for line in step_a]
    lines += ["  delete all", "  stop when time > $&pause_b", "  resume"]
    lines += ["  " + line for line in step_b]
    lines += [f"  let pause_a = pause_a + {PERIOD:.6e}", f"  let pause_b = pause_b + {PERIOD:.6e}",
              "  let cycle = cycle + 1",
              "  if done_a*done_b > 0",
              f"    let cycle = {max_cycles}",
              "  else",
              "    delete all",
              "    stop when time > $&pause_a",
              "    resume",
              "  end",
              "end",
              f"write trips.raw {saved}",
              "let search_done = done_a*done_b",
              "let unresolved = unresolved_a + unresolved_b",
              "print search_done unresolved",
              "rusage totcputime",
              ".endc"]
    return lines


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(log, names):
    """The last value printed under each name, as floats; a missing name raises."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
