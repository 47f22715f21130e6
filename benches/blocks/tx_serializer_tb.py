"""Writes tx_serializer_tb.sp, runs it at one corner and checks the 16 Gb/s stream against the PRBS7 bits."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhalane import divider_start, sim, spice, tx_stimulus  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "tx_serializer_tb.sp"
BIT_COUNT = 80
QUADRATURE = tx_stimulus.CK8_PERIOD / 4
DIVIDERS = ("Xdiv4", "Xdiv2", "Xdiv1")


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, MSB out first."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def word_sources(bits, delay=0.0):
    """Word-stage lines as tx_stimulus writes them, each change moved later by delay."""
    if delay == 0.0:
        return tx_stimulus.word_stage_sources(bits)
    text = []
    for line in range(tx_stimulus.GROUP):
        first_change = (tx_stimulus.LINE_CHANGE_RISE if line in tx_stimulus.RISE_LINES
                        else tx_stimulus.LINE_CHANGE_FALL) + delay
        levels = [1 - int(bit) for bit in bits[line::tx_stimulus.GROUP]]
        points = tx_stimulus.line_breakpoints(levels, first_change)
        text.append(tx_stimulus.source_text(f"w{line}", f"w{line}_source", points))
        text.append(f"Xw{line} 0 vdd w{line}_source w{line} INVx2_ASAP7_75t_L")
    return "\n".join(text) + "\n"


def stream_slip(start):
    """Serial bits by which a forced start delays the stream: two for every ck8 period of ck2's phase."""
    return 0 if start is None else 2 * divider_start.expected_phases(start)[1]


def deck_text(bits, start=None, vdd=None):
    """The bench deck; with start (q4, q2, q1) the dividers are never reset and begin in that state.

    The word lines stand for the word path, which runs on the TX ck2, so they move with
    ck2's phase and the stream comes out stream_slip(start) bits late.
    """
    slip = stream_slip(start)
    stop = tx_stimulus.FIRST_BIT_TIME + (len(bits) + slip + 2) * tx_stimulus.UNIT_INTERVAL
    if start is None:
        reset = tx_stimulus.reset_source()
        forced = ""
    else:
        reset = f"* held low, dividers start at {divider_start.start_name(start)}\nVrst_source rst_source 0 0\n"
        forced = divider_start.initial_conditions(DIVIDERS, start, vdd)
    words = word_sources(bits, slip * tx_stimulus.UNIT_INTERVAL)
    return f"""tx serializer, divider chain, kit word stage, tx_mux4 and tx_mux2 on PRBS7
* cells: analog/clock_divider.sp analog/tx_mux4.sp analog/tx_mux2.sp benches/kit_word_stage.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L INVx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L AOI22xp5_ASAP7_75t_L
* written by benches/blocks/tx_serializer_tb.py
Vdd vdd 0 {{vdd}}

* ck8 I and Q through kit inverter chains
{tx_stimulus.ck8_sources("ck8")}{tx_stimulus.ck8_sources("ckq", phase=QUADRATURE)}Xck8a 0 vdd ck8_source ck8_mid INVx2_ASAP7_75t_L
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

* divider chain
Xdiv4 ck8 ck8b rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider
Cck1 ck1 0 {{2f*cap_scale}}
Cck1b ck1b 0 {{2f*cap_scale}}

* word stage inputs
{words}
* serializer
Xword w0 w1 w2 w3 w4 w5 w6 w7 ck2 ck2b d0 d1 d2 d3 vdd 0 kit_word_stage
Xmux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd 0 tx_mux4
Xmux2 q0 q1 ck8 ck8b q vdd 0 tx_mux2
Xload 0 vdd q q_load INVx3_ASAP7_75t_L

* dummy clock mux on ck8 Q
Xclock vdd 0 ckq ckqb clock_q vdd 0 tx_mux2
Xclock_load 0 vdd clock_q clock_load INVx3_ASAP7_75t_L
{forced}
.control
save v(q) v(ck8) v(ck8b) v(ck4) v(ck2) v(ck1) v(rst) v(d0) v(q0) v(q1) v(clock_q) v(ckq)
tran 0.5p {stop * 1e12:.1f}p
write tx_serializer_tb.raw v(q) v(ck8) v(ck8b) v(ck4) v(ck2) v(ck1) v(rst) v(d0) v(q0) v(q1) v(clock_q) v(ckq)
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


def run(corner, bits, folder, start=None, params=()):
    """Writes and runs one deck, then checks it; a forced start's deck stays in its run folder."""
    folder = Path(folder)
    vdd = float(dict(item.split("=", 1) for item in params).get("vdd", spice.corner_values(corner)["vdd"]))
    deck = DECK if start is None else folder / "deck" / DECK.name
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text(bits, start, vdd))
    argv = [str(deck), "--corner", corner, "--folder", str(folder)]
    for item in params:
        argv += ["--param", item]
    if sim.main(argv):
        raise RuntimeError(f"simulation failed in {folder}")
    return measure_run(folder, bits, vdd, start)


def measure_run(folder, bits, vdd, start=None):
    raw = spice.read_raw(Path(folder) / "tx_serializer_tb.raw")
    figures = check(raw, bits, vdd, stream_slip(start))
    for name, phase in zip(("ck4", "ck2", "ck1"), phases(raw, vdd)):
        figures[f"{name}_phase"] = phase
    return figures


def starts(args, bits, folder):
    """Every divider start; a case fails on a simulation failure, a wrong phase or any bit error."""
    failed = 0
    print("start  ck4 ck2 ck1  slip  bits  errors")
    for start in divider_start.CASES:
        name = divider_start.start_name(start)
        try:
            figures = run(args.corner, bits, Path(folder, f"start_{name}"), start, args.param)
        except (RuntimeError, ValueError, IndexError, OSError) as error:
            print(f"{name}   failed: {error}", flush=True)
            failed += 1
            continue
        found = tuple(figures[f"{clock}_phase"] for clock in ("ck4", "ck2", "ck1"))
        wrong = found != divider_start.expected_phases(start) or figures["serial_errors"] > 0
        failed += wrong
        print(f"{name}    {found[0]}   {found[1]}   {found[2]}  {stream_slip(start):4d}  "
              f"{figures['serial_bits']:4d}  {figures['serial_errors']:6d}{'  FAILED' if wrong else ''}",
              flush=True)
    print(f"start_cases = {len(divider_start.CASES)}")
    print(f"start_cases_failed = {failed}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--bits", type=int, default=BIT_COUNT)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, overrides a corner parameter")
    parser.add_argument("--check-only", action="store_true", help="read the raw file of an earlier run")
    parser.add_argument("--start", default=None,
                        help="dividers start unreset as q4q2q1 (for example 011), or 'all' for every start")
    args = parser.parse_args(argv)

    bits = prbs7(args.bits)
    folder = Path(args.folder or ROOT / "build" / "sim" / "tx_serializer_tb" / args.corner)
    if args.start == "all":
        return starts(args, bits, folder)
    start = divider_start.parse_start(args.start) if args.start else None
    vdd = spice.corner_values(args.corner)["vdd"]
    if args.check_only:
        figures = measure_run(folder, bits, vdd, start)
    else:
        try:
            figures = run(args.corner, bits, folder, start, args.param)
        except RuntimeError as error:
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
