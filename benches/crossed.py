"""Each block's shortest bench at the crossed corners that the specification's ranges allow."""

import argparse
import re
import subprocess
import sys
import tomllib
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


def deck_parameters(bench):
    """Parameters that a deck bench's own text uses, or None for a command bench."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            if "deck" not in entry:
                return None
            return set(re.findall(r"\b(\w+_scale)\b", (ROOT / entry["deck"]).read_text()))
    raise ValueError(f"no bench {bench} in {CONFIG}")


def tool_commands(corner, changes, folder, jobs):
    """One run for the command benches and one for each deck bench with the overrides it takes.

    The tool refuses a parameter that a deck never uses, so a deck bench gets only the
    parameters it holds (a deck without resistors takes cap_scale alone) and sits out when
    none of the crossing's changes bears on it.
    """
    groups = {"commands": ([], dict(changes))}
    for bench in CONFIGURED:
        used = deck_parameters(bench)
        if used is None:
            groups["commands"][0].append(bench)
            continue
        kept = {key: value for key, value in changes.items() if key in ("temp", "vdd") or key in used}
        if kept:
            groups[bench] = ([bench], kept)
    commands = []
    for label, (benches, kept) in groups.items():
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", str(jobs),
                   "--out", str(folder / label)]
        for key, value in kept.items():
            command += ["--at", f"{key}={value}"]
        commands.append((label, command))
    return commands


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
    parser.add_argument("--part", choices=("all", "tool", "decks"), default="all")
    parser.add_argument("--deck", default=None, help="only the block deck whose script name holds this")
    args = parser.parse_args(argv)
    out = ROOT / args.out

    decks, tools = [], []
    for name, corner, changes in CROSSINGS:
        if args.only and name != args.only:
            continue
        if args.part in ("all", "tool"):
            for label, command in tool_commands(corner, changes, out / name / "tool", args.jobs):
                tools.append((name, f"configured: {label}", command, out / name / f"tool_{label}.log"))
        for label, script in DECKS if args.part in ("all", "decks") else []:
            if args.deck and args.deck not in script[0]:
                continue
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
