"""Comparator offset before and after trim over a fixed-seed mismatch run.

Each seed is one ngspice process holding both comparators with their own draws. In
calibration the control script walks each trim code from 32 the way the sequencer does, then
bisects the trips of the last two codes and keeps the one nearer 0 mV, which is what the
sequencer's count nearer 8 comes to once the decisions carry no noise. The residual is the
trip at the kept code with the switch in data mode and the pad swept against vref.

Beside the mismatch run, the bench takes the offset sigma from each device's threshold
sensitivity (bhalane.offset_sensitivity) and gives the trim's reach in the larger of the two
sigmas, with the share of dies that calibrate from a Gaussian fit.

    python3 -m bhalane.offset --corner ss
    python3 -m bhalane.offset --corner tt --seeds 1 3 10 15 --case tests/cases/offset_search_tt.json
"""

import argparse
import hashlib
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bhalane import comparator_bench as bench, comparator_figures, offset_sensitivity, spice

SEEDS = tuple(range(1, 21))
SEED_JOBS = min(2, len(os.sched_getaffinity(0)))
CODES = 64
START_CODE = 32

# Trip searches, in order. Slots 0 and 1 are the last two codes of the walk. The far and
# near slots are codes 0 and 63, the end farther from the walk's last code first, so the
# near one starts from a slope measured over at least 31 codes. Slot 5 is the code kept,
# searched in data mode like code 32. The range slots need less resolution than the rest.
SLOTS = ("previous", "last", "far", "near", "code32", "kept")
SLOT_DATA = (0, 0, 0, 0, 1, 1)
FIRST_DATA_SLOT = 4
TOLERANCE = (0.25e-3, 0.25e-3, 1e-3, 1e-3, 1e-3, 0.25e-3)
FIRST_STEP = (1e-3, 1e-3, 4e-3, 2e-3, 2e-3, 1e-3)
NOMINAL_SLOPE = 2e-3
SLOPE_LIMITS = (1e-3, 4e-3)
SPAN = 0.3
TASK_CYCLES = 24
MAX_CYCLES = 320
# The step limit stays at 1 ps. With the load inverters' outputs bare, 2 ps and 4 ps abort the
# paused transient with "timestep too small" at tt. With every bench net loaded, 2 ps needs half
# the time points but is not accurate enough (offset bench, schematic, tt, against a 0.5 ps run:
# 11 of 40 residuals off by more than 0.3 mV and 2 kept codes changed, where 1 ps has one of each).
MAX_STEP = "1p"
# The switches leave calibration while A's next decision is under way, so that decision is
# dropped. B starts at its own pause.
SETTLE_A = 1
# The pad idles at ground in calibration, as in the lane.
CAL_PAD_LEVEL = 0.0
# A comparator's trips at its last two codes straddle 0 mV. The trip after a 1 and after a
# 0 differ by up to about 1 mV at ss, so a trip can sit this far on the wrong side.
STRADDLE_SLACK = 1.5e-3
# Comparators on a 16-lane die
DIE_COMPARATORS = 32


# Reference of the search on a known trip curve

def decision(trip_mv, code):
    """Noiseless calibration decision: 1 when vref lies above the trip."""
    return bool(trip_mv[code] < 0)


def walk(trip_mv, start=START_CODE):
    """Last two codes of the sequencer's walk, and whether the trim ran out of reach."""
    trip_mv = np.asarray(trip_mv, dtype=float)
    if trip_mv.shape != (CODES,) or not np.all(np.isfinite(trip_mv)):
        raise ValueError(f"a trip curve needs {CODES} finite values")
    first = decision(trip_mv, start)
    direction = 1 if first else -1
    code, previous = start, start
    while decision(trip_mv, code) == first:
        if code == (CODES - 1 if first else 0):
            return {"first": int(first), "previous": code, "last": code, "beyond": 1}
        previous, code = code, code + direction
    return {"first": int(first), "previous": previous, "last": code, "beyond": 0}


def nearer_code(previous, trip_previous, last, trip_last):
    """Of the last two codes, the one whose trip lies nearer 0 mV; a tie keeps the last."""
    return last if abs(trip_last) <= abs(trip_previous) else previous


