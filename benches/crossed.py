"""Each block's shortest bench at the crossed corners that the specification's ranges allow."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bhalane.toml"

# name, locked corner it starts from, what changes
CROSSINGS = [
    ("ss_cold", "ss", {"temp": 0}),
    ("ff_hot_low_supply", "ff", {"temp": 105, "vdd": 0.665}),
    ("ss_passives_low", "ss", {"res_scale": 0.85, "cap_scale": 0.85}),
    ("ff_passives_high", "ff", {"res_scale": 1.15, "cap_scale": 1.15}),
]

# blocks with a configured bench, whose rows the tool judges at the crossing
CONFIGURED = ["comparator", "driver", "delay", "calibration", "sampling", "trim_dac", "channel"]

# blocks whose shortest bench is a block deck or its driver script
DECKS = [
    ("clock_divider", ["-m", "bhalane.sim", "benches/blocks/clock_divider_tb.sp"]),
    ("tx_mux4, tx_mux2", ["benches/blocks/tx_serializer_tb.py"]),
    ("tx_predriver, tx_driver, pad, rx_termination", ["-m", "bhalane.sim", "benches/blocks/driver_tb.sp"]),
    ("package", ["-m", "bhalane.sim", "benches/blocks/package_tb.sp"]),
    ("rx_input_switch", ["-m", "bhalane.sim", "benches/blocks/input_switch_tb.sp"]),
    ("rx_bias", ["-m", "bhalane.sim", "benches/blocks/rx_bias_tb.sp"]),
    ("rx_demux", ["benches/blocks/demux_tb.py", "--bits", "150"]),
    ("rx_clock_receiver", ["-m", "bhalane.sim", "benches/blocks/clock_receiver_tb.sp"]),
    ("rx_clock_buffer", ["-m", "bhalane.sim", "benches/blocks/clock_path_tb.sp"]),
]


def tool_command(corner, changes, folder, jobs):
    command = ["signoff", "sim", CONFIG, *CONFIGURED, "--corner", corner, "-j", str(jobs),
               "--out", str(folder)]
    for key, value in changes.items():
        command += ["--at", f"{key}={value}"]
    return command


def deck_command(script, corner, changes, folder):
    command = [sys.executable, *script, "--corner", corner, "--folder", str(folder)]
    for key, value in changes.items():
        command += ["--param", f"{key}={value}"]
    return command


def run(command, log):
    log.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--only", default=None, help="one crossing by name")
    args = parser.parse_args(argv)
    out = ROOT / args.out

    decks, tools = [], []
    for name, corner, changes in CROSSINGS:
        if args.only and name != args.only:
            continue
        tools.append((name, "configured benches", tool_command(corner, changes, out / name / "tool", args.jobs),
                      out / name / "tool.log"))
        for label, script in DECKS:
            stem = Path(next(part for part in script if part.endswith((".sp", ".py")))).stem
            decks.append((name, label, deck_command(script, corner, changes, out / name / stem),
                          out / name / f"{stem}.log"))

    # block decks one a core, then the tool's runs one at a time on all of them
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        codes = list(pool.map(lambda job: run(job[2], job[3]), decks))
    codes += [run(job[2], job[3]) for job in tools]

    failed = []
    for (name, label, command, log), code in zip(decks + tools, codes):
        print(f"{name:20s} {label:48s} exit {code}  {log.relative_to(ROOT)}")
        if code != 0:
            failed.append((name, label))
    print(f"crossed runs: {len(decks) + len(tools)}, failed to run or missed a row: {len(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
