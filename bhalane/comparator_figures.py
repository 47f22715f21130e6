"""Trip against trim code, mV per code and input-referred noise of both comparators.

Both comparators run in calibration, with the lane seed's mismatch on the comparator,
its trim DAC and its switch. The trips of all 64 codes come from one transient that works
like the sequencer: it pauses after each decision, and the control script moves that
comparator's input (a DC shift between vref and its switch) or steps its code before the
next clock edge. A code is left once its decisions bracket the trip within 1.5 mV, or 0.5 mV
near 0 mV, where a history pattern then also finds the trip after a 1 and after a 0. The
trip is placed inside its bracket from the latch's differential voltage, read at the latest
instant at which both bracketing cycles still regenerate linearly. The noise comes from a
.noise analysis of the input stage held at its integration operating point, weighted by
the integrator's sinc response over the rise of the integration nodes.

    python3 -m bhalane.comparator_figures --corner ss
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bhalane import comparator_bench as bench, mismatch, spice
from bhalane.measure import crossings
from bhalane.mismatch import LANE_SEED

CODES = 64
BRACKET = 1.5e-3
CAREFUL_BRACKET = 0.5e-3
FIRST_STEP = 8e-3
STEP = 1.5e-3
NOMINAL_SLOPE = 2e-3
SLOPE_LIMITS = (1e-3, 4e-3)
SPAN = 0.3
CYCLES_PER_CODE = 24
MAX_CYCLES = 700
# Codes predicted this close to 0 mV get a tighter bracket and the history pattern.
CAREFUL = 6e-3
PATTERN_MARGIN = 0.5e-3
PATTERN_WIDEN = 0.5e-3
PATTERN_LIMIT = 12
# The transient pauses this long after the start of a comparator's clock source edge, 91 to
# 100 ps after its clock crossing, while it is in reset. Its SR latch is final by then: an
# input very near the trip can leave the latch balanced until the reset edge at ss, and the
# SR output then settles about 85 ps after the crossing. The input and code move here, about
# 28 ps before the next clock crossing.
PAUSE_AFTER_EDGE = 115e-12
# Keep the step at 1 ps. At 1.5 ps and at 2 ps the decisions near the trip turn erratic
# and about 120 of the 128 codes end unbracketed (trip search, tt, schematic).
MAX_STEP = "1p"
# The calibration input idles with the pad at ground.
PAD_LEVEL = 0.0

# The latch's differential voltage is read every 2 ps from 4 to 70 ps after the clock crossing.
LATCH_READS = np.arange(4e-12, 70.5e-12, 2e-12)
# Below this fraction of vdd the latch nodes still diverge exponentially, so lp - ln is
# close to proportional to the input's distance from the trip.
LINEAR_FRACTION = 0.25
# Decisions may disagree by up to this much, since the trip after a 1 and after a 0 differ
# (1.0 mV at ss, schematic). A wider inversion is a slip of sign.
DISORDER = 2e-3
HISTORY_BRACKET = 2.5e-3


# Trip search in one paused transient

def _side_state(side):
    s = side
    return [f"let code_{s} = 0", f"let v_{s} = {-32 * NOMINAL_SLOPE}", f"let lo_{s} = 0", f"let hi_{s} = 0",
            f"let haslo_{s} = 0", f"let hashi_{s} = 0", f"let step_{s} = {FIRST_STEP}",
            f"let cycles_{s} = 0", f"let first_{s} = 0", f"let last_{s} = 0",
            f"let mean_{s} = {NOMINAL_SLOPE}", f"let steps_{s} = vector(6)*0",
            f"let known_{s} = vector(6)*0", f"let done_{s} = 0", f"let unresolved_{s} = 0",
            f"let pattern_{s} = 0", f"let above_{s} = vector(2)*0", f"let below_{s} = vector(2)*0",
            f"let answers_{s} = vector(4)*0", f"let aim_{s} = 0", f"let previous_{s} = 0",
            f"let careful_{s} = 0", f"let tolerance_{s} = {BRACKET * 1.001}", f"let warm_{s} = 1"]


def _pattern_choice(s):
    """Next input of the history pattern, for the group named by the decision just made (now).

    A group is the set of cycles that follow a given decision. Each group needs a 1 and a 0.
    The next cycle falls in group now: it aims high for a missing 1, low for a missing 0,
    and once the group has both it aims for the other answer to reach the other group.
    """
    return [
        f"let aim_{s} = 1",
        "let slot = 2*now + 1",
        f"let answered = answers_{s}[slot]",
        "if answered > 0",
        f"  let aim_{s} = 0",
        "  let slot = 2*now",
        f"  let answered = answers_{s}[slot]",
        "  if answered > 0",
        f"    let aim_{s} = 1 - now",
        "  end",
        "end",
        f"let v_{s} = below_{s}[now]",
        f"if aim_{s} > 0",
        f"  let v_{s} = above_{s}[now]",
        "end",
    ]


def _pattern_step(s):
    """History pattern: file the answer under the group of the decision before, widen a
    group's probe that missed, and stop once both groups hold both answers."""
    return [
        "    let now = 0",
        "    if q_now > qb_now",
        "      let now = 1",
        "    end",
        f"    let slot = 2*previous_{s} + now",
        f"    let answers_{s}[slot] = 1",
        f"    if now ne aim_{s}",
        f"      if aim_{s} > 0",
        f"        let above_{s}[previous_{s}] = above_{s}[previous_{s}] + {PATTERN_WIDEN}",
        "      else",
        f"        let below_{s}[previous_{s}] = below_{s}[previous_{s}] - {PATTERN_WIDEN}",
        "      end",
        "    end",
        f"    let pattern_{s} = pattern_{s} + 1",
        f"    if answers_{s}[0]*answers_{s}[1]*answers_{s}[2]*answers_{s}[3] > 0",
        f"      let pattern_{s} = 0",
        "      let advance = 1",
        "    else",
        f"      if pattern_{s} > {PATTERN_LIMIT}",
        f"        let pattern_{s} = 0",
        "        let advance = 1",
        "      else",
        *["        " + line for line in _pattern_choice(s)],
        "      end",
        "    end",
    ]


