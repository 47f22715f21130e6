"""Threshold mismatch on the comparator's devices, drawn from a fixed seed.

The kit has no mismatch models, so each transistor instance gets its own BSIM-CMG
delvtrand, whatever its fin count. A comparator is copied under a new name for each
draw, so two comparators in one deck carry different offsets.
"""

import re
import zlib

import numpy as np

LANE_SEED = 1
SIGMA_V = 0.012
MISMATCHED = ("rx_comparator", "rx_trim_dac", "rx_input_switch")


def subcircuits(netlist_text):
    """Every .subckt block of a netlist by its lower-case name, as a list of lines."""
    blocks, current = {}, None
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} has no .ends")
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return blocks


def _logical_lines(lines):
    """Lines joined with their '+' continuations, as (first index, last index) pairs."""
    spans = []
    for index, line in enumerate(lines):
        if line.startswith("+") and spans:
            spans[-1][1] = index
        else:
            spans.append([index, index])
    return spans


def _stream(seed, subckt, suffix):
    # The subcircuit and suffix enter the seed, so A and B, and a comparator and its
    # switch, draw independent values from one lane seed.
    return np.random.default_rng([int(seed), zlib.crc32(subckt.encode()), zlib.crc32(suffix.encode())])


def _copy(blocks, name, suffix, rng, sigma, drawn, path):
    lines = list(blocks[name])
    head = lines[0].split()
    head[1] = head[1] + suffix
    lines[0] = " ".join(head)
    out = [lines[0]]
    children = []
    body = lines[1:]
    for first, last in _logical_lines(body):
        chunk = body[first:last + 1]
        words = chunk[0].split()
        if not words:
            out.extend(chunk)
            continue
        kind = words[0][0].lower()
        if words[0].lower() == ".ends" and len(words) > 1:
            chunk = [f".ends {words[1]}{suffix}"]
        elif kind == "n":
            if any("delvtrand" in part.lower() for part in chunk):
                raise ValueError(f"{words[0]} in {name} already carries delvtrand")
            value = float(rng.normal(0.0, sigma))
            drawn[f"{path}{words[0]}"] = value
            text, _, comment = chunk[-1].partition("$")
            chunk[-1] = f"{text.rstrip()} delvtrand={value:.6e}" + (f" ${comment}" if comment else "")
        elif kind == "x":
            flat = " ".join(part.lstrip("+") for part in chunk).split("$")[0].split()
            model = next((word for word in reversed(flat) if "=" not in word), "").lower()
            if model in MISMATCHED:
                chunk = [re.sub(rf"(?i)(\s){re.escape(model)}(\s|$)", rf"\g<1>{model}{suffix}\g<2>", part)
                         for part in chunk]
                children.append((model, f"{path}{words[0]}."))
        out.extend(chunk)
    texts = ["\n".join(out)]
    used = [child for child, _ in children]
    for child in set(used):
        if used.count(child) > 1:
            raise ValueError(f"{name} uses {child} twice, and one copy cannot carry two draws")
    for child, child_path in children:
        if child not in blocks:
            raise ValueError(f"{name} instantiates {child}, which the netlist does not define")
        texts.append(_copy(blocks, child, suffix, rng, sigma, drawn, child_path))
    return "\n".join(texts)


class _OneShift:
    """Stands in for the random stream: shift on the device drawn index-th, 0 on the rest."""

    def __init__(self, index, shift):
        self.index, self.shift, self.count = index, shift, 0

    def normal(self, mean, sigma):
        value = self.shift if self.count == self.index else 0.0
        self.count += 1
        return value


def devices(netlist_text, subckt):
    """Instance paths of every device that apply draws for, in the order they are drawn."""
    return list(shifted(netlist_text, subckt, -1, 0.0, "_list")[1])


def shifted(netlist_text, subckt, index, shift, suffix):
    """Renamed copy of subckt with delvtrand=shift on its index-th device and 0 on the rest
    (on every device for index -1).

    The devices are counted in the order apply draws them, so index names the same device
    as devices() lists. Returns the copy's text and the values by instance path.
    """
    name = subckt.lower()
    blocks = subcircuits(netlist_text)
    if name not in blocks:
        raise ValueError(f"the netlist has no subcircuit {subckt}")
    drawn = {}
    rng = _OneShift(index, shift)
    text = _copy(blocks, name, suffix, rng, 0.0, drawn, f"{name}{suffix}:")
    if index >= rng.count or index < -1:
        raise ValueError(f"{subckt} has {rng.count} devices, and {index} names none of them")
    return text + "\n", drawn


def apply(netlist_text, subckt, seed, sigma=SIGMA_V, suffix=None):
    """Renamed copy of subckt (and the mismatched subcircuits it uses) with delvtrand on every device.

    Returns the copy's text, to be added to the deck, and the values drawn in volts by
    instance path.
    """
    if not suffix:
        raise ValueError("a suffix is needed to rename the copy")
    name = subckt.lower()
    blocks = subcircuits(netlist_text)
    if name not in blocks:
        raise ValueError(f"the netlist has no subcircuit {subckt}")
    drawn = {}
    text = _copy(blocks, name, suffix, _stream(seed, name, suffix), sigma, drawn, f"{name}{suffix}:")
    if not drawn:
        raise ValueError(f"{subckt} has no transistor to draw for")
    return text + "\n", drawn
