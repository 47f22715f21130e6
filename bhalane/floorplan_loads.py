"""Long-net loads of the floorplan, read from the include that floorplan/floorplan.py writes."""

import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "analog" / "floorplan_loads.sp"

_NUMBER = r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
# a net's capacitance in fF, and its resistance in ohms under the net's name with _r
_CAPACITANCE = re.compile(r"\.param\s+(\w+)\s*=\s*" + _NUMBER + "f")
_RESISTANCE = re.compile(r"\.param\s+(\w+)_r\s*=\s*" + _NUMBER)
# copper's resistance temperature coefficient, per kelvin, used as tc1 on every wire R
_TEMPERATURE_COEFFICIENT = re.compile(r"\.param\s+wire_tc1\s*=\s*" + _NUMBER)


def parse(path=INCLUDE):
    """(net -> farads, net -> ohms) at nominal. A missing, empty or garbled include raises, as
    does a resistance whose net has no capacitance."""
    farads, ohms = {}, {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        text = line.strip()
        if _TEMPERATURE_COEFFICIENT.fullmatch(text):
            continue
        resistance = _RESISTANCE.fullmatch(text)
        capacitance = _CAPACITANCE.fullmatch(text)
        if resistance:
            name, table, value = resistance.group(1), ohms, float(resistance.group(2))
        elif capacitance and not capacitance.group(1).endswith("_r"):
            name, table, value = capacitance.group(1), farads, float(capacitance.group(2)) * 1e-15
        else:
            raise ValueError(f"{path}: garbled load line {text!r}")
        if name in table:
            raise ValueError(f"{path}: {name} is given twice")
        table[name] = value
    if not farads:
        raise ValueError(f"{path} gives no loads")
    orphans = sorted(set(ohms) - set(farads))
    if orphans:
        raise ValueError(f"{path}: resistance without a load for {', '.join(orphans)}")
    return farads, ohms


def temperature_coefficient(path=INCLUDE):
    """The wires' tc1 in 1/K; an include without it, or with a garbled one, raises."""
    found = [match for line in Path(path).read_text().splitlines()
             if (match := _TEMPERATURE_COEFFICIENT.fullmatch(line.strip()))]
    if len(found) != 1:
        raise ValueError(f"{path} gives wire_tc1 {len(found)} times, expected once")
    return float(found[0].group(1))


def loads(path=INCLUDE):
    """Net name -> load in farads at nominal."""
    return parse(path)[0]


def resistances(path=INCLUDE):
    """Net name -> wire resistance in ohms at nominal."""
    return parse(path)[1]


def load(name, path=INCLUDE):
    table = loads(path)
    if name not in table:
        raise KeyError(f"{path} has no load {name}")
    return table[name]


def resistance(name, path=INCLUDE):
    table = resistances(path)
    if name not in table:
        raise KeyError(f"{path} has no resistance {name}_r")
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
