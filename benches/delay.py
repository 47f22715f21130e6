"""Delay-line code sweep through the clock buffer: python3 benches/delay.py

Every code from 0 to 31 is held for four cycles in one transient. The code pins change
40 ps before a hold and the line's own register takes them on its next rising output edge.
Edges that enter in the first cycle after that can still meet settling loads (reading them
moved the fall delay of codes 29 and 30 by 0.28 ps, delay bench at tt, schematic), so each
code is read on the input edges of the third cycle of its hold. The register takes the next
code on the first rising output edge after the pins change again, which must not come
before both read edges have left the line. At ss with doubled wires the line holds about
1.5 cycles of edges against about 2 allowed.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bhalane import floorplan_loads, measure, spice  # noqa: E402

PERIOD = 125e-12
EDGE = 15e-12
HOLD = 4
READ_CYCLE = 2
# The code pins change this long before each hold.
PIN_LEAD = 40e-12
START = 0.5e-9
CODES = list(range(32))
CELLS = ["rx_bias", "rx_delay_line", "rx_clock_buffer", "clock_divider"]
KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx3_ASAP7_75t_L"]

LOAD = """
* comparator clock inputs, each driving its 64-fin tail switch and reset devices
Nca_p cka_n ck vdd vdd pmos_lvt l=20n nfin=16
Nca_n cka_n ck 0 0 nmos_lvt l=20n nfin=12
Nta vdd cka_n vdd vdd pmos_lvt l=20n nfin=64
Nra 0 cka_n 0 0 nmos_lvt l=20n nfin=14
Ncb_p ckb_n ckb vdd vdd pmos_lvt l=20n nfin=16
Ncb_n ckb_n ckb 0 0 nmos_lvt l=20n nfin=12
Ntb vdd ckb_n vdd vdd pmos_lvt l=20n nfin=64
Nrb 0 ckb_n 0 0 nmos_lvt l=20n nfin=14

* demux clock inputs
Nda_p dka_n ck vdd vdd pmos_lvt l=20n nfin=2
Nda_n dka_n ck 0 0 nmos_lvt l=20n nfin=2
Ndb_p dkb_n ckb vdd vdd pmos_lvt l=20n nfin=2
Ndb_n dkb_n ckb 0 0 nmos_lvt l=20n nfin=2
Cda dka_n 0 {1f*cap_scale}
Cdb dkb_n 0 {1f*cap_scale}

* RX divider, running
Vrst rst 0 0
Xdivider ck ckb rst ck4 ck4b vdd 0 clock_divider

* clock tree wire
Cw_ck ck 0 {rx_wire_clock_tree*wire_scale*cap_scale}
Cw_ckb ckb 0 {rx_wire_clock_tree_b*wire_scale*cap_scale}
"""


def gray(code):
    return code ^ (code >> 1)


def pin_change(index):
    return START + index * HOLD * PERIOD - PIN_LEAD


def code_source(bit):
    """Gray code pin source, inverted by its kit driver."""
    points, level = [], None
    for index, code in enumerate(CODES):
        value = "0" if (gray(code) >> bit) & 1 else "{vdd}"
        change = pin_change(index)
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            points.append(f"{change * 1e12:.1f}p {level} {(change + 10e-12) * 1e12:.1f}p {value}")
        level = value
    return (f"Vcode{bit} code{bit}_source 0 PWL({' '.join(points)})\n"
            f"Xcode{bit} 0 vdd code{bit}_source code{bit} INVx1_ASAP7_75t_L\n")


def bench(stop):
    text = f"""
Vdd vdd 0 {{vdd}}
Vline vline 0 {{vdd}}
Vbuffer vbuffer 0 {{vdd}}