def _side_step(side):
    """Control lines run while one comparator sits in reset: read, then choose what comes next.

    The first decision starts from the operating point, where the SR latch may sit either
    way, so it only warms up. A code is bracketed by stepping away from its first decision,
    doubling the step, and
    then halving the bracket. The next code starts from this trip plus the last step seen
    at a code with the same lowest set bit, so carries are predicted from earlier carries.
    Near 0 mV the trip after a 1 and after a 0 differ, so a code predicted there is
    bracketed to 0.5 mV and then runs the history pattern of _pattern_choice.
    """
    s = side
    bits = []
    for bit in range(6):
        bits += [f"      let bit = floor(code_{s}/{2 ** bit}) - 2*floor(code_{s}/{2 ** (bit + 1)})",
                 "      let level = bit*vdd_level",
                 f"      alter vtrim{s}{bit} dc = $&level"]
    return [
        f"* comparator {s.upper()}",
        "let npoints = length(time)",
        f"let q_trace = v(q_{s})",
        f"let qb_trace = v(qb_{s})",
        "let q_now = q_trace[npoints - 1]",
        "let qb_now = qb_trace[npoints - 1]",
        f"if warm_{s} > 0",
        f"  let warm_{s} = 0",
        f"  let done_{s} = -1",
        "end",
        f"if done_{s} eq 0",
        f"  let cycles_{s} = cycles_{s} + 1",
        "  let advance = 0",
        f"  if pattern_{s} > 0",
        *_pattern_step(s),
        "  else",
        "    if q_now > qb_now",
        f"      let hi_{s} = v_{s}",
        f"      let hashi_{s} = 1",
        "    else",
        f"      let lo_{s} = v_{s}",
        f"      let haslo_{s} = 1",
        "    end",
        f"    let closed = haslo_{s}*hashi_{s}",
        "    if closed > 0",
        f"      if hi_{s} - lo_{s} < tolerance_{s}",
        "        let advance = 1",
        "      end",
        "    end",
        f"    if cycles_{s} >= {CYCLES_PER_CODE}",
        "      let advance = 1",
        "    end",
        f"    if abs(v_{s}) > {SPAN}",
        "      let advance = 1",
        "    end",
        "    if advance > 0",
        "      if closed eq 0",
        f"        let unresolved_{s} = unresolved_{s} + 1",
        "      else",
        f"        if careful_{s} > 0",
        "          let advance = 0",
        f"          let pattern_{s} = 1",
        f"          let answers_{s} = vector(4)*0",
        f"          let above_{s} = vector(2)*0 + (hi_{s} + lo_{s} + abs(hi_{s} - lo_{s}))/2 + {PATTERN_MARGIN}",
        f"          let below_{s} = vector(2)*0 + (hi_{s} + lo_{s} - abs(hi_{s} - lo_{s}))/2 - {PATTERN_MARGIN}",
        "          let now = 0",
        "          if q_now > qb_now",
        "            let now = 1",
        "          end",
        *["          " + line for line in _pattern_choice(s)],
        "        end",
        "      end",
        "    else",
        "      if closed > 0",
        f"        let v_{s} = (lo_{s} + hi_{s})/2",
        "      else",
        "        if q_now > qb_now",
        f"          let v_{s} = v_{s} - step_{s}",
        "        else",
        f"          let v_{s} = v_{s} + step_{s}",
        "        end",
        f"        let step_{s} = 2*step_{s}",
        "      end",
        "    end",
        "  end",
        "  if advance > 0",
        f"    let middle = (lo_{s} + hi_{s})/2",
        *["    " + line for line in bench.file_trip(s, SLOPE_LIMITS)],
        f"    if code_{s} < {CODES - 1}",
        f"      let code_{s} = code_{s} + 1",
        *bits,
        f"      let j = lowest[code_{s}]",
        f"      let predicted = mean_{s}",
        f"      if known_{s}[j] > 0",
        f"        let predicted = steps_{s}[j]",
        "      end",
        f"      let v_{s} = middle + predicted",
        f"      let careful_{s} = 0",
        f"      let tolerance_{s} = {BRACKET * 1.001}",
        f"      if abs(v_{s}) < {CAREFUL}",
        f"        let careful_{s} = 1",
        f"        let tolerance_{s} = {CAREFUL_BRACKET * 1.001}",
        "      end",
        f"      let haslo_{s} = 0",
        f"      let hashi_{s} = 0",
        f"      let cycles_{s} = 0",
        f"      let step_{s} = {STEP}",
        "    else",
        f"      let done_{s} = 1",
        "    end",
        "  end",
        f"  alter vshift_{s} dc = $&v_{s}",
        "end",
        f"if done_{s} < 0",
        f"  let done_{s} = 0",
        "end",
        f"let previous_{s} = 0",
        "if q_now > qb_now",
        f"  let previous_{s} = 1",
        "end",
    ]


