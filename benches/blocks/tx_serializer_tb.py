"""Writes tx_serializer_tb.sp, runs it at one corner and checks the 16 Gb/s stream against the PRBS7 bits."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhalane import divider_start, lane, measure, spice, tx_stimulus  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "tx_serializer_tb.sp"
BIT_COUNT = 80
QUADRATURE = tx_stimulus.CK8_PERIOD / 4
DIVIDERS = ("Xdiv4", "Xdiv2", "Xdiv1")
# Corners of make serializer: the locked ones, ss with doubled wires and the two crossings
CONDITIONS = [
    ("tt", "tt", ()),
    ("ss", "ss", ()),
    ("ff", "ff", ()),
    ("ss_wires_doubled", "ss", ("wire_scale=2",)),
    ("ss_cold", "ss", ("temp=0",)),
    ("ff_hot_low_supply", "ff", ("temp=105", "vdd=0.665")),
]
# Reset releases swept over one ck8 period from the usual one
RELEASES = [tx_stimulus.RESET_RELEASE + step * tx_stimulus.CK8_PERIOD / 4 for step in range(4)]
# No source sets a breakpoint, so the step limit alone holds the edges.
MAX_STEP = 1e-12
# Clock and reset chain nodes at time zero: ck8 I just below mid-rail and rising, Q a quarter
# period behind it
CHAIN_START = {"ck8_mid": 1, "ck8": 0, "ck8b_mid": 0, "ck8b": 1, "ckq_mid": 1, "ckq": 0,
               "ckqb_mid": 0, "ckqb": 1}
SAVED = ["q", "ck8", "ck8b", "ckq", "ckqb", "ck4", "ck2", "ck2w", "ck1", "rst", "d0", "d1", "d2",
         "d3", "q0", "q1", "clock_q"]


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, MSB out first."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def word_sources(bits, delay=0.0):
    """Word-stage lines as tx_stimulus writes them, each change moved later by delay.

    They are B sources through pwl(), which set no breakpoints.
    """
    if delay == 0.0:
        return tx_stimulus.word_stage_sources(bits, breakpoints=False)
    text = []
    for line in range(tx_stimulus.GROUP):
        first_change = (tx_stimulus.LINE_CHANGE_RISE if line in tx_stimulus.RISE_LINES
                        else tx_stimulus.LINE_CHANGE_FALL) + delay
        levels = [1 - int(bit) for bit in bits[line::tx_stimulus.GROUP]]
        points = tx_stimulus.line_breakpoints(levels, first_change)
        text.append(tx_stimulus.source_text(f"w{line}", f"w{line}_source", points, breakpoints=False))
        text.append(f"Xw{line} 0 vdd w{line}_source w{line} INVx2_ASAP7_75t_L")
    return "\n".join(text) + "\n"


def stream_slip(start):
    """Serial bits by which a forced start delays the stream: two for every ck8 period of ck2's phase."""
    return 0 if start is None else 2 * divider_start.expected_phases(start)[1]


