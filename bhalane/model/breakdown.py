"""Where the eye goes: swing, ISI, reflections, crosstalk, droop, and the comparator's share."""

import numpy as np

from bhalane.model import crosstalk, statistical


def _opening(ones_low, zeros_high, bits):
    return float(ones_low[bits].min() - zeros_high[~bits].max())


def stages(responses, bits, index, droop, shifts, eye_height):
    """The pad eye at one phase built up term by term, in mV, worst case over the bounded terms.

    Each term is the opening it removes when added to the ones before it, so the terms add
    up exactly: swing less ISI, reflections, crosstalk and droop is the pad eye, and the pad
    eye less the sampler's share (threshold, noise and jitter at the target rate) is the
    comparator eye.
    """
    bits = np.asarray(bits).astype(bool)
    samples_per_ui = responses.samples_per_ui
    direct = statistical.isi(responses.direct, responses.base, bits, samples_per_ui, [index])[:, 0]
    full = statistical.isi(responses.victim, responses.base, bits, samples_per_ui, [index])[:, 0]

    low = high = 0.0
    for pulse, shift in zip(responses.neighbours, shifts):
        lowest, highest = crosstalk.extent(crosstalk.cursors(pulse, samples_per_ui, index, shift))
        low, high = low + lowest, high + highest

    drooped_low, drooped_high = statistical.droop_ends(full, responses.base, responses.source.high,
                                                       responses.source.swing, droop)
    swing = responses.swing
    open_direct = _opening(direct, direct, bits)
    open_full = _opening(full, full, bits)
    open_crosstalk = open_full - (high - low)
    pad_eye = _opening(drooped_low + low, drooped_high + high, bits)
    return {"swing_mv": 1e3 * swing,
            "isi_mv": 1e3 * (swing - open_direct),
            "reflections_mv": 1e3 * (open_direct - open_full),
            "crosstalk_mv": 1e3 * (open_full - open_crosstalk),
            "droop_mv": 1e3 * (open_crosstalk - pad_eye),
            "pad_eye_mv": 1e3 * pad_eye,
            "sampler_mv": 1e3 * pad_eye - eye_height,
            "eye_height_mv": eye_height}
