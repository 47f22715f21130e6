"""The driver as a linear Thevenin source with linear edges, fitted to its bench figures."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from bhalane.model import assumptions


@dataclass(frozen=True)
class Source:
    low: float        # open-circuit low level, V
    high: float       # open-circuit high level, V
    ohms: float       # source impedance
    edge: float       # 0-100% duration of the linear edge, s
    pad_edge: float   # 20-80% edge at the bench pad that the fit reproduces, s

    @property
    def swing(self):
        return self.high - self.low


def pad_edge(edge, ohms, termination, pad):
    """20-80% time at a pad (C to ground, termination to ground) fed by a linear ramp through ohms.

    The pad is a single pole, tau = C (ohms || termination), so the response to a ramp of
    length T is (t - tau (1 - exp(-t/tau))) / T until T, then an exponential approach.
    """
    tau = pad * ohms * termination / (ohms + termination)
    if edge <= 0:
        return tau * np.log(4.0)

    def level(t):
        if t <= edge:
            return (t - tau * (1 - np.exp(-t / tau))) / edge
        return 1 - tau / edge * (np.exp(edge / tau) - 1) * np.exp(-t / tau)

    stop = edge + 40 * tau
    t20 = brentq(lambda t: level(t) - 0.2, 0.0, stop)
    t80 = brentq(lambda t: level(t) - 0.8, 0.0, stop)
    return t80 - t20


def source_edge(edge_20_80, ohms, termination, pad):
    """Ramp length whose pad edge is edge_20_80; an edge faster than the pad pole alone gives 0."""
    if edge_20_80 <= pad_edge(0.0, ohms, termination, pad):
        return 0.0
    upper = edge_20_80 / 0.6
    while pad_edge(upper, ohms, termination, pad) < edge_20_80:
        upper *= 2
    return brentq(lambda edge: pad_edge(edge, ohms, termination, pad) - edge_20_80, 0.0, upper,
                  xtol=1e-16)


def thevenin(figures, scales):
    """Source from driver figures at a corner.

    One source impedance, the mean of the two legs, carries both levels, and both edges take
    the mean of rise and fall. The levels are set so that the bench's 50 ohm (times
    res_scale) sees exactly the bench's settled pad levels. The bench pad carries the
    driver's floorplan wire, as the lane's near pad does.
    """
    termination = assumptions.TERMINATION_OHMS * scales["res_scale"]
    pad = assumptions.pad_farads(scales, assumptions.NEAR_PAD_WIRE)
    ohms = 0.5 * (figures["pullup_ohm"] + figures["pulldown_ohm"])
    divider = (ohms + termination) / termination
    edge_20_80 = 0.5 * (figures["rise_ps"] + figures["fall_ps"]) * 1e-12
    return Source(low=figures["low_v"] * divider, high=figures["high_v"] * divider, ohms=ohms,
                  edge=source_edge(edge_20_80, ohms, termination, pad), pad_edge=edge_20_80)