def kept_code(trip_mv, start=START_CODE):
    """The code the noiseless search keeps on a trip curve."""
    found = walk(trip_mv, start)
    return nearer_code(found["previous"], trip_mv[found["previous"]],
                       found["last"], trip_mv[found["last"]])


# Control script

def _apply_code(s):
    lines = []
    for bit in range(6):
        lines += [f"let bit = floor(code_{s}/{2 ** bit}) - 2*floor(code_{s}/{2 ** (bit + 1)})",
                  "let level = bit*vdd_level",
                  f"alter vtrim{s}{bit} dc = $&level"]
    return lines


def _apply_input(s):
    return [f"if phase_{s} eq 4",
            f"  let level = {bench.VREF} + v_{s}",
            "  alter vpad dc = $&level",
            "else",
            f"  alter vshift_{s} dc = $&v_{s}",
            "end"]


def _side_state(s):
    # phase: 0 warm-up, 1 walk, 2 calibration searches, 3 waiting for data mode,
    # 4 data searches, 5 done
    return [f"let phase_{s} = 0", f"let active_{s} = 0", f"let settle_{s} = 0",
            f"let code_{s} = {START_CODE}", f"let first_{s} = 0", f"let previous_{s} = {START_CODE}",
            f"let last_{s} = {START_CODE}", f"let beyond_{s} = 0", f"let steps_{s} = 0",
            f"let kept_{s} = {START_CODE}", f"let slot_{s} = -1",
            f"let slotcode_{s} = vector({len(SLOTS)})*0", f"let trip_{s} = vector({len(SLOTS)})*0",
            f"let slope_{s} = {NOMINAL_SLOPE}", f"let unresolved_{s} = 0",
            f"let v_{s} = 0", f"let lo_{s} = 0", f"let hi_{s} = 0", f"let haslo_{s} = 0",
            f"let hashi_{s} = 0", f"let stride_{s} = 0", f"let cycles_{s} = 0",
            f"let used_{s} = vector({len(SLOTS)})*0"]


def _next_task(s):
    """Moves to the next slot: copies a code already searched in the same mode, stops at the
    first data slot while in calibration, else starts the search of the slot."""
    lines = [f"let slot_{s} = slot_{s} + 1", "let seeking = 1", "while seeking > 0"]
    body = [
        f"if slot_{s} eq 2",
        f"  let kept_{s} = previous_{s}",
        f"  if abs(trip_{s}[1]) <= abs(trip_{s}[0])",
        f"    let kept_{s} = last_{s}",
        "  end",
        f"  let slotcode_{s}[5] = kept_{s}",
        "end",
        f"if slot_{s} eq 3",
        f"  let slope_{s} = (trip_{s}[2] - trip_{s}[1])/(slotcode_{s}[2] - last_{s})",
        "end",
        f"if slot_{s} eq 4",
        f"  let slope_{s} = (trip_{s}[2] - trip_{s}[3])/(slotcode_{s}[2] - slotcode_{s}[3])",
        "end",
        f"if slope_{s} < {SLOPE_LIMITS[0]}",
        f"  let slope_{s} = {SLOPE_LIMITS[0]}",
        "end",
        f"if slope_{s} > {SLOPE_LIMITS[1]}",
        f"  let slope_{s} = {SLOPE_LIMITS[1]}",
        "end",
        f"if slot_{s} >= {len(SLOTS)}",
        f"  let phase_{s} = 5",
        f"  let active_{s} = 0",
        "  let seeking = 0",
        "else",
        "  let waiting = 0",
        f"  if phase_{s} eq 2",
        f"    if slot_{s} >= {FIRST_DATA_SLOT}",
        "      let waiting = 1",
        "    end",
        "  end",
        "  if waiting > 0",
        f"    let phase_{s} = 3",
        f"    let active_{s} = 0",
        "    let seeking = 0",
        "  else",
        "    let copy = -1",
        "    let j = 0",
        f"    while j < slot_{s}",
        f"      if slotcode_{s}[j] eq slotcode_{s}[slot_{s}]",
        f"        if slotdata[j] eq slotdata[slot_{s}]",
        "          let copy = j",
        "        end",
        "      end",
        "      let j = j + 1",
        "    end",
        "    if copy >= 0",
        f"      let trip_{s}[slot_{s}] = trip_{s}[copy]",
        f"      let slot_{s} = slot_{s} + 1",
        "    else",
        "      let seeking = 0",
        f"      let active_{s} = 1",
        f"      let code_{s} = slotcode_{s}[slot_{s}]",
        *["      " + line for line in _apply_code(s)],
        f"      let v_{s} = trip_{s}[1] + (code_{s} - last_{s})*slope_{s}",
        f"      let stride_{s} = firststep[slot_{s}]",
        f"      let haslo_{s} = 0",
        f"      let hashi_{s} = 0",
        f"      let cycles_{s} = 0",
        # the walk already decided both codes at 0 mV, so their brackets start closed on one side
        f"      if slot_{s} < 2",
        f"        let known = first_{s}",
        f"        if slot_{s} eq 1",
        f"          let known = 1 - first_{s}",
        "        end",
        "        if known > 0",
        f"          let hi_{s} = 0",
        f"          let hashi_{s} = 1",
        f"          let v_{s} = -stride_{s}",
        "        else",
        f"          let lo_{s} = 0",
        f"          let haslo_{s} = 1",
        f"          let v_{s} = stride_{s}",
        "        end",
        "      end",
        *["      " + line for line in _apply_input(s)],
        "    end",
        "  end",
        "end",
    ]
    return lines + ["  " + line for line in body] + ["end"]


