"""Bathtub curves of the statistical eye: widths read off the curve and a Gaussian-tail fit.

We read the width at a rate straight from the model's curve, and also fit each edge of the
bathtub with rho * Q((t - mu) / sigma) in the Q scale between two rates, which is the usual
way to carry a measured or simulated tail down to 1e-15. Both are estimates: the model's own
tails are Gaussian by assumption, and the fit only restates them.
"""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtri

FIT_RANGE = (1e-5, 1e-11)
RHOS = np.geomspace(1e-3, 1.0, 121)
MIN_FIT_POINTS = 4


class BathtubError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One side of the bathtub, fitted as rho * Q(distance / sigma) from mu."""
    mu: float
    sigma: float
    rho: float
    direction: int        # +1 for the left edge (rate falls as t rises), -1 for the right
    points: int

    def time_at(self, ber):
        if not 0 < ber < self.rho:
            raise BathtubError(f"rate {ber} is outside the fitted edge (rho {self.rho:.3g})")
        return self.mu + self.direction * self.sigma * -ndtri(ber / self.rho)


def checked(time, log10_ber):
    """The curve as float arrays, after checking its shape and values."""
    try:
        t = np.asarray(time, dtype=float)
        y = np.asarray(log10_ber, dtype=float)
    except (TypeError, ValueError) as error:
        raise BathtubError(f"the bathtub is not numeric: {error}") from None
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise BathtubError("time and log10 BER must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise BathtubError("the bathtub holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise BathtubError("the bathtub's times must rise")
    if np.any(y > 1e-9):
        raise BathtubError("a log10 BER above 0 is no rate")
    return t, y


def _crossing(t0, t1, y0, y1, level):
    return t0 if y1 == y0 else t0 + (t1 - t0) * (level - y0) / (y1 - y0)


def opening(time, log10_ber, ber):
    """(start, stop) of the widest run at or below ber, edges interpolated in log10."""
    t, y = checked(time, log10_ber)
    level = np.log10(ber)
    is_open = y <= level
    if not is_open.any():
        raise BathtubError(f"the bathtub never reaches {ber:g}")
    edges = np.diff(np.concatenate([[0], is_open.astype(int), [0]]))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1
    longest = int(np.argmax(stops - starts))
    first, last = starts[longest], stops[longest]
    if first == 0 or last == t.size - 1:
        raise BathtubError(f"the bathtub is still open at {ber:g} at the end of its window")
    start = _crossing(t[first - 1], t[first], y[first - 1], y[first], level)
    stop = _crossing(t[last], t[last + 1], y[last], y[last + 1], level)
    return float(start), float(stop)


def width(time, log10_ber, ber):
    start, stop = opening(time, log10_ber, ber)
    return stop - start


def _fit_edge(t, ber, direction):
    """Least squares of t against Q(ber / rho), best over a grid of rho."""
    best = None
    for rho in RHOS:
        if rho <= ber.max():
            continue
        q = -ndtri(ber / rho)
        slope, intercept = np.polyfit(q, t, 1)
        residual = float(np.sum((t - (slope * q + intercept)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, rho, slope, intercept)
    if best is None:
        raise BathtubError("no transition density fits the edge")
    _, rho, slope, intercept = best
    sigma = direction * slope
    if sigma <= 0:
        raise BathtubError("the edge does not fall towards the eye centre")
    return Edge(mu=float(intercept), sigma=float(sigma), rho=float(rho), direction=direction,
                points=t.size)


def fit(time, log10_ber, fit_range=FIT_RANGE):
    """Both edges fitted on the points between the two rates of fit_range, (left, right)."""
    t, y = checked(time, log10_ber)
    high, low = np.log10(fit_range[0]), np.log10(fit_range[1])
    bottom = int(np.argmin(y))

    edges = []
    for direction, part in ((1, slice(0, bottom + 1)), (-1, slice(bottom, t.size))):
        inside = (y[part] <= high) & (y[part] >= low)
        if np.count_nonzero(inside) < MIN_FIT_POINTS:
            raise BathtubError(f"the {'left' if direction > 0 else 'right'} edge has fewer than "
                               f"{MIN_FIT_POINTS} points between {fit_range[0]:g} and "
                               f"{fit_range[1]:g}")
        edges.append(_fit_edge(t[part][inside], 10.0 ** y[part][inside], direction))
    return tuple(edges)


def extrapolated_width(time, log10_ber, ber, fit_range=FIT_RANGE):
    """Width at ber from the Gaussian tails fitted to both edges; zero if they cross."""
    left, right = fit(time, log10_ber, fit_range)
    return max(0.0, right.time_at(ber) - left.time_at(ber))
