"""The forwarded clock at its far pad: its crossings of vref and their crosstalk."""

from dataclasses import dataclass

import numpy as np

from bhalane import measure
from bhalane.model import crosstalk


@dataclass(frozen=True)
class Crossing:
    time: float       # after the data launch, within one ck8 period, s
    index: int        # nearest sample
    slope: float      # V/s at the crossing


def wave(pulse, base, samples_per_ui, launch):
    """One ck8 period of the clock pad, the clock sending 1010 from launch samples after the data.

    Samples j and j + 2 UI are the same, so every 2 UI of the shifted pulse fold onto one.
    """
    period = 2 * samples_per_ui
    shifted = np.roll(np.asarray(pulse), launch)
    return base + shifted.reshape(-1, period).sum(axis=0)


def crossings(clock, dt, level):
    """Rising and falling crossing of level within one period of a periodic clock wave."""
    period = clock.size
    extended = np.concatenate([clock, clock[:1]])
    t = np.arange(extended.size) * dt
    found = {}
    for direction in ("rise", "fall"):
        times = measure.crossings(t, extended, level, direction)
        if times.size != 1:
            raise ValueError(f"the clock crosses {level:g} V {times.size} times on its "
                             f"{direction} in one period")
        time = float(times[0]) % (period * dt)
        index = int(round(time / dt)) % period
        slope = (clock[(index + 1) % period] - clock[index - 1]) / (2 * dt)
        found[direction] = Crossing(time=time, index=index, slope=float(slope))
    if not (found["rise"].slope > 0 > found["fall"].slope):
        raise ValueError("the clock's crossings have the wrong slopes")
    return found["rise"], found["fall"]


def timing_pdf(neighbours, shifts, samples_per_ui, crossing, dt):
    """Bounded shift of one clock crossing, in samples, from its two neighbours' far-end crosstalk.

    A crosstalk voltage X at the crossing moves it by -X / slope. Returns (first offset in
    samples, masses).
    """
    step = dt * abs(crossing.slope)
    total = None
    for pulse, shift in zip(neighbours, shifts):
        weights = crosstalk.cursors(pulse, samples_per_ui, crossing.index, shift)
        term = crosstalk.pdf(-weights * np.sign(crossing.slope), step)
        total = term if total is None else crosstalk.combine(total, term)
    return int(round(total[0] / step)), total[1]


def worst_shifts(neighbours, samples_per_ui, rise, fall, shifts):
    """Each neighbour's shift with the largest timing extent, summed over both crossings."""
    chosen = []
    for pulse in neighbours:
        cost = [np.abs(crosstalk.cursors(pulse, samples_per_ui, rise.index, shift)).sum()
                / abs(rise.slope)
                + np.abs(crosstalk.cursors(pulse, samples_per_ui, fall.index, shift)).sum()
                / abs(fall.slope) for shift in shifts]
        chosen.append(int(np.asarray(shifts)[int(np.argmax(cost))]))
    return chosen
