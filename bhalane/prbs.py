"""PRBS7 and PRBS15 bit patterns for the lane benches."""

from functools import lru_cache

import numpy as np

# (register width, second tap) for x^width + x^tap + 1
POLYNOMIALS = {"prbs7": (7, 6), "prbs15": (15, 14)}

# Lane k sends lane 0's stream advanced by k steps. Sixteen PRBS15 phases 2048 bits apart fill
# its period, while PRBS7's 127 bits leave room for steps of 8 only.
LANES = 16
LANE_STEP = {"prbs7": 8, "prbs15": 2048}


@lru_cache(maxsize=None)
def _period(kind, seed):
    """One full period of a Fibonacci LFSR, read out as the new feedback bit."""
    width, tap = POLYNOMIALS[kind]
    mask = (1 << width) - 1
    state = seed
    bits = np.empty(mask, dtype=np.uint8)
    for index in range(mask):
        bit = ((state >> (width - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    bits.setflags(write=False)
    return bits


def _checked(kind, count, seed):
    if kind not in POLYNOMIALS:
        raise ValueError(f"unknown pattern {kind!r}; expected one of {sorted(POLYNOMIALS)}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"bit count must be a positive integer, got {count!r}")
    width = POLYNOMIALS[kind][0]
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"{kind} seed must be an integer, got {seed!r}")
    if not 0 < seed < (1 << width):
        # An all-zero register never leaves zero, so the pattern would be constant.
        raise ValueError(f"{kind} seed must be a nonzero {width}-bit value, got {seed:#x}")
    return int(count), int(seed)


def _take(kind, count, seed, offset):
    count, seed = _checked(kind, count, seed)
    bits = _period(kind, seed)
    return bits[(offset + np.arange(count)) % bits.size].copy()


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1 (period 127) as uint8 0/1."""
    return _take("prbs7", count, seed, 0)


def prbs15(count, seed=0x7FFF):
    """count bits of x^15 + x^14 + 1 (period 32767) as uint8 0/1."""
    return _take("prbs15", count, seed, 0)


def prbs_phase(kind, count, offset, seed=None):
    """count bits of the 'prbs7' or 'prbs15' pattern starting offset bits into its period.

    Neighbour drivers take offsets that differ from the victim's and from each other,
    so no two lines carry the same bits at the same time.
    """
    if isinstance(offset, bool) or not isinstance(offset, (int, np.integer)):
        raise ValueError(f"offset must be an integer, got {offset!r}")
    if kind not in POLYNOMIALS:
        raise ValueError(f"unknown pattern {kind!r}; expected one of {sorted(POLYNOMIALS)}")
    if seed is None:
        seed = (1 << POLYNOMIALS[kind][0]) - 1
    return _take(kind, count, seed, int(offset))


def period(kind):
    """Length of one period of the pattern."""
    if kind not in POLYNOMIALS:
        raise ValueError(f"unknown pattern {kind!r}; expected one of {sorted(POLYNOMIALS)}")
    return (1 << POLYNOMIALS[kind][0]) - 1


def _lane_checked(kind, lane):
    if kind not in POLYNOMIALS:
        raise ValueError(f"unknown pattern {kind!r}; expected one of {sorted(POLYNOMIALS)}")
    if isinstance(lane, bool) or not isinstance(lane, (int, np.integer)) or not 0 <= lane < LANES:
        raise ValueError(f"lane must be an integer from 0 to {LANES - 1}, got {lane!r}")
    return int(lane) * LANE_STEP[kind]


def lane_pattern(kind, count, lane):
    """count bits of the 'prbs7' or 'prbs15' stream of a lane, all lanes leaving one reset."""
    return prbs_phase(kind, count, _lane_checked(kind, lane))


def lane_register(kind, lane):
    """Register of a lane's generator as its stream starts: its last bits sent, newest in bit 0.

    Lane 0 starts from all ones, so this is the register after LANE_STEP * lane bits of lane 0.
    """
    offset = _lane_checked(kind, lane)
    bits = _period(kind, (1 << POLYNOMIALS[kind][0]) - 1)
    width = POLYNOMIALS[kind][0]
    return sum(int(bits[(offset - 1 - j) % bits.size]) << j for j in range(width))
