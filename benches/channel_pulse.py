"""Channel pulse bench: the lane's segmented netlist against the model and the reference ladder."""

import argparse
import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bhalane import channel, channel_fit, spice  # noqa: E402
from bhalane.model import assumptions, eye, statistical  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12

# The two netlists are judged on fixed blocks: the recorded ss driver and package figures and
# the stand-in comparator and sampling figures, as the section-count test is.
CASES = ROOT / "tests" / "cases"
SLOW_CORNER = "ss"
CORNER_SETTINGS = ("SIGNOFF_VDD", "SIGNOFF_WIRE_SCALE")

# the ss pulses run this long, and the rest of the model's window is taken as settled
PULSE_STOP = 2e-9
PULSE_DELAY = 20e-12
SETTLED = 1e-3

NETLISTS = {"segments": channel.NETLIST, "ladder": channel.LADDER}


def compare(t_spice, v_spice, source):
    t_model, v_model = channel.pulse_response(UI, 32, EDGE, source=source)
    inside = t_model <= t_spice[-1]
    v_model = v_model[inside]
    resampled = np.interp(t_model[inside], t_spice, v_spice)
    peak_model = np.max(np.abs(v_model))
    peak_spice = np.max(np.abs(v_spice))
    return {"peak_spice": peak_spice, "peak_model": peak_model,
            "peak_error_pct": 100 * (peak_spice / peak_model - 1),
            "shape_rms_pct": 100 * np.sqrt(np.mean((resampled - v_model) ** 2)) / peak_model}