def _walk_step(s):
    """One decision of the walk: step on while it repeats the first, stop at a flip or an end."""
    return [
        f"if steps_{s} eq 0",
        f"  let first_{s} = decision",
        "end",
        f"if decision eq first_{s}",
        "  let stuck = 0",
        "  if decision > 0",
        f"    if code_{s} eq 63",
        "      let stuck = 1",
        "    end",
        "  else",
        f"    if code_{s} eq 0",
        "      let stuck = 1",
        "    end",
        "  end",
        "  if stuck > 0",
        f"    let beyond_{s} = 1",
        f"    let previous_{s} = code_{s}",
        f"    let last_{s} = code_{s}",
        "    let walked = 1",
        "  else",
        f"    let previous_{s} = code_{s}",
        f"    let code_{s} = code_{s} + 2*decision - 1",
        f"    let steps_{s} = steps_{s} + 1",
        *["    " + line for line in _apply_code(s)],
        "  end",
        "else",
        f"  let last_{s} = code_{s}",
        "  let walked = 1",
        "end",
    ]


def _search_step(s):
    """One bisection decision; on the last one, files the trip and moves to the next slot."""
    return [
        f"let cycles_{s} = cycles_{s} + 1",
        *bench.take_decision(s, f"v_{s}"),
        "let finished = 0",
        f"let closed = haslo_{s}*hashi_{s}",
        "if closed > 0",
        f"  if hi_{s} - lo_{s} < tolerance[slot_{s}]",
        "    let finished = 1",
        "  else",
        f"    let v_{s} = (lo_{s} + hi_{s})/2",
        "  end",
        "else",
        "  if decision > 0",
        f"    let v_{s} = v_{s} - stride_{s}",
        "  else",
        f"    let v_{s} = v_{s} + stride_{s}",
        "  end",
        f"  let stride_{s} = 2*stride_{s}",
        "end",
        "if finished eq 0",
        f"  if abs(v_{s}) > {SPAN}",
        "    let finished = 2",
        "  end",
        f"  if cycles_{s} >= {TASK_CYCLES}",
        "    let finished = 2",
        "  end",
        "end",
        "if finished > 0",
        "  if finished > 1",
        f"    let unresolved_{s} = unresolved_{s} + 1",
        "  end",
        f"  let trip_{s}[slot_{s}] = (lo_{s} + hi_{s})/2",
        f"  let used_{s}[slot_{s}] = cycles_{s}",
        *["  " + line for line in _next_task(s)],
        "else",
        *["  " + line for line in _apply_input(s)],
        "end",
    ]


