"""Measurements on lane waveforms: crossings, eyes, bit comparison, energy and run time."""

import math
import re

import numpy as np

DIRECTIONS = ("rise", "fall", "both")
DEMUX_ORDER = (0, 4, 1, 5, 2, 6, 3, 7)
PLATEAU_VOLTS = 1e-6


# Input checks

def _array(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _number(value, name, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _trace(t, v, name="v"):
    # Repeated time points are accepted because ngspice can write one at a breakpoint.
    t = _array(t, "time", minimum=2)
    v = _array(v, name, minimum=2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but {name} has {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("time does not advance")
    return t, v


def _window(t, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"window stop {stop:g} is not after start {start:g}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g}..{stop:g} s lies outside the trace "
                         f"{t[0]:g}..{t[-1]:g} s")
    return start, stop


def _bits(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype == bool:
        array = array.astype(np.uint8)
    array = _array(array, name, minimum)
    if not np.all((array == 0) | (array == 1)):
        bad = array[(array != 0) & (array != 1)][0]
        raise ValueError(f"{name} must hold only 0 and 1, found {bad:g}")
    return array.astype(np.uint8)


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


# Crossings and sampling

def crossings(t, v, level, direction="both"):
    """Times where v crosses level ('rise', 'fall' or 'both'), linearly interpolated."""
    t, v = _trace(t, v)
    level = _number(level, "level")
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")

    # A point exactly at the level counts as high, so the denominators below are never 0.
    high = v >= level
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if direction == "rise":
        index = rises
    elif direction == "fall":
        index = falls
    else:
        index = np.sort(np.concatenate([rises, falls]))
    if index.size == 0:
        raise ValueError(f"no {direction} crossing of {level:g} between "
                         f"{t[0]:g} and {t[-1]:g} s")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """v at the given times, linearly interpolated; a scalar time gives a float."""
    t, v = _trace(t, v)
    scalar = np.ndim(times) == 0
    times = _array(np.atleast_1d(times), "sample times")
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise ValueError(f"sample time {times[outside][0]:g} s lies outside the trace "
                         f"{t[0]:g}..{t[-1]:g} s")
    values = np.interp(times, t, v)
    return float(values[0]) if scalar else values


def _in_window(t, v, start, stop):
    """Samples strictly inside the window plus interpolated end points."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return times, values


# Bits

def compare_bits(sent, received, max_latency, min_bits=32):
    """Fewest errors over latencies 0..max_latency; returns (errors, compared_bits, latency).

    At latency L, received[k] is compared with sent[k + L], so a capture that starts after
    settling finds how far into the sent pattern it begins. Every latency compares the
    same number of bits (len(received), or fewer when sent runs out at max_latency), so
    a large latency is not favoured by comparing fewer bits. The smallest latency wins a
    tie. There is no polarity search, so an inverted stream counts as errors.
    """
    sent = _bits(sent, "sent bits")
    received = _bits(received, "received bits")
    max_latency = _count(max_latency, "max_latency", 0)
    min_bits = _count(min_bits, "min_bits", 1)

    compared = min(received.size, sent.size - max_latency)
    if compared < min_bits:
        raise ValueError(f"{received.size} received and {sent.size} sent bits leave "
                         f"{max(compared, 0)} to compare at latency {max_latency}, "
                         f"need at least {min_bits}")

    errors = [int(np.count_nonzero(received[:compared] != sent[latency:latency + compared]))
              for latency in range(max_latency + 1)]
    latency = int(np.argmin(errors))
    return errors[latency], compared, latency


def interleave(streams, order=DEMUX_ORDER):
    """Serial bit stream from the demux outputs, one word at a time.

    streams holds one array per demux output, sampled once per ck2 period. Bit j of every
    word comes from streams[order[j]]; the default reads [A0, A1, A2, A3, B0, B1, B2, B3]
    as A0 B0 A1 B1 A2 B2 A3 B3.
    """
    if streams is None:
        raise ValueError("demux streams are missing")
    streams = list(streams)
    if not streams:
        raise ValueError("no demux streams given")
    arrays = [_bits(stream, f"demux stream {index}") for index, stream in enumerate(streams)]
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        raise ValueError(f"demux streams differ in length: {sorted(lengths)}")
    order = list(order)
    if sorted(order) != list(range(len(arrays))):
        raise ValueError(f"order {order} is not a permutation of the {len(arrays)} streams")
    return np.stack([arrays[index] for index in order], axis=1).reshape(-1)


# Pad eye

def _eye_samples(t, v, bits, t0, ui, offset):
    """Samples at t0 + k*ui + offset for the bits whose instant lies inside the trace."""
    times = t0 + np.arange(bits.size) * ui + offset
    inside = (times >= t[0]) & (times <= t[-1])
    values = np.interp(times[inside], t, v)
    labels = bits[inside]
    return values[labels == 1], values[labels == 0]


def _eye_height(t, v, bits, t0, ui, offset):
    ones, zeros = _eye_samples(t, v, bits, t0, ui, offset)
    if ones.size == 0 or zeros.size == 0:
        return None
    return ones.min() - zeros.max()


def _eye_inputs(t, v, bits, ui, vref):
    t, v = _trace(t, v)
    bits = _bits(bits, "bits", minimum=2)
    if bits.min() == bits.max():
        raise ValueError("bits hold only one value, so there is no eye")
    ui = _number(ui, "ui", positive=True)
    vref = _number(vref, "vref")
    return t, v, bits, ui, vref


def pad_eye(t, v, bits, t0, ui, vref, phases=64):
    """Eye of a transient: (height in V at the best phase, width in UI at vref, best phase in s).

    Bit k of bits occupies [t0 + k*ui, t0 + (k+1)*ui). The best phase is the offset in
    [0, ui) with the largest min(ones) - max(zeros). The width counts the phases around
    it where every one lies above vref and every zero below. That run is searched from
    one UI before to one UI after the best phase, so an eye that straddles t0 or the
    end of the window is not cut in two, and it is capped at one UI.
    """
    t, v, bits, ui, vref = _eye_inputs(t, v, bits, ui, vref)
    t0 = _number(t0, "t0")
    phases = _count(phases, "phases", 4)
    step = ui / phases

    # Height over one UI
    heights = []
    for index in range(phases):
        height = _eye_height(t, v, bits, t0, ui, index * step)
        if height is None:
            raise ValueError(f"phase {index * step:g} s has no ones or no zeros inside the "
                             f"trace; check t0 and the bit count")
        heights.append(height)
    best = int(np.argmax(heights))
    best_phase = best * step

    # Width at vref around the best phase
    def is_open(shift):
        ones, zeros = _eye_samples(t, v, bits, t0, ui, best_phase + shift * step)
        return (ones.size > 0 and zeros.size > 0
                and ones.min() > vref and zeros.max() < vref)

    run = 0
    if is_open(0):
        run = 1
        for sign in (1, -1):
            shift = sign
            while abs(shift) <= phases and is_open(shift):
                run += 1
                shift += sign
    width = min(run, phases) / phases
    return float(heights[best]), float(width), float(best_phase)


def find_t0(t, v, bits, ui, vref, start, span, step=None):
    """Start of bit 0 that gives the highest eye at mid-bit, scanned over [start, start + span].

    The height at the best phase alone is flat over most of a UI of t0, so we score each
    candidate at t0 + ui/2 instead, and take the middle of the top plateau when a
    flat-topped eye scores the same over several steps. pad_eye then finds its best
    phase near the middle of its window. The default step is ui/16. vref is checked
    like pad_eye's but does not change the result.
    """
    t, v, bits, ui, vref = _eye_inputs(t, v, bits, ui, vref)
    start = _number(start, "start")
    span = _number(span, "span", positive=True)
    step = ui / 16 if step is None else _number(step, "step", positive=True)
    if step > ui / 16:
        raise ValueError(f"step {step:g} s is coarser than ui/16")

    # Mid-bit height per candidate
    candidates = start + np.arange(int(np.floor(span / step + 1e-9)) + 1) * step
    heights = np.full(candidates.size, -np.inf)
    for index, candidate in enumerate(candidates):
        height = _eye_height(t, v, bits, candidate, ui, ui / 2)
        if height is not None:
            heights[index] = height
    if not np.any(np.isfinite(heights)):
        raise ValueError(f"no t0 in {start:g}..{start + span:g} s puts both ones and zeros "
                         f"inside the trace")

    # Middle of the plateau around the first maximum
    first = int(np.argmax(heights))
    level = heights[first] - PLATEAU_VOLTS
    last = first
    while last + 1 < heights.size and heights[last + 1] >= level:
        last += 1
    return float(candidates[(first + last) // 2])


# Levels, energy and timing

def peak_to_peak(t, v, start, stop):
    """max - min of v over [start, stop]."""
    t, v = _trace(t, v)
    start, stop = _window(t, start, stop)
    _, values = _in_window(t, v, start, stop)
    return float(values.max() - values.min())


def energy_per_bit(t, power_terms, start, stop, bits):
    """Energy in J/bit delivered by the supplies over [start, stop], trapezoidal.

    power_terms is a list of (voltage, current) pairs; voltage is an array on t or a
    constant. The current must be positive when the supply delivers power. ngspice
    reports the current into a source's positive terminal, so a supply that delivers
    power shows a negative i(vdd) and the caller passes -i(vdd). A total that is not
    positive raises, because it means a sign slip rather than a real lane.
    """
    t = _array(t, "time", minimum=2)
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time is not monotonic")
    if power_terms is None:
        raise ValueError("power terms are missing")
    power_terms = list(power_terms)
    if not power_terms:
        raise ValueError("no power terms given")
    start, stop = _window(t, start, stop)
    bits = _number(bits, "bits", positive=True)

    power = np.zeros_like(t)
    for index, term in enumerate(power_terms):
        try:
            voltage, current = term
        except (TypeError, ValueError) as error:
            raise ValueError(f"power term {index} is not a (voltage, current) pair") from error
        current = _array(current, f"current of term {index}", minimum=2)
        if current.size != t.size:
            raise ValueError(f"current of term {index} has {current.size} points, "
                             f"time has {t.size}")
        if np.ndim(voltage) == 0:
            voltage = _number(voltage, f"voltage of term {index}")
        else:
            voltage = _array(voltage, f"voltage of term {index}", minimum=2)
            if voltage.size != t.size:
                raise ValueError(f"voltage of term {index} has {voltage.size} points, "
                                 f"time has {t.size}")
        power += voltage * current

    times, values = _in_window(t, power, start, stop)
    energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    if energy <= 0:
        raise ValueError(f"supplies deliver {energy:g} J over the window; pass -i() for "
                         f"ngspice source currents")
    return energy / bits


def duty_cycle(t, v, level, start, stop):
    """High fraction of v (v >= level) over the whole periods between rising edges in the window."""
    t, v = _trace(t, v)
    start, stop = _window(t, start, stop)
    times, values = _in_window(t, v, start, stop)
    rises = crossings(times, values, level, "rise")
    if rises.size < 2:
        raise ValueError(f"one rising edge in {start:g}..{stop:g} s, need a whole period")
    falls = crossings(times, values, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]

    # Crossings alternate, so each whole period holds exactly one fall.
    if falls.size != rises.size - 1:
        raise ValueError(f"{rises.size} rises but {falls.size} falls between them")
    high = np.sum(falls - rises[:-1])
    return float(high / (rises[-1] - rises[0]))


def crossing_spread(t, v, level, period, start, stop, direction="rise"):
    """Peak-to-peak spread in s of crossing times taken modulo period, across the wrap."""
    t, v = _trace(t, v)
    period = _number(period, "period", positive=True)
    start, stop = _window(t, start, stop)
    times, values = _in_window(t, v, start, stop)
    edges = crossings(times, values, level, direction)
    if edges.size < 2:
        raise ValueError(f"{edges.size} {direction} crossing in {start:g}..{stop:g} s, "
                         f"need at least two")

    # The spread is the circle less its largest empty arc.
    phase = np.sort(np.mod(edges, period))
    gaps = np.diff(np.concatenate([phase, [phase[0] + period]]))
    return float(period - gaps.max())


def capture_window(t, clock, lines, level, start, stop):
    """Smallest setup and hold (s) of data lines against the clock's rising edges.

    Every line change in [start, stop] is timed against the rising edge after it (setup) and
    the one before it (hold), over all lines. A change with no edge on one side inside the
    trace counts on the other side only.
    """
    t, clock = _trace(t, clock, "clock")
    start, stop = _window(t, start, stop)
    if lines is None or len(lines) == 0:
        raise ValueError("no data lines given")
    edges = crossings(t, clock, level, "rise")
    setups, holds = [], []
    for index, line in enumerate(lines):
        _, line = _trace(t, line, f"line {index}")
        changes = crossings(t, line, level, "both")
        changes = changes[(changes >= start) & (changes <= stop)]
        after = np.searchsorted(edges, changes)
        setups += [edges[k] - change for k, change in zip(after, changes) if k < edges.size]
        holds += [change - edges[k - 1] for k, change in zip(after, changes) if k > 0]
    if not setups or not holds:
        raise ValueError(f"no line change between clock edges in {start:g}..{stop:g} s")
    return float(min(setups)), float(min(holds))


def cpu_seconds(log_text):
    """Run time from an ngspice log; the deck must call rusage in its .control block.

    'Total analysis time' is preferred and its last value is taken, because ngspice
    reports it as a running total. 'Total elapsed time' is the fallback.
    """
    if log_text is None:
        raise ValueError("ngspice log is missing")
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    for label in ("analysis", "elapsed"):
        values = re.findall(rf"Total {label} time \(seconds\)\s*=\s*{number}", log_text)
        if values:
            seconds = float(values[-1])
            if seconds < 0:
                raise ValueError(f"negative {label} time in the ngspice log: {seconds}")
            return seconds
    raise ValueError("no 'Total analysis time' or 'Total elapsed time' line in the log; "
                     "add rusage to the .control block")
