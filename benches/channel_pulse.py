"""Channel pulse bench: ngspice ladder against the model's IFFT, and the 8 GHz figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bhalane import channel, channel_fit, spice  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12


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
    figures["line_ohm"] = table["ch_rdc"] * table["ch_length"]

    # tail of the victim pulse, model
    t_model, v_model = channel.pulse_response(UI, 32, EDGE)
    tail, isi = channel.pulse_tail(t_model, v_model, UI)
    figures["tail_ps"], figures["late_isi"] = 1e12 * tail, isi

    # ladder in ngspice, one driven line at a time
    try:
        for line, name in ((2, "victim"), (1, "fext1"), (3, "fext3")):
            t, v, far_db = channel.spice_pulse(Path(args.folder, name), line=line,
                                               ui=UI, edge=EDGE)
            figures[f"{name}_spice_8g_db"] = far_db
            for key, value in compare(t, v, line - 1).items():
                figures[f"{name}_{key}"] = value
            if name == "victim":
                tail, isi = channel.pulse_tail(t, v, UI)
                figures["spice_tail_ps"], figures["spice_late_isi"] = 1e12 * tail, isi
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
