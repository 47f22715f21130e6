#!/usr/bin/env python3
"""Whole-lane transistor bench: PRBS7 through pads and coupled channels, compared bit by bit."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bhalane import measure, prbs, spice, tx_stimulus  # noqa: E402

UI = 62.5e-12
CK8_PERIOD = 2 * UI
SETTLE_BITS = 40
COMPARED_BITS = 160
NEIGHBOURS = 15
VREF = 0.175
BIAS_CURRENT = 20e-6
EDGE = 10e-12

# Trim and delay codes until the logic trains them on the model: mid-scale trims, and the
# delay code that centres the tt eye, found with benches/lane.py --sweep-delay at tt.
TRIM_CODE = 32
DELAY_CODE = 10

LEAF_CELLS = ["clock_divider", "tx_mux4", "tx_mux2", "tx_predriver", "tx_driver", "pad",
              "rx_termination", "rx_input_switch", "rx_comparator", "rx_trim_dac", "rx_bias",
              "rx_demux", "rx_clock_receiver", "rx_delay_line", "rx_clock_buffer", "package"]
KIT_CELLS = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]


def corner_setting():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    values = spice.corner_values(corner)
    if os.environ.get("SIGNOFF_VDD"):
        values["vdd"] = float(os.environ["SIGNOFF_VDD"])
    return corner, values


def pwl(name, node, levels, start, ui, high, edge=EDGE):
    """A PWL source holding levels[k] from start + k*ui, with linear edges."""
    points = [(0.0, levels[0] * high)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = start + index * ui
            points.append((at - edge / 2, levels[index - 1] * high))
            points.append((at + edge / 2, levels[index] * high))
    body = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"{name} {node} 0 PWL({body})\n"


def through_inverter(name, source_node, node, supply="vdd_bench"):
    return f"X{name} 0 {supply} {source_node} {node} INVx2_ASAP7_75t_L\n"


def static_input(name, node, level, vdd):
    """A static control through a kit inverter, so the pin sees a real driver."""
    return (f"V{name} {name}_src 0 {vdd * (1 - level):.4f}\n"
            + f"X{name} 0 vdd_bench {name}_src {node} INVx1_ASAP7_75t_L\n")


def clock_pair(prefix, delay, vdd):
    """True and complement 8 GHz clocks through matched kit inverter chains."""
    half = CK8_PERIOD / 2
    width = half - EDGE
    text = ""
    for suffix, offset in (("", 0.0), ("b", half)):
        src = f"{prefix}{suffix}_src"
        text += (f"V{prefix}{suffix} {src} 0 PULSE(0 {vdd:.4f} {delay + offset:.4e} {EDGE:.1e} "
                 f"{EDGE:.1e} {width:.4e} {CK8_PERIOD:.4e})\n")
        text += f"X{prefix}{suffix}_1 0 vdd_bench {src} {prefix}{suffix}_m INVx2_ASAP7_75t_L\n"
        text += f"X{prefix}{suffix}_2 0 vdd_bench {prefix}{suffix}_m {prefix}{suffix}_n INVx4_ASAP7_75t_L\n"
        text += f"X{prefix}{suffix}_3 0 vdd_bench {prefix}{suffix}_n {prefix}{suffix} INVx4_ASAP7_75t_L\n"
    return text


def neighbour_patterns(count, length):
    """Own PRBS7 phases and PRBS15 segments, none equal to the victim's phase."""
    patterns = []
    for index in range(count):
        if index % 2 == 0:
            patterns.append(prbs.prbs15(length + 1000 * (index + 1))[1000 * (index + 1):])
        else:
            patterns.append(prbs.prbs_phase("prbs7", length, offset=9 * index + 17))
    return patterns