def deck_text(bits, pairs, start=None, vdd=None, release=None):
    """The bench deck; with start (q4, q2, q1) the dividers are never reset and begin in that state.

    The word lines stand for the word path, which runs on the TX ck2, so they move with
    ck2's phase and the stream comes out stream_slip(start) bits late. The word stage hangs
    on the retimed ck2 behind pairs inverter pairs, as in the lane at the same corner.
    """
    slip = stream_slip(start)
    stop = tx_stimulus.FIRST_BIT_TIME + (len(bits) + slip + 4) * tx_stimulus.UNIT_INTERVAL
    if start is None:
        release = tx_stimulus.RESET_RELEASE if release is None else release
        reset = tx_stimulus.reset_source(breakpoints=False, release=release)
        forced = ""
    else:
        reset = f"* held low, dividers start at {divider_start.start_name(start)}\nVrst_source rst_source 0 0\n"
        forced = divider_start.initial_conditions(DIVIDERS, start, vdd)
    levels = dict(CHAIN_START, rst_mid=0 if start is None else 1, rst=1 if start is None else 0)
    if start is not None:
        # A forced divider's outputs start at its state too, so that the next divider's clock
        # does not begin with both phases low.
        for name, level in zip(("ck4", "ck2", "ck1"), start):
            levels.update({name: level, f"{name}b": 1 - level})
    chains = ".ic v(vdd)={vdd} " + " ".join(
        f"v({node})={{{level}*vdd}}" for node, level in levels.items()) + "\n"
    words = word_sources(bits, slip * tx_stimulus.UNIT_INTERVAL)
    stage = lane.word_stage(pairs, root="ck2w", root_b="ck2wb", supply="vdd")
    vectors = " ".join(f"v({name})" for name in SAVED)
    return f"""tx serializer, divider chain, ck2 retime, kit word stage, tx_mux4 and tx_mux2 on PRBS7
* cells: analog/clock_divider.sp analog/tx_clock_retime.sp analog/tx_mux4.sp analog/tx_mux2.sp benches/kit_word_stage.sp
* kit schematic: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L INVx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L AOI22xp5_ASAP7_75t_L
* written by benches/blocks/tx_serializer_tb.py

.include $ROOT/analog/floorplan_loads.sp
Vdd vdd 0 {{vdd}}

* ck8 I and Q through kit inverter chains
{tx_stimulus.ck8_sine_sources("ck8")}{tx_stimulus.ck8_sine_sources("ckq", phase=QUADRATURE)}Xck8a 0 vdd ck8_source ck8_mid INVx2_ASAP7_75t_L
Xck8b 0 vdd ck8_mid ck8 INVx4_ASAP7_75t_L
Xck8ba 0 vdd ck8b_source ck8b_mid INVx2_ASAP7_75t_L
Xck8bb 0 vdd ck8b_mid ck8b INVx4_ASAP7_75t_L
Xckqa 0 vdd ckq_source ckq_mid INVx2_ASAP7_75t_L
Xckqb 0 vdd ckq_mid ckq INVx4_ASAP7_75t_L
Xckqba 0 vdd ckqb_source ckqb_mid INVx2_ASAP7_75t_L
Xckqbb 0 vdd ckqb_mid ckqb INVx4_ASAP7_75t_L

* divider reset
{reset}Xrsta 0 vdd rst_source rst_mid INVx1_ASAP7_75t_L
Xrstb 0 vdd rst_mid rst INVx2_ASAP7_75t_L

* divider chain and the word stage's ck2
Xdiv4 ck8 ck8b rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider
Xretime ck2 ck2b ck8 ck8b ckq ckqb ck2w ck2wb vdd 0 tx_clock_retime
Cck1 ck1 0 {{2f*cap_scale}}
Cck1b ck1b 0 {{2f*cap_scale}}

* word stage inputs
{words}
* word stage behind the lane's ck2 chain
{stage}
* serializer with the slice's long-net loads
Xmux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd 0 tx_mux4
Xmux2 q0 q1 ck8 ck8b q vdd 0 tx_mux2
Xload 0 vdd q q_load INVx3_ASAP7_75t_L
Cw_d0 d0 0 {{tx_wire_word_stage*wire_scale*cap_scale}}
Cw_d1 d1 0 {{tx_wire_word_stage*wire_scale*cap_scale}}
Cw_d2 d2 0 {{tx_wire_word_stage*wire_scale*cap_scale}}
Cw_d3 d3 0 {{tx_wire_word_stage*wire_scale*cap_scale}}
Cw_ck4 ck4 0 {{tx_wire_clock_tree*wire_scale*cap_scale}}
Cw_ck4b ck4b 0 {{tx_wire_clock_tree*wire_scale*cap_scale}}
Cw_q0 q0 0 {{0.15f*wire_scale*cap_scale}}
Cw_q1 q1 0 {{0.15f*wire_scale*cap_scale}}
Cw_q q 0 {{0.15f*wire_scale*cap_scale}}

* dummy clock mux on ck8 Q
Xclock vdd 0 ckq ckqb clock_q vdd 0 tx_mux2
Xclock_load 0 vdd clock_q clock_load INVx3_ASAP7_75t_L

* The run starts from these levels with no operating point, so the clock chains and reset
* begin settled and a forced start's latches hold their levels.
{chains}{forced}
.control
save {vectors}
tran {MAX_STEP * 1e12:g}p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p uic
write tx_serializer_tb.raw {vectors}
.endc
.end
"""