def saved_vectors():
    names = ["ck", "ckb", "vref", "pad"]
    for side in bench.SIDES:
        names += [f"q_{side}", f"qb_{side}", f"in_{side}", f"sw_{side}", f"xcomp_{side}.lp", f"xcomp_{side}.ln",
                  f"xcomp_{side}.xp", f"xcomp_{side}.xn"]
        names += [f"trim{side}{bit}" for bit in range(6)]
    return " ".join(f"v({name})" for name in names)


def search_control():
    # The operating point needs gmin stepping, after which ngspice prints "Too many
    # iterations without convergence" at the first pause. The transient goes on from there,
    # and search_done shows whether the search finished.
    stop = bench.edge_time("b", MAX_CYCLES + 1)
    lines = [".control", f"save {saved_vectors()}", bench.lowest_bits(CODES)]
    for side in bench.SIDES:
        lines += _side_state(side) + [f"alter vshift_{side} dc = $&v_{side}"]
    pauses = [bench.edge_time(side, 0) + PAUSE_AFTER_EDGE for side in bench.SIDES]
    lines += bench.paused_search(pauses, stop, MAX_STEP, _side_step("a"), _side_step("b"), MAX_CYCLES,
                                 saved_vectors())
    return "\n".join(lines) + "\n"


def mismatched_cells(netlist, seed):
    """Copies of comparator (with trim DAC) and switch for A and B, and every value drawn."""
    text, drawn = "", {}
    for side in bench.SIDES:
        for cell in ("rx_comparator", "rx_input_switch"):
            copy, values = mismatch.apply(netlist, cell, seed, suffix=f"_{side}")
            text += copy
            drawn.update(values)
    return text, drawn


