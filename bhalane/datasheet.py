"""Writes doc/datasheet.md from the sign-off values, the floorplan, the channel and the RTL.

The values come from the last sign-off run in build/ when there is one, else from the
committed record doc/signoff_values.csv. Everything else is read from the sources, so the
datasheet fails to build rather than drift from them.
"""

import argparse
import csv
import importlib.util
import io
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bhalane import channel

ROOT = Path(__file__).resolve().parent.parent
RUN_VALUES = ROOT / "build" / "signoff" / "bhalane" / "spec" / "values.csv"
RECORD = ROOT / "doc" / "signoff_values.csv"
CONFIG = ROOT / "signoff" / "bhalane.toml"
OUT = ROOT / "doc" / "datasheet.md"
COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss", "ff")

UI = 62.5e-12
EDGE = 15e-12
PAD_FARADS = 150e-15
CURSORS_AFTER = 3

# runs whose figures are not transistor-level
KINDS = {"model": "model bench, model", "logic": "logic bench, RTL in Icarus",
         "channel": "channel bench, model and ngspice ladder",
         "flow": "flow bench, routed logic in OpenROAD"}
FIGURE_KINDS = {"model.training_failures": "model bench, RTL on the model"}


class DatasheetError(ValueError):
    pass


# Sign-off values