def crossings(time, wave, level):
    """Linear-interpolated crossing times and directions (+1 rising, -1 falling)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def edge_times(time, wave, vdd, start, stop, low=0.2, high=0.8):
    """20-80% times of every transition of wave between start and stop."""
    result = []
    middle, directions = crossings(time, wave, vdd / 2)
    low_times, _ = crossings(time, wave, low * vdd)
    high_times, _ = crossings(time, wave, high * vdd)
    for centre in middle[(middle > start) & (middle < stop)]:
        before_low = low_times[np.argmin(abs(low_times - centre))]
        before_high = high_times[np.argmin(abs(high_times - centre))]
        result.append(abs(before_high - before_low))
    return np.array(result)


def check(raw, bits, vdd, slip=0):
    """Figures of the stream, whose bit 0 comes slip slots after the reset start's bit 0."""
    if slip < 0 or slip % 2:
        raise ValueError(f"the slip must be an even number of slots, got {slip!r}")
    time = raw["time"]
    unit = tx_stimulus.UNIT_INTERVAL
    q, ck8 = raw["v(q)"], raw["v(ck8)"]

    # ck8 edges at the mux, slot s of the stream starts on edge s (rising for even s)
    clock_times, clock_directions = crossings(time, ck8, vdd / 2)
    first = np.nonzero((clock_directions > 0) & (clock_times > tx_stimulus.FIRST_EDGE))[0][0]
    first_slot = 2 * tx_stimulus.FIRST_BIT_EDGES + slip
    slot_edges = clock_times[first + first_slot:first + first_slot + len(bits)]
    if len(slot_edges) < len(bits):
        raise RuntimeError("run too short for the bit count")

    # clock-to-q of every q transition
    q_times, q_directions = crossings(time, q, vdd / 2)
    delays, after_rise, q_rising = [], [], []
    for when, direction in zip(q_times, q_directions):
        if when < slot_edges[0] or when > slot_edges[-1] + unit:
            continue
        edge = np.searchsorted(slot_edges, when) - 1
        if edge < 0:
            continue
        delays.append(when - slot_edges[edge])
        after_rise.append(edge % 2 == 0)
        q_rising.append(direction > 0)
    delays, after_rise, q_rising = map(np.array, (delays, after_rise, q_rising))
    delay = float(np.median(delays))

    centres = slot_edges + delay + unit / 2
    received = (np.interp(centres, time, q) > vdd / 2).astype(int)
    errors = int(np.sum(received != np.array(bits)))

    # even bits start on ck8 rising; positive means even bits are longer
    widths = np.diff(slot_edges + np.where(np.arange(len(slot_edges)) % 2 == 0,
                                           np.mean(delays[after_rise]), np.mean(delays[~after_rise])))
    even_minus_odd = float(np.mean(widths[0::2]) - np.mean(widths[1::2]))

    edges = edge_times(time, q, vdd, slot_edges[0], slot_edges[-1] + unit)
    clock_q_times, _ = crossings(time, raw["v(clock_q)"], vdd / 2)
    # distance from every data edge to the nearest dummy-mux clock edge, ideally half a bit
    data_times = q_times[(q_times > slot_edges[1]) & (q_times < slot_edges[-2])]
    offsets = [min(abs(clock_q_times - when)) for when in data_times]

    return {
        "serial_bits": len(bits),
        "serial_errors": errors,
        "first_bit_time": slot_edges[0] + delay,
        "mux2_delay": delay,
        "mux2_delay_ck8_rise": float(np.mean(delays[after_rise])),
        "mux2_delay_ck8_fall": float(np.mean(delays[~after_rise])),
        "dcd": even_minus_odd,
        "mux2_delay_rise_minus_fall": float(np.mean(delays[after_rise]) - np.mean(delays[~after_rise])),
        "rise_fall_skew": float(np.mean(delays[q_rising]) - np.mean(delays[~q_rising])),
        "q_jitter_pp": float(np.ptp(delays)),
        "q_edge_2080_max": float(edges.max()),
        "q_edge_2080_mean": float(edges.mean()),
        "clock_to_data_offset_min": float(min(offsets)),
        "clock_to_data_offset_max": float(max(offsets)),
    }