def trip_deck(netlist, copies):
    front = bench.front_end(codes=(0, 0), calon=1, pad_level=PAD_LEVEL,
                            comparators=tuple(f"rx_comparator_{side}" for side in bench.SIDES),
                            switches=tuple(f"rx_input_switch_{side}" for side in bench.SIDES))
    return ("comparator trips against trim code, lane mismatch\n" + netlist + copies
            + spice.kit_schematic_cells(bench.KIT) + front
            + ".csparam vdd_level={vdd}\n.options noinit\n"
            + search_control() + ".end\n")


# Reading the decisions back from the waveform

def decision_records(raw, side, vdd):
    """Every decision of one comparator: clock crossing, code, input shift, decision, lp - ln."""
    t = raw["time"]
    clock = raw["v(ck)"] if side == "a" else raw["v(ckb)"]
    edges = crossings(t, clock, vdd / 2, "rise")
    # each decision is read where the search read it, at the pause after its edge
    pauses = bench.edge_time(side, 0) + PAUSE_AFTER_EDGE + bench.PERIOD * np.round(
        (edges - bench.edge_time(side, 0)) / bench.PERIOD)
    if np.any((pauses - edges < 40e-12) | (pauses - edges > bench.PERIOD / 2 + 40e-12)):
        raise ValueError(f"clock crossings of comparator {side.upper()} are off the pause schedule")
    keep = pauses <= t[-1]
    edges, pauses = edges[keep], pauses[keep]
    if edges.size == 0:
        raise ValueError(f"comparator {side.upper()} has no complete decision in the transient")
    shift = np.interp(edges, t, raw[f"v(in_{side})"] - raw[f"v(sw_{side})"])
    code = np.zeros(edges.size, dtype=int)
    for bit in range(6):
        level = np.interp(edges, t, raw[f"v(trim{side}{bit})"])
        code += (level > vdd / 2).astype(int) << bit
    # The search took the sign of q - qb at the pause. Inputs within a few uV of the trip
    # can leave a runt on the SR outputs at ss, which settles in the next cycle, so a small
    # difference is a decision too.
    q = np.interp(pauses, t, raw[f"v(q_{side})"])
    qb = np.interp(pauses, t, raw[f"v(qb_{side})"])
    latch = raw[f"v(xcomp_{side}.lp)"] - raw[f"v(xcomp_{side}.ln)"]
    profiles = np.array([np.interp(edge + LATCH_READS, t, latch) for edge in edges])
    return {"edge": edges, "code": code, "shift": shift, "decision": q > qb, "latch": profiles,
            "runts": int(np.count_nonzero(abs(q - qb) < vdd / 2))}


