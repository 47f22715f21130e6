"""Arrival, swing and duty of the RX clock tree at every lane's tap, from one transient."""

import os
from pathlib import Path

import numpy as np

from bhalane import floorplan_loads, measure, sampling_map, spice

LANES = 16
PERIOD = sampling_map.PERIOD

# The receiver's coupling settles within about 2 ns at ss.
READ_START = 2.5e-9
READ_PERIODS = 8
READ_STOP = READ_START + READ_PERIODS * PERIOD
# One more period lets the last root edge of the window reach every tap.
STOP = READ_STOP + PERIOD
MAX_STEP = "1p"

# Arrivals of one edge direction that spread wider than this over the window mean that
# the tree had not settled.
ARRIVAL_SPREAD = 1e-12
MIN_EDGES = 4

CELLS = ["rx_clock_receiver", "rx_clock_tree", "pad", "rx_termination"]
# The tree's repeaters invert twice and each local buffer once.
TREE_INVERTS = True
ROOT_NODE = "xclock.ck_rx"


def tap_node(lane):
    return f"ck_lane{lane}"


def leaf_node(lane):
    return f"xclock.xtree.tap{lane}"


def saved():
    return (["pad_clock", ROOT_NODE] + [tap_node(lane) for lane in range(LANES)]
            + [leaf_node(lane) for lane in range(LANES)])


# Deck

def bench():
    taps = " ".join(tap_node(lane) for lane in range(LANES))
    loads = "".join(f"Xload{lane} {tap_node(lane)} vdd 0 rx_clock_tree_load\n"
                    for lane in range(LANES))
    vectors = " ".join(f"v({name})" for name in saved())
    return f"""
Vdd vdd 0 {{vdd}}

{sampling_map.clock_pad()}
* receiver and tree, one delay-line first stage on every tap
Xclock pad_clock {taps} vdd 0 rx_clock_distribution
{loads}
.options klu
.control
tran 0.5p {STOP:.5e} 0 {MAX_STEP}
write tree.raw {vectors}
.endc
"""


def deck(corner):
    return ("bhalane RX clock tree\n" + spice.bench_netlist(corner, CELLS)
            + floorplan_loads.include() + sampling_map.slice_include() + bench() + ".end\n")


# Readings

def edges(t, v, level):
    """Every crossing of level in time order, and whether each one rises."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    return times[order], rising[order]


def arrival(t, root, tap, level, start, stop, inverting=False):
    """Mean time from the root's crossings of level in [start, stop] to the tap's matching ones.

    The transient starts from the operating point, where the tap holds the root's level (or its
    opposite, for an inverting tree), so the root's n-th crossing is paired with the tap's n-th,
    counted from the start of the trace. Pairs must go the same way (opposite ways when
    inverting) and the tap's must come within a period after the root's, which catches a
    swapped polarity, a lost edge and a reading half a period off. Rising and falling root
    edges are averaged with equal weight.
    """
    root_times, root_rising = edges(t, root, level)
    tap_times, tap_rising = edges(t, tap, level)
    inside = np.flatnonzero((root_times >= start) & (root_times <= stop))
    if inside.size and inside[-1] >= tap_times.size:
        raise ValueError(f"the tap crosses {tap_times.size} times and the root "
                         f"{inside[-1] + 1} times up to {stop:g} s: the tap stops toggling")

    means = []
    for direction, rising in (("rise", True), ("fall", False)):
        index = inside[root_rising[inside] == rising]
        if index.size < MIN_EDGES:
            raise ValueError(f"{index.size} root {direction} edges in {start:g}..{stop:g} s, "
                             f"need {MIN_EDGES}")
        expected = rising != inverting
        if np.any(tap_rising[index] != expected):
            first = root_times[index[tap_rising[index] != expected][0]]
            raise ValueError(f"the tap's crossing paired with the root {direction} at {first:g} s "
                             f"goes the other way: polarity swapped or an edge lost")
        delays = tap_times[index] - root_times[index]
        if np.any(delays <= 0) or np.any(delays >= PERIOD):
            raise ValueError(f"a tap {direction} lies {delays.min() * 1e12:.1f} to "
                             f"{delays.max() * 1e12:.1f} ps after its root edge, outside one "
                             f"period: an edge lost or gained")
        if delays.max() - delays.min() > ARRIVAL_SPREAD:
            raise ValueError(f"{direction} arrivals spread from {delays.min() * 1e12:.2f} to "
                             f"{delays.max() * 1e12:.2f} ps over the window: not settled")
        means.append(delays.mean())
    return float(np.mean(means))


def swing_pct(t, v, vdd, start, stop):
    return 100 * measure.peak_to_peak(t, v, start, stop) / vdd


def duty_pct(t, v, level, start, stop):
    return 100 * measure.duty_cycle(t, v, level, start, stop)


def tap_figures(t, root, tap, leaf, vdd, start=READ_START, stop=READ_STOP):
    """Arrival, swing and duty of one tap, and its leaf's swing, over [start, stop]."""
    level = vdd / 2
    return {"arrival_ps": arrival(t, root, tap, level, start, stop, TREE_INVERTS) * 1e12,
            "swing_pct": swing_pct(t, tap, vdd, start, stop),
            "duty_pct": duty_pct(t, tap, level, start, stop),
            "leaf_swing_pct": swing_pct(t, leaf, vdd, start, stop)}


def summary(taps):
    """Worst figures over the taps, each given as tap_figures' dict."""
    if not taps:
        raise ValueError("no taps to summarise")
    arrivals = np.array([tap["arrival_ps"] for tap in taps])
    duties = [tap["duty_pct"] for tap in taps]
    return {"tap_swing_min_pct": min(tap["swing_pct"] for tap in taps),
            "tap_duty_min_pct": min(duties),
            "tap_duty_max_pct": max(duties),
            "tap_skew_ps": float(arrivals.max() - arrivals.min()),
            "tree_delay_ps": float(arrivals.mean()),
            "leaf_swing_min_pct": min(tap["leaf_swing_pct"] for tap in taps)}


def readings(raw, vdd, stop=STOP):
    """Every tap's figures and the summary from the transient's vectors."""
    for name in ["time"] + [f"v({node})" for node in saved()]:
        if name not in raw:
            raise ValueError(f"{name} is missing from the transient")
    t = raw["time"]
    # ngspice may end a hair short of the stop time it was given.
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the transient ends at {t[-1]:g} s, before {stop:g} s")
    root = raw[f"v({ROOT_NODE})"]
    taps = []
    for lane in range(LANES):
        try:
            taps.append(tap_figures(t, root, raw[f"v({tap_node(lane)})"],
                                    raw[f"v({leaf_node(lane)})"], vdd))
        except ValueError as error:
            raise ValueError(f"tap {lane}: {error}") from error
    return taps, summary(taps)


def measure_tree(corner, folder):
    """(taps, summary, CPU seconds) of one run at a corner."""
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner_values(corner)["vdd"])
    _, cpu = spice.run(deck(corner), folder, "tree", minutes=15, cpu=True)
    raw = spice.read_raw(Path(folder) / "tree.raw")
    taps, figures = readings(raw, vdd)
    return taps, figures, cpu