def _side_step(s):
    """Lines run at one comparator's pause, while it is in reset after a decision."""
    return [
        f"* comparator {s.upper()}",
        *bench.read_decision(s),
        f"if phase_{s} eq 0",
        # the first decision starts from the operating point, where the SR latch may sit either way
        f"  let phase_{s} = 1",
        "else",
        f"  if phase_{s} eq 1",
        "    let walked = 0",
        *["    " + line for line in _walk_step(s)],
        "    if walked > 0",
        f"      let slotcode_{s}[0] = previous_{s}",
        f"      let slotcode_{s}[1] = last_{s}",
        f"      let slotcode_{s}[2] = 0",
        f"      let slotcode_{s}[3] = 63",
        f"      if last_{s} < {START_CODE}",
        f"        let slotcode_{s}[2] = 63",
        f"        let slotcode_{s}[3] = 0",
        "      end",
        f"      let slotcode_{s}[4] = {START_CODE}",
        f"      let phase_{s} = 2",
        *["      " + line for line in _next_task(s)],
        "    end",
        "  else",
        f"    if settle_{s} > 0",
        f"      let settle_{s} = settle_{s} - 1",
        "    else",
        f"      if active_{s} > 0",
        *["        " + line for line in _search_step(s)],
        "      end",
        "    end",
        "  end",
        "end",
    ]


def _start_data(s, settle):
    return [f"let phase_{s} = 4", f"let settle_{s} = {settle}",
            f"let slot_{s} = {FIRST_DATA_SLOT - 1}", *_next_task(s)]


def _results(s):
    names = {"first": f"first_{s}", "previous": f"previous_{s}", "last": f"last_{s}",
             "kept": f"kept_{s}", "beyond": f"beyond_{s}", "steps": f"steps_{s}",
             "unresolved": f"unresolved_{s}", "far": f"slotcode_{s}[2]", "near": f"slotcode_{s}[3]"}
    lines = [f"let {s}_{name} = {vector}" for name, vector in names.items()]
    lines += [f"let {s}_trip_{slot}_mv = 1000*trip_{s}[{index}]" for index, slot in enumerate(SLOTS)]
    lines += [f"let {s}_cycles_{slot} = used_{s}[{index}]" for index, slot in enumerate(SLOTS)]
    lines.append("print " + " ".join([f"{s}_{name}" for name in names]
                                     + [f"{s}_trip_{slot}_mv" for slot in SLOTS]
                                     + [f"{s}_cycles_{slot}" for slot in SLOTS]))
    return lines


def control():
    stop = bench.edge_time("b", MAX_CYCLES + 1)
    period = bench.PERIOD
    pause = comparator_figures.PAUSE_AFTER_EDGE
    lines = [".control", "save v(q_a) v(qb_a) v(q_b) v(qb_b)",
             # a bracket of exactly the tolerance is closed, hence the 0.1% of slack
             "compose tolerance values " + " ".join(f"{value * 1.001:g}" for value in TOLERANCE),
             "compose firststep values " + " ".join(f"{value:g}" for value in FIRST_STEP),
             "compose slotdata values " + " ".join(str(value) for value in SLOT_DATA)]
    for side in bench.SIDES:
        lines += _side_state(side)
    lines += ["let mode = 1", "let cycle = 0",
              f"let pause_a = {bench.edge_time('a', 0) + pause:.6e}",
              f"let pause_b = {bench.edge_time('b', 0) + pause:.6e}",
              "stop when time > $&pause_a",
              f"tran 0.5p {stop:.6e} 0 {MAX_STEP}",
              f"while cycle < {MAX_CYCLES}"]
    loop = _side_step("a") + ["delete all", "stop when time > $&pause_b", "resume"] + _side_step("b")
    loop += [
        "* data mode, A and then B, since both share the pad",
        "if mode > 0",
        "  if phase_a eq 3",
        "    if phase_b eq 3",
        "      let mode = 0",
        "      alter vcal dc = 0",
        "      alter vshift_a dc = 0",
        "      alter vshift_b dc = 0",
        *["      " + line for line in _start_data("a", SETTLE_A)],
        "    end",
        "  end",
        "else",
        "  if phase_a eq 5",
        "    if phase_b eq 3",
        *["      " + line for line in _start_data("b", 0)],
        "    end",
        "  end",
        "end",
        f"let pause_a = pause_a + {period:.6e}",
        f"let pause_b = pause_b + {period:.6e}",
        "let cycle = cycle + 1",
        "let finished = 0",
        "if phase_a eq 5",
        "  if phase_b eq 5",
        "    let finished = 1",
        "  end",
        "end",
        "let cycles = cycle",
        "if finished > 0",
        f"  let cycle = {MAX_CYCLES}",
        "else",
        "  delete all",
        "  stop when time > $&pause_a",
        "  resume",
        "end",
    ]
    lines += ["  " + line for line in loop] + ["end"]
    lines += ["let search_done = 0", "if phase_a eq 5", "  if phase_b eq 5",
              "    let search_done = 1", "  end", "end", "print search_done cycles"]
    for side in bench.SIDES:
        lines += _results(side)
    lines += ["rusage totcputime", ".endc"]
    return "\n".join(lines) + "\n"


