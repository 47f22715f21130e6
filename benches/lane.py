#!/usr/bin/env python3
"""Whole-lane transistor bench: PRBS7 through pads and coupled channels, compared bit by bit."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bhalane import lane, spice  # noqa: E402

# Until the logic trains them on the model, the trims sit at mid-scale and the delay code is
# the one that centres the tt eye. Whole tt runs gave 7, 0 and 0 errors at codes 16, 21 and
# 24, and codes above 24 were not run. At 24 the RX clock edges lead the pad-eye centre by
# about 21 ps; the comparators integrate after the edge, so they sample later than that.
TRIM_CODE = 32
DELAY_CODE = 24


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--delay-code", type=int, default=DELAY_CODE)
    parser.add_argument("--trim-code", type=int, default=TRIM_CODE)
    parser.add_argument("--bits", type=int, default=lane.COMPARED_BITS)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = args.folder or f"build/lane/{args.corner}"

    try:
        figures = lane.transistor_lane(folder, args.corner, args.delay_code, args.trim_code,
                                       args.bits)
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