def bracket_trip(shift, decision, latch, vdd):
    """Input shift (V) at which one set of decisions flips, and the bracket's width (V).

    The bracket is the highest shift decided 0 and the lowest decided 1. Inside it the trip
    is interpolated on lp - ln at the latest read at which both cycles are below
    LINEAR_FRACTION of vdd and of the sign of their decisions, else the bracket's middle.
    """
    shift = np.asarray(shift, dtype=float)
    decision = np.asarray(decision, dtype=bool)
    latch = np.asarray(latch, dtype=float)
    if shift.size == 0 or latch.shape[0] != shift.size:
        raise ValueError("empty or mismatched decision curve")
    if decision.all() or not decision.any():
        raise ValueError("the decisions never flip over the inputs tried")
    zeros, ones = np.flatnonzero(~decision), np.flatnonzero(decision)
    low = zeros[np.argmax(shift[zeros])]
    high = ones[np.argmin(shift[ones])]
    if shift[low] >= shift[high]:
        if shift[low] - shift[high] > DISORDER:
            raise ValueError(f"decision 1 at {shift[high] * 1e3:.2f} mV below decision 0 at "
                             f"{shift[low] * 1e3:.2f} mV: inverted or unordered decisions")
        return float((shift[low] + shift[high]) / 2), 0.0
    width = float(shift[high] - shift[low])
    below, above = latch[low], latch[high]
    limit = LINEAR_FRACTION * vdd
    usable = (below < 0) & (above > 0) & (abs(below) < limit) & (abs(above) < limit)
    if not usable.any():
        return float((shift[low] + shift[high]) / 2), width
    read = np.flatnonzero(usable)[-1]
    fraction = -below[read] / (above[read] - below[read])
    return float(shift[low] + fraction * width), width


def trip(shift, decision, latch, vdd, previous=None):
    """Trip (V) of one code and the hysteresis (V, trip after a 0 minus trip after a 1).

    previous holds each cycle's preceding decision (None where unknown). Where both
    histories have a flip of their own within HISTORY_BRACKET, the trip is the mean of the
    two and the hysteresis is returned; otherwise all decisions are taken together and the
    hysteresis is None.
    """
    whole, _ = bracket_trip(shift, decision, latch, vdd)
    if previous is None:
        return whole, None
    shift, decision, latch = np.asarray(shift, float), np.asarray(decision, bool), np.asarray(latch, float)
    history = np.array([-1 if value is None else int(value) for value in previous])
    if history.size != shift.size:
        raise ValueError("history and decision curve differ in length")
    after = {}
    for value in (0, 1):
        chosen = history == value
        if decision[chosen].any() and not decision[chosen].all():
            value_trip, width = bracket_trip(shift[chosen], decision[chosen], latch[chosen], vdd)
            if width <= HISTORY_BRACKET:
                after[value] = value_trip
    if len(after) < 2:
        return whole, None
    return (after[0] + after[1]) / 2, after[0] - after[1]


def trip_curve(records, vdd):
    """Trip in mV at every code, and the hysteresis in mV where the history pattern ran."""
    # The first decision has no known history and is left out.
    previous = [None] + [bool(value) for value in records["decision"][:-1]]
    previous = np.array(previous, dtype=object)
    known = np.arange(previous.size) > 0
    trips, hysteresis = [], {}
    for code in range(CODES):
        chosen = (records["code"] == code) & known
        if not chosen.any():
            raise ValueError(f"code {code} was never decided")
        try:
            value, width = trip(records["shift"][chosen], records["decision"][chosen],
                                records["latch"][chosen], vdd, previous[chosen])
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from error
        trips.append(value * 1e3)
        if width is not None:
            hysteresis[code] = width * 1e3
    return trips, hysteresis


def slope(trips_by_side):
    """Least-squares mV per code over every code, one line a comparator with a shared slope."""
    codes = np.arange(CODES, dtype=float)
    centred = [np.asarray(trips, dtype=float) - np.mean(trips) for trips in trips_by_side]
    x = codes - codes.mean()
    value = sum(float(np.dot(x, curve)) for curve in centred) / (len(centred) * float(np.dot(x, x)))
    if value <= 0:
        raise ValueError(f"trip falls with code ({value:.3f} mV a code): trim sign slip")
    return value


