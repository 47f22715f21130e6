"""Trip against trim code of both nominal comparators in data mode, wired as in rx_slice.

Both comparators sit behind their input switches on the pad strap, share rx_bias and vref,
and take ck and ckb from rx_clock_buffer. One transient on a steady clock pauses once a cycle
for each comparator, while it is in reset, and moves the pad (and that comparator's code)
before its next clock edge. The pad is shared and a comparator integrates for about 40 ps at
ss, so the comparators are searched one after the other: A at every code while B decides on
A's levels, then B at codes 0 and 63. Each measured decision follows two clear decisions made
below it. A code is left once its decisions bracket the trip within 1.2 mV, and the trip is
placed inside the bracket from the times at which the two ends' latches resolve.

    python3 -m bhalane.trim_range --corner ss
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from bhalane import comparator_bench as bench, floorplan_loads, spice
from bhalane.measure import crossings

CELLS = ["rx_bias", "rx_trim_dac", "rx_comparator", "rx_input_switch", "rx_clock_buffer", "pad"]
CODES = 64
VREF = bench.VREF
PERIOD = bench.PERIOD
# The clock source into the buffer: 15 ps edges through 300 ohm, falling first, so ck rises
# first and A decides first. At the operating point B is in evaluation.
CLOCK_EDGE = 15e-12
CLOCK_SOURCE_OHM = 300
FIRST_EDGE = 20e-12

# A comparator's pause falls at the start of its next clock source edge, 92 to 105 ps after
# its clock crossing at tt, ss and ff (doubled wires included), where its SR latch is final,
# and 20 to 33 ps before the next crossing, within which the pad settles.
PAUSE_AFTER_EDGE = PERIOD
MAX_STEP = "1p"
PAUSE_SLACK = 1e-12

# The search starts once the comparator bias has settled from the operating point
WARM_CYCLES = 12
CONDITION = 5e-3
CONDITIONING = 2
FIRST_LEVEL = -64e-3
FIRST_STEP = 8e-3
STEP = 1.2e-3
TOLERANCE = 1.2e-3
NOMINAL_SLOPE = 2e-3
SLOPE_LIMITS = (1e-3, 4e-3)
SPAN = 0.15
MEASURED_PER_CODE = 16
MAX_CYCLES = 700

# The latch's lp - ln is read every 0.1 ps from the clock crossing to the pause. It grows
# exponentially from about 4% of vdd, below which the kick and the integration still shape it,
# and counts as resolved at a quarter of vdd.
READ_STEP = 0.1e-12
GROWTH = 0.04
RESOLVED = 0.25


def edge_time(side, index):
    """Start of the clock source edge that starts decision `index` (0 first) of side a or b."""
    return FIRST_EDGE + (PERIOD / 2 if side == "b" else 0.0) + index * PERIOD


def pause_time(side, index):
    return edge_time(side, index) + PAUSE_AFTER_EDGE


# Deck

def front_end():
    """Bias, vref, pad and strap, the clock buffer, both switches in data mode, both comparators."""
    ps = bench.ps
    high = PERIOD / 2 - CLOCK_EDGE
    text = floorplan_loads.include() + f"""
* supplies and bias
Vdd vdd 0 {{vdd}}
Ibias ibias 0 {bench.BIAS_CURRENT:g}
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias
Cw_bias_cmp bias_cmp 0 {{0.15f*wire_scale*cap_scale}}

* vref as the lane has it
Vref vref_source 0 {VREF}
Rref vref_source vref 1k
Cref vref 0 1p

* pad from the line and its termination in parallel, then the strap to both switches
Vpad pad_source 0 {VREF}
Rpad pad_source pad_data 25
Xpad pad_data 0 pad
Rstrap pad_data switch_in {{rx_wire_pad_comparator_r*res_scale}} tc1={{wire_tc1}}
Cw_pad pad_data 0 {{rx_wire_pad_comparator/2*wire_scale*cap_scale}}
Cw_switch_in switch_in 0 {{rx_wire_pad_comparator/2*wire_scale*cap_scale}}

* data mode
Vcal cal 0 0

