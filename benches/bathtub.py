#!/usr/bin/env python3
"""Bathtubs of the model at tt, ss and ff: doc/plots/bathtub.png and doc/bathtub.md."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bhalane.model import assumptions, bathtub  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
RATES = (1e-12, 1e-15)


def commit(folder):
    """The commit the model runs were made on, as make bathtub noted it, else the current one."""
    noted = Path(folder, "commit.txt")
    if noted.is_file():
        return noted.read_text().strip()
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"{head} with local changes" if dirty.strip() else head


def power(rate):
    return f"1e{round(np.log10(rate))}"


def load(path):
    """One model run's bathtub: (time ps, log10 BER per comparator, eye width UI, noise mV)."""
    try:
        run = json.loads(Path(path).read_text())
        curve = run["result"]["bathtub"]
        width_ui = float(run["result"]["eye_width_ui"])
        noise_mv = float(run["figures"]["comparator"]["noise_mv"])
        time = curve["time_ps"]
        sides = {side: curve[f"log10_ber_{side}"] for side in ("a", "b")}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise bathtub.BathtubError(f"{path}: no model bathtub ({error})") from None
    for side in sides:
        bathtub.checked(time, sides[side])
    sides = {side: np.asarray(values, float) for side, values in sides.items()}
    return np.asarray(time, float), sides, width_ui, noise_mv


def corner_figures(time, sides):
    """Widths of the narrower comparator at each rate, read off the curve and from the fit."""
    ui_ps = assumptions.UI * 1e12
    narrow = min(sides, key=lambda side: bathtub.width(time, sides[side], RATES[0]))
    curve = sides[narrow]
    left, right = bathtub.fit(time, curve)
    return {"side": narrow,
            "width_12_ui": bathtub.width(time, curve, 1e-12) / ui_ps,
            "width_15_ui": bathtub.width(time, curve, 1e-15) / ui_ps,
            "fit_15_ui": bathtub.extrapolated_width(time, curve, 1e-15) / ui_ps,
            "sigma_ps": 0.5 * (left.sigma + right.sigma)}


def assumption_lines(results):
    noise = ", ".join(f"{corner} {results[corner]['noise_mv']:.2f}" for corner in results)
    return [f"random jitter {assumptions.RANDOM_JITTER_PS} ps rms on each of the data and "
            f"clock launch edges",
            f"deterministic jitter {assumptions.DETERMINISTIC_JITTER_PS:g} ps pp, dual Dirac",
            f"comparator noise (mV rms, .noise run) {noise}",
            f"neighbours at worst phase within +-{assumptions.NEIGHBOUR_SKEW_PS:g} ps"]


def plot(curves, results, path):
    figure, axis = plt.subplots(figsize=(6.0, 3.8), dpi=90)
    for corner, (time, sides, figures) in curves.items():
        ui = time / (assumptions.UI * 1e12)
        axis.plot(ui, sides[figures["side"]], color=COLOURS[corner],
                  label=f"{corner}, comparator {figures['side'].upper()}: "
                        f"{figures['width_12_ui']:.2f} UI at 1e-12")
    for rate in RATES:
        axis.axhline(np.log10(rate), color="0.6", linewidth=0.7, linestyle=":")
    axis.set_ylim(-16, 0)
    axis.set_xlim(-0.5, 0.5)
    axis.set_yticks(range(-15, 1, 3))
    axis.set_yticklabels([f"1e{power}" if power else "1" for power in range(-15, 1, 3)])
    axis.set_xlabel("sampling instant from eye centre (UI)")
    axis.set_ylabel("bit error rate")
    axis.set_title("bathtub, statistical model", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper center", fontsize=7)
    noise = ", ".join(f"{corner} {results[corner]['noise_mv']:.2f}" for corner in results)
    note = [f"random jitter {assumptions.RANDOM_JITTER_PS} ps rms",
            "on each of the data and clock edges",
            f"deterministic {assumptions.DETERMINISTIC_JITTER_PS:g} ps pp, dual Dirac",
            "comparator noise, mV rms:", noise,
            f"neighbours within +-{assumptions.NEIGHBOUR_SKEW_PS:g} ps, worst phase"]
    axis.text(0.5, 0.42, "\n".join(note), transform=axis.transAxes, fontsize=6, ha="center",
              va="center", bbox={"facecolor": "white", "edgecolor": "0.8"})
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)


def document(curves, results, folder):
    ui_ps = assumptions.UI * 1e12
    rows = "\n".join(
        f"| {corner} | {figures['side'].upper()} | {figures['width_12_ui']:.3f} "
        f"({figures['width_12_ui'] * ui_ps:.1f} ps) | {figures['width_15_ui']:.3f} "
        f"({figures['width_15_ui'] * ui_ps:.1f} ps) | {figures['fit_15_ui']:.3f} | "
        f"{figures['sigma_ps']:.2f} | {results[corner]['eye_width_ui']:.3f} |"
        for corner, (_, _, figures) in curves.items())
    assumed = "\n".join(f"- {line}" for line in assumption_lines(results))
    return f"""<!-- generated by benches/bathtub.py (make bathtub); edit the script, not this file -->
# Bathtub curves

![Bathtubs at tt, ss and ff](plots/bathtub.png)

Each curve is the bit error rate of one comparator against its sampling instant, from the
statistical eye of the model (`bhalane.model`) built on block figures measured in ngspice at
that corner. The plot shows the comparator whose eye is narrower at 1e-12. The runs were
`python3 -m bhalane.model --corner X --json {folder}/X/model.json` at tt, ss and ff on commit
{commit(folder)}.

| Corner | Comparator | Width at 1e-12, UI | Width at 1e-15, UI | 1e-15 from the fitted tails, UI | Fitted edge sigma, ps | Model eye width, UI |
|---|---|---|---|---|---|---|
{rows}

The last column is the model's own eye width at 1e-12 (the `eye_width_ui` that the sign-off
row holds to 0.4 UI). It is a little narrower than the curve's, because it needs the tail of
the ones and the tail of the zeros each under 1e-12, while the curve averages them into a bit
error rate. The fitted column fits each edge with rho Q((t - mu) / sigma) between
{power(bathtub.FIT_RANGE[0])} and {power(bathtub.FIT_RANGE[1])} and carries it down to 1e-15.

Every rate here is an estimate. The model's timing and voltage tails are Gaussian by
assumption, so the widths at 1e-15 extrapolate those Gaussian tails far below anything the
transistor lane compares (128 bits) and say nothing about a heavier real tail. The model
assumes:

{assumed}
- neighbour bits independent and equally likely, victim PRBS7
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder holding CORNER/model.json for each corner")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "bathtub.png"))
    parser.add_argument("--write", default=str(ROOT / "doc" / "bathtub.md"))
    args = parser.parse_args(argv)

    curves, results = {}, {}
    try:
        for corner in CORNERS:
            time, sides, width_ui, noise_mv = load(Path(args.folder, corner, "model.json"))
            results[corner] = {"eye_width_ui": width_ui, "noise_mv": noise_mv}
            curves[corner] = (time, sides, corner_figures(time, sides))
    except bathtub.BathtubError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1

    plot(curves, results, args.plot)
    Path(args.write).write_text(document(curves, results, args.folder))
    for corner, (_, _, figures) in curves.items():
        print(f"{corner}: width {figures['width_12_ui']:.3f} UI at 1e-12, "
              f"{figures['width_15_ui']:.3f} UI at 1e-15 "
              f"(fit {figures['fit_15_ui']:.3f}), comparator {figures['side']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
