import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

from bhalane.model import crosstalk, statistical

STEP = 0.25e-3
DT = 62.5e-12 / 256
Q_1E12 = -ndtri(1e-12)


def two_level_eye(one=0.3, zero=0.0, noise=1e-3, phases=1):
    values = np.array([[one] * phases, [zero] * phases])
    return statistical.build(values, [1, 0], np.arange(phases), DT, STEP, noise)


@pytest.mark.parametrize("sigma", [1e-3, 2.5e-3])
def test_gaussian_noise_closes_the_eye_by_two_times_7_03_sigma(sigma):
    assert Q_1E12 == pytest.approx(7.034, abs=1e-3)
    eye = two_level_eye(noise=sigma)
    below, above = eye.tails()
    top, bottom = statistical.contour(below, above, eye.grid, 1e-12)
    height, _ = statistical.height(top, bottom, 0.15)
    assert height == pytest.approx(0.3 - 2 * Q_1E12 * sigma, abs=0.05e-3)


def test_tails_are_gaussian_tails():
    eye = two_level_eye(noise=1e-3)
    below, above = eye.tails_at(0.3 - 3e-3)
    assert below[0] == pytest.approx(ndtr(-3.0), rel=1e-9)
    assert above[0] == pytest.approx(ndtr(-297.0), abs=1e-300)
    below, above = eye.tails_at(5e-3)
    assert above[0] == pytest.approx(ndtr(-5.0), rel=1e-9)

    # the grid version agrees at grid thresholds, deep in the tail too
    grid_below, grid_above = eye.tails()
    index = int(eye.grid.index(0.3 - 6e-3))
    assert grid_below[0, index] == pytest.approx(ndtr(-6.0), rel=1e-6)
    index = int(eye.grid.index(7e-3))
    assert grid_above[0, index] == pytest.approx(ndtr(-7.0), rel=1e-6)


def test_isi_sums_the_cursors_of_each_window():
    pulse = np.zeros(8 * 4)
    pulse[1] = 1.0          # main cursor at sample 1
    pulse[1 + 4] = 0.2      # one UI later
    pulse[1 + 8] = -0.05    # two UI later
    bits = np.array([1, 0, 1, 1, 0, 0, 1])
    values = statistical.isi(pulse, 0.01, bits, 4, [1])[:, 0]
    expected = 0.01 + bits + 0.2 * np.roll(bits, 1) - 0.05 * np.roll(bits, 2)
    assert values == pytest.approx(expected)


def test_droop_takes_a_fraction_of_the_high_level():
    values = np.array([[0.3], [0.0], [0.15]])
    low, high = statistical.droop_ends(values, 0.0, 0.7, 0.7, (-0.01, 0.03))
    assert low[:, 0] == pytest.approx([0.3 * 0.97, 0.0, 0.15 * 0.97])
    assert high[:, 0] == pytest.approx([0.3 * 1.01, 0.0, 0.15 * 1.01])


def test_bounded_droop_moves_the_edge_of_the_eye():
    values = np.array([[0.3], [0.0]])
    low, high = statistical.droop_ends(values, 0.0, 0.6, 0.6, (0.0, 0.1))
    eye = statistical.build(values, [1, 0], [0], DT, STEP, 1e-3, (low, high))
    top, bottom = statistical.contour(*eye.tails(), eye.grid, 1e-12)

    # A one is uniform over 0.27..0.30 V plus noise, so P(one < v) is sigma/W times the
    # difference of G(x) = x Phi(x) + phi(x) at both ends of the box.
    sigma, width = 1e-3, 0.03

    def below(v):
        ends = [(v - level) / sigma for level in (0.27, 0.3)]
        g = [x * ndtr(x) + np.exp(-0.5 * x * x) / np.sqrt(2 * np.pi) for x in ends]
        return sigma / width * (g[0] - g[1])

    expected = brentq(lambda v: np.log(below(v)) - np.log(1e-12), 0.25, 0.27)
    assert 0.27 - Q_1E12 * sigma < expected < 0.27 - 6 * sigma
    assert top[0] == pytest.approx(expected, abs=0.6 * STEP)
    assert bottom[0] == pytest.approx(Q_1E12 * sigma, abs=0.1e-3)


def test_crosstalk_pdf_of_two_cursors():
    origin, masses = crosstalk.pdf([10e-3, -4e-3], STEP)
    values = origin + STEP * np.arange(masses.size)
    assert masses.sum() == pytest.approx(1.0)
    for value in (-4e-3, 0.0, 6e-3, 10e-3):
        assert masses[int(round((value - origin) / STEP))] == pytest.approx(0.25)
    assert values[masses > 0].min() == pytest.approx(-4e-3)
    assert values[masses > 0].max() == pytest.approx(10e-3)
    assert crosstalk.extent([10e-3, -4e-3, 1e-3]) == pytest.approx((-4e-3, 11e-3))