def trained_code(trips):
    """The code whose trip lies nearest 0 mV, which calibration settles on."""
    return int(np.argmin(abs(np.asarray(trips))))


# Integration window and noise

def integration_window(raw, records, side, vdd, code):
    """Rise of the mean of xp and xn from 10% to 80% of vdd, and its middle level, at one code.

    The input pair carries the tail current into xp and xn over this rise; above it the
    pair leaves saturation and the latch has taken over.
    """
    t = raw["time"]
    mean = (raw[f"v(xcomp_{side}.xp)"] + raw[f"v(xcomp_{side}.xn)"]) / 2
    widths = []
    for edge in records["edge"][records["code"] == code]:
        keep = (t >= edge - 10e-12) & (t <= edge + 60e-12)
        start = crossings(t[keep], mean[keep], 0.1 * vdd, "rise")
        end = crossings(t[keep], mean[keep], 0.8 * vdd, "rise")
        if start.size and end.size and end[0] > start[0]:
            widths.append(end[0] - start[0])
    if not widths:
        raise ValueError(f"comparator {side.upper()}: no integration ramp at code {code}")
    return float(np.median(widths)), 0.45 * vdd


STAGE_DEVICES = ("ntail", "nsw", "ninp", "ninn")


def input_stage(copy_text, side):
    """Tail, switch and input pair of one comparator copy, with their drawn mismatch."""
    lines = {}
    for line in copy_text.splitlines():
        words = line.split()
        if words and words[0].lower() in STAGE_DEVICES and words[0].lower() not in lines:
            lines[words[0].lower()] = line.split("$")[0].strip()
    missing = [name for name in STAGE_DEVICES if name not in lines]
    if missing:
        raise ValueError(f"rx_comparator has no {', '.join(missing)}: the input stage is not found")
    text = ""
    for name in STAGE_DEVICES:
        words = lines[name].split()
        # drain gate source bulk: rename the nets so each side has its own
        nets = [{"in": f"gate_in_{side}", "vref": f"gate_ref_{side}", "bias": "bias_cmp",
                 "vdd": "vdd", "ckn": "0"}.get(net, f"{net}_{side}") for net in words[1:5]]
        text += " ".join([f"{words[0]}_{side}"] + nets + words[5:]) + "\n"
    return text


def noise_deck(netlist, copies_by_side, level, corner_vref=bench.VREF):
    text = ("comparator input stage noise at its integration operating point\n" + netlist
            + f"""
Vdd vdd 0 {{vdd}}
Ibias ibias 0 {bench.BIAS_CURRENT:g}
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias
""")
    for side in bench.SIDES:
        text += input_stage(copies_by_side[side], side)
        text += (f"Vin_{side} gate_in_{side} 0 DC {corner_vref} AC 1\n"
                 f"Vref_{side} gate_ref_{side} 0 {corner_vref}\n"
                 # Integration nodes held at the middle of their ramp; the CCVS reads the
                 # differential current without loading either node.
                 f"Vxp_{side} xp_{side} 0 {level}\n"
                 f"Vxn_{side} xn_{side} 0 {level}\n"
                 f"Hp_{side} out_{side} mid_{side} Vxp_{side} 1k\n"
                 f"Hn_{side} mid_{side} 0 Vxn_{side} -1k\n")
    text += ".control\n"
    # each noise run adds a spectrum plot and an integrated plot: noise1 and noise2, then 3 and 4
    for index, side in enumerate(bench.SIDES):
        text += (f"noise v(out_{side}) vin_{side} dec 20 1meg 3t\n"
                 f"setplot noise{2 * index + 1}\n"
                 f"wrdata noise_{side}.txt inoise_spectrum\n")
    text += ".endc\n.end\n"
    return text