def deck(netlist, copies):
    front = bench.front_end(codes=(START_CODE, START_CODE), calon=1, pad_level=CAL_PAD_LEVEL,
                            comparators=tuple(f"rx_comparator_{side}" for side in bench.SIDES),
                            switches=tuple(f"rx_input_switch_{side}" for side in bench.SIDES))
    return ("comparator offset before and after trim, one mismatch seed\n" + netlist + copies
            + spice.kit_schematic_cells(bench.KIT) + front
            + ".csparam vdd_level={vdd}\n.options noinit\n" + control() + ".end\n")


# Reading one seed back

FIELDS = ("first", "previous", "last", "kept", "beyond", "steps", "unresolved", "far", "near")


def read_seed(log):
    """Per comparator: the walk, the code kept, the trips (mV) and the cycles of every search.

    Raises on an unfinished search, an unresolved trip, a code out of range or a kept code
    that breaks the nearer-zero rule on the trips measured.
    """
    names = ["search_done", "cycles"]
    for side in bench.SIDES:
        names += [f"{side}_{field}" for field in FIELDS]
        names += [f"{side}_trip_{slot}_mv" for slot in SLOTS]
        names += [f"{side}_cycles_{slot}" for slot in SLOTS]
    values = bench.figures(log, names)
    if values["search_done"] != 1:
        raise ValueError("the trim search did not finish within its cycles")
    result = {"cycles": int(values["cycles"])}
    for side in bench.SIDES:
        entry = {field: int(round(values[f"{side}_{field}"])) for field in FIELDS}
        entry.update({f"trip_{slot}_mv": values[f"{side}_trip_{slot}_mv"] for slot in SLOTS})
        entry["search_cycles"] = {slot: int(values[f"{side}_cycles_{slot}"]) for slot in SLOTS}
        check_comparator(entry, side)
        ends = {entry["far"]: entry["trip_far_mv"], entry["near"]: entry["trip_near_mv"]}
        entry["trip_code0_mv"], entry["trip_code63_mv"] = ends[0], ends[CODES - 1]
        result[side] = entry
    return result


def check_comparator(entry, side="a"):
    name = f"comparator {side.upper()}"
    if entry["unresolved"]:
        raise ValueError(f"{name}: {entry['unresolved']} trip searches found no flip")
    for field in ("previous", "last", "kept", "far", "near"):
        if not 0 <= entry[field] < CODES:
            raise ValueError(f"{name}: {field} code {entry[field]} is outside 0..{CODES - 1}")
    if entry["first"] not in (0, 1) or entry["beyond"] not in (0, 1):
        raise ValueError(f"{name}: garbled walk {entry}")
    if sorted((entry["far"], entry["near"])) != [0, CODES - 1]:
        raise ValueError(f"{name}: range searched at codes {entry['far']} and {entry['near']}")
    direction = 1 if entry["first"] else -1
    if entry["beyond"]:
        end = CODES - 1 if entry["first"] else 0
        if entry["last"] != end or entry["kept"] != end:
            raise ValueError(f"{name}: beyond reach but stopped at code {entry['last']}")
        return
    if entry["last"] - entry["previous"] != direction:
        raise ValueError(f"{name}: codes {entry['previous']} and {entry['last']} do not follow "
                         f"a walk {'up' if direction > 0 else 'down'}")
    # The first decision was a 1 where vref lay above the trip, so the trip at the code
    # before the flip is negative and the trip at the flip positive, or the other way.
    below, above = entry["trip_previous_mv"], entry["trip_last_mv"]
    if not entry["first"]:
        below, above = above, below
    slack = STRADDLE_SLACK * 1e3
    if below > slack or above < -slack:
        raise ValueError(f"{name}: trips {entry['trip_previous_mv']:.2f} and "
                         f"{entry['trip_last_mv']:.2f} mV do not straddle 0 mV as the walk did")
    expected = nearer_code(entry["previous"], entry["trip_previous_mv"],
                           entry["last"], entry["trip_last_mv"])
    if entry["kept"] != expected:
        raise ValueError(f"{name}: kept code {entry['kept']}, the nearer-zero rule gives {expected}")


