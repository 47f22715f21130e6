"""Lane decks around the channels: stimulus, neighbours, and the behavioural stand-in lane."""

from pathlib import Path

import numpy as np

from bhalane import measure, prbs, spice

ROOT = spice.ROOT
UI = 62.5e-12
CK8_PERIOD = 2 * UI
VREF = 0.175
EDGE = 10e-12
NEIGHBOURS = 15
SOURCE_OHMS = 50.0


def pwl(name, node, levels, start, ui, high, edge=EDGE):
    """A PWL source holding levels[k] * high from start + k*ui, with linear edges."""
    levels = [int(level) for level in levels]
    points = [(0.0, levels[0] * high)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = start + index * ui
            points.append((at - edge / 2, levels[index - 1] * high))
            points.append((at + edge / 2, levels[index] * high))
    body = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return f"{name} {node} 0 PWL({body})\n"


def neighbour_patterns(count, length):
    """Own PRBS15 segments and PRBS7 phases, never the victim's PRBS7 phase."""
    patterns = []
    for index in range(count):
        if index % 2 == 0:
            skip = 1000 * (index + 1)
            patterns.append(np.asarray(prbs.prbs15(length + skip)[skip:]))
        else:
            patterns.append(np.asarray(prbs.prbs_phase("prbs7", length, offset=9 * index + 17)))
    return patterns


def behavioural_bench(bits, vdd, start, stop, neighbours=True):
    """Ideal 50 ohm Thevenin drivers with 15 ps edges into the pads and coupled channels."""
    text = "* victim and its two neighbours on the data channel\n"
    text += pwl("Vdata", "src_data", bits, start, UI, vdd, edge=15e-12)
    text += f"Rdata src_data pad_near_data {SOURCE_OHMS}\n"
    patterns = neighbour_patterns(2, len(bits)) if neighbours else [np.zeros(len(bits))] * 2
    for index, pattern in enumerate(patterns):
        text += pwl(f"Vnb{index}", f"src_nb{index}", pattern, start, UI, vdd, edge=15e-12)
        text += f"Rnb{index} src_nb{index} nb{index}_near {SOURCE_OHMS}\n"
    for node in ("pad_near_data", "nb0_near", "nb1_near", "pad_far_data", "nb0_far", "nb1_far"):
        text += f"Xpad_{node} {node} 0 pad\n"
    for node in ("pad_far_data", "nb0_far", "nb1_far"):
        text += f"Xterm_{node} {node} 0 rx_termination\n"
    text += "Xch nb0_near pad_near_data nb1_near nb0_far pad_far_data nb1_far 0 channel\n"
    text += f"""
.control
tran 0.5p {stop:.5e} 0 0.5p
write lane.raw v(pad_far_data) v(pad_near_data)
.endc
"""
    return text


def behavioural_deck(bits, corner, start, stop, neighbours=True):
    vdd = spice.corner_values(corner)["vdd"]
    cells = spice.cells_text(["analog/pad.sp", "analog/rx_termination.sp", "channel/channel.sp"])
    return ("bhalane behavioural lane\n" + spice.corner_header(corner) + cells
            + behavioural_bench(bits, vdd, start, stop, neighbours) + ".end\n")


def behavioural_lane(folder, corner="tt", count=200, settle=16, neighbours=True, invert=False):
    """Runs the stand-in lane and samples the far pad with an ideal sampler at the eye centre.

    invert flips the sampler's decisions; the tests use it to show that the comparison sees
    a sign slip.
    """
    bits = prbs.prbs7(count)
    start = 50e-12
    stop = start + count * UI
    log, cpu = spice.run(behavioural_deck(bits, corner, start, stop, neighbours), folder, "lane",
                         cpu=True)
    raw = spice.read_raw(Path(folder) / "lane.raw")
    t, pad = raw["time"], raw["v(pad_far_data)"]

    window = (t >= start + settle * UI)
    t_window, pad_window = t[window], pad[window]
    t0 = measure.find_t0(t_window, pad_window, bits, UI, VREF, start, 4 * UI)
    height, width, phase = measure.pad_eye(t_window, pad_window, bits, t0, UI, VREF)

    instants = t0 + np.arange(count) * UI + phase
    usable = (instants > t_window[0]) & (instants < t_window[-1])
    decisions = (measure.sample(t, pad, instants[usable]) > VREF).astype(np.uint8)
    if invert:
        decisions = 1 - decisions
    first = int(np.argmax(usable))
    errors, compared, latency = measure.compare_bits(bits[first:], decisions, 4)
    return {"prbs_errors": errors, "prbs_bits": compared, "latency_bits": latency,
            "pad_eye_height_mv": height * 1e3, "pad_eye_width_ui": width,
            "channel_delay_ps": (t0 - start) * 1e12, "cpu_s": cpu}