def read_spectrum(path):
    """Frequency and input-referred density (V/sqrt(Hz)) from wrdata's two columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise ValueError(f"{path}: no noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError(f"{path}: noise density is not positive and finite")
    return frequency, density


def integrated_noise(frequency, density, window):
    """rms input noise (V) of an integrator over window: the density weighted by sinc^2(f window)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if window <= 0:
        raise ValueError("integration window must be positive")
    if frequency[-1] < 20 / window:
        raise ValueError("the spectrum stops below 20 times the integrator's first null")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def worst_noise(result):
    """The larger rms noise of the two comparators, which the lane figure carries."""
    return max(float(result[side]["noise_mv"]) for side in bench.SIDES)


# The measurement

def measure_figures(corner, folder, seed=LANE_SEED):
    """The figures and the CPU seconds of each ngspice run."""
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner_values(corner)["vdd"])
    netlist = spice.bench_netlist(corner, bench.CELLS)
    copies, drawn = mismatched_cells(netlist, seed)

    log, search_cpu = spice.run(trip_deck(netlist, copies), folder, "trips", minutes=20, cpu=True)
    status = bench.figures(log, ["search_done", "unresolved"])
    if status["search_done"] != 1 or status["unresolved"] != 0:
        raise ValueError(f"trip search ended with {status}")
    raw = spice.read_raw(folder / "trips.raw")

    result = {"seed": int(seed), "vt_sigma_mv": float(np.std(list(drawn.values())) * 1e3)}
    trips, hysteresis, windows, runts = {}, {}, {}, {}
    for side in bench.SIDES:
        records = decision_records(raw, side, vdd)
        runts[side] = records["runts"]
        trips[side], hysteresis[side] = trip_curve(records, vdd)
        windows[side] = integration_window(raw, records, side, vdd, trained_code(trips[side]))
    result["mv_per_code"] = slope([trips[side] for side in bench.SIDES])

    copies_by_side = {side: mismatch.apply(netlist, "rx_comparator", seed, suffix=f"_{side}")[0]
                      for side in bench.SIDES}
    level = np.mean([windows[side][1] for side in bench.SIDES])
    _, noise_cpu = spice.run(noise_deck(netlist, copies_by_side, level), folder, "noise",
                             minutes=5, cpu=True)
    for side in bench.SIDES:
        frequency, density = read_spectrum(folder / f"noise_{side}.txt")
        noise = integrated_noise(frequency, density, windows[side][0]) * 1e3
        result[side] = {"trip_mv": trips[side], "noise_mv": noise, "window_ps": windows[side][0] * 1e12,
                        "hysteresis_mv": hysteresis[side], "runts": runts[side]}
    result["noise_mv"] = worst_noise(result)
    return result, {"search": search_cpu, "noise": noise_cpu}


def measure(corner, folder, seed=LANE_SEED):
    return measure_figures(corner, folder, seed)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator figures at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=LANE_SEED)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "comparator" / "figures" / args.corner)
    try:
        figures, cpu = measure_figures(args.corner, folder, args.seed)
    except (spice.SimulationError, ValueError) as error:
        print(f"comparator_figures: {error}", file=sys.stderr)
        return 1
    for side in bench.SIDES:
        curve = figures[side]["trip_mv"]
        code = trained_code(curve)
        print(f"{side}_trip_code0_mv = {curve[0]:.3f}")
        print(f"{side}_trip_code32_mv = {curve[32]:.3f}")
        print(f"{side}_trip_code63_mv = {curve[63]:.3f}")
        print(f"{side}_trained_code = {code}")
        print(f"{side}_trained_trip_mv = {curve[code]:.3f}")
        if code in figures[side]["hysteresis_mv"]:
            print(f"{side}_trained_hysteresis_mv = {figures[side]['hysteresis_mv'][code]:.3f}")
        print(f"{side}_noise_mv = {figures[side]['noise_mv']:.3f}")
        print(f"{side}_window_ps = {figures[side]['window_ps']:.2f}")
        print(f"{side}_runts = {figures[side]['runts']}")
    for name in ("mv_per_code", "noise_mv", "vt_sigma_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"seed = {figures['seed']}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