def bench(bits, vdd, delay_code, trim_code, stop):
    """The bench around tx_slice, channels, package and rx_slice."""
    text = "* supplies, one for each block group\n"
    for name in ("vdd_bench", "vdd_tx_data", "vdd_tx_clock", "vdd_rx_data", "vdd_rx_clock",
                 "vdd_neighbours"):
        text += f"V{name} {name} 0 {vdd:.4f}\n"
    text += f"Vvddq_board vddq_board 0 {vdd:.4f}\n"
    text += "Xpackage vddq_board vddq 0 package\n"
    text += "Vsense_data vddq vddq_data 0\nVsense_clock vddq vddq_clock 0\n"

    text += "\n* quadrature 8 GHz clock\n"
    text += clock_pair("ck8i", 0.0, vdd)
    text += clock_pair("ck8q", CK8_PERIOD / 4, vdd)

    text += "\n* divider resets\n"
    rst_tx = [1] * 1 + [0] * 2
    text += pwl("Vrst_tx", "rst_tx_src", [1 - level for level in rst_tx],
                tx_stimulus.RESET_RELEASE, tx_stimulus.RESET_RELEASE, vdd)
    text += through_inverter("rst_tx", "rst_tx_src", "rst_tx")
    rx_release = tx_stimulus.RESET_RELEASE + SETTLE_BITS * UI
    text += pwl("Vrst_rx", "rst_rx_src", [0, 1, 1], rx_release, rx_release, vdd)
    text += through_inverter("rst_rx", "rst_rx_src", "rst_rx")

    text += "\n* word stage and transmitters\n"
    text += tx_stimulus.word_stage_sources(bits, vdd)
    text += ("Xword w0 w1 w2 w3 w4 w5 w6 w7 ck2_tx ck2b_tx d0 d1 d2 d3 vdd_bench 0 "
             "kit_word_stage\n")
    text += ("Xtx d0 d1 d2 d3 ck8i ck8ib ck8q ck8qb rst_tx ck4_tx ck4b_tx ck2_tx ck2b_tx "
             "ck1_tx ck1b_tx pad_near_data pad_near_clock vdd_tx_data vdd_tx_clock "
             "vddq_data vddq_clock 0 tx_slice\n")

    text += "\n* neighbour drivers on the shared vddq\n"
    patterns = neighbour_patterns(NEIGHBOURS, len(bits))
    start = tx_stimulus.serial_start(vdd)
    for index, pattern in enumerate(patterns):
        # Start half of them high so the package begins near its mean current.
        levels = [index % 2] + list(pattern)
        node = f"nb{index}"
        text += pwl(f"Vnb{index}", f"{node}_src", [1 - level for level in levels],
                    start - UI, UI, vdd)
        text += through_inverter(f"nb{index}_in", f"{node}_src", f"{node}_a", "vdd_neighbours")
        text += f"Xnb{index}_pre {node}_a {node}_pu_n {node}_pd vdd_neighbours 0 tx_predriver\n"
        text += f"Xnb{index}_drv {node}_pu_n {node}_pd {node}_pad vddq 0 tx_driver\n"
        text += f"Xnb{index}_near {node}_pad 0 pad\n"
    for index in range(4, NEIGHBOURS):
        text += f"Xnb{index}_term nb{index}_pad 0 rx_termination\n"

    text += "\n* channels: data line between neighbours 0 and 1, clock line between 2 and 3\n"
    text += "Xch_data nb0_pad pad_near_data nb1_pad nb0_far pad_far_data nb1_far 0 channel\n"
    text += "Xch_clock nb2_pad pad_near_clock nb3_pad nb2_far pad_far_clock nb3_far 0 channel\n"
    for index in range(4):
        text += f"Xnb{index}_fpad nb{index}_far 0 pad\nXnb{index}_fterm nb{index}_far 0 rx_termination\n"

    text += "\n* receiver controls\n"
    text += f"Vref_src vref_src 0 {VREF}\nRref vref_src vref 1k\nCref vref 0 1p\n"
    text += f"Ibias ibias 0 {BIAS_CURRENT}\n"
    text += static_input("cal", "cal", 0, vdd)
    for comparator in "ab":
        for bit in range(6):
            text += static_input(f"trim{comparator}{bit}", f"trim{comparator}{bit}",
                                 (trim_code >> bit) & 1, vdd)
    for bit in range(5):
        text += static_input(f"code{bit}", f"code{bit}", (delay_code >> bit) & 1, vdd)
    text += ("Xrx pad_far_data pad_far_clock vref ibias cal "
             "trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 "
             "code0 code1 code2 code3 code4 rst_rx qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 ck_rx ck2_rx "
             "ck2b_rx ck1_rx vdd_rx_data vdd_rx_clock 0 rx_slice\n")
    for name in ("qa0", "qa1", "qa2", "qa3", "qb0", "qb1", "qb2", "qb3"):
        text += f"X{name}_load 0 vdd_bench {name} {name}_load INVx1_ASAP7_75t_L\n"

    saved = ["pad_far_data", "pad_near_data", "pad_far_clock", "vddq", "ck_rx", "ck2_rx",
             "qa0", "qa1", "qa2", "qa3", "qb0", "qb1", "qb2", "qb3"]
    currents = ["vsense_data", "vsense_clock", "vvdd_tx_data", "vvdd_tx_clock", "vvdd_rx_data",
                "vvdd_rx_clock"]
    vectors = " ".join([f"v({node})" for node in saved] + [f"i({source})" for source in currents])
    text += f"""
.options method=gear maxord=2
.control
tran 1p {stop:.4e} 0 1p
rusage totcputime
write lane.raw {vectors}
.endc
"""
    return text, patterns


def deck(bits, corner, vdd, delay_code, trim_code, stop):
    header_path = os.environ.get("SIGNOFF_HEADER")
    header = Path(header_path).read_text() if header_path else spice.corner_header(corner)
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if netlist_path:
        cells = Path(netlist_path).read_text()
    else:
        cells = spice.cells_text([f"analog/{name}.sp" for name in LEAF_CELLS])
    levels = "".join(f".include {ROOT / path}\n" for path in
                     ("analog/tx_slice.sp", "analog/rx_slice.sp", "channel/channel.sp",
                      "benches/kit_word_stage.sp"))
    body, patterns = bench(bits, vdd, delay_code, trim_code, stop)
    kit = spice.kit_cells(KIT_CELLS + tx_stimulus.KIT_CELLS)
    return ("bhalane lane\n" + header + cells + kit + levels + body + ".end\n"), patterns