def phases(raw, vdd):
    """ck8 edges, mod 2, 4 and 8, on which ck4, ck2 and ck1 rise after the reset start's first edge."""
    outputs = [raw[f"v({name})"] for name in ("ck4", "ck2", "ck1")]
    return divider_start.chain_phases(raw["time"], raw["v(ck8)"], outputs, vdd / 2,
                                      tx_stimulus.FIRST_EDGE)


def _delays(later, earlier, limit):
    """Each later edge after the last earlier edge before it; every gap must lie within limit."""
    index = np.searchsorted(earlier, later) - 1
    keep = index >= 0
    gaps = later[keep] - earlier[index[keep]]
    if gaps.size == 0 or np.any(gaps > limit):
        raise ValueError(f"an edge comes more than {limit * 1e12:.1f} ps after its clock")
    return gaps


def clock_figures(raw, vdd, start, stop):
    """Divider delay, the retime's clock-to-q and where ck4 captures the lines launched on ck2w.

    The lines launched on a ck2w edge are captured on the second ck4 rise after it, the first
    one coming about 30 ps after the edge.
    """
    time, half = raw["time"], vdd / 2

    def edges(name, direction):
        found = measure.crossings(time, raw[f"v({name})"], half, direction)
        return found[(found > start) & (found < stop)]

    ck8_rises, ckq_falls = edges("ck8", "rise"), edges("ckq", "fall")
    ck4_rises, ck2w = edges("ck4", "rise"), edges("ck2w", "both")
    ck2 = edges("ck2", "both")
    period = tx_stimulus.CK8_PERIOD
    index = np.searchsorted(ck4_rises, ck2w)
    keep = index + 1 < ck4_rises.size
    captures = ck4_rises[index[keep] + 1] - ck2w[keep]
    lines = [raw[f"v(d{line})"] for line in range(4)]
    setup, hold = measure.capture_window(time, raw["v(ck4)"], lines, half, start, stop)
    return {
        "ck4_delay_ps": float(np.median(_delays(ck4_rises, ck8_rises, period))) * 1e12,
        "ck2_delay_ps": float(np.median(_delays(ck2, ck8_rises, period))) * 1e12,
        "retime_clock_to_q_ps": float(np.median(_delays(ck2w, ckq_falls, period / 2))) * 1e12,
        "ck2w_after_ck2_ps": float(np.median(_delays(ck2w, ck2, 2 * period))) * 1e12,
        "word_capture_ps": float(np.median(captures)) * 1e12,
        "word_capture_spread_ps": float(np.ptp(captures)) * 1e12,
        "word_arrival_ps": lane.word_arrival(time, raw["v(ck2w)"], lines, half, start, stop) * 1e12,
        "word_setup_min_ps": setup * 1e12,
        "word_hold_min_ps": hold * 1e12,
    }


def deck_path(folder, corner, start=None, release=None):
    """The committed deck is the tt one from reset; every other stays in its run folder."""
    if start is None and release is None and corner == "tt":
        return DECK
    return Path(folder) / "deck" / DECK.name