def test_crosstalk_widens_the_eye_pdf_by_its_extent():
    values = np.array([[0.3], [0.0]])
    term = crosstalk.pdf([20e-3, -8e-3], STEP)
    eye = statistical.build(values, [1, 0], [0], DT, STEP, 1e-3, None, [term])
    top, bottom = statistical.contour(*eye.tails(), eye.grid, 1e-12)
    assert top[0] == pytest.approx(0.3 - 8e-3 - Q_1E12 * 1e-3, abs=0.2e-3)
    assert bottom[0] == pytest.approx(20e-3 + Q_1E12 * 1e-3, abs=0.2e-3)


def lobes(first, second, size=64 * 256, samples_per_ui=256, centre=5000, offset=20):
    """A neighbour pulse with lobe `first` reached by shift -offset and `second` by +offset."""
    index = np.arange(size)
    pulse = first * np.exp(-0.5 * ((index - (centre + offset)) / 2.0) ** 2)
    pulse += second * np.exp(-0.5 * ((index - (centre - offset + samples_per_ui)) / 2.0) ** 2)
    return pulse


@pytest.mark.parametrize("first, second, expected", [(24e-3, -10e-3, -20), (10e-3, -24e-3, 20),
                                                     (-24e-3, 10e-3, -20), (-10e-3, 24e-3, 20)])
@pytest.mark.parametrize("line", [0, 1])
def test_worst_phase_takes_the_larger_lobe(first, second, expected, line):
    centre, samples_per_ui = 5000, 256
    indices = np.arange(centre - 100, centre + 101)
    shifts = np.arange(-40, 41)
    ones_low = 0.3 - 0.02 * np.abs(indices - centre)
    zeros_high = 0.02 * np.abs(indices - centre)
    pulses = [np.zeros(64 * 256), np.zeros(64 * 256)]
    pulses[line] = lobes(first, second)
    extents = [crosstalk.extents(pulse, samples_per_ui, indices, shifts) for pulse in pulses]
    height_pair, _ = crosstalk.worst_phases(ones_low, zeros_high, extents, [0.15])
    assert shifts[height_pair[line]] == expected


@pytest.mark.parametrize("lobe, expected", [(4950, -10), (5050, 10)])
def test_worst_width_puts_the_lobe_on_the_eye_edge(lobe, expected):
    # A flat eye open from sample 4940 to 5060 loses width only where a lobe reaches an edge.
    samples_per_ui = 256
    indices = np.arange(4900, 5101)
    shifts = np.arange(-40, 41)
    inside = np.abs(indices - 5000) <= 60
    ones_low = np.where(inside, 0.3, 0.0)
    zeros_high = np.where(inside, 0.0, 0.3)
    index = np.arange(64 * 256)
    pulse = -0.2 * np.exp(-0.5 * ((index - lobe) / 2.0) ** 2)
    extents = [crosstalk.extents(pulse, samples_per_ui, indices, shifts),
               crosstalk.extents(np.zeros(64 * 256), samples_per_ui, indices, shifts)]
    _, width_pair = crosstalk.worst_phases(ones_low, zeros_high, extents, [0.15])
    assert abs(shifts[width_pair[0]] - expected) <= 3


def test_dual_dirac_and_gaussian_kernels():
    first, masses = statistical.dual_dirac(5e-12, DT)
    assert masses.sum() == pytest.approx(1.0)
    offsets = first + np.flatnonzero(masses)
    assert offsets * DT == pytest.approx([-2.5e-12, 2.5e-12], abs=DT / 2)

    first, masses = statistical.gaussian_kernel(0.42e-12, DT)
    offsets = (first + np.arange(masses.size)) * DT
    assert masses.sum() == pytest.approx(1.0)
    assert np.sqrt(np.sum(masses * offsets ** 2)) == pytest.approx(0.42e-12, rel=0.02)


def test_mix_spreads_a_closed_phase_by_the_kernel():
    tail = np.zeros(200)
    tail[120:] = 1.0
    mixed = statistical.mix(tail, statistical.dual_dirac(20 * DT, DT), fill=1.0)
    # half of the sampling instants land 10 samples late
    assert mixed[105] == 0.0
    assert mixed[112] == pytest.approx(0.5)
    assert mixed[125] == pytest.approx(0.5)
    assert mixed[130] == pytest.approx(1.0)
    # a late shift reads later phases: the tail at 110 sees the closed phase at 120
    assert mixed[110] == pytest.approx(0.5)
    assert mixed[109] == 0.0


def test_open_run_interpolates_its_edges():
    times = np.arange(10) * 1.0
    tail = np.array([1, 1e-6, 1e-14, 1e-15, 1e-16, 1e-15, 1e-14, 1e-10, 1, 1])
    start, stop = statistical.open_run(times, tail, 1e-12)
    # log-linear: 1e-6 to 1e-14 crosses 1e-12 three quarters of the way
    assert start == pytest.approx(1.75)
    assert stop == pytest.approx(6.5)
    assert statistical.open_run(times, np.ones(10), 1e-12) == (0.0, 0.0)