def rms_share_pct(reference, other):
    """Rms of other - reference as a percentage of the reference's largest magnitude."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.ndim != 1 or reference.shape != other.shape or reference.size < 2:
        raise ValueError("the two pulses must be equal one-dimensional arrays of two samples or more")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise ValueError("the pulses must be finite")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference pulse is zero")
    return float(100 * np.sqrt(np.mean((other - reference) ** 2)) / peak)


def on_grid(t, v, count, dt, settle_ui=2):
    """A waveform sampled at k dt for k < count, zero past its own end.

    The waveform must have settled: over its last settle_ui UI it stays within SETTLED of its
    peak, because whatever it still carries there is cut off.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("t and v must be equal one-dimensional arrays of three samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("t must rise and t and v must be finite")
    peak = np.max(np.abs(v))
    if peak == 0:
        raise ValueError("the waveform is zero")
    if np.max(np.abs(v[t >= t[-1] - settle_ui * UI])) > SETTLED * peak:
        raise ValueError(f"the waveform has not settled by {1e12 * t[-1]:.0f} ps")
    grid = np.arange(count) * dt
    return np.where(grid <= t[-1], np.interp(grid, t, v, left=0.0), 0.0)


def recorded_figures():
    blocks = json.loads((CASES / "model_block_figures.json").read_text())[SLOW_CORNER]
    stand_in = json.loads((CASES / "model_stand_in_figures.json").read_text())
    return {"driver": blocks["driver"], "package": blocks["package"],
            "comparator": stand_in["comparator"], "sampling": stand_in["sampling"]}


def slow_bench(responses, line, stop=PULSE_STOP, delay=PULSE_DELAY):
    """Bench lines for one 1 V bit from the model's driver into the near end of a line.

    Every port sees the model's loads: each near end the driver's source resistance and its
    pad, each far end the termination and its pad.
    """
    source = responses.source
    width = UI - source.edge
    lines = [f"Vbit src 0 pulse(0 1 {delay:.6g} {source.edge:.6g} {source.edge:.6g} "
             f"{width:.6g} 1)",
             f"Rsource src near{line} {source.ohms:.6g}"]
    for other in (1, 2, 3):
        if other != line:
            lines.append(f"Rnear{other} near{other} 0 {source.ohms:.6g}")
        lines.append(f"Cnear{other} near{other} 0 {responses.near_pad:.6g}")
        lines.append(f"Rfar{other} far{other} 0 {responses.termination:.6g}")
        lines.append(f"Cfar{other} far{other} 0 {responses.far_pad:.6g}")
    return "\n".join(lines + [
        "Xchannel near1 near2 near3 far1 far2 far3 0 channel",
        ".options klu",
        ".control",
        f"tran 0.25p {stop:.6g} 0 0.25p",
        "write pulse.raw v(far2)",
        ".endc",
        ".end",
        ""])


def slow_pulses(folder, netlist, responses, corner=SLOW_CORNER):
    """Far victim pad for one bit on each line in ngspice, on the model's grid and swing.

    Returns (victim, neighbours) as the model's Responses hold them.
    """
    count = responses.victim.size
    found = {}
    for line in (2, 1, 3):
        deck = (f"channel pulse at the model's {corner} loads\n" + spice.corner_header(corner)
                + channel.spice_text(netlist) + "\n" + slow_bench(responses, line))
        run = Path(folder, f"line{line}")
        spice.run(deck, run, name="channel_slow")
        waves = spice.read_raw(run / "pulse.raw")
        found[line] = responses.source.swing * on_grid(waves["time"] - PULSE_DELAY,
                                                       waves["v(far2)"], count, responses.dt)
    return found[2], np.array([found[1], found[3]])


def eye_from_pulses(prepared, victim, neighbours):
    """The model's eye with the victim and crosstalk pulses replaced, as analyse() gives it.

    The DC levels and the reflection-free split stay the model's. Every netlist of the table
    has the same DC levels, and only the breakdown reads the split.
    """
    responses = prepared.responses
    victim = np.asarray(victim, dtype=float)
    neighbours = np.asarray(neighbours, dtype=float)
    if victim.shape != responses.victim.shape or neighbours.shape != responses.neighbours.shape:
        raise ValueError(f"pulses of shape {victim.shape} and {neighbours.shape} are not on the "
                         f"model's grid of {responses.victim.size} samples")
    if not (np.all(np.isfinite(victim)) and np.all(np.isfinite(neighbours))):
        raise ValueError("the pulses must be finite")
    responses = replace(responses, victim=victim, neighbours=neighbours)

    # windows round the new main cursor
    samples_per_ui = responses.samples_per_ui
    peak = int(np.argmax(victim))
    indices = np.arange(peak - samples_per_ui, peak + samples_per_ui + 1)
    values = statistical.isi(victim, responses.base, prepared.bits, samples_per_ui, indices)
    low, high = statistical.droop_ends(values, responses.base, responses.source.high,
                                       responses.source.swing, prepared.droop)
    prepared = replace(prepared, responses=responses, indices=indices, values=values, low=low,
                       high=high)

    # the bounded search's pairs and the skew's ends and middle, as analyse() takes them
    skew = assumptions.NEIGHBOUR_SKEW_PS
    step = int(round(skew * 1e-12 / responses.dt))
    candidates = list(eye.worst_neighbours(prepared))
    candidates += [[first, second] for first in (-step, 0, step) for second in (-step, 0, step)]
    return eye.worst(eye.eyes_at(prepared, candidates))


def pulse_gaps(pulses):
    """Rms gaps between the segments' and the ladder's 50 ohm pulses, on the ladder's samples.

    pulses maps each netlist's name to {line: (t, v)}.
    """
    figures = {}
    t_ladder = pulses["ladder"][2][0]
    t_ladder = t_ladder[t_ladder <= pulses["segments"][2][0][-1]]
    for line, key in ((2, "pulse_rms_pct"), (1, "fext1_rms_pct"), (3, "fext3_rms_pct")):
        reference = np.interp(t_ladder, *pulses["ladder"][line])
        other = np.interp(t_ladder, *pulses["segments"][line])
        figures[f"segments_{key}"] = rms_share_pct(reference, other)
    return figures


def slow_setup():
    """The model's ss set-up on the recorded figures, at the locked ss corner.

    The tool runs the bench under each corner's supply and wire scale, which the model would
    take for its own, so they are set aside here.
    """
    saved = {key: os.environ.pop(key) for key in CORNER_SETTINGS if key in os.environ}
    try:
        return eye.setup(recorded_figures(), SLOW_CORNER)
    finally:
        os.environ.update(saved)


def slow_eyes(folder):
    """The model's ss eye on each netlist's ngspice pulses, and their gaps."""
    prepared = slow_setup()
    figures, victims = {}, {}
    for name, netlist in NETLISTS.items():
        victims[name], neighbours = slow_pulses(Path(folder, name), netlist, prepared.responses)
        found = eye_from_pulses(prepared, victims[name], neighbours)
        figures[f"{name}_eye_width_ui"] = found["width"].width_ui
        figures[f"{name}_eye_height_mv"] = found["height"].height_mv
    figures["segments_ss_pulse_rms_pct"] = rms_share_pct(victims["ladder"], victims["segments"])
    figures["segments_eye_width_gap_ui"] = abs(figures["segments_eye_width_ui"]
                                               - figures["ladder_eye_width_ui"])
    figures["segments_eye_height_gap_mv"] = (figures["segments_eye_height_mv"]
                                             - figures["ladder_eye_height_mv"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/sim/channel_pulse")
    args = parser.parse_args(argv)

    # model figures at 8 GHz
    f = np.array([8e9])
    figures = {"s21_8g_db": channel.s21_db(f)[0],
               "fext1_8g_db": channel.fext_db(f)[0][0],
               "fext3_8g_db": channel.fext_db(f)[1][0],
               "delay_8g_ps": 1e12 * channel.group_delay(f)[0]}

    # impedance over the band and the skin branches' share of the inductance
    for name, frequency in (("100m", 100e6), ("1g", 1e9), ("8g", 8e9), ("16g", 16e9)):
        figures[f"z0_{name}_ohm"] = abs(channel.z0(frequency)[0])
    band = np.abs(channel.z0(np.geomspace(100e6, 16e9, 61)))
    figures["z0_band_min_ohm"], figures["z0_band_max_ohm"] = band.min(), band.max()
    table = channel.load_constants()
    figures["skin_l_100m_pct"] = 100 * channel.skin_inductance(100e6)[0] / table["ch_l"]

    # the dielectric and the line itself
    figures["loss_tangent_8g"] = channel_fit.loss_tangent(f)[0]
    figures["length_mm"] = 1e3 * table["ch_length"]
    figures["sections"] = table["ch_sections"]
    figures["segments"] = channel_fit.netlist_segments(channel.NETLIST.read_text())
    figures["line_ohm"] = table["ch_rdc"] * table["ch_length"]

    # tail of the victim pulse, model
    t_model, v_model = channel.pulse_response(UI, 32, EDGE)
    tail, isi = channel.pulse_tail(t_model, v_model, UI)
    figures["tail_ps"], figures["late_isi"] = 1e12 * tail, isi

    # Both netlists in ngspice, one driven line at a time. The rows read the lane's
    # segmented netlist, and the ladder's figures carry its name.
    pulses = {name: {} for name in NETLISTS}
    try:
        for name, netlist in NETLISTS.items():
            prefix = "" if name == "segments" else "ladder_"
            for line, label in ((2, "victim"), (1, "fext1"), (3, "fext3")):
                t, v, far_db = channel.spice_pulse(Path(args.folder, name, label), line=line,
                                                   ui=UI, edge=EDGE, netlist=netlist)
                pulses[name][line] = (t, v)
                figures[f"{prefix}{label}_spice_8g_db"] = far_db
                for key, value in compare(t, v, line - 1).items():
                    figures[f"{prefix}{label}_{key}"] = value
        tail, isi = channel.pulse_tail(*pulses["segments"][2], UI)
        figures["spice_tail_ps"], figures["spice_late_isi"] = 1e12 * tail, isi
        figures.update(pulse_gaps(pulses))
        figures.update(slow_eyes(Path(args.folder, SLOW_CORNER)))
    except (spice.SimulationError, channel_fit.FitError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
