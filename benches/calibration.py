"""Comparator trip in calibration and data mode, both comparators: python3 benches/calibration.py

Every trip is a bisection inside one ngspice process. Each step starts a short transient
from the same operating point (alterparam and reset) and reads the comparator's second
decision on its SR outputs. In calibration both comparators are searched together, each
through the DC shift between vref and its own switch. In data mode they share the pad, so
the pad level is searched for A and then for B.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bhalane import comparator_bench as bench, spice  # noqa: E402

CODE = 32
SPAN = 0.2
STEPS = 12
DECISION = 1
# In calibration the pad idles at ground, where the series gate leaks most into the input.
CAL_PAD_LEVEL = 0.0
MODES = ("cal", "data")


def search(mode, sides):
    """Control lines that bisect the trip of the given sides in one mode, side by side."""
    stop = max(bench.read_time(side, DECISION) for side in sides) + bench.EDGE
    lines = [f"* {mode} mode, {' and '.join(sides).upper()}"]
    if mode == "cal":
        lines += ["alterparam calon = 1", f"alterparam pad_level = {CAL_PAD_LEVEL}"]
    else:
        lines += ["alterparam calon = 0", "alterparam shift_a = 0", "alterparam shift_b = 0"]
    for side in sides:
        lines += [f"let lo_{side} = {-SPAN}", f"let hi_{side} = {SPAN}",
                  f"let ones_{side} = 0", f"let zeros_{side} = 0", f"let undecided_{side} = 0"]
    lines.append(f"repeat {STEPS}")
    for side in sides:
        lines.append(f"  let mid_{side} = (lo_{side} + hi_{side})/2")
        if mode == "cal":
            lines.append(f"  alterparam shift_{side} = $&mid_{side}")
        else:
            lines += [f"  let level = {bench.VREF} + mid_{side}", "  alterparam pad_level = $&level"]
    lines += ["  reset", f"  tran 0.5p {bench.ps(stop)}"]
    for side in sides:
        at = bench.ps(bench.read_time(side, DECISION))
        lines += [f"  meas tran q_{side}_read find v(q_{side}) at={at}",
                  f"  meas tran qb_{side}_read find v(qb_{side}) at={at}",
                  f"  if abs(q_{side}_read - qb_{side}_read) < vdd_half",
                  f"    let undecided_{side} = undecided_{side} + 1",
                  "  end",
                  f"  if q_{side}_read > qb_{side}_read",
                  f"    let hi_{side} = mid_{side}",
                  f"    let ones_{side} = ones_{side} + 1",
                  "  else",
                  f"    let lo_{side} = mid_{side}",
                  f"    let zeros_{side} = zeros_{side} + 1",
                  "  end"]
    lines.append("end")
    for side in sides:
        name = f"{mode}_{side}"
        lines += [f"let {name}_trip_mv = 500*(lo_{side} + hi_{side})",
                  f"let {name}_ones = ones_{side}", f"let {name}_zeros = zeros_{side}",
                  f"let {name}_undecided = undecided_{side}",
                  f"print {name}_trip_mv {name}_ones {name}_zeros {name}_undecided"]
    if mode == "data":
        lines.append(f"alterparam pad_level = {bench.VREF}")
    return lines


def control():
    lines = [".control"]
    lines += search("cal", bench.SIDES)
    for side in bench.SIDES:
        lines += search("data", (side,))
    lines += ["rusage totcputime", ".endc"]
    return "\n".join(lines) + "\n"


def deck(corner):
    return ("calibration and data trips of both comparators\n"
            + spice.bench_netlist(corner, bench.CELLS) + spice.kit_schematic_cells(bench.KIT)
            + bench.front_end(codes=(CODE, CODE))
            + ".csparam vdd_half={vdd/2}\n.options noinit\n" + control() + ".end\n")


def trips(log):
    """Trip of each comparator in each mode, in mV; a search that never flipped raises."""
    names = [f"{mode}_{side}_{item}" for mode in MODES for side in bench.SIDES
             for item in ("trip_mv", "ones", "zeros", "undecided")]
    values = bench.figures(log, names)
    result = {}
    for mode in MODES:
        for side in bench.SIDES:
            name = f"{mode}_{side}"
            if values[f"{name}_undecided"] > 0:
                raise ValueError(f"{name}: comparator left undecided at the read time")
            if values[f"{name}_ones"] == 0 or values[f"{name}_zeros"] == 0:
                raise ValueError(f"{name}: no flip within +-{SPAN * 1e3:.0f} mV")
            result[name] = values[f"{name}_trip_mv"]
    return result


def cal_shift(result):
    """Largest |calibration trip - data trip| over both comparators, in mV."""
    return max(abs(result[f"cal_{side}"] - result[f"data_{side}"]) for side in bench.SIDES)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "comparator" / "calibration" / corner)
    log, cpu = spice.run(deck(corner), folder, "calibration", minutes=15, cpu=True)
    result = trips(log)
    for name, value in result.items():
        print(f"{name}_trip_mv = {value:.3f}")
    print(f"cal_shift_mv = {cal_shift(result):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
