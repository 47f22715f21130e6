"""Serial bits of the RTL's 16 lane generators after one reset, from Icarus."""

import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

import numpy as np

from bhalane import prbs

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "prbs_generator.sv", ROOT / "benches" / "logic" / "lane_generators.sv",
           ROOT / "benches" / "logic" / "lane_streams_tb.sv"]
LANES = prbs.LANES
WORD_BITS = 16
TIMEOUT_S = 300

_held = {}
_lock = threading.Lock()


class StreamError(RuntimeError):
    pass


def parse(text, words):
    """(lane, bit) array of the bits in the testbench's printout of words words."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    printed = [line for line in lines if line.startswith("word ")]
    if len(printed) != words or f"end {words}" not in lines:
        raise StreamError(f"the simulator printed {len(printed)} words of {words} "
                          f"and {'an' if f'end {words}' in lines else 'no'} end line")
    digits = LANES * WORD_BITS // 4
    bits = np.empty((LANES, words * WORD_BITS), dtype=np.uint8)
    for index, line in enumerate(printed):
        field = line[5:]
        if not re.fullmatch(rf"[0-9a-fA-F]{{{digits}}}", field):
            raise StreamError(f"word {index} is not {digits} hex digits: {field!r}")
        value = int(field, 16)
        for lane in range(LANES):
            word = (value >> (WORD_BITS * lane)) & 0xFFFF
            bits[lane, index * WORD_BITS:(index + 1) * WORD_BITS] = \
                [(word >> bit) & 1 for bit in range(WORD_BITS)]
    return bits


def simulate(kind, words):
    """Compiles and runs the 16 generators for words cycles of the pattern; returns parse()."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise StreamError(f"{tool} is not installed")
    with tempfile.TemporaryDirectory(prefix="lane_streams_") as folder:
        program = Path(folder) / "lane_streams.vvp"
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "lane_streams_tb",
             "-o", str(program)] + [str(path) for path in SOURCES],
            capture_output=True, text=True, timeout=TIMEOUT_S)
        if compiled.returncode != 0:
            raise StreamError(f"the lane generators did not compile:\n{compiled.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", str(program), f"+words={words}",
                              f"+long={int(kind == 'prbs15')}"],
                             capture_output=True, text=True, timeout=TIMEOUT_S)
        if run.returncode != 0:
            raise StreamError(f"vvp ended with {run.returncode}:\n{run.stderr.strip()}")
    return parse(run.stdout, words)


def streams(kind, count):
    """count serial bits of each lane's 'prbs7' or 'prbs15' stream, as a (16, count) uint8 array.

    Bit 0 of each word is sent first. A process keeps the longest run of each pattern.
    """
    if kind not in prbs.POLYNOMIALS:
        raise ValueError(f"unknown pattern {kind!r}; expected one of {sorted(prbs.POLYNOMIALS)}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"bit count must be a positive integer, got {count!r}")
    with _lock:
        held = _held.get(kind)
        if held is None or held.shape[1] < count:
            held = simulate(kind, -(-int(count) // WORD_BITS))
            held.setflags(write=False)
            _held[kind] = held
    return held[:, :count].copy()
