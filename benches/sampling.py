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
    lanes = {"near": sampling_map.NEAR_LANE, "far": sampling_map.FAR_LANE}
    maps, cpu = sampling_map.measure_lanes(args.corner, folder, tuple(lanes.values()),
                                           args.temp, args.vdd)

    lines = ["code  " + "  ".join(f"{name}_{side}_ps" for name in lanes for side in ("a", "b"))]
    for code in range(sampling_map.CODES):
        lines.append(f"{code:4d}  " + "  ".join(f"{maps[lane][side]['sample_ps'][code]:9.2f}"
                                               for lane in lanes.values() for side in ("a", "b")))
    (folder / "sampling_table.txt").write_text("\n".join(lines) + "\n")

    # The slice's own lane is the near one, and its figures keep their plain names.
    for name, lane in lanes.items():
        result = maps[lane]
        suffix = "" if lane == sampling_map.SLICE_LANE else f"_{name}"
        for side in ("a", "b"):
            figures = result[side]
            print(f"centre_code_{side}{suffix} = {figures['centre_code']}")
            print(f"centre_offset_{side}{suffix}_ps = "
                  f"{figures['sample_ps'][figures['centre_code']]:.3f}")
            print(f"sample_lag_{side}{suffix}_ps = {figures['lag_ps']:.3f}")
            print(f"trip_{side}{suffix}_mv = {figures['trip_mv']:.3f}")
        print(f"centre_code_{name} = "
              f"{sampling_map.worst_centre_code([result[side]['centre_code'] for side in ('a', 'b')])}")
        for key in ("span_ps", "step_ps", "max_step_ps", "min_step_ps"):
            print(f"{key}{suffix} = {result[key]:.3f}")
    print(f"cpu_s = {cpu:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        sys.exit(1)