* whether each comparator's next decision is a measured one, kept in the waveform
Vmeasure_a measure_a 0 0
Vmeasure_b measure_b 0 0

* clock buffer from the delay line's output, ck to A and ckb to B
Vck ck_source 0 PULSE({{vdd}} 0 {ps(FIRST_EDGE)} {ps(CLOCK_EDGE)} {ps(CLOCK_EDGE)} {ps(high)} {ps(PERIOD)})
Rck ck_source ck_line {CLOCK_SOURCE_OHM}
Cw_ck_line ck_line 0 {{rx_wire_line_buffer*wire_scale*cap_scale}}
Xbuffer ck_line ckb ck vdd 0 rx_clock_buffer
Cw_ck ck 0 {{rx_wire_clock_tree*wire_scale*cap_scale}}
Cw_ckb ckb 0 {{rx_wire_clock_tree_b*wire_scale*cap_scale}}
"""
    # each clock phase also drives its demux's clock inverter and ck4 latches and one side
    # of the divider, about 18 fins of gate
    for clock in ("ck", "ckb"):
        text += (f"Nload_{clock}_p {clock}_load {clock} vdd vdd pmos_lvt l=20n nfin=9\n"
                 f"Nload_{clock}_n {clock}_load {clock} 0 0 nmos_lvt l=20n nfin=9\n")
    text += "\n* trim codes\n"
    text += "".join(bench.trim_sources(side, 0) for side in bench.SIDES)
    text += "\n* switches and comparators, each output into its demux's input stage\n"
    for side, clock in zip(bench.SIDES, ("ck", "ckb")):
        trim = " ".join(f"trim{side}{bit}" for bit in range(6))
        text += (f"Xswitch_{side} switch_in vref cal in_{side} ref_{side} vdd 0 rx_input_switch\n"
                 f"Cw_in_{side} in_{side} 0 {{0.15f*wire_scale*cap_scale}}\n"
                 f"Xcomp_{side} in_{side} ref_{side} {clock} {trim} bias_cmp q_{side} qb_{side} vdd 0 rx_comparator\n"
                 f"Cw_q_{side} q_{side} 0 {{0.15f*wire_scale*cap_scale}}\n"
                 f"Nload_{side}_p q_{side}_load q_{side} vdd vdd pmos_lvt l=20n nfin=2\n"
                 f"Nload_{side}_n q_{side}_load q_{side} 0 0 nmos_lvt l=20n nfin=2\n")
    return text


# Trip search in one paused transient

def _side_state(s, pending):
    return [f"let code_{s} = 0", f"let v_{s} = {FIRST_LEVEL}", f"let lo_{s} = 0", f"let hi_{s} = 0",
            f"let haslo_{s} = 0", f"let hashi_{s} = 0", f"let step_{s} = {FIRST_STEP}",
            f"let measured_{s} = 0", f"let first_{s} = 0", f"let last_{s} = 0",
            f"let mean_{s} = {NOMINAL_SLOPE}", f"let steps_{s} = vector(6)*0",
            f"let known_{s} = vector(6)*0", f"let done_{s} = 0", f"let unresolved_{s} = 0",
            f"let pending_{s} = {pending}", f"let measuring_{s} = 0"]


def _apply_code(s, indent):
    lines = []
    for bit in range(6):
        lines += [f"let bit = floor(code_{s}/{2 ** bit}) - 2*floor(code_{s}/{2 ** (bit + 1)})",
                  "let level = bit*vdd_level",
                  f"alter vtrim{s}{bit} dc = $&level"]
    return [indent + line for line in lines]


def _next_code(s):
    """A walks every code. B, whose DAC is A's, is searched at both ends of its range, with
    code 63 predicted from A's span."""
    if s == "a":
        return ["let j = lowest[code_a]",
                "let predicted = mean_a",
                "if known_a[j] > 0",
                "  let predicted = steps_a[j]",
                "end"]
    return [f"let code_b = {CODES - 1}",
            "let predicted = span_a"]


