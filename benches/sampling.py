"""Sampling map of both comparators against the pad-eye centre: python3 benches/sampling.py

Under signoff the corner comes from the environment. By hand, --corner, --temp and --vdd
run it at a crossed corner, for example --corner ss --temp 0.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bhalane import sampling_map, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)

    name = args.corner + (f"_t{args.temp:g}" if args.temp is not None else "") + (
        f"_v{args.vdd:g}" if args.vdd is not None else "")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sampling" / name)
    result = sampling_map.measure_map(args.corner, folder, args.temp, args.vdd)

    lines = ["code  a_ps  b_ps"]
    for code, (a, b) in enumerate(zip(result["a"]["sample_ps"], result["b"]["sample_ps"])):
        lines.append(f"{code:4d}  {a:7.2f}  {b:7.2f}")
    (folder / "sampling_table.txt").write_text("\n".join(lines) + "\n")

    for side in ("a", "b"):
        figures = result[side]
        print(f"centre_code_{side} = {figures['centre_code']}")
        print(f"centre_offset_{side}_ps = {figures['sample_ps'][figures['centre_code']]:.3f}")
        print(f"sample_lag_{side}_ps = {figures['lag_ps']:.3f}")
        print(f"trip_{side}_mv = {figures['trip_mv']:.3f}")
    for key in ("span_ps", "step_ps", "max_step_ps", "min_step_ps", "cpu_s"):
        print(f"{key} = {result[key]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        sys.exit(1)
