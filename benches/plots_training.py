"""Plots a training trace of the logic bench to doc/plots/training_trace.png."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COUNTED = 16
DELAY_CODES = 32


def load(path):
    try:
        trace = json.loads(Path(path).read_text())
        calibration = {side: [(int(code), int(count)) for code, count in
                              trace["calibration"][side]] for side in ("a", "b")}
        errors = {int(code): count for code, count in trace["window_errors"].items()}
        chosen = int(trace["result"]["delay_code"])
        trims = {side: int(trace["result"][f"trim_{side}"]) for side in ("a", "b")}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no training trace ({error})") from None
    if sorted(errors) != list(range(DELAY_CODES)):
        raise ValueError(f"{path}: the sweep did not visit every delay code")
    return trace, calibration, errors, chosen, trims


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="training_trace.json of the logic bench")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_trace.png"))
    args = parser.parse_args(argv)
    try:
        trace, calibration, errors, chosen, trims = load(args.trace)
    except ValueError as error:
        print(f"plots_training: {error}", file=sys.stderr)
        return 1

    figure, (trim_axis, sweep_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)

    # calibration, A then B
    step = 0
    for side, colour in (("a", "tab:blue"), ("b", "tab:orange")):
        steps = calibration[side]
        index = range(step, step + len(steps))
        trim_axis.plot(index, [code for code, _ in steps], "o-", color=colour,
                       label=f"trim {side.upper()}, kept {trims[side]}")
        for position, (code, count) in zip(index, steps):
            trim_axis.annotate(str(count), (position, code), textcoords="offset points",
                               xytext=(0, 5), ha="center", fontsize=6, color=colour)
        step += len(steps)
    trim_axis.set_xlabel("calibration step")
    trim_axis.set_ylabel("trim code")
    trim_axis.set_title(f"calibration, ones of {COUNTED} decisions marked", fontsize=9)
    trim_axis.legend(fontsize=7)
    trim_axis.grid(alpha=0.3)

    # centring sweep; a code whose checker never locked has no count
    codes = range(DELAY_CODES)
    counts = [errors[code] if errors[code] is not None else 0 for code in codes]
    colours = ["0.6" if errors[code] is None else "tab:red" if counts[code] else "tab:green"
               for code in codes]
    sweep_axis.bar(codes, [max(count, 0.5) for count in counts], color=colours)
    sweep_axis.axvline(chosen, color="black", linestyle="--", linewidth=0.8)
    sweep_axis.annotate(f"chosen {chosen}", (chosen, 1), textcoords="offset points",
                        xytext=(4, 40), fontsize=7)
    sweep_axis.set_yscale("log")
    sweep_axis.set_xlabel("delay code")
    sweep_axis.set_ylabel("bit errors in 64 words")
    sweep_axis.set_title("centring sweep, error-free codes green", fontsize=9)
    sweep_axis.grid(alpha=0.3, axis="y")

    figure.suptitle(f"{trace.get('case', 'training')}, logic bench on the model's view",
                    fontsize=9)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, pil_kwargs={"optimize": True})
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
