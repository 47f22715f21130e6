"""Runs one block deck at one corner: python3 -m bhalane.sim DECK --corner tt."""

import argparse
import re
import sys
from pathlib import Path

from bhalane import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=None, help="run folder (default build/sim/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, overrides a corner parameter, vdd or temp")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    # $ROOT is the project's root, as the sign-off tool reads a deck
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(spice.ROOT), deck.read_text())
    title, _, body = text.partition("\n")
    header = spice.corner_header(args.corner, seed=args.seed)
    for item in args.param:
        name, value = item.split("=", 1)
        if name == "temp":
            header = re.sub(r"^\.temp .*$", f".temp {float(value):g}", header, flags=re.M)
            continue
        header = re.sub(rf"^\.param {name}=.*$", f".param {name}={value}", header, flags=re.M)
        if f".param {name}=" not in header:
            header += f".param {name}={value}\n"
    cells = []
    for match in re.finditer(r"^\*\s*cells:\s*(.+)$", text, re.M):
        cells.extend(match.group(1).split())
    kit = []
    for match in re.finditer(r"^\*\s*kit:\s*(.+)$", text, re.M):
        kit.extend(match.group(1).split())
    composed = (title + "\n" + header + spice.cells_text(cells)
                + (spice.kit_cells(kit) if kit else "") + body)
    folder = Path(args.folder or Path("build", "sim", deck.stem, args.corner))
    try:
        log = spice.run(composed, folder, name=deck.stem)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+", line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