# Figures of the run

def summary(comparators, drawn_v):
    """Worst figures over every comparator of the run, in mV, and the sigma drawn."""
    if not comparators:
        raise ValueError("no comparator was trimmed")
    drawn = np.asarray(drawn_v, dtype=float)
    if drawn.size < 2 or not np.all(np.isfinite(drawn)):
        raise ValueError("no usable threshold offsets were drawn")

    def column(key):
        values = np.array([float(entry[key]) for entry in comparators])
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{key} is not finite for every comparator")
        return values

    return {
        "trimmed_mv": float(np.max(np.abs(column("trip_kept_mv")))),
        "untrimmed_mv": float(np.max(np.abs(column("trip_code32_mv")))),
        "range_low_mv": float(np.max(column("trip_code0_mv"))),
        "range_high_mv": float(np.min(column("trip_code63_mv"))),
        "beyond_reach": int(np.sum(column("beyond"))),
        "samples": len(comparators),
        "vt_sigma_mv": float(np.std(drawn, ddof=1) * 1e3),
    }


# Calibration yield

def finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is missing or not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def upper_tail(z):
    """Share of a unit Gaussian above z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def calibration_yield(comparators, sensitivity_sigma_mv):
    """Trim reach around the mean code-32 trip in sigma, and the share (%) of dies with no
    comparator beyond reach.

    A comparator whose code-32 trip is x can be trimmed while -reach_up <= x <= reach_down,
    each reach the smallest of the run.
    """
    if len(comparators) < 2:
        raise ValueError("a sample sigma needs at least two comparators")

    def column(key):
        return np.array([finite(entry.get(key) if isinstance(entry, dict) else None,
                                f"{key} of comparator {index}")
                         for index, entry in enumerate(comparators)])

    code32, code0, code63 = column("trip_code32_mv"), column("trip_code0_mv"), column("trip_code63_mv")
    mean = float(np.mean(code32))
    sigma_samples = float(np.std(code32, ddof=1))
    sigma_sensitivity = finite(sensitivity_sigma_mv, "the sensitivity sigma")
    if not sigma_samples > 0 or not sigma_sensitivity > 0:
        raise ValueError(f"sigma of {sigma_samples:.3g} mV from the samples and {sigma_sensitivity:.3g} mV "
                         "from the sensitivities: both must be positive")
    sigma = max(sigma_samples, sigma_sensitivity)

    reach_up = float(np.min(code63 - code32))
    reach_down = float(np.min(code32 - code0))
    up = (reach_up + mean) / sigma
    down = (reach_down - mean) / sigma

    # On a reversed range (code 63 below code 0) the two tails overlap and add up past 1,
    # so the share kept is clamped at 0.
    beyond = upper_tail(up) + upper_tail(down)
    die_yield = 100 * max(0.0, 1 - beyond) ** DIE_COMPARATORS
    return {
        "offset_mean_mv": mean,
        "sigma_samples_mv": sigma_samples,
        "sigma_sensitivity_mv": sigma_sensitivity,
        "sigma_mv": sigma,
        "reach_up_mv": reach_up,
        "reach_down_mv": reach_down,
        "reach_up_sigma": up,
        "reach_down_sigma": down,
        "offset_reach_sigma": min(up, down),
        "die_yield_pct": die_yield,
    }


def sensitivity_shares(result):
    """The input pair's and the rest's share of the sensitivity sigma, in mV."""
    return {"sensitivity_pair_mv": finite(result.get("pair_sigma_mv"), "the input pair's sigma"),
            "sensitivity_rest_mv": finite(result.get("rest_sigma_mv"), "the rest's sigma")}


# The measurement

def measure_seed(netlist, seed, folder):
    """Both comparators of one seed, the values drawn (V) and the CPU seconds of the run."""
    copies, drawn = comparator_figures.mismatched_cells(netlist, seed)
    log, cpu = spice.run(deck(netlist, copies), folder, f"seed{seed:02d}", minutes=10, cpu=True)
    try:
        result = read_seed(log)
    except ValueError as error:
        raise ValueError(f"seed {seed}: {error}") from error
    return result, list(drawn.values()), cpu


def measure(corner, folder, seeds=SEEDS):
    """Every comparator of the run, the figures and the total CPU seconds, the sensitivity
    run's included."""
    folder = Path(folder)
    netlist = spice.bench_netlist(corner, bench.CELLS)
    comparators, drawn, cpu = [], [], 0.0
    # Seeds run two at a time, one ngspice thread each, so that a corner left alone on a
    # two-core machine does not idle a core. Results keep the seeds' order.
    with ThreadPoolExecutor(max_workers=SEED_JOBS) as pool:
        results = list(pool.map(lambda seed: measure_seed(netlist, seed, folder), seeds))
    for seed, (result, values, seconds) in zip(seeds, results):
        for side in bench.SIDES:
            comparators.append({"seed": int(seed), "side": side, "cycles": result["cycles"],
                                **result[side]})
        drawn += values
        cpu += seconds
    figures = summary(comparators, drawn)

    sensitivity, seconds = offset_sensitivity.measure(corner, folder / "sensitivity")
    cpu += seconds
    (folder / "sensitivity").mkdir(parents=True, exist_ok=True)
    (folder / "sensitivity" / "sensitivity.json").write_text(json.dumps(sensitivity, indent=1) + "\n")
    figures.update(calibration_yield(comparators, sensitivity.get("sigma_mv")))
    figures.update(sensitivity_shares(sensitivity))
    return comparators, figures, cpu