def _search_step(s):
    """One measured decision: narrow the bracket, or file the trip and move to the next code.

    A code is bracketed by stepping away from its first decision, doubling the step, and then
    halving the bracket. A's next code starts from this trip plus the last step seen at a code
    with the same lowest set bit, so carries are predicted from earlier carries.
    """
    last_code = {"a": f"code_a < {CODES - 1}", "b": "code_b eq 0"}[s]
    return [
        f"let measured_{s} = measured_{s} + 1",
        *bench.take_decision(s, f"v_{s}"),
        f"let closed = haslo_{s}*hashi_{s}",
        "let advance = 0",
        "if closed > 0",
        f"  if hi_{s} - lo_{s} < {TOLERANCE * 1.001:g}",
        "    let advance = 1",
        "  end",
        "end",
        f"if measured_{s} >= {MEASURED_PER_CODE}",
        "  let advance = 1",
        "end",
        f"if abs(v_{s}) > {SPAN}",
        "  let advance = 1",
        "end",
        "if advance > 0",
        "  if closed eq 0",
        f"    let unresolved_{s} = unresolved_{s} + 1",
        "  end",
        f"  let middle = (lo_{s} + hi_{s})/2",
        *["  " + line for line in bench.file_trip(s, SLOPE_LIMITS)],
        f"  if {last_code}",
        *["    " + line for line in (["let code_a = code_a + 1"] if s == "a" else [])],
        *["    " + line for line in _next_code(s)],
        *_apply_code(s, "    "),
        f"    let v_{s} = middle + predicted - {STEP / 2:g}",
        f"    let haslo_{s} = 0",
        f"    let hashi_{s} = 0",
        f"    let measured_{s} = 0",
        f"    let step_{s} = {STEP}",
        "  else",
        f"    let done_{s} = 1",
        f"    alter vmeasure_{s} dc = 0",
        "    let searching = searching + 1",
        *(["    let span_a = last_a - first_a",
           # B's next decision was made on A's last level
           f"    let pending_b = {CONDITIONING + 1}"] if s == "a" else []),
        "  end",
        "else",
        "  if closed > 0",
        f"    let v_{s} = (lo_{s} + hi_{s})/2",
        "  else",
        "    if decision > 0",
        f"      let v_{s} = v_{s} - step_{s}",
        "    else",
        f"      let v_{s} = v_{s} + step_{s}",
        "    end",
        f"    let step_{s} = 2*step_{s}",
        "  end",
        "end",
    ]


def _side_step(s):
    """Lines run at one comparator's pause, while it is in reset: read the decision it just
    made and set the pad (and its code) for the next one.

    Under search, each measured decision follows CONDITIONING decisions made CONDITION below
    the level to be measured, clear 0s whatever came before them. The warm-up decisions at
    the start of each search are conditioning ones.
    """
    index = bench.SIDES.index(s)
    return [
        f"* comparator {s.upper()}",
        *bench.read_decision(s),
        f"if searching eq {index}",
        f"  if measuring_{s} > 0",
        *["    " + line for line in _search_step(s)],
        f"    let pending_{s} = {CONDITIONING}",
        "  else",
        f"    let pending_{s} = pending_{s} - 1",
        "  end",
        f"  let measuring_{s} = 0",
        f"  if pending_{s} < 1",
        f"    let measuring_{s} = 1",
        "  end",
        "end",
        f"if searching eq {index}",
        f"  let level = {VREF} + v_{s} - {CONDITION}*(1 - measuring_{s})",
        "  alter vpad dc = $&level",
        f"  alter vmeasure_{s} dc = $&measuring_{s}",
        "end",
    ]


def saved_vectors():
    names = ["ck", "ckb", "pad_source"]
    for side in bench.SIDES:
        names += [f"q_{side}", f"qb_{side}", f"xcomp_{side}.lp", f"xcomp_{side}.ln", f"measure_{side}"]
        names += [f"trim{side}{bit}" for bit in range(6)]
    return " ".join(f"v({name})" for name in names)


