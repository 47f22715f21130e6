"""Statistical eye: PRBS7 ISI, bounded crosstalk and droop, Gaussian noise and timing jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from bhalane import prbs

# Gaussian tails are cut where they fall below about 1e-17.
NOISE_SIGMAS = 8.5
LOG_FLOOR = 1e-300


def prbs_bits(kind="prbs7"):
    return prbs.prbs7(prbs.period(kind)) if kind == "prbs7" else prbs.prbs15(prbs.period(kind))


def isi(pulse, base, bits, samples_per_ui, indices):
    """Sampled value of every window of the periodic pattern at each phase, shape (bits, phases).

    Window n decides bit n, and bit n - k reaches the sample at index through pulse[index + k UI].
    """
    pulse = np.asarray(pulse)
    count = pulse.size // samples_per_ui
    k = np.arange(count)
    windows = np.asarray(bits)[(np.arange(len(bits))[:, None] - k[None, :]) % len(bits)]
    weights = pulse[(np.asarray(indices)[None, :] + k[:, None] * samples_per_ui) % pulse.size]
    return base + windows @ weights


def droop_ends(values, base, high, swing, droop):
    """Both ends of each sample's droop box.

    The driver's open-circuit high level follows vddq, so a droop of a fraction e of vdd
    takes e * high * (v - base) / swing off a sample v.
    """
    scale = high * (values - base) / swing
    ends = [values - fraction * scale for fraction in droop]
    return np.minimum(*ends), np.maximum(*ends)


@dataclass(frozen=True)
class Grid:
    origin: float
    step: float
    size: int

    @property
    def values(self):
        return self.origin + self.step * np.arange(self.size)

    def index(self, volts):
        return np.round((np.asarray(volts) - self.origin) / self.step).astype(int)


def boxes(low, high, grid, weight):
    """Histogram of equal masses, each spread evenly over its box [low, high]."""
    first, last = grid.index(low), grid.index(high)
    counts = last - first + 1
    starts = np.repeat(first, counts)
    steps = np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
    masses = np.repeat(weight / counts, counts)
    return np.bincount(starts + steps, weights=masses, minlength=grid.size)


def place(masses, start, grid_size):
    out = np.zeros(grid_size)
    if start < 0 or start + masses.size > grid_size:
        raise ValueError("a PDF runs off the eye's voltage grid")
    out[start:start + masses.size] = masses
    return out


@dataclass(frozen=True)
class Eye:
    indices: np.ndarray      # sample index of each phase after the bit's launch
    dt: float
    grid: Grid
    ones: np.ndarray         # PDF of a sampled one at each phase, (phases, grid)
    zeros: np.ndarray
    ones_fraction: float
    noise: float             # V rms

    @property
    def times(self):
        return self.indices * self.dt

    def tails_at(self, threshold):
        """P(one sampled below threshold) and P(zero sampled above it) at each phase."""
        v = self.grid.values
        below = ndtr((threshold - v) / self.noise)
        above = ndtr((v - threshold) / self.noise)
        return self.ones @ below, self.zeros @ above

    def tails(self):
        """Both tails at every threshold of the grid, (phases, grid) each.

        Masses further than NOISE_SIGMAS from a threshold count whole or not at all, so the
        sums hold only non-negative terms and keep their precision far into the tails.
        """
        reach = int(np.ceil(NOISE_SIGMAS * self.noise / self.grid.step))
        m = np.arange(-reach, reach + 1)
        kernel = ndtr(m * self.grid.step / self.noise)
        size = self.grid.size
        below = np.zeros_like(self.ones)
        above = np.zeros_like(self.zeros)

        # whole masses
        ones_cumulative = np.cumsum(self.ones, axis=1)
        zeros_cumulative = np.cumsum(self.zeros[:, ::-1], axis=1)[:, ::-1]
        below[:, reach + 1:] = ones_cumulative[:, :size - reach - 1]
        above[:, :size - reach - 1] = zeros_cumulative[:, reach + 1:]

        # masses within reach
        for offset, weight, mirror in zip(m, kernel, kernel[::-1]):
            lo, hi = max(0, offset), min(size, size + offset)
            below[:, lo:hi] += weight * self.ones[:, lo - offset:hi - offset]
            above[:, lo:hi] += mirror * self.zeros[:, lo - offset:hi - offset]
        return below, above


def build(values, bits, indices, dt, grid_step, noise, droop_terms=None, crosstalk_terms=None):
    """Eye from sampled windows (bits, phases), with optional droop and crosstalk.

    At each phase the 127 PRBS7 windows give the ISI exactly. Droop spreads each of them
    over a box, the neighbours' crosstalk PDF is convolved in, and the comparator's noise
    later turns the PDFs into tails (see Eye.tails). Timing jitter is applied to the tails
    by mix().

    droop_terms is (low ends, high ends) of every sample's box, and crosstalk_terms a list,
    one a phase, of (lowest value, masses) on grid_step.
    """
    bits = np.asarray(bits).astype(bool)
    low, high = (values, values) if droop_terms is None else droop_terms
    spread_low = spread_high = 0.0
    if crosstalk_terms is not None:
        spread_low = min(term[0] for term in crosstalk_terms)
        spread_high = max(term[0] + grid_step * (term[1].size - 1) for term in crosstalk_terms)
    margin = NOISE_SIGMAS * noise + 4 * grid_step
    bottom = low.min() + spread_low - margin
    top = high.max() + spread_high + margin
    grid = Grid(origin=np.floor(bottom / grid_step) * grid_step, step=grid_step,
                size=int(np.ceil((top - bottom) / grid_step)) + 2)

    pdfs = {}
    for label, mask in (("ones", bits), ("zeros", ~bits)):
        rows = np.zeros((len(indices), grid.size))
        weight = 1.0 / np.count_nonzero(mask)
        for column in range(len(indices)):
            masses = boxes(low[mask, column], high[mask, column], grid, weight)
            if crosstalk_terms is None:
                rows[column] = masses
                continue
            filled = np.flatnonzero(masses)
            origin, spread = crosstalk_terms[column]
            start = filled[0] + int(round(origin / grid_step))
            rows[column] = place(np.convolve(masses[filled[0]:filled[-1] + 1], spread), start,
                                 grid.size)
        pdfs[label] = rows
    return Eye(indices=np.asarray(indices), dt=dt, grid=grid, ones=pdfs["ones"],
               zeros=pdfs["zeros"], ones_fraction=float(bits.mean()), noise=noise)


# Timing jitter

def gaussian_kernel(sigma, dt):
    """Gaussian on the sample grid, (first offset, masses)."""
    if sigma <= 0:
        return 0, np.ones(1)
    reach = int(np.ceil(NOISE_SIGMAS * sigma / dt))
    offsets = np.arange(-reach, reach + 1)
    masses = np.exp(-0.5 * (offsets * dt / sigma) ** 2)
    return -reach, masses / masses.sum()


def dual_dirac(peak_to_peak, dt):
    half = int(round(0.5 * peak_to_peak / dt))
    masses = np.zeros(2 * half + 1)
    masses[0] += 0.5
    masses[-1] += 0.5
    return -half, masses


def convolve_kernels(*kernels):
    offset, masses = 0, np.ones(1)
    for first, weights in kernels:
        offset, masses = offset + first, np.convolve(masses, weights)
    return offset, masses


def mix(array, kernel, fill=0.5):
    """Tails at the sampling instant t + d, averaged over the kernel's shifts d (axis 0 is phase).

    Phases beyond the window take fill, a closed eye.
    """
    first, masses = kernel
    out = np.zeros_like(array)
    count = array.shape[0]
    for position, weight in enumerate(masses):
        if weight < 1e-30:
            continue
        shift = first + position
        lo, hi = max(0, -shift), min(count, count - shift)
        out[lo:hi] += weight * array[lo + shift:hi + shift]
        out[:lo] += weight * fill
        out[hi:] += weight * fill
    return out


# Reading the eye

def _log_cross(x0, x1, y0, y1, target):
    """Where log y crosses log target between (x0, y0) and (x1, y1)."""
    l0, l1, lt = (np.log(max(value, LOG_FLOOR)) for value in (y0, y1, target))
    if l1 == l0:
        return 0.5 * (x0 + x1)
    return x0 + (x1 - x0) * (lt - l0) / (l1 - l0)


def contour(below, above, grid, target):
    """Highest and lowest threshold at each phase with both tails at or under target.

    below rises with the threshold and above falls, so the open thresholds lie between the
    last that 'above' exceeds and the first that 'below' exceeds.
    """
    values = grid.values
    top = np.full(below.shape[0], values[0])
    bottom = np.full(below.shape[0], values[-1])
    for row in range(below.shape[0]):
        over = np.flatnonzero(below[row] > target)
        if over.size and over[0] > 0:
            i = over[0]
            top[row] = _log_cross(values[i - 1], values[i], below[row, i - 1], below[row, i],
                                  target)
        elif not over.size:
            top[row] = values[-1]
        over = np.flatnonzero(above[row] > target)
        if over.size and over[-1] < values.size - 1:
            i = over[-1]
            bottom[row] = _log_cross(values[i], values[i + 1], above[row, i], above[row, i + 1],
                                     target)
        elif not over.size:
            bottom[row] = values[0]
    return top, bottom


def height(top, bottom, threshold):
    """Twice the smaller margin to a threshold, best over phases, and that phase's position."""
    margin = np.minimum(top - threshold, threshold - bottom)
    best = int(np.argmax(margin))
    return 2 * float(margin[best]), best


def open_run(times, tail, target):
    """(start, stop) of the longest run of phases with tail <= target, edges interpolated in log.

    A closed eye gives a zero-length run at its least bad phase.
    """
    tail = np.asarray(tail)
    is_open = tail <= target
    if not is_open.any():
        best = int(np.argmin(tail))
        return float(times[best]), float(times[best])
    edges = np.diff(np.concatenate([[0], is_open.astype(int), [0]]))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1
    longest = int(np.argmax(stops - starts))
    first, last = starts[longest], stops[longest]
    start = times[first] if first == 0 else _log_cross(times[first - 1], times[first],
                                                       tail[first - 1], tail[first], target)
    stop = times[last] if last == tail.size - 1 else _log_cross(times[last], times[last + 1],
                                                                tail[last], tail[last + 1], target)
    return float(start), float(stop)


def error_rate(below, above, ones_fraction):
    return ones_fraction * below + (1 - ones_fraction) * above
