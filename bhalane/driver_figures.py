"""Driver figures at a corner: pad edges, settled levels and leg impedances."""

import math
import re
from pathlib import Path

from bhalane import spice

BLOCKS = spice.ROOT / "benches" / "blocks"
EDGE_DECK = BLOCKS / "driver_tb.sp"
IMPEDANCE_DECK = BLOCKS / "driver_impedance_tb.sp"

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def block_deck(path, corner):
    """A block deck from benches/blocks with the header and leaf cells of bench_netlist.

    The deck's '* cells:' lines name the leaf cells and its '* kit:' lines the kit cells,
    which are taken from the kit's CDL as in the lane. $ROOT in the deck is the project's
    root, as the sign-off tool reads it.
    """
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(spice.ROOT), Path(path).read_text())
    title, _, body = text.partition("\n")
    cells, kit = [], []
    for match in re.finditer(r"^\*\s*cells:\s*(.+)$", text, re.M):
        cells += [Path(name).stem for name in match.group(1).split()]
    for match in re.finditer(r"^\*\s*kit:\s*(.+)$", text, re.M):
        kit += match.group(1).split()
    deck = title + "\n" + spice.bench_netlist(corner, cells)
    if kit:
        deck += spice.kit_schematic_cells(kit)
    return deck + body


def printed(log, names):
    """The last 'name = value' line printed for each name; a missing or non-finite one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*{_NUMBER}\s*$", log, re.M | re.I)
        if not found:
            raise spice.SimulationError(f"the log prints no {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} = {value} is not finite")
        values[name] = value
    return values


def measure(corner, folder):
    """Edges, levels and leg impedances, from driver_tb and driver_impedance_tb."""
    folder = Path(folder)
    edge_log, edge_cpu = spice.run(block_deck(EDGE_DECK, corner), folder, "driver_tb", cpu=True)
    edge = printed(edge_log, ["rise_ps", "fall_ps", "pad_high", "pad_low"])
    impedance_log, impedance_cpu = spice.run(block_deck(IMPEDANCE_DECK, corner), folder,
                                             "driver_impedance_tb", cpu=True)
    impedance = printed(impedance_log, ["pullup_ohm", "pulldown_ohm"])

    figures = {"rise_ps": edge["rise_ps"], "fall_ps": edge["fall_ps"],
               "high_v": edge["pad_high"], "low_v": edge["pad_low"],
               "pullup_ohm": impedance["pullup_ohm"], "pulldown_ohm": impedance["pulldown_ohm"]}
    for name in ("rise_ps", "fall_ps", "pullup_ohm", "pulldown_ohm"):
        if figures[name] <= 0:
            raise spice.SimulationError(f"driver {name} = {figures[name]:g} is not positive")
    if figures["high_v"] <= figures["low_v"]:
        raise spice.SimulationError(f"driver high level {figures['high_v']:g} V is not above "
                                    f"its low level {figures['low_v']:g} V")
    figures["source"] = f"schematic, driver_tb and driver_impedance_tb at {corner}"
    figures["cpu_s"] = edge_cpu + impedance_cpu
    return figures
