"""Long-net loads of the floorplan, read from the include that floorplan/floorplan.py writes."""

import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "analog" / "floorplan_loads.sp"

_PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)f")


def loads(path=INCLUDE):
    """Net name -> load in farads at nominal. A missing, empty or garbled include raises."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        match = _PARAM.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}: garbled load line {line.strip()!r}")
        name, value = match.group(1), float(match.group(2)) * 1e-15
        if name in found:
            raise ValueError(f"{path}: {name} is given twice")
        found[name] = value
    if not found:
        raise ValueError(f"{path} gives no loads")
    return found


def load(name, path=INCLUDE):
    table = loads(path)
    if name not in table:
        raise KeyError(f"{path} has no load {name}")
    return table[name]


def include(path=INCLUDE):
    """The .include line for a deck; the include must exist."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no floorplan include at {path}; run make floorplan")
    return f".include {path}\n"


def wire_scale():
    """wire_scale of this run: the tool's SIGNOFF_WIRE_SCALE, else 1 as at every locked corner."""
    text = os.environ.get("SIGNOFF_WIRE_SCALE")
    if text is None:
        return 1.0
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"SIGNOFF_WIRE_SCALE={text} is not a wire scale")
    return value
