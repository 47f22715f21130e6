"""Divider chains started in a chosen state instead of from reset.

A chain of three clock_divider cells (ck4, ck2, ck1) can leave reset in any of eight phases
against its input clock. A block bench holds reset low and gives each divider's latches an
initial condition instead, with the input clock low at time zero. The input clock's first
rising edge is edge 0. A chain started with outputs (q4, q2, q1) then has ck4 rising on input
edges q4 mod 2, ck2 on q4 + 2 q2 mod 4 and ck1 on q4 + 2 q2 + 4 q1 mod 8.
"""

import itertools

import numpy as np

from bhalane import measure

STAGES = 3

# every start, in the order of the phase it gives
CASES = [tuple(reversed(bits)) for bits in itertools.product((0, 1), repeat=STAGES)]


def _check_start(outputs):
    outputs = tuple(outputs)
    if len(outputs) != STAGES or any(level not in (0, 1) for level in outputs):
        raise ValueError(f"a start is {STAGES} output levels of 0 or 1, got {outputs!r}")
    return outputs


def parse_start(text):
    """'q4q2q1' as written on the command line, for example '011'."""
    if len(text) != STAGES or any(char not in "01" for char in text):
        raise ValueError(f"a start is written as {STAGES} digits 0 or 1, got {text!r}")
    return tuple(int(char) for char in text)


def start_name(outputs):
    return "".join(str(level) for level in _check_start(outputs))


def latch_levels(output, clock):
    """Levels of one divider's m, mb, s and sb holding output q while its clock is at clock.

    The slave holds s = q. With the clock low the master is open and gives m = not s; with
    the clock high the slave follows the master, so m = q.
    """
    if output not in (0, 1) or clock not in (0, 1):
        raise ValueError("levels are 0 or 1")
    master = output if clock else 1 - output
    return {"m": master, "mb": 1 - master, "s": output, "sb": 1 - output}


def initial_conditions(instances, outputs, vdd):
    """.ic line for a chain of divider instances (ck4 first) started with the given outputs."""
    outputs = _check_start(outputs)
    if len(instances) != STAGES:
        raise ValueError(f"need {STAGES} divider instances, got {instances!r}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    clock = 0
    items = []
    for instance, output in zip(instances, outputs):
        for node, level in latch_levels(output, clock).items():
            items.append(f"v({instance.lower()}.{node})={level * vdd:.6g}")
        clock = output
    return ".ic " + " ".join(items) + "\n"


def expected_phases(outputs):
    """Input edges, mod 2, 4 and 8, on which ck4, ck2 and ck1 rise."""
    q4, q2, q1 = _check_start(outputs)
    return q4, q4 + 2 * q2, q4 + 2 * q2 + 4 * q1


def chain_phases(time, clock, outputs, level, start):
    """Measured input edges, mod 2, 4 and 8, on which each output rises after start.

    Each output edge is counted against the latest input rising edge before it, so a divider
    must switch within one input period. An output that rises on edges of more than one
    phase, or not at all, raises.
    """
    clock_rises = measure.crossings(time, clock, level, "rise")
    phases = []
    for order, wave in enumerate(outputs, start=1):
        rises = measure.crossings(time, wave, level, "rise")
        rises = rises[rises > start]
        if rises.size < 2:
            raise ValueError(f"divider output {order} has fewer than two rising edges after {start:g} s")
        index = np.searchsorted(clock_rises, rises) - 1
        if np.any(index < 0):
            raise ValueError(f"divider output {order} rises before the first input edge")
        found = set((index % 2 ** order).tolist())
        if len(found) != 1:
            raise ValueError(f"divider output {order} rises on input edges {sorted(found)} mod {2 ** order}")
        phases.append(found.pop())
    return tuple(phases)
