"""Delay-line code steps launched across a whole clock period, checked for runts on ck to ck1.

python3 benches/blocks/delay_runt_tb.py --corner ss

The Gray code moves one step at a time across the three row boundaries (7 and 8, 15 and 16,
23 and 24), up and down, and each move is launched at its own phase of the 125 ps clock
period, so some land inside the setup and hold window of the line's code register. The line
drives the clock buffer, whose ck and ckb run the three RX dividers as in the slice. The bench
prints the narrowest high or low phase of ck, ck4, ck2 and ck1 after reset, and counts ck1
half periods shorter than 90% of 500 ps as runts.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhalane import floorplan_loads, measure, spice  # noqa: E402

PERIOD = 125e-12
EDGE = 15e-12
RESET_RELEASE = 0.55e-9
START = 1.5e-9
HOLD = 3
PHASES = 8
PAIRS = [(7, 8), (15, 16), (23, 24)]
RUNT_FRACTION = 0.9

CELLS = ["rx_bias", "rx_delay_line", "rx_clock_buffer", "clock_divider"]
KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx3_ASAP7_75t_L"]


def gray(code):
    return code ^ (code >> 1)


def moves():
    """(launch time, code) of every move: each pair stepped up and down at PHASES phases."""
    sequence = []
    slot = 0
    for pair_index, (low, high) in enumerate(PAIRS):
        # walk to the pair's lower code one step at a time, untimed
        if sequence:
            code = sequence[-1][1]
            while code != low:
                code += 1 if code < low else -1
                sequence.append((START + slot * HOLD * PERIOD + PERIOD / 2, code))
                slot += 1
        for index in range(2 * PHASES):
            phase = (index // 2 + (index % 2) / 2 + pair_index / (2 * len(PAIRS))) * PERIOD / PHASES
            code = high if index % 2 == 0 else low
            sequence.append((START + slot * HOLD * PERIOD + phase, code))
            slot += 1
    return sequence


def first_code():
    return PAIRS[0][0]


def code_sources(sequence):
    """Gray pins from PWL sources through kit inverters, which invert them."""
    text = ""
    for bit in range(5):
        level = (gray(first_code()) >> bit) & 1
        points = [f"0 {'0' if level else '{vdd}'}"]
        for time, code in sequence:
            value = (gray(code) >> bit) & 1
            if value != level:
                old, new = ("{vdd}", "0") if value else ("0", "{vdd}")
                points.append(f"{time * 1e12:.2f}p {old} {(time + 10e-12) * 1e12:.2f}p {new}")
                level = value
        body = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
        text += (f"Vcode{bit} code{bit}_n 0 PWL({body})\n"
                 f"Xcode{bit} 0 vdd code{bit}_n code{bit} INVx1_ASAP7_75t_L\n")
    return text


def deck(corner, stop):
    sequence = moves()
    return f"""delay-line code steps against ck1 runts
{spice.bench_netlist(corner, CELLS)}{floorplan_loads.include()}{spice.kit_schematic_cells(KIT)}
Vdd vdd 0 {{vdd}}
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* 8 GHz clock into the line through kit inverters
Vclock clock_source 0 PULSE({{vdd}} 0 0.1n {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Xclock1 0 vdd clock_source clock_m INVx2_ASAP7_75t_L
Xclock2 0 vdd clock_m ck_in INVx3_ASAP7_75t_L
Cw_ck_in ck_in 0 {{rx_wire_receiver_line*wire_scale*cap_scale}}

* line, buffer and the three RX dividers, reset until the clock runs
Xline ck_in code0 code1 code2 code3 code4 bias_dly ck_line vdd 0 rx_delay_line
Cw_ck_line ck_line 0 {{rx_wire_line_buffer*wire_scale*cap_scale}}
Xbuffer ck_line ck ckb vdd 0 rx_clock_buffer
Cw_ck ck 0 {{rx_wire_clock_tree*wire_scale*cap_scale}}
Cw_ckb ckb 0 {{rx_wire_clock_tree_b*wire_scale*cap_scale}}
Vrst rst 0 PWL(0 {{vdd}} {RESET_RELEASE * 1e12:.0f}p {{vdd}} {RESET_RELEASE * 1e12 + 20:.0f}p 0)
Xdiv4 ck ckb rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider

* comparator and demux clock inputs
Nca_p cka_n ck vdd vdd pmos_lvt l=20n nfin=16
Nca_n cka_n ck 0 0 nmos_lvt l=20n nfin=12
Nta vdd cka_n vdd vdd pmos_lvt l=20n nfin=64
Ncb_p ckb_n ckb vdd vdd pmos_lvt l=20n nfin=16
Ncb_n ckb_n ckb 0 0 nmos_lvt l=20n nfin=12
Ntb vdd ckb_n vdd vdd pmos_lvt l=20n nfin=64
Nda_p dka_n ck vdd vdd pmos_lvt l=20n nfin=2
Nda_n dka_n ck 0 0 nmos_lvt l=20n nfin=2
Ndb_p dkb_n ckb vdd vdd pmos_lvt l=20n nfin=2
Ndb_n dkb_n ckb 0 0 nmos_lvt l=20n nfin=2

* Gray code moves
{code_sources(sequence)}
.control
tran 0.5p {stop:.5e} 0 1p
write runt.raw v(ck) v(ck4) v(ck2) v(ck1) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
"""


def narrowest(t, v, level, start):
    """Shortest time between successive crossings of v after start."""
    edges = measure.crossings(t, v, level, "both")
    edges = edges[edges > start]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} crossings after {start:g} s")
    return float(np.diff(edges).min()), np.diff(edges)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "sim" / "delay_runt_tb" / args.corner)
    vdd = float(spice.corner_values(args.corner)["vdd"])
    sequence = moves()
    stop = sequence[-1][0] + HOLD * PERIOD + 1e-9
    spice.run(deck(args.corner, stop), folder, "runt", minutes=30)
    raw = spice.read_raw(folder / "runt.raw")
    t, level = raw["time"], vdd / 2

    settled = RESET_RELEASE + 8 * PERIOD
    widths = {}
    for node in ("ck", "ck4", "ck2", "ck1"):
        widths[node] = narrowest(t, raw[f"v({node})"], level, settled)
    half = 8 * PERIOD / 2
    runts = int(np.count_nonzero(widths["ck1"][1] < RUNT_FRACTION * half))
    ck_rises = measure.crossings(t, raw["v(ck)"], level, "rise")
    ck1_rises = measure.crossings(t, raw["v(ck1)"], level, "rise")
    counted = ck_rises[(ck_rises > ck1_rises[0]) & (ck_rises < ck1_rises[-1])].size
    for node, (width, _) in widths.items():
        print(f"narrowest_{node}_ps = {width * 1e12:.2f}")
    print(f"ck1_runts = {runts}")
    print(f"ck_per_ck1 = {counted / (ck1_rises.size - 1):.3f}")
    print(f"moves = {len(sequence)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"delay_runt_tb: {error}", file=sys.stderr)
        sys.exit(1)
