"""Writes tx_mux4_window_tb.sp, runs it at one corner and finds the setup and hold of the 4:2 inputs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhalane import sim, spice, tx_stimulus  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tx_serializer_tb import crossings  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "tx_mux4_window_tb.sp"
CK4_PERIOD = 2 * tx_stimulus.CK8_PERIOD
UNIT = tx_stimulus.UNIT_INTERVAL
D_EDGE = 20e-12
# The dividers leave reset on the ck8 edge at FIRST_EDGE, sooner than in the serializer bench
RESET_RELEASE = 0.2e-9
FIRST_EDGE = 0.25e-9
# ck8 source edge to ck4 rising at the mux, and line source edge to the line at the mux (tt)
CK4_ESTIMATE = 35e-12
D_ESTIMATE = 28e-12
FIRST_PERIOD = 2
# The latches flip between 8 and 30 ps before ck4 rising at tt, ss and ff (this bench, schematic
# blocks), so only that part is swept. The window check fails if a corner leaves it.
OFFSETS = np.arange(-40e-12, -4.5e-12, 1e-12)
LINES = 4
# tx_mux2 sends the bits of one ck4 period as d0 d2 d1 d3 from the ck8 rise after it
SLOTS = {0: 0, 2: 1, 1: 2, 3: 3}
# q is read three quarters into the bit, late enough for the slowest tx_mux2 clock-to-q
SAMPLE_FRACTION = 0.75


def line_offsets(offsets=OFFSETS, lines=LINES):
    """Offsets of each line in each ck4 period, each offset once rising and once falling.

    Every line changes in every period, all rising in even periods, so an offset is held
    on its line for a pair of periods.
    """
    offsets = [float(offset) for offset in offsets]
    offsets += offsets[-1:] * (-len(offsets) % lines)
    plan = []
    for start in range(0, len(offsets), lines):
        group = offsets[start:start + lines]
        plan += [group, group]
    return [[plan[period][line] for period in range(len(plan))] for line in range(lines)]


def source_points(offsets, first_period=FIRST_PERIOD):
    """(time, level) points of one line's source, which its driver inverts twice.

    Period k has one edge at its planned offset from ck4 rising, the first one rising.
    """
    points, level = [(0.0, 0)], 0
    for index, offset in enumerate(offsets):
        rising = (FIRST_EDGE + (first_period + index) * CK4_PERIOD
                  + CK4_ESTIMATE + offset - D_ESTIMATE)
        points.append((rising, level))
        level ^= 1
        points.append((rising + D_EDGE, level))
    return points


def stop_time(periods, first_period=FIRST_PERIOD):
    return FIRST_EDGE + (first_period + periods + 1) * CK4_PERIOD


def deck_text(plan=None):
    plan = line_offsets() if plan is None else plan
    lines = []
    for line, offsets in enumerate(plan):
        lines.append(tx_stimulus.source_text(f"d{line}", f"d{line}_source", source_points(offsets)))
        lines.append(f"Xd{line}a 0 vdd d{line}_source d{line}_mid INVx1_ASAP7_75t_L")
        lines.append(f"Xd{line}b 0 vdd d{line}_mid vdd 0 0 d{line} AOI22xp5_ASAP7_75t_L")
        lines.append(f"Cd{line} d{line} 0 {{tx_wire_word_stage*wire_scale*cap_scale}}")
    drivers = "\n".join(lines)
    reset = tx_stimulus.source_text(
        "rst_source", "rst_source", [(0.0, 1), (RESET_RELEASE, 1), (RESET_RELEASE + tx_stimulus.CK8_EDGE, 0)])
    vectors = "v(q) v(ck8) v(ck4) " + " ".join(f"v(d{line})" for line in range(len(plan)))
    return f"""tx_mux4 input window, d0..d3 moved against ck4 rising
* cells: analog/clock_divider.sp analog/tx_mux4.sp analog/tx_mux2.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L INVx4_ASAP7_75t_L AOI22xp5_ASAP7_75t_L
* written by benches/blocks/tx_mux4_window_tb.py

.include $ROOT/analog/floorplan_loads.sp
Vdd vdd 0 {{vdd}}

* ck8 through kit inverter chains
{tx_stimulus.ck8_sources("ck8")}Xck8a 0 vdd ck8_source ck8_mid INVx2_ASAP7_75t_L
Xck8b 0 vdd ck8_mid ck8 INVx4_ASAP7_75t_L
Xck8ba 0 vdd ck8b_source ck8b_mid INVx2_ASAP7_75t_L
Xck8bb 0 vdd ck8b_mid ck8b INVx4_ASAP7_75t_L

* divider reset
{reset}
Xrsta 0 vdd rst_source rst_mid INVx1_ASAP7_75t_L
Xrstb 0 vdd rst_mid rst INVx2_ASAP7_75t_L

* TX dividers
Xdiv4 ck8 ck8b rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider
Cck4 ck4 0 {{tx_wire_clock_tree*wire_scale*cap_scale}}
Cck4b ck4b 0 {{tx_wire_clock_tree*wire_scale*cap_scale}}
Cck1 ck1 0 {{2f*cap_scale}}
Cck1b ck1b 0 {{2f*cap_scale}}