* bias
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* 8 GHz clock through kit inverters, static for the first cycles
Vclock clock_source 0 PULSE({{vdd}} 0 {START - 3 * PERIOD:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Xclock1 0 vdd clock_source clock_m INVx2_ASAP7_75t_L
Xclock2 0 vdd clock_m ck_in INVx3_ASAP7_75t_L
Cw_ck_in ck_in 0 {{rx_wire_receiver_line*wire_scale*cap_scale}}

* line and buffer
Xline ck_in code0 code1 code2 code3 code4 bias_dly ck_line vline 0 rx_delay_line
Cw_ck_line ck_line 0 {{rx_wire_line_buffer*wire_scale*cap_scale}}
Xbuffer ck_line ck ckb vbuffer 0 rx_clock_buffer
{LOAD}
"""
    text += "* Gray code, one hold per value\n"
    for bit in range(5):
        text += code_source(bit)
    text += f"""
.options klu
.control
save v(ck_in) v(ck) v(ckb)
tran 0.5p {stop:.4e} 0 1p
write delay.raw v(ck_in) v(ck) v(ckb)
.endc
"""
    return text


def deck(corner, stop):
    return ("delay line code sweep\n" + spice.bench_netlist(corner, CELLS)
            + floorplan_loads.include() + spice.kit_schematic_cells(KIT) + bench(stop) + ".end\n")


def edge_delays(t, source, output, level, direction):
    """Times and delays of the source edges, pairing the n-th edges of source and output.

    The transient starts from the operating point with the clock static, so the first
    output edge belongs to the first input edge.
    """
    inputs = measure.crossings(t, source, level, direction)
    outputs = measure.crossings(t, output, level, direction)
    count = min(inputs.size, outputs.size)
    delays = outputs[:count] - inputs[:count]
    if np.any(delays <= 0):
        raise ValueError(f"{direction} edges of ck do not follow ck_in one for one")
    return inputs[:count], delays


def code_table(t, ck_in, ck, ckb, level):
    """(code, rise delay, fall delay, duty, skew) for every code, read on the settled cycle.

    Raises when a rising ck edge between the next code's pin change and the read edges' exit
    would have loaded the next code while a read edge was still in the line.
    """
    rise_in, rise = edge_delays(t, ck_in, ck, level, "rise")
    fall_in, fall = edge_delays(t, ck_in, ck, level, "fall")
    ck_rises = rise_in + rise
    ckb_fall = measure.crossings(t, ckb, level, "fall")
    ckb_rise = measure.crossings(t, ckb, level, "rise")
    table = []
    for index, code in enumerate(CODES):
        first = START + (index * HOLD + READ_CYCLE) * PERIOD
        picked = []
        for times, delays in ((rise_in, rise), (fall_in, fall)):
            inside = (times >= first) & (times < first + PERIOD)
            if not np.any(inside):
                raise ValueError(f"no settled ck_in edge for code {code}")
            picked.append((float(times[inside][-1]), float(delays[inside][-1])))
        (rise_time, rise_delay), (fall_time, fall_delay) = picked
        ck_rise, ck_fall = rise_time + rise_delay, fall_time + fall_delay
        early = (ck_rises > pin_change(index + 1)) & (ck_rises < max(ck_rise, ck_fall) - EDGE)
        if np.any(early):
            raise ValueError(f"code {code + 1} reached the loads while code {code} was read")
        duty = np.mod(ck_fall - ck_rise, PERIOD) / PERIOD
        skew_rise = ckb_fall[np.argmin(abs(ckb_fall - ck_rise))] - ck_rise
        skew_fall = ckb_rise[np.argmin(abs(ckb_rise - ck_fall))] - ck_fall
        table.append((code, rise_delay, fall_delay, duty, max(skew_rise, skew_fall, key=abs)))
    return table


def summary(table):
    """Step of each edge from code to code, span of the mean of both edges, worst duty and skew."""
    rises = np.array([row[1] for row in table])
    falls = np.array([row[2] for row in table])
    steps = np.concatenate([np.diff(rises), np.diff(falls)])
    mean = (rises + falls) / 2
    duty = np.array([row[3] for row in table])
    skew = np.array([row[4] for row in table])
    return {"max_step_ps": steps.max() * 1e12, "min_step_ps": steps.min() * 1e12,
            "span_ps": (mean[-1] - mean[0]) * 1e12, "code0_delay_ps": mean[0] * 1e12,
            "duty_pct": duty[np.argmax(abs(duty - 0.5))] * 100,
            "skew_ps": skew[np.argmax(abs(skew))] * 1e12}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "delay" / corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner_values(corner)["vdd"])
    stop = START + len(CODES) * HOLD * PERIOD + 2 * PERIOD
    _, cpu = spice.run(deck(corner, stop), folder, "delay", minutes=15, cpu=True)
    raw = spice.read_raw(folder / "delay.raw")
    t, level = raw["time"], vdd / 2

    table = code_table(t, raw["v(ck_in)"], raw["v(ck)"], raw["v(ckb)"], level)
    figures = summary(table)
    source_duty = measure.duty_cycle(t, raw["v(ck_in)"], level, START, START + 8 * PERIOD)

    lines = ["code  rise_ps  fall_ps  duty_pct  skew_ps"]
    for code, rise_delay, fall_delay, duty_code, skew_code in table:
        lines.append(f"{code:4d}  {rise_delay * 1e12:7.2f}  {fall_delay * 1e12:7.2f}  "
                     f"{duty_code * 100:8.2f}  {skew_code * 1e12:7.2f}")
    (folder / "delay_table.txt").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"ck_in_duty_pct = {source_duty * 100:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)
