"""Table of every row at wire_scale 1 and 2, from a `signoff sim ... --at wire_scale=1,2` run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

SCALES = ("1.0", "2.0")
WHERE = re.compile(r"^(\w+)(?: (.*))?$")


class SweepError(ValueError):
    pass


def read_values(path):
    """{(row, corner): {scale: value}} and {row: unit} from the tool's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    values, units = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SweepError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            corner, settings = WHERE.match(line["where"].strip()).groups()
            found = re.search(r"wire_scale=([\d.]+)", settings or "")
            if not found:
                raise SweepError(f"{path}: no wire_scale in '{line['where']}'")
            scale = f"{float(found.group(1)):.1f}"
            try:
                value = float(line["value"])
            except ValueError as error:
                raise SweepError(f"{path}: value '{line['value']}' of {line['row']}") from error
            values.setdefault((line["row"], corner), {})[scale] = value
            units[line["row"]] = line["unit"]
    if not values:
        raise SweepError(f"{path} holds no values")
    return values, units


RUN = re.compile(r"^(\w+)_wire_scale_([\d.]+)$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def spec_rows(config="signoff/bhalane.toml"):
    """{row: (bench, figure, unit)} of the configuration and the files it includes."""
    root = Path(config).resolve().parent.parent
    found, files = {}, [Path(config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        if "include" in data:
            files.append(root / data["include"])
        for spec in data.get("spec", []):
            bench, figure = spec["figure"].split(".", 1)
            found[spec["name"]] = (bench, figure, spec.get("unit", ""))
    return found


def read_runs(folder, values, units, specs):
    """Adds the rows that values.csv leaves out, from each command bench run's own log.

    The tool leaves a row out of values.csv when one of its runs gave no value, so the runs
    that did are read from their command.log, a 'name = value' line each.
    """
    for row, (bench, figure, unit) in specs.items():
        for run in sorted(Path(folder, "spec", bench).glob("*_wire_scale_*")):
            corner, scale = RUN.match(run.name).groups()
            scale = f"{float(scale):.1f}"
            if scale in values.get((row, corner), {}):
                continue
            log = run / "command.log"
            if not log.is_file():
                continue
            printed = dict(match.groups() for match in map(PRINTED.match, log.read_text().splitlines())
                           if match)
            if figure in printed:
                values.setdefault((row, corner), {})[scale] = float(printed[figure])
                units[row] = unit
    return values, units


def read_status(path):
    """{row about: status} from the tool's table.md, the verdict over both wire scales."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8:
            raise SweepError(f"{path}: garbled line '{line}'")
        status[cells[0]] = (cells[1], cells[7])
    return status


def rows(values, allow_missing=False):
    """(row, corner, value at 1, value at 2, move), in row then corner order.

    With allow_missing, a scale whose run gave no value (the bench failed there) is None.
    """
    order = {"tt": 0, "ss": 1, "ff": 2}
    out = []
    for (row, corner), by_scale in sorted(values.items(), key=lambda item: (item[0][0], order.get(item[0][1], 9))):
        missing = [scale for scale in SCALES if scale not in by_scale]
        if missing and not allow_missing:
            raise SweepError(f"{row} at {corner} has no value at wire_scale {', '.join(missing)}")
        single, double = by_scale.get("1.0"), by_scale.get("2.0")
        move = None if missing else double - single
        out.append((row, corner, single, double, move))
    return out


def _cell(value, form):
    return "no value, the run failed" if value is None else format(value, form)


def table(values, units, status=None):
    lines = ["| Row | Corner | Wires x1 | Wires x2 | Move | Unit |", "|---|---|---|---|---|---|"]
    for row, corner, single, double, move in rows(values, allow_missing=True):
        lines.append(f"| {row} | {corner} | {_cell(single, '.4g')} | {_cell(double, '.4g')} | "
                     f"{_cell(move, '+.3g')} | {units[row]} |")
    if status:
        lines += ["", "The tool's verdict on each row over both wire scales:", "",
                  "| Row | Limit | Status |", "|---|---|---|"]
        lines += [f"| {about} | {limit} | {verdict} |" for about, (limit, verdict) in status.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the sweep")
    parser.add_argument("--write", default=None, help="markdown file to write")
    args = parser.parse_args(argv)
    spec = Path(args.folder, "spec")
    try:
        values, units = read_runs(args.folder, *read_values(spec / "values.csv"), spec_rows())
        text = table(values, units, read_status(spec / "table.md"))
    except SweepError as error:
        print(error, file=sys.stderr)
        return 1
    header = ("<!-- Written by benches/wire_sweep.py from `make wires`; do not edit. -->\n\n"
              "# Rows with every wire load doubled\n\n"
              "Figures of `signoff sim signoff/bhalane.toml ... --at wire_scale=1,2`, schematic "
              "except the model rows (model_*, training), with the lane and model trained again at "
              "each scale. A run that failed gives no value.\n\n")
    if args.write:
        Path(args.write).write_text(header + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
