"""Plots the model's statistical eye at one corner to doc/plots/statistical_eye_CORNER.png."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bhalane.model import assumptions, clock, eye, statistical  # noqa: E402

CONTOURS = (1e-12, 1e-9, 1e-6)
STYLES = ("solid", "dashed", "dotted")


def rate_map(analysis, side="a"):
    """log10 BER over (phase, threshold) for one comparator, with its clock edge's jitter."""
    responses = analysis.setup.responses
    dt = responses.dt
    random_sigma = assumptions.RANDOM_JITTER_PS * 1e-12 * np.sqrt(assumptions.RANDOM_JITTER_EDGES)
    jitter = statistical.convolve_kernels(
        statistical.gaussian_kernel(random_sigma, dt),
        statistical.dual_dirac(assumptions.DETERMINISTIC_JITTER_PS * 1e-12, dt))
    crossing = analysis.rise if side == "a" else analysis.fall
    kernel = statistical.convolve_kernels(
        jitter, clock.timing_pdf(responses.neighbours, analysis.clock_neighbour_shifts,
                                 responses.samples_per_ui, crossing, dt))
    below, above = analysis.eye.tails()
    rates = statistical.error_rate(statistical.mix(below, kernel), statistical.mix(above, kernel),
                                   analysis.eye.ones_fraction)
    return np.log10(np.clip(rates, 1e-30, 1.0))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True,
                        help="JSON of python3 -m bhalane.model --json, whose figures are used")
    parser.add_argument("--out", help="PNG (default doc/plots/statistical_eye_CORNER.png)")
    args = parser.parse_args(argv)

    try:
        run = json.loads(Path(args.model).read_text())
        figures, corner = run["figures"], run["result"]["corner"]
        analysis = eye.analyse(figures, corner)["width"]
    except (OSError, json.JSONDecodeError, KeyError, ValueError) as error:
        print(f"plots_statistical_eye: {error}", file=sys.stderr)
        return 1

    side = min(analysis.sides, key=lambda name: analysis.sides[name].width_ui)
    log_rate = rate_map(analysis, side)
    ui_ps = assumptions.UI * 1e12
    time_ui = 1e12 * (analysis.eye.times - analysis.centre) / ui_ps
    volts_mv = 1e3 * analysis.eye.grid.values
    threshold_mv = 1e3 * analysis.sides[side].threshold

    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    image = axis.pcolormesh(time_ui, volts_mv, log_rate.T, cmap="viridis", vmin=-16, vmax=0,
                            shading="auto", rasterized=True)
    axis.contour(time_ui, volts_mv, log_rate.T, levels=np.log10(CONTOURS), colors="white",
                 linewidths=0.8, linestyles=STYLES)
    for rate, style in zip(CONTOURS, STYLES):
        axis.plot([], [], color="white", linestyle=style, label=f"{rate:g}")
    axis.axhline(threshold_mv, color="tab:red", linewidth=0.7, linestyle="-.")
    legend = axis.legend(loc="upper right", fontsize=7, facecolor="0.3", labelcolor="white",
                         framealpha=0.8)
    legend.get_frame().set_edgecolor("0.5")
    colour = figure.colorbar(image, ax=axis)
    colour.set_label("log10 BER", fontsize=8)
    axis.set_xlim(-0.6, 0.6)
    axis.set_xlabel("sampling instant from eye centre (UI)")
    axis.set_ylabel("threshold at the far pad (mV)")
    width = analysis.sides[side].width_ui
    axis.set_title(f"{corner}, model, comparator {side.upper()}: "
                   f"{width:.2f} UI at 1e-12 on its threshold (red)", fontsize=9)
    figure.tight_layout()
    out = Path(args.out or ROOT / "doc" / "plots" / f"statistical_eye_{corner}.png")
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, pil_kwargs={"optimize": True})
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
