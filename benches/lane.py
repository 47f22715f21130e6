#!/usr/bin/env python3
"""Whole-lane transistor bench: trained on the model, then PRBS7 through pads and channels."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bhalane import lane, link, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", nargs=3, type=int, metavar=("DELAY", "TRIM_A", "TRIM_B"),
                        help="skip training and run the lane on these codes, for design work")
    parser.add_argument("--idle-neighbours", action="store_true",
                        help="with --codes, every neighbour driver holds its level")
    args = parser.parse_args(argv)
    folder = Path(args.folder or f"build/lane/{args.corner}")

    try:
        if args.codes:
            delay, trim_a, trim_b = args.codes
            figures = lane.transistor_lane(folder, args.corner, delay, trim_a, trim_b,
                                           idle_neighbours=args.idle_neighbours)
        elif args.idle_neighbours:
            parser.error("--idle-neighbours needs --codes")
        else:
            figures = link.run_lane(args.corner, folder)
    except (spice.SimulationError, ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
