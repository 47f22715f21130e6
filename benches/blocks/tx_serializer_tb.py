"""Writes tx_serializer_tb.sp, runs it at one corner and checks the 16 Gb/s stream against the PRBS7 bits."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhalane import sim, spice, tx_stimulus  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "tx_serializer_tb.sp"
BIT_COUNT = 80
QUADRATURE = tx_stimulus.CK8_PERIOD / 4


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, MSB out first."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def deck_text(bits):
    stop = tx_stimulus.FIRST_BIT_TIME + (len(bits) + 2) * tx_stimulus.UNIT_INTERVAL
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
{tx_stimulus.reset_source()}Xrsta 0 vdd rst_source rst_mid INVx1_ASAP7_75t_L
Xrstb 0 vdd rst_mid rst INVx2_ASAP7_75t_L

* divider chain
Xdiv4 ck8 ck8b rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider
Cck1 ck1 0 {{2f*cap_scale}}
Cck1b ck1b 0 {{2f*cap_scale}}

* word stage inputs
{tx_stimulus.word_stage_sources(bits)}
* serializer
Xword w0 w1 w2 w3 w4 w5 w6 w7 ck2 ck2b d0 d1 d2 d3 vdd 0 kit_word_stage
Xmux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd 0 tx_mux4
Xmux2 q0 q1 ck8 ck8b q vdd 0 tx_mux2
Xload 0 vdd q q_load INVx3_ASAP7_75t_L

* dummy clock mux on ck8 Q
Xclock vdd 0 ckq ckqb clock_q vdd 0 tx_mux2
Xclock_load 0 vdd clock_q clock_load INVx3_ASAP7_75t_L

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


def check(raw, bits, vdd):
    time = raw["time"]
    unit = tx_stimulus.UNIT_INTERVAL
    q, ck8 = raw["v(q)"], raw["v(ck8)"]

    # ck8 edges at the mux, slot s of the stream starts on edge s (rising for even s)
    clock_times, clock_directions = crossings(time, ck8, vdd / 2)
    first = np.nonzero((clock_directions > 0) & (clock_times > tx_stimulus.FIRST_EDGE))[0][0]
    first_slot = 2 * tx_stimulus.FIRST_BIT_EDGES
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--bits", type=int, default=BIT_COUNT)
    parser.add_argument("--check-only", action="store_true", help="read the raw file of an earlier run")
    args = parser.parse_args(argv)

    bits = prbs7(args.bits)
    folder = Path(args.folder or ROOT / "build" / "sim" / "tx_serializer_tb" / args.corner)
    if not args.check_only:
        DECK.write_text(deck_text(bits))
        status = sim.main([str(DECK), "--corner", args.corner, "--folder", str(folder)])
        if status:
            return status
    raw = spice.read_raw(folder / "tx_serializer_tb.raw")
    figures = check(raw, bits, spice.corner_values(args.corner)["vdd"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures["serial_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
