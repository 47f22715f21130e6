"""Far-end crosstalk as a bounded term: cursors, their PDF, and the neighbours' worst phase."""

import numpy as np
from scipy.ndimage import maximum_filter1d, minimum_filter1d

# The PDF is built on a grid this much finer than the eye's, so that the rounding of many
# small cursors does not add up.
FINE = 8


def cursors(pulse, samples_per_ui, index, shift=0):
    """pulse at index - shift + k UI for every k in the window: the neighbour bits' weights.

    A neighbour launched shift samples after the victim reaches the victim's sample at
    index with its bit k UI earlier through pulse[index - shift + k UI], wrapping round the
    window as the IFFT does.
    """
    pulse = np.asarray(pulse)
    k = np.arange(pulse.size // samples_per_ui)
    return pulse[(index - shift + k * samples_per_ui) % pulse.size]


def extent(weights):
    """(lowest, highest) value of sum a_k w_k over bits a_k in {0, 1}."""
    weights = np.asarray(weights)
    return float(weights[weights < 0].sum()), float(weights[weights > 0].sum())


def extents(pulse, samples_per_ui, indices, shifts):
    """Lowest and highest crosstalk at each shift and phase, shape (shifts, phases) each."""
    k = np.arange(np.asarray(pulse).size // samples_per_ui)
    low = np.empty((len(shifts), len(indices)))
    high = np.empty_like(low)
    for row, shift in enumerate(shifts):
        weights = np.asarray(pulse)[(np.asarray(indices)[None, :] - shift
                                     + k[:, None] * samples_per_ui) % np.asarray(pulse).size]
        low[row] = np.minimum(weights, 0).sum(axis=0)
        high[row] = np.maximum(weights, 0).sum(axis=0)
    return low, high


def open_length(margin):
    """Samples from the first to the last positive margin of each row, edges interpolated."""
    is_open = margin > 0
    count = margin.shape[1]
    first = np.argmax(is_open, axis=1)
    last = count - 1 - np.argmax(is_open[:, ::-1], axis=1)
    rows = np.arange(margin.shape[0])
    length = (last - first).astype(float)
    before, after = np.maximum(first - 1, 0), np.minimum(last + 1, count - 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        left = margin[rows, first] / (margin[rows, first] - margin[rows, before])
        right = margin[rows, last] / (margin[rows, last] - margin[rows, after])
    length += np.where(first > 0, np.nan_to_num(left), 0) + np.where(last < count - 1,
                                                                      np.nan_to_num(right), 0)
    return np.where(is_open.any(axis=1), length, 0.0)


def worst_phases(ones_low, zeros_high, neighbour_extents, thresholds, reach=0, margin=0.0):
    """Positions of both neighbours' shifts that close the bounded eye most.

    ones_low and zeros_high are the lowest one and the highest zero at each phase without
    crosstalk, and neighbour_extents holds (low, high) from extents() for each of the two
    neighbours. Every bounded term is taken at its worst, so timing jitter is the worst
    over reach phases either side and voltage noise a margin on both levels. The height
    pair gives the lowest eye about the worse threshold, and the width pair the fewest
    phases open at it, the lower eye breaking a tie. The first of equal pairs wins.
    """
    (low_0, high_0), (low_1, high_1) = neighbour_extents
    size = 2 * reach + 1
    heights = np.empty((low_0.shape[0], low_1.shape[0]))
    widths = np.empty_like(heights)
    for row in range(low_0.shape[0]):
        top = minimum_filter1d(ones_low + low_0[row] + low_1, size, axis=1, mode="nearest")
        bottom = maximum_filter1d(zeros_high + high_0[row] + high_1, size, axis=1, mode="nearest")
        top, bottom = top - margin, bottom + margin
        heights[row] = np.min([(2 * np.minimum(top - level, level - bottom)).max(axis=1)
                               for level in thresholds], axis=0)
        widths[row] = np.min([open_length(np.minimum(top - level, level - bottom))
                              for level in thresholds], axis=0)
    height_pair = np.unravel_index(int(np.argmin(heights)), heights.shape)
    order = np.lexsort((heights.ravel(), widths.ravel()))
    width_pair = np.unravel_index(int(order[0]), heights.shape)
    return ([int(value) for value in height_pair], [int(value) for value in width_pair])


def pdf(weights, step):
    """PDF of sum a_k w_k, a_k independent and equally likely 0 or 1, on a grid of step.

    Returns (lowest value, masses), with masses[i] at lowest + i * step.
    """
    fine = step / FINE
    shifts = np.round(np.asarray(weights, dtype=float) / fine).astype(int)
    shifts = shifts[shifts != 0]
    origin = -int(shifts[shifts < 0].sum())
    masses = np.zeros(origin + int(shifts[shifts > 0].sum()) + 1)
    masses[origin] = 1.0
    for shift in shifts:
        moved = np.zeros_like(masses)
        if shift > 0:
            moved[shift:] = masses[:-shift]
        else:
            moved[:shift] = masses[-shift:]
        masses = 0.5 * (masses + moved)

    # fold onto the coarse grid
    values = (np.arange(masses.size) - origin) * fine
    bins = np.round(values / step).astype(int)
    return bins[0] * step, np.bincount(bins - bins[0], weights=masses)


def combine(first, second):
    """PDF of the sum of two independent terms given as (lowest, masses) on the same step."""
    return first[0] + second[0], np.convolve(first[1], second[1])
