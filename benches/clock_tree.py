"""RX clock tree at every tap: python3 benches/clock_tree.py"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bhalane import clock_tree, spice  # noqa: E402


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tree" / corner)
    taps, figures, cpu = clock_tree.measure_tree(corner, folder)

    for lane, tap in enumerate(taps):
        print(f"arrival_{lane}_ps = {tap['arrival_ps']:.3f}")
        print(f"swing_{lane}_pct = {tap['swing_pct']:.3f}")
        print(f"duty_{lane}_pct = {tap['duty_pct']:.3f}")
        print(f"leaf_swing_{lane}_pct = {tap['leaf_swing_pct']:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"tree: {error}", file=sys.stderr)
        sys.exit(1)