def search_control():
    stop = edge_time("b", MAX_CYCLES + 1)
    lines = [".control", f"save {saved_vectors()}", bench.lowest_bits(CODES)]
    lines += _side_state("a", WARM_CYCLES) + _side_state("b", 0)
    lines += ["let searching = 0", "let span_a = 0",
              f"let level = {VREF + FIRST_LEVEL - CONDITION}", "alter vpad dc = $&level"]
    lines += bench.paused_search([pause_time(side, 0) for side in bench.SIDES], stop, MAX_STEP,
                                 _side_step("a"), _side_step("b"), MAX_CYCLES, saved_vectors())
    return "\n".join(lines) + "\n"


def deck(netlist):
    return ("comparator trips against trim code, data mode, slice wiring\n" + netlist + front_end()
            + ".csparam vdd_level={vdd}\n.options noinit klu\n" + search_control() + ".end\n")


# Reading the decisions back from the waveform

def regeneration(times, profile, vdd):
    """Time at which |lp - ln| first reaches RESOLVED of vdd, and the latch's time constant from
    GROWTH to RESOLVED of vdd; (NaN, NaN) if it stays below RESOLVED."""
    magnitude = np.abs(np.asarray(profile, dtype=float))
    times = np.asarray(times, dtype=float)

    def first(level):
        above = np.flatnonzero(magnitude >= level)
        if above.size == 0 or above[0] == 0:
            return math.nan
        k = above[0]
        return float(times[k - 1] + (level - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
                     * (times[k] - times[k - 1]))

    resolved = first(RESOLVED * vdd)
    if math.isnan(resolved):
        return math.nan, math.nan
    growth = first(GROWTH * vdd)
    return resolved, (resolved - growth) / math.log(RESOLVED / GROWTH)


def decision_records(raw, side, vdd):
    """Every measured decision of one comparator: code, pad level against vref, decision, and
    when and how fast its latch resolved."""
    t = raw["time"]
    clock = raw["v(ck)"] if side == "a" else raw["v(ckb)"]
    edges = crossings(t, clock, vdd / 2, "rise")
    # each decision belongs to the source edge before it, and is read at the next one
    index = np.floor((edges - edge_time(side, 0)) / PERIOD + 0.5).astype(int)
    delay = edges - edge_time(side, 0) - index * PERIOD
    if edges.size == 0 or np.any((delay < 5e-12) | (delay > PAUSE_AFTER_EDGE - 80e-12)):
        raise ValueError(f"clock crossings of comparator {side.upper()} are off the pause schedule")
    pauses = pause_time(side, index)
    # ngspice stops a step short of the last pause, where the search read its last decision
    keep = pauses <= t[-1] + PAUSE_SLACK
    edges, pauses = edges[keep], np.minimum(pauses[keep], t[-1])
    measured = np.interp(edges, t, raw[f"v(measure_{side})"]) > 0.5
    if not measured.any():
        raise ValueError(f"comparator {side.upper()} made no measured decision")
    edges, pauses = edges[measured], pauses[measured]
    shift = np.interp(edges, t, raw["v(pad_source)"]) - VREF
    code = np.zeros(edges.size, dtype=int)
    for bit in range(6):
        level = np.interp(edges, t, raw[f"v(trim{side}{bit})"])
        code += (level > vdd / 2).astype(int) << bit
    decision = np.interp(pauses, t, raw[f"v(q_{side})"]) > np.interp(pauses, t, raw[f"v(qb_{side})"])
    latch = raw[f"v(xcomp_{side}.lp)"] - raw[f"v(xcomp_{side}.ln)"]
    resolved, tau = np.full(edges.size, math.nan), np.full(edges.size, math.nan)
    for k, (edge, pause) in enumerate(zip(edges, pauses)):
        times = np.arange(edge, pause, READ_STEP)
        profile = np.interp(times, t, latch)
        resolved[k], tau[k] = regeneration(times - edge, profile, vdd)
        if not math.isnan(resolved[k]):
            sign = np.interp(edge + resolved[k], t, latch) > 0
            if sign != decision[k]:
                raise ValueError(f"comparator {side.upper()} at {edge * 1e9:.3f} ns: the latch resolved "
                                 f"against the SR output")
    return {"edge": edges, "code": code, "shift": shift, "decision": decision,
            "resolved": resolved, "tau": tau}


def bracket_trip(shift, decision, resolved, tau):
    """Input (V) at which one code's decisions flip, from the two that bracket it most closely.

    In the latch's exponential growth the time to resolve is tau ln(k/|v - trip|), so the
    bracket's ends lie from the trip in the ratio exp((t_high - t_low)/tau). An end that never
    resolved before its pause lies on the trip.
    """
    shift, decision = np.asarray(shift, dtype=float), np.asarray(decision, dtype=bool)
    resolved, tau = np.asarray(resolved, dtype=float), np.asarray(tau, dtype=float)
    if shift.size == 0 or not (shift.size == decision.size == resolved.size == tau.size):
        raise ValueError("empty or mismatched decisions")
    if decision.all() or not decision.any():
        raise ValueError("the decisions never flip over the inputs tried")
    zeros, ones = np.flatnonzero(~decision), np.flatnonzero(decision)
    low = zeros[np.argmax(shift[zeros])]
    high = ones[np.argmin(shift[ones])]
    if shift[low] >= shift[high]:
        raise ValueError(f"decision 1 at {shift[high] * 1e3:.3f} mV is not above decision 0 at "
                         f"{shift[low] * 1e3:.3f} mV")
    if math.isnan(resolved[low]) and math.isnan(resolved[high]):
        raise ValueError("neither end of the bracket resolved")
    if math.isnan(resolved[high]):
        return float(shift[high])
    if math.isnan(resolved[low]):
        return float(shift[low])
    ratio = math.exp((resolved[high] - resolved[low]) / ((tau[low] + tau[high]) / 2))
    return float(shift[low] + (shift[high] - shift[low]) * ratio / (1 + ratio))


def trips(records):
    """Trip in mV of every code decided, by code."""
    result = {}
    for code in np.unique(records["code"]):
        chosen = records["code"] == code
        try:
            value = bracket_trip(records["shift"][chosen], records["decision"][chosen],
                                 records["resolved"][chosen], records["tau"][chosen])
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from error
        result[int(code)] = value * 1e3
    return result


def range_figures(walked, ends):
    """Range over both comparators and steps over the walked one, in mV.

    walked holds the trips of every code of one comparator, ends at least codes 0 and 63 of
    the other. The range figures are the worse comparator's.
    """
    missing = [code for code in range(CODES) if code not in walked]
    if missing:
        raise ValueError(f"the walked comparator has no trip at code {missing[0]}")
    for code in (0, CODES - 1):
        if code not in ends:
            raise ValueError(f"the other comparator has no trip at code {code}")
    curve = np.array([walked[code] for code in range(CODES)], dtype=float)
    others = np.array([ends[0], ends[CODES - 1]], dtype=float)
    if not np.all(np.isfinite(curve)) or not np.all(np.isfinite(others)):
        raise ValueError("a trip is not finite")
    steps = np.diff(curve)
    return {"code0_mv": float(max(curve[0], others[0])),
            "code63_mv": float(min(curve[-1], others[1])),
            "min_step_mv": float(np.min(steps)),
            "max_step_mv": float(np.max(steps))}


# The measurement

def measure(corner, folder):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner_values(corner)["vdd"])
    netlist = spice.bench_netlist(corner, CELLS)
    log, cpu = spice.run(deck(netlist), folder, "trips", minutes=20, cpu=True)
    status = bench.figures(log, ["search_done", "unresolved"])
    if status["search_done"] != 1 or status["unresolved"] != 0:
        raise ValueError(f"trip search ended with {status}")
    raw = spice.read_raw(folder / "trips.raw")
    found = {side: trips(decision_records(raw, side, vdd)) for side in bench.SIDES}
    return found, range_figures(found["a"], found["b"]), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim range and steps of both comparators at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "trim_dac" / args.corner)
    try:
        found, figures, cpu = measure(args.corner, folder)
    except (spice.SimulationError, ValueError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    print("a: " + " ".join(f"{found['a'][code]:.3f}" for code in range(CODES)), file=sys.stderr)
    for side in bench.SIDES:
        print(f"{side}_code0_mv = {found[side][0]:.3f}")
        print(f"{side}_code63_mv = {found[side][CODES - 1]:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