def run_vdd(corner, params):
    return float(dict(item.split("=", 1) for item in params).get("vdd", spice.corner_values(corner)["vdd"]))


def composed(text, corner, params=()):
    """The deck with the corner header, its cells and the kit's schematic cells with wire loads.

    The kit cells are the schematic ones that the lane uses, which also run about four times
    faster than the extracted ones.
    """
    text = re.sub(r"\$ROOT\b", str(spice.ROOT), text)
    title, _, body = text.partition("\n")
    header = spice.corner_header(corner)
    for item in params:
        name, value = item.split("=", 1)
        if name == "temp":
            header = re.sub(r"^\.temp .*$", f".temp {float(value):g}", header, flags=re.M)
            continue
        header = re.sub(rf"^\.param {name}=.*$", f".param {name}={value}", header, flags=re.M)
        if f".param {name}=" not in header:
            header += f".param {name}={value}\n"
    cells = re.search(r"^\*\s*cells:\s*(.+)$", text, re.M).group(1).split()
    kit = re.search(r"^\*\s*kit schematic:\s*(.+)$", text, re.M).group(1).split()
    return (title + "\n" + header + spice.cells_text(cells)
            + spice.kit_schematic_cells(kit, wire_loads=True) + body)


def run(corner, bits, folder, start=None, params=(), release=None):
    """Writes and runs one deck, then checks it."""
    folder = Path(folder)
    vdd = run_vdd(corner, params)
    deck = deck_path(folder, corner, start, release)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text(bits, lane.WORD_CLOCK_PAIRS[corner], start, vdd, release))
    try:
        spice.run(composed(deck.read_text(), corner, params), folder, DECK.stem)
    except spice.SimulationError as error:
        raise RuntimeError(f"simulation failed in {folder}: {error}") from error
    return measure_run(folder, bits, vdd, start)


def measure_run(folder, bits, vdd, start=None):
    """Figures of a run; after a reset the dividers' phase, found in the run, gives the slip."""
    raw = spice.read_raw(Path(folder) / "tx_serializer_tb.raw")
    found = phases(raw, vdd)
    if start is None:
        if found not in ((0, 0, 0), (1, 1, 1)):
            raise ValueError(f"dividers left reset on different ck8 edges, phases {found}")
        slip = 2 * found[1]
    else:
        slip = stream_slip(start)
    figures = check(raw, bits, vdd, slip)
    for name, phase in zip(("ck4", "ck2", "ck1"), found):
        figures[f"{name}_phase"] = phase
    figures["slip"] = slip
    stop = raw["time"][-1] - tx_stimulus.CK8_PERIOD
    figures.update(clock_figures(raw, vdd, tx_stimulus.FIRST_BIT_TIME, stop))
    return figures


def cases(which):
    """(name, start, release) of each case: the reset releases, the forced starts, or both."""
    releases = [(f"release_{(release - tx_stimulus.RESET_RELEASE) * 1e12:.0f}ps", None, release)
                for release in RELEASES]
    forced = [(f"start_{divider_start.start_name(start)}", start, None)
              for start in divider_start.CASES]
    return {"releases": releases, "starts": forced, "all": releases + forced}[which]


def run_cases(args, bits, folder, which):
    """Every case of the set; one fails on a simulation failure, a wrong phase or any bit error."""
    return report(run_set([(args.corner, tuple(args.param), Path(folder), which)], bits, args.jobs))


def run_set(conditions, bits, jobs):
    """Runs the cases of every (corner, params, folder, which), jobs at a time."""
    work = [(corner, params, folder, case) for corner, params, folder, which in conditions
            for case in cases(which)]

    def one(item):
        corner, params, folder, (name, start, release) = item
        try:
            return run(corner, bits, folder / name, start, params, release), None
        except (RuntimeError, ValueError, IndexError, OSError) as error:
            return None, error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(zip(work, pool.map(one, work)))