def received_bits(raw, vdd, rx_start):
    """Demux outputs read once per RX ck2 period, interleaved A0 B0 A1 B1 ..."""
    t = raw["time"]
    edges = measure.crossings(t, raw["v(ck2_rx)"], vdd / 2, "fall")
    edges = edges[(edges > rx_start) & (edges < t[-1] - 50e-12)]
    if len(edges) < COMPARED_BITS // 8:
        raise ValueError(f"only {len(edges)} RX ck2 periods after settling")
    streams = [measure.sample(t, raw[f"v({name})"], edges) > vdd / 2
               for name in ("qa0", "qa1", "qa2", "qa3", "qb0", "qb1", "qb2", "qb3")]
    return measure.interleave([stream.astype(np.uint8) for stream in streams]), edges


def energy(raw, vdd, start, stop, bits):
    t = raw["time"]
    data = [(vdd, -raw["i(vvdd_tx_data)"]), (vdd, -raw["i(vvdd_rx_data)"]),
            (raw["v(vddq)"], raw["i(vsense_data)"])]
    clock = [(vdd, -raw["i(vvdd_tx_clock)"]), (vdd, -raw["i(vvdd_rx_clock)"]),
             (raw["v(vddq)"], raw["i(vsense_clock)"])]
    data_energy = measure.energy_per_bit(t, data, start, stop, bits)
    clock_energy = measure.energy_per_bit(t, clock, start, stop, bits)
    return data_energy + clock_energy / 16


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--delay-code", type=int, default=DELAY_CODE)
    parser.add_argument("--trim-code", type=int, default=TRIM_CODE)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    args = parser.parse_args(argv)

    corner, values = corner_setting()
    vdd = values["vdd"]
    total_bits = tx_stimulus.bits_needed(SETTLE_BITS + COMPARED_BITS + 48)
    bits = prbs.prbs7(total_bits)
    stop = tx_stimulus.serial_start(vdd) + (total_bits - 8) * UI
    text, patterns = deck(bits, corner, vdd, args.delay_code, args.trim_code, stop)

    log = spice.run(text, args.folder, name="lane", minutes=60)
    raw = spice.read_raw(Path(args.folder) / "lane.raw")
    t = raw["time"]

    rx_start = tx_stimulus.RESET_RELEASE + SETTLE_BITS * UI + 8 * UI
    received, sample_times = received_bits(raw, vdd, rx_start)
    received = received[:COMPARED_BITS] if len(received) >= COMPARED_BITS else received
    errors, compared, latency = measure.compare_bits(bits, received, len(bits) - len(received))
    window_start, window_stop = sample_times[0] - 16 * UI, sample_times[0] - 16 * UI + compared * UI

    serial0 = tx_stimulus.serial_start(vdd)
    t0 = measure.find_t0(t, raw["v(pad_far_data)"], bits, UI, VREF, serial0, 8 * UI)
    eye_height, eye_width, phase = measure.pad_eye(t, raw["v(pad_far_data)"], bits, t0, UI, VREF)
    ripple = measure.peak_to_peak(t, raw["v(vddq)"], window_start, window_stop)
    energy_per_bit = energy(raw, vdd, window_start, window_stop, compared)
    duty_start = measure.duty_cycle(t, raw["v(ck_rx)"], vdd / 2, window_start, window_start + 10 * CK8_PERIOD)
    duty_end = measure.duty_cycle(t, raw["v(ck_rx)"], vdd / 2, window_stop - 10 * CK8_PERIOD, window_stop)
    spread = measure.crossing_spread(t, raw["v(pad_far_clock)"], VREF, CK8_PERIOD, window_start,
                                     window_stop, "rise")
    switching = sum(1 for pattern in patterns if len(set(pattern[:compared])) == 2)
    cpu = measure.cpu_seconds(log)

    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {compared}")
    print(f"latency_bits = {latency}")
    print(f"neighbour_drivers = {switching}")
    print(f"pad_eye_height_mv = {eye_height * 1e3:.2f}")
    print(f"pad_eye_width_ui = {eye_width:.3f}")
    print(f"pad_eye_phase_ps = {phase * 1e12:.2f}")
    print(f"supply_ripple_mv = {ripple * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy_per_bit * 1e12:.4f}")
    print(f"rx_duty_start_pct = {duty_start * 100:.2f}")
    print(f"rx_duty_end_pct = {duty_end * 100:.2f}")
    print(f"clock_pad_spread_ps = {spread * 1e12:.2f}")
    print(f"delay_code = {args.delay_code}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / compared:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