* d lines from AOI22 cells as in kit_word_stage
{drivers}

* serializer
Xmux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd 0 tx_mux4
Xmux2 q0 q1 ck8 ck8b q vdd 0 tx_mux2
Xload 0 vdd q q_load INVx3_ASAP7_75t_L

.control
save {vectors}
tran 2p {stop_time(len(plan[0])) * 1e12:.1f}p
write tx_mux4_window_tb.raw {vectors}
.endc
.end
"""



def periods(raw, vdd, plan):
    """For every edge of every line: the line, its offset from the nearest ck4 rising edge,
    its direction, and whether q sent the level after it (True) or the level before (False)."""
    time = raw["time"]
    half = vdd / 2
    ck4_times, ck4_directions = crossings(time, raw["v(ck4)"], half)
    ck4_rising = ck4_times[ck4_directions > 0]
    ck8_times, ck8_directions = crossings(time, raw["v(ck8)"], half)
    ck8_rising = ck8_times[ck8_directions > 0]
    if len(ck4_rising) < 2:
        raise RuntimeError("ck4 never ran")

    result = []
    for line, offsets in enumerate(plan):
        d_times, d_directions = crossings(time, raw[f"v(d{line})"], half)
        if len(d_times) != len(offsets):
            raise RuntimeError(f"d{line} crossed mid-rail {len(d_times)} times, "
                               f"{len(offsets)} planned")
        for when, direction in zip(d_times, d_directions):
            nearest = ck4_rising[np.argmin(abs(ck4_rising - when))]
            later = ck8_rising[ck8_rising > nearest]
            if len(later) == 0:
                raise RuntimeError("run too short for the last edge")
            sample = later[0] + (SLOTS[line] + SAMPLE_FRACTION) * UNIT
            level = int(np.interp(sample, time, raw["v(q)"]) > half)
            result.append((line, float(when - nearest), int(direction), level == (direction > 0)))
    return result


def window(offsets, took_new):
    """Setup and hold in seconds from d0 edges at offsets (d0 change minus ck4 rising).

    Setup is how far before ck4 the latest change lies below which every change was
    still sent, and hold is the earliest offset above which every change was left for
    the next bit. Either is negative when the latch allows a change past the edge.
    """
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    if offsets.size == 0 or offsets.size != took_new.size:
        raise ValueError("need one result for every offset")
    order = np.argsort(offsets, kind="stable")
    offsets, took_new = offsets[order], took_new[order]
    if not took_new[0]:
        raise ValueError("the earliest change was not sent, widen the sweep")
    if took_new[-1]:
        raise ValueError("the latest change was still sent, widen the sweep")
    first_old = int(np.argmin(took_new))
    last_new = len(took_new) - 1 - int(np.argmax(took_new[::-1]))
    return -float(offsets[first_old - 1]), float(offsets[last_new + 1])


def measure(raw, vdd, plan):
    """Setup and hold in ps for a rising and a falling line, and the worst of each.

    Each line sees every fourth offset, so a line's window is found on its own at that
    step, and the worst line is given. This errs on the safe side by up to the step.
    """
    found = periods(raw, vdd, plan)
    figures = {}
    for name, sign in (("rise", 1), ("fall", -1)):
        setups, holds = [], []
        for line in range(len(plan)):
            chosen = [(offset, new) for each, offset, direction, new in found
                      if each == line and direction == sign]
            setup, hold = window(*zip(*chosen))
            setups.append(setup)
            holds.append(hold)
        figures[f"setup_{name}_ps"] = max(setups) * 1e12
        figures[f"hold_{name}_ps"] = max(holds) * 1e12
    figures["setup_ps"] = max(figures["setup_rise_ps"], figures["setup_fall_ps"])
    figures["hold_ps"] = max(figures["hold_rise_ps"], figures["hold_fall_ps"])
    return figures


def run(corner, folder, offsets=None, params=()):
    """Writes and runs the deck, then measures it; a deck of other offsets stays in the run folder."""
    folder = Path(folder)
    deck = DECK if offsets is None else folder / "deck" / DECK.name
    plan = line_offsets() if offsets is None else line_offsets(offsets)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text(plan))
    argv = [str(deck), "--corner", corner, "--folder", str(folder)]
    for item in params:
        argv += ["--param", item]
    if sim.main(argv):
        raise RuntimeError(f"simulation failed in {folder}")
    vdd = float(dict(item.split("=", 1) for item in params).get(
        "vdd", spice.corner_values(corner)["vdd"]))
    return measure(spice.read_raw(folder / "tx_mux4_window_tb.raw"), vdd, plan)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, overrides a corner parameter")
    args = parser.parse_args(argv)

    folder = Path(args.folder or ROOT / "build" / "sim" / "tx_mux4_window_tb" / args.corner)
    try:
        figures = run(args.corner, folder, params=args.param)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"tx_mux4 window: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