@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    setting: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """(comment lines, [Value]) of a values.csv; leading '#' lines are the record's header."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read sign-off values {path}: {error}") from None
    lines = text.splitlines()
    comments = [line.lstrip("# ").rstrip() for line in lines if line.startswith("#")]
    body = "\n".join(line for line in lines if not line.startswith("#"))
    reader = csv.DictReader(io.StringIO(body))
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")

    values = []
    for number, entry in enumerate(reader, 2 + len(comments)):
        if None in entry or any(entry[key] is None for key in COLUMNS):
            raise DatasheetError(f"{path}:{number}: wrong number of fields")
        where = entry["where"].split()
        if not entry["row"] or not where or where[0] not in CORNERS:
            raise DatasheetError(f"{path}:{number}: no row name or corner in {entry}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {entry['row']} has no number: "
                                 f"{entry['value']!r}") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {entry['row']} is {value}")
        values.append(Value(entry["row"], where[0], " ".join(where[1:]), value, entry["unit"],
                            entry["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return comments, values


def value_source(run_path=RUN_VALUES, record_path=RECORD):
    """The values to use and a sentence saying where they came from."""
    if Path(run_path).is_file():
        comments, values = read_values(run_path)
        shown = Path(run_path).resolve()
        shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
        return values, (f"the sign-off run in `{shown}`, present when this file was written "
                        f"at commit {commit()}")
    comments, values = read_values(record_path)
    if not comments:
        raise DatasheetError(f"{record_path} has no header naming its run")
    return values, f"the record `doc/{Path(record_path).name}`, {' '.join(comments)}"


def spec_rows(config=CONFIG):
    """Spec rows of the locked limits and the project, in order."""
    rows = []
    try:
        project = tomllib.loads(Path(config).read_text())
        limits = tomllib.loads((Path(config).parent.parent / project["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the spec rows: {error}") from None
    for document in (limits, project):
        rows += document.get("spec", [])
    return rows


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        return "reported"
    if spec.get("corners"):
        text += f" at {', '.join(spec['corners'])}"
    return text


def performance(values, specs):
    """Table rows (about, limit, tt, ss, ff, source) and the names of rows with no value."""
    by_row = {}
    for item in values:
        if item.setting in ("", "wire_scale=1"):
            by_row.setdefault(item.row, {})[item.corner] = item

    groups = {}
    for spec in specs:
        groups.setdefault(spec["figure"], []).append(spec)
    table, missing = [], []
    for figure, group in groups.items():
        found = {}
        for spec in group:
            found.update(by_row.get(spec["name"], {}))
        if not found:
            missing += [spec["name"] for spec in group]
            continue
        main = next((spec for spec in group if not spec.get("corners")), group[0])
        cells = [number(found[corner].value) if corner in found else "" for corner in CORNERS]
        bench = figure.split(".")[0]
        run = FIGURE_KINDS.get(figure) or KINDS.get(bench) \
            or f"{bench}, {next(iter(found.values())).netlist}"
        # a row held at one corner and again at all of them shows its limit once
        limits, bounds = [], set()
        for spec in sorted(group, key=lambda spec: bool(spec.get("corners"))):
            if (spec.get("min"), spec.get("max")) not in bounds:
                bounds.add((spec.get("min"), spec.get("max")))
                limits.append(limit_text(spec))
        about = main["about"][0].upper() + main["about"][1:]
        table.append((about.replace("|", "\\|"), main.get("unit", ""), "; ".join(limits),
                      *cells, run))
    return table, missing


def supply_rows(values):
    """The model's vddq ripple with the RTL's lane streams and with one stream on every lane."""
    found = {}
    for item in values:
        if item.setting in ("", "wire_scale=1"):
            found[(item.row, item.corner)] = item.value
    rows = []
    for row, label, limit in (("supply_ripple_rtl", "their own streams (mV)", "at most 40"),
                              ("supply_ripple_same_data", "one stream (mV)", "reported")):
        cells = [f"{found[(row, corner)]:.1f}" if (row, corner) in found else "not run"
                 for corner in CORNERS]
        rows.append((label, *cells, limit))
    return rows


# Floorplan

def floorplan_areas():
    """{die: (slice um2, {block: um2})} as floorplan/floorplan.py places them."""
    spec = importlib.util.spec_from_file_location("floorplan", ROOT / "floorplan" / "floorplan.py")
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        areas = module.block_areas()
        found = {}
        for die in module.BLOCKS:
            blocks, _ = module.place(die, areas)
            found[die] = (sum(block.area for block in blocks.values()),
                          {name: block.area for name, block in blocks.items()})
    except (KeyError, ValueError, OSError, SystemExit) as error:
        raise DatasheetError(f"the floorplan gave no areas: {error!r}") from None
    return found


# Channel cursors

@dataclass(frozen=True)
class Cursors:
    label: str
    taps: np.ndarray        # the pulse one UI apart, the main cursor at index main
    main: int

    @property
    def values(self):
        """Pre-cursor, main cursor and the first post-cursors."""
        return self.taps[self.main - 1:self.main + CURSORS_AFTER + 1]

    @property
    def later(self):
        return float(np.abs(self.taps).sum() - np.abs(self.values).sum())

    @property
    def eye(self):
        """Main cursor less every other cursor at its worst (peak distortion)."""
        return worst_eye(self.taps, self.main)


def worst_eye(taps, main):
    return float(taps[main] - np.abs(np.delete(taps, main)).sum())


def cursors(label, samples_per_ui=64, **terminations):
    """Cursors of the channel's victim pulse sampled at its peak, one UI apart."""
    t, v = channel.pulse_response(UI, samples_per_ui, EDGE, **terminations)
    peak = int(np.argmax(v))
    offsets = np.arange(-(peak // samples_per_ui), (t.size - 1 - peak) // samples_per_ui + 1)
    taps = np.interp(t[peak] + UI * offsets, t, v)
    main = int(np.flatnonzero(offsets == 0)[0])
    if main < 1 or np.abs(taps[:main - 1]).sum() > 0.01 * taps[main]:
        raise DatasheetError(f"{label}: the pulse has no single pre-cursor")
    return Cursors(label, taps, main)


def best_de_emphasis(item, steps=301):
    """(c, eye) of the one-post-tap TX de-emphasis [1 - c, -c] with the widest worst eye."""
    best = (0.0, item.eye)
    for c in np.linspace(0, 0.3, steps):
        shaped = (1 - c) * np.append(item.taps, 0.0) - c * np.insert(item.taps, 0, 0.0)
        eye = worst_eye(shaped, item.main)
        if eye > best[1]:
            best = (float(c), eye)
    return best


# Ports and registers

def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return match.group(1).replace("+", " ").split()


def sv_ports(path, module):
    text = Path(path).read_text()
    match = re.search(rf"module\s+{module}\b.*?\)\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no port list of module {module}")
    ports = []
    for line in match.group(1).splitlines():
        found = re.match(r"\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", line)
        if found:
            ports.append((found.group(3), found.group(1), found.group(2) or ""))
    if not ports:
        raise DatasheetError(f"{path}: module {module} has no ports")
    return ports


def registers(rst_path, sv_path):
    """[(name, address, fields)] of the register table in logic.rst, checked against the RTL."""
    lines = Path(rst_path).read_text().splitlines()
    try:
        start = lines.index("Registers")
    except ValueError:
        raise DatasheetError(f"{rst_path}: no Registers section") from None
    rules = [number for number in range(start, len(lines)) if lines[number].startswith("=====")]
    if len(rules) < 3:
        raise DatasheetError(f"{rst_path}: the register table is not a simple table")
    starts = [match.start() for match in re.finditer(r"=+", lines[rules[0]])]
    if len(starts) != 3:
        raise DatasheetError(f"{rst_path}: the register table has {len(starts)} columns, not 3")
    table = []
    for line in lines[rules[1] + 1:rules[2]]:
        if line[:1].strip():
            table.append([line[starts[0]:starts[1]].strip(), line[starts[1]:starts[2]].strip(),
                          line[starts[2]:].strip()])
        elif table and line.strip():
            table[-1][2] += " " + line.strip()

    source = Path(sv_path).read_text()
    declared = {label.lower(): int(value, 16)
                for label, value in re.findall(r"(\w+)\s*=\s*3'h([0-9a-fA-F])", source)}
    for name, address, _ in table:
        key = name.replace("_", "").lower()
        if declared.get(key) != int(address, 16):
            raise DatasheetError(f"register {name} at {address} in {rst_path}, "
                                 f"{declared.get(key)} in {sv_path}")
    return [tuple(row) for row in table]


TX_PORTS = {
    "d0 d1 d2 d3": "4:2 mux inputs from the word stage, 2 Gb/s each",
    "ck8i ck8ib": "8 GHz I clock and complement, drive the 2:1 mux and the dividers",
    "ck8q ck8qb": "8 GHz Q clock and complement, launch the forwarded clock and retime ck2w",
    "rst": "divider reset, high",
    "ck4 ck4b ck2 ck2b ck1 ck1b": "divided clocks out (4, 2 and 1 GHz)",
    "ck2w ck2wb": "the word stage's 2 GHz clock, the divider's ck2 retimed on ck8 edges",
    "pad_data pad_clock": "data and forwarded-clock bumps",
    "vdd_data vdd_clock": "0.7 V core supplies of the data and clock paths",
    "vddq_data vddq_clock": "driver supplies, 0.7 V through the package",
    "vss": "ground",
}

RX_PORTS = {
    "pad_data pad_clock": "data and forwarded-clock bumps, each terminated in 50 ohm",
    "vref": "comparator reference, the middle of the far-end swing",
    "ibias": "20 uA bias current in",
    "cal": "calibration, both comparator inputs to vref",
    "trima0 trima1 trima2 trima3 trima4 trima5": "trim code of comparator A, binary",
    "trimb0 trimb1 trimb2 trimb3 trimb4 trimb5": "trim code of comparator B, binary",
    "code0 code1 code2 code3 code4": "delay-line code, Gray",
    "rst": "RX divider reset, high",
    "qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3": "demux outputs of A and B, 2 Gb/s each",
    "ck ck2 ck2b ck1": "recovered 8 GHz sampling clock and the divided 2 and 1 GHz clocks",
    "vdd_data vdd_clock": "0.7 V supplies of the data and clock paths",
    "vss": "ground",
}

LOGIC_PORTS = {
    "ck1": "RX 1 GHz clock", "ck2": "RX 2 GHz clock, first rank of the word former",
    "reset": "asynchronous reset, high", "demux_a": "demux A outputs qa0 to qa3",
    "demux_b": "demux B outputs qb0 to qb3", "address": "register address",
    "write_data": "register write data", "write_enable": "register write, taken on ck1",
    "read_data": "register at address, one ck1 cycle later", "cal": "to rx_slice cal",
    "trim_a": "to trima0 to trima5", "trim_b": "to trimb0 to trimb5",
    "delay_gray": "to code0 to code4, Gray, registered", "word": "received 16-bit word",
    "status": "the STATUS register",
}


def group_ports(ports, described, where):
    """Rows (port list, use) in port order; every port must be described exactly once."""
    rows, seen = [], set()
    for port in ports:
        if port in seen:
            continue
        group = next((key for key in described if port in key.split()), None)
        if group is None:
            raise DatasheetError(f"port {port} of {where} has no description")
        members = group.split()
        missing = [member for member in members if member not in ports]
        if missing:
            raise DatasheetError(f"{where} has no port {', '.join(missing)}")
        seen.update(members)
        rows.append((", ".join(f"`{member}`" for member in members), described[group]))
    unused = [key for key in described if not set(key.split()) & seen]
    if unused:
        raise DatasheetError(f"{where}: described ports {unused} do not exist")
    return rows


# Writing

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head


def reflow(text, width=96):
    """Fills every plain paragraph to width; tables, headings and comments stay as they are."""
    blocks = []
    for block in text.split("\n\n"):
        if block.strip() and not block.lstrip().startswith(("|", "#", "<!--", "!", "-")):
            block = textwrap.fill(" ".join(block.split()), width, break_on_hyphens=False,
                                  break_long_words=False)
        blocks.append(block)
    return "\n\n".join(blocks)


PERFORMANCE_HEADER = ("Figure", "Unit", "Limit", "tt", "ss", "ff", "Run")


def table_text(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def document(values, source, specs, areas, channel_cursors):
    performance_rows, missing = performance(values, specs)
    tx_area, tx_blocks = areas["tx"]
    rx_area, rx_blocks = areas["rx"]

    cursor_rows = []
    for item in channel_cursors:
        tap, shaped = best_de_emphasis(item)
        cursor_rows.append((item.label, *(f"{value * 1e3:.1f}" for value in item.values),
                            f"{item.later * 1e3:.1f}",
                            f"{item.eye * 1e3:.1f} ({100 * item.eye / item.values[1]:.0f}%)",
                            f"{shaped * 1e3:.1f} at c = {tap:.3f}"))
    bare = channel_cursors[0]
    bare_tap, bare_shaped = best_de_emphasis(bare)
    bare_tail = float(np.abs(bare.values[3:]).sum()) + bare.later
    table = channel.load_constants()
    length_mm = 1e3 * table["ch_length"]

    tx_ports = group_ports(subckt_ports(ROOT / "analog" / "tx_slice.sp", "tx_slice"), TX_PORTS,
                           "tx_slice")
    rx_ports = group_ports(subckt_ports(ROOT / "analog" / "rx_slice.sp", "rx_slice"), RX_PORTS,
                           "rx_slice")
    logic_ports = [(f"`{name}{width}`", direction, LOGIC_PORTS[name])
                   if name in LOGIC_PORTS else None
                   for name, direction, width in sv_ports(ROOT / "rtl" / "rx_logic.sv",
                                                          "rx_logic")]
    if None in logic_ports:
        raise DatasheetError("a port of rx_logic has no description")
    register_rows = [(name, address, fields) for name, address, fields in
                     registers(ROOT / "doc" / "logic.rst", ROOT / "rtl" / "register_block.sv")]

    missing_text = ""
    if missing:
        missing_text = ("\nThe run has no value for " + ", ".join(f"`{name}`" for name in missing)
                        + ". Those rows are open and stand in `signoff/pending`.\n")
    return f"""<!-- generated by python3 -m bhalane.datasheet (make datasheet) at commit {commit()}; edit the generator, not this file -->
# bhalane datasheet

bhalane is one data slice of a 16 Gb/s single-ended die-to-die link with a forwarded clock, for
chiplets on an organic package, on the ASAP7 predictive FinFET kit (LVT devices) at 0.7 V. The
TX serialises a 16-bit word at 1 GHz through a half-rate latch-mux tree into a 50 ohm
voltage-mode driver. The line is a {length_mm:.0f} mm coupled package trace (a stripline in
organic build-up film) with a grounded 50 ohm termination. At the far end two integrating StrongARM comparators sample on both edges of the
forwarded 8 GHz clock, each with a 6-bit offset trim, and a 5-bit delay line centres the clock
in the eye. The receive logic trains the trims and the delay code by itself.

## Performance

Values are from {source}. "Schematic" is ngspice on the hand-written transistor netlists with
the floorplan's wire loads (nothing is extracted). "Model" is the statistical eye, whose error
rates are estimates. The lane compares 128 PRBS7 bits, so it shows no low error rate.

{table_text(PERFORMANCE_HEADER, performance_rows)}
{missing_text}
The trim rows also run with every wire load doubled (`make wires`, `doc/wire_sweep.md`). Widths
at 1e-15 and the assumptions behind every rate are in `doc/bathtub.md`.

## Clocking

The clock is forwarded rather than recovered. A die-to-die bundle has 16 data lanes beside one
clock lane over the same {length_mm:.0f} mm of package, so the data and clock see nearly the same delay and
the same supply noise, and their jitter is largely common. Recovering the clock in every lane
would need a CDR loop with a phase detector and a phase interpolator or oscillator per lane,
which adds power and area and a loop latency that a die-to-die link does not want. Here one
clock receiver and one balanced clock tree serve all 16 lanes, with a local buffer in front of
each lane's delay line, and each line only trims the static skew between its data and the
clock. Training sets the line, and a tracking command re-centres it in mission mode: in a PRBS
window that the link schedules, the logic counts errors one code either side with the trims
moved off their calibrated codes and steps one code toward the side with fewer errors. The
clock path's delay moves the sampling instant by about 14 ps from 0 to 105 C at ss (model,
`make tracking`), and
nothing on the data path follows it, so a link that runs through a temperature swing must
schedule such windows. The package copper's resistance rises by 0.393 % a kelvin from the
table's 25 C fit, and the model reports the ss eye with the copper at 105 C as well.

## Driver supply

All 17 drivers of the bundle share one package path to vddq (0.1 nH and 0.1 ohm) and 1.7 nF of
on-die decap. The PRBS generator takes a lane index, so lanes released from one reset send the
same pattern at different phases (PRBS15 2,048 bits apart, PRBS7 8 bits apart), and their
supply currents add like independent streams. With one stream on every lane the currents add
in phase. Both cases are computed by the model from the transistor driver's current steps and
the package's impedance over one whole PRBS15 period, with the clock lane at 1010:

{table_text(("Lanes send", "tt", "ss", "ff", "Limit"), supply_rows(values))}

Identical data on every lane is therefore the worst case, and user data can be identical (an
idle or fill word sent to all lanes at once). It is mitigated by scrambling user data with a
different seed in each lane, by staggering identical fill words across lanes, or by more decap
or a lower-inductance package path. None of these is built into the slice.

## Equalisation

No TX pre-emphasis and no RX equaliser are used, because the channel loses only 4 dB at the
8 GHz Nyquist frequency. Most of that loss is in the copper, which grows as the square root of
frequency, so the pulse keeps a longer tail than a dielectric loss of the same size would
leave. The table gives the cursors of the victim's pulse response (one UI of 62.5 ps, 15 ps
edges, 1 V source into the 50 ohm line and termination, `bhalane/channel.py`) sampled at its
peak, in mV. The eye column is the worst case of the main cursor less the sum of every other
cursor's magnitude.

{table_text(("Channel", "Pre-cursor", "Main", "Post 1", "Post 2", "Post 3", "Later, sum",
             "Worst-case eye", "Eye with best de-emphasis"), cursor_rows)}

The pre-cursor is {100 * bare.values[0] / bare.values[1]:.1f}% of the main cursor, so a pre-cursor tap has nothing to cancel. The
first post-cursor is {100 * bare.values[2] / bare.values[1]:.0f}% of the main cursor, and the
skin-effect tail from the second post-cursor on adds {100 * bare_tail / bare.values[1]:.0f}%. A
voltage-mode driver cannot raise its swing, so a de-emphasis tap [1 - c, -c] removes the first
post-cursor only by taking the same share off the main cursor, and it leaves the tail where it
is. The best tap (c = {bare_tap:.3f}) raises the worst-case eye from {bare.eye * 1e3:.0f} to
{bare_shaped * 1e3:.0f} mV of the 1 V source, about {100 * (bare_shaped / bare.eye - 1):.0f}%,
which is not worth a second driver segment with its own pre-driver and 8 GHz timing.

## Area

The areas come from `floorplan/floorplan.py`, which sizes each block from its devices. Nothing
analog is drawn, so these are estimates of the layout.

| Die | Slice area | Largest part |
|---|---|---|
| TX | {tx_area:,.0f} um^2 | driver decap (100 pF), {tx_blocks['decap']:,.0f} um^2 |
| RX | {rx_area:,.0f} um^2 | receive logic placeholder, {rx_blocks['logic']:,.0f} um^2 until the flow gives its area |

## Ports

TX slice (`analog/tx_slice.sp`):

{table_text(("Port", "Use"), tx_ports)}

RX slice (`analog/rx_slice.sp`):

{table_text(("Port", "Use"), rx_ports)}

Receive logic (`rtl/rx_logic.sv`), on the RX die beside the slice:

{table_text(("Port", "Direction", "Use"), logic_ports)}

## Registers

The receive logic's registers sit on a synchronous bus clocked by ck1. Read data follows the
address by one cycle. `doc/logic.rst` describes the training that uses them.

{table_text(("Register", "Address", "Fields"), register_rows)}

## Plots

| Plot | File | Made by |
|---|---|---|
| Channel loss and impedance | `doc/plots/channel_loss.png` | `make plots`, model |
| Pad eyes at tt, ss and ff | `doc/plots/pad_eye_*.png` | `make plots-lane`, lane bench, schematic |
| Statistical eye at ss | `doc/plots/statistical_eye_ss.png` | `make plots`, model |
| Bathtubs at tt, ss and ff | `doc/plots/bathtub.png` | `make bathtub`, model |
| Training trace at ss | `doc/plots/training_trace.png` | `make plots`, logic bench on the ss view |
| Floorplan | `doc/plots/floorplan.png` | `make floorplan` |
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", help="values.csv to use in place of the run or the record")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", action="store_true",
                        help="print the performance table alone, as the README's results take it")
    args = parser.parse_args(argv)
    try:
        if args.values:
            comments, values = read_values(args.values)
            source = f"`{args.values}`" + (f", {' '.join(comments)}" if comments else "")
        else:
            values, source = value_source()
        if args.table:
            rows, missing = performance(values, spec_rows())
            print(f"<!-- {source} -->")
            print(table_text(PERFORMANCE_HEADER, rows))
            if missing:
                print(f"\nNo value: {', '.join(missing)}")
            return 0
        text = document(values, source, spec_rows(),
                        floorplan_areas(),
                        [cursors("line alone"),
                         cursors("line with 150 fF pads", c_near=PAD_FARADS, c_far=PAD_FARADS)])
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(reflow(text))
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