# Case file for the logic bench

def cell_digests():
    """SHA-1 of each cell file the trip curves come from, to tell a stale case file."""
    return {name: hashlib.sha1((spice.ROOT / "analog" / f"{name}.sp").read_bytes()).hexdigest()
            for name in bench.CELLS}


def case_entry(curve, noise_mv, found):
    trip_mv = [float(value) for value in curve]
    return {"trip_mv": trip_mv, "noise_mv": float(noise_mv),
            "search": {key: found[key] for key in ("previous", "last", "kept", "beyond")},
            "trip_kept_mv": found["trip_kept_mv"], "rule_on_curve": kept_code(trip_mv)}


def write_case(corner, folder, seeds, path):
    """Trip curves of the comparator figures and the codes the ngspice search kept, per seed."""
    folder = Path(folder)
    digests = cell_digests()
    netlist = spice.bench_netlist(corner, bench.CELLS)
    document = {"corner": corner,
                "source": f"schematic, comparator figures and offset bench at {corner}; written by "
                          f"python3 -m bhalane.offset --corner {corner} --seeds "
                          f"{' '.join(str(seed) for seed in seeds)} --case {Path(path).name}",
                "cells": digests, "seeds": []}
    for seed in seeds:
        figures = comparator_figures.measure(corner, folder / f"figures{seed:02d}", seed)
        result, _, _ = measure_seed(netlist, seed, folder)
        document["seeds"].append({"seed": int(seed), **{
            side: case_entry(figures[side]["trip_mv"], figures[side]["noise_mv"], result[side])
            for side in bench.SIDES}})
    # The comparator figures read the cells afresh for every seed, so a cell edited during
    # the run would mix two netlists in one file.
    if cell_digests() != digests:
        raise ValueError("a cell changed while the case was written; write it again")
    Path(path).write_text(json.dumps(document, indent=1) + "\n")
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator offset over the mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--case", help="write the trip curves and kept codes of these seeds here")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "offset" / args.corner)
    try:
        if args.case:
            write_case(args.corner, folder, args.seeds, args.case)
            return 0
        comparators, figures, cpu = measure(args.corner, folder, args.seeds)
    except (spice.SimulationError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    (folder / "comparators.json").write_text(json.dumps(comparators, indent=1) + "\n")
    for entry in comparators:
        print(f"seed {entry['seed']:2d} {entry['side']}: code32 {entry['trip_code32_mv']:7.2f} mV, "
              f"kept {entry['kept']:2d} residual {entry['trip_kept_mv']:6.2f} mV, "
              f"range {entry['trip_code0_mv']:7.2f} to {entry['trip_code63_mv']:6.2f} mV"
              + (", beyond reach" if entry["beyond"] else ""), file=sys.stderr)
    print(f"seeds = {len(args.seeds)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
