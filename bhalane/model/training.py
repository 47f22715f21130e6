"""Where each delay code samples, the error probability there, and the training view file."""

import json
from pathlib import Path

import numpy as np

from bhalane.model import assumptions


def fold(times, centre, ui=assumptions.UI):
    """Times moved by whole UI into the bit around centre; the checker locks at any latency."""
    return centre + np.mod(np.asarray(times) - centre + ui / 2, ui) - ui / 2


def instants(crossing, sample_ps, centre, ui=assumptions.UI):
    """Sampling instant of every code, after the data launch, folded into the eye around centre.

    sample_ps[code] is measured from the clock pad's crossing of vref.
    """
    return fold(crossing + 1e-12 * np.asarray(sample_ps), centre, ui)


def rate_at(times, phases, rates):
    """Error rate at each time, interpolated in log; off the window the eye is shut."""
    log_rates = np.log10(np.clip(rates, 1e-300, 0.5))
    inside = (np.asarray(times) >= phases[0]) & (np.asarray(times) <= phases[-1])
    values = np.full(np.shape(times), 0.5)
    values[inside] = 10 ** np.interp(np.asarray(times)[inside], phases, log_rates)
    return values


def nearest_code(instants_a, instants_b, centre):
    """The code whose two sampling instants sit nearest the eye centre on average."""
    distance = np.abs(instants_a - centre) + np.abs(instants_b - centre)
    return int(np.argmin(distance))


def view(corner, source, comparator, probabilities):
    """The training view: trips, noise, and the error probability at each delay code."""
    probabilities = np.asarray(probabilities, dtype=float)
    if probabilities.shape != (32,) or not np.all(np.isfinite(probabilities)):
        raise ValueError("error probabilities must be 32 finite numbers")
    if probabilities.min() < 0 or probabilities.max() > 1:
        raise ValueError("an error probability lies outside 0..1")
    sides = {side: {"trip_mv": [float(value) for value in comparator[side]],
                    "noise_mv": float(comparator.get(f"noise_mv_{side}", comparator["noise_mv"]))}
             for side in ("a", "b")}
    return {"corner": corner,
            "source": source,
            "ui_ps": assumptions.UI * 1e12,
            "comparators": sides,
            "delay": {"error_probability": [float(value) for value in probabilities]}}


def write(path, training_view):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(training_view, indent=1) + "\n")
    return path