def report(results):
    """Prints one line a case and the totals; returns 1 when any case failed."""
    failed = 0
    setups, holds = [], []
    print("condition                 case             ck4 ck2 ck1  slip  bits  errors  setup  hold")
    for (corner, params, folder, (name, start, _)), (figures, error) in results:
        label = " ".join([corner, *params])
        if error is not None:
            print(f"{label:25s} {name:16s} failed: {error}")
            failed += 1
            continue
        found = tuple(figures[f"{clock}_phase"] for clock in ("ck4", "ck2", "ck1"))
        wrong = figures["serial_errors"] > 0
        if start is not None:
            wrong = wrong or found != divider_start.expected_phases(start)
        failed += wrong
        setups.append(figures["word_setup_min_ps"])
        holds.append(figures["word_hold_min_ps"])
        print(f"{label:25s} {name:16s} {found[0]:3d} {found[1]:3d} {found[2]:3d}  {figures['slip']:4d}  "
              f"{figures['serial_bits']:4d}  {figures['serial_errors']:6d}  "
              f"{figures['word_setup_min_ps']:5.1f}  {figures['word_hold_min_ps']:5.1f}"
              f"{'  FAILED' if wrong else ''}")
    print(f"cases = {len(results)}")
    print(f"cases_failed = {failed}")
    if setups:
        print(f"word_setup_min_ps = {min(setups):.4g}")
        print(f"word_hold_min_ps = {min(holds):.4g}")
    return 1 if failed else 0


def every_condition(bits, folder, jobs):
    """Every release and start at each of CONDITIONS, then the clock relation from each reset run."""
    conditions = [(corner, params, Path(folder, name), "all") for name, corner, params in CONDITIONS]
    results = run_set(conditions, bits, jobs)
    status = report(results)
    print("\ncondition                 ck4 delay  retime ck-to-q  capture after ck2w  arrival")
    for (corner, params, _, (name, _, release)), (figures, _) in results:
        if figures is None or name != cases("releases")[0][0]:
            continue
        print(f"{' '.join([corner, *params]):25s} {figures['ck4_delay_ps']:9.1f}  "
              f"{figures['retime_clock_to_q_ps']:14.1f}  {figures['word_capture_ps']:18.1f}  "
              f"{figures['word_arrival_ps']:7.1f}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--bits", type=int, default=BIT_COUNT)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, overrides a corner parameter")
    parser.add_argument("--check-only", action="store_true", help="read the raw file of an earlier run")
    parser.add_argument("--start", default=None,
                        help="dividers start unreset as q4q2q1 (for example 011), or 'all' for every start")
    parser.add_argument("--releases", action="store_true",
                        help="the reset release at four places over one ck8 period")
    parser.add_argument("--all", action="store_true", help="every reset release and every start")
    parser.add_argument("--conditions", action="store_true",
                        help="--all at every condition of CONDITIONS, for make serializer")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time in a set of cases")
    args = parser.parse_args(argv)

    bits = prbs7(args.bits)
    folder = Path(args.folder or ROOT / "build" / "sim" / "tx_serializer_tb" / args.corner)
    if args.conditions:
        return every_condition(bits, args.folder or ROOT / "build" / "serializer", args.jobs)
    if args.all or args.releases or args.start == "all":
        which = "all" if args.all else "releases" if args.releases else "starts"
        return run_cases(args, bits, folder, which)
    start = divider_start.parse_start(args.start) if args.start else None
    vdd = run_vdd(args.corner, args.param)
    try:
        if args.check_only:
            figures = measure_run(folder, bits, vdd, start)
        else:
            figures = run(args.corner, bits, folder, start, args.param)
    except (RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if start is not None and figures["ck1_phase"] != divider_start.expected_phases(start)[2]:
        print(f"dividers did not start at {args.start}", file=sys.stderr)
        return 1
    return 0 if figures["serial_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
