"""Demux A and B on the RX divider chain, checked against the PRBS7 they were sent."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhalane import divider_start, sim, spice  # noqa: E402

PERIOD = 125e-12
TSTART = 100e-12
TEDGE = 10e-12
TRESET = 0.57e-9
SETTLE = 2.0e-9
STEP = "1p"

CELLS = "analog/clock_divider.sp analog/rx_demux.sp"
KIT = "INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L"

# data, clock and closing edge of each rank; d, ck and ck4 are the block's inputs
# The ck4 take latches close on ck falling and ckn rising, so ckn is the later of the two.
RANKS = {
    "relaunch": ("d", "ck", "rise"),
    "ck4_take": ("ck4", "ckn", "rise"),
    "ck4": ("relaunched", "c4", "both"),
    "ck2_early": ("early", "c2", "both"),
    "ck2_late": ("late", "c2", "both"),
}
DIVIDERS = ("Xdiv4", "Xdiv2", "Xdiv1")


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl(bits, delay):
    """Source points for a comparator stand-in; the kit inverter after it flips the level."""
    level = {0: "{vdd}", 1: "0"}
    points = [f"0 {level[bits[0]]}"]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        middle = TSTART + TEDGE / 2 + index * PERIOD + delay
        points.append(f"{(middle - TEDGE / 2) * 1e12:.2f}p {level[bits[index - 1]]}")
        points.append(f"{(middle + TEDGE / 2) * 1e12:.2f}p {level[bits[index]]}")
    return "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6))


def deck(bits, delay_a, delay_b, stop, start=None, vdd=None):
    """The bench deck; with start (q4, q2, q1) the dividers are never reset and begin in that state."""
    even, odd = bits[0::2], bits[1::2]
    odd_delay = delay_b + PERIOD / 2
    if start is None:
        reset = (f"* reset released while ck is low\n"
                 f"Vrst rst_src 0 PWL(0 0 {TRESET * 1e12 - 5:g}p 0 {TRESET * 1e12 + 5:g}p {{vdd}})\n")
        forced = ""
    else:
        reset = f"* reset held low, dividers start at {divider_start.start_name(start)}\nVrst rst_src 0 {{vdd}}\n"
        forced = divider_start.initial_conditions(DIVIDERS, start, vdd)
    saved = ["ck", "ckb", "ck4", "ck2", "ck1", "da", "db"]
    saved += [f"q{side}{k}" for side in "ab" for k in range(4)]
    for side in "ab":
        saved += [f"x{side}.{node}" for node in ("ckn", "relaunched", "c4", "c2", "early", "late")]
    return f"""demux_tb: demux A and B on the RX divider chain
* cells: {CELLS}
* kit: {KIT}
.param tedge={TEDGE * 1e12:g}p
Vdd vdd 0 {{vdd}}
Vdd_demux vdd_demux 0 {{vdd}}
Vdd_divider vdd_divider 0 {{vdd}}

* 8 GHz clock, ck rises one inverter after {TSTART * 1e12:g} ps
Vck ck_src 0 PULSE({{vdd}} 0 {TSTART * 1e12:g}p {{tedge}} {{tedge}} {{62.5p-tedge}} 125p)
Vckb ckb_src 0 PULSE(0 {{vdd}} {TSTART * 1e12:g}p {{tedge}} {{tedge}} {{62.5p-tedge}} 125p)
Xck 0 vdd ck_src ck INVx3_ASAP7_75t_L
Xckb 0 vdd ckb_src ckb INVx3_ASAP7_75t_L

{reset}Xrst 0 vdd rst_src rst INVx2_ASAP7_75t_L

* RX divider chain, ck1 stage as load
Xdiv4 ck ckb rst ck4 ck4b vdd_divider 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd_divider 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd_divider 0 clock_divider

* comparator stand-ins, A on ck and B on ckb
Vda da_src 0 PWL({pwl(even, delay_a)})
Xda 0 vdd da_src da INVx2_ASAP7_75t_L
Vdb db_src 0 PWL({pwl(odd, odd_delay)})
Xdb 0 vdd db_src db INVx2_ASAP7_75t_L

* demuxes
Xa da ck ck4 ck4b ck2 ck2b qa0 qa1 qa2 qa3 vdd_demux 0 rx_demux
Xb db ckb ck4 ck4b ck2 ck2b qb0 qb1 qb2 qb3 vdd_demux 0 rx_demux

* word former inputs
{chr(10).join(f"Xload{side}{k} 0 vdd q{side}{k} load{side}{k} INVx1_ASAP7_75t_L" for side in "ab" for k in range(4))}
{forced}
.control
save {" ".join(f"v({name})" for name in saved)} i(vdd_demux) i(vdd_divider)
tran {STEP} {stop * 1e9:.3f}n
write demux_tb.raw {" ".join(f"v({name})" for name in saved)} i(vdd_demux) i(vdd_divider)
echo demux_tb_done
.endc
.end
"""


def crossings(time, wave, level, edge):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def margins(time, data, clock, level, edge, start):
    """Smallest data-to-clock time before (setup) and after (hold) each closing clock edge."""
    data_edges = crossings(time, data, level, "both")
    clock_edges = crossings(time, clock, level, edge)
    clock_edges = clock_edges[clock_edges > start]
    setup, hold = [], []
    for moment in clock_edges:
        before = data_edges[data_edges <= moment]
        after = data_edges[data_edges > moment]
        if before.size:
            setup.append(moment - before[-1])
        if after.size:
            hold.append(after[0] - moment)
    return min(setup), min(hold)


def check(folder, corner, bits, expect=None, vdd=None):
    waves = spice.read_raw(Path(folder, "demux_tb.raw"))
    time = waves["time"]
    vdd = vdd or spice.corner_values(corner)["vdd"]
    half = vdd / 2
    result = {}

    # actual comparator-to-demux delays against ck
    ck_rise = crossings(time, waves["v(ck)"], half, "rise")
    ckb_rise = crossings(time, waves["v(ckb)"], half, "rise")
    for side, clock in (("a", ck_rise), ("b", ckb_rise)):
        edges = crossings(time, waves[f"v(d{side})"], half, "both")
        delays = [edge - clock[clock <= edge][-1] for edge in edges if (clock <= edge).any()]
        result[f"delay_{side}_ps"] = 1e12 * float(np.mean(delays))

    # words at each ck2 falling edge
    samples = crossings(time, waves["v(ck2)"], half, "fall")
    samples = samples[samples > SETTLE]
    stream = []
    for moment in samples:
        index = np.searchsorted(time, moment)
        for k in range(4):
            stream.append(int(waves[f"v(qa{k})"][index] > half))
            stream.append(int(waves[f"v(qb{k})"][index] > half))
    period = len(bits)
    if expect is None:
        scores = [sum(bit != bits[(offset + i) % period] for i, bit in enumerate(stream))
                  for offset in range(period)]
        offset = int(np.argmin(scores))
    else:
        offset = expect % period
    wrong = [bit != bits[(offset + i) % period] for i, bit in enumerate(stream)]
    result["words"] = len(samples)
    result["bits_compared"] = len(stream)
    result["bit_errors"] = sum(wrong)
    result["bit_errors_a"] = sum(wrong[0::2])
    result["bit_errors_b"] = sum(wrong[1::2])

    # the newest bit of the first word (B.q3) against the clock edge that decided it
    newest = (offset + 7) % period
    decided = []
    for index in range(newest, 2 * len(ck_rise), period):
        moment = ck_rise[index // 2] + (PERIOD / 2 if index % 2 else 0.0)
        if moment < samples[0]:
            decided.append((index, moment))
    index, moment = decided[-1]
    result["first_word_bit"] = index - 7
    result["latency_ps"] = 1e12 * (samples[0] - moment)

    # rank margins, smallest over the compared part of the run
    for side in "ab":
        inputs = {"d": f"v(d{side})", "ck": "v(ck)" if side == "a" else "v(ckb)", "ck4": "v(ck4)"}
        for rank, (data, clock, edge) in RANKS.items():
            data_wave = waves[inputs.get(data, f"v(x{side}.{data})")]
            clock_wave = waves[inputs.get(clock, f"v(x{side}.{clock})")]
            setup, hold = margins(time, data_wave, clock_wave, half, edge, SETTLE)
            result[f"{side}_{rank}_setup_ps"] = 1e12 * setup
            result[f"{side}_{rank}_hold_ps"] = 1e12 * hold
    result.update(worst_margins(result, ("ck4_take", "ck4")))

    # phase of each divider against ck
    phases = divider_start.chain_phases(time, waves["v(ck)"], [waves[f"v({name})"] for name in
                                                               ("ck4", "ck2", "ck1")], half, SETTLE)
    for name, phase in zip(("ck4", "ck2", "ck1"), phases):
        result[f"{name}_phase"] = phase
    # the word boundary moves two bits for every ck period that ck2 moves
    result["word_slip"] = (result["first_word_bit"] - 2 * phases[1]) % 8

    # supply energy over whole ck2 periods
    window = (samples[0], samples[-1])
    mask = (time >= window[0]) & (time <= window[1])
    span = window[1] - window[0]
    for name in ("demux", "divider"):
        current = -waves[f"i(vdd_{name})"]
        energy = vdd * np.trapezoid(current[mask], time[mask])
        result[f"energy_{name}_fj_per_bit"] = 1e15 * energy / (span * 16e9)
    return result


def worst_margins(result, ranks):
    """Smallest setup and hold of the named ranks over both demuxes."""
    worst = {}
    for rank in ranks:
        for check in ("setup", "hold"):
            names = [f"{side}_{rank}_{check}_ps" for side in "ab"]
            missing = [name for name in names if name not in result]
            if missing:
                raise KeyError(f"no margin {missing[0]}")
            worst[f"{rank}_{check}_worst_ps"] = min(result[name] for name in names)
    return worst


def deck_text(delay_a, delay_b, bits_count, start=None, vdd=None):
    count = bits_count + (bits_count % 2)
    line = (prbs7(127) * (count // 127 + 2))[:count]
    stop = TSTART + (count // 2) * PERIOD + 0.3e-9
    return deck(line, delay_a, delay_b, stop, start, vdd)


def run(corner, delay_a, delay_b, bits_count, folder, params=(), expect=None, start=None):
    bits = prbs7(127)
    folder = Path(folder)
    # the runner writes its composed deck under the same name into the run folder
    path = folder / "deck" / "demux_tb.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    vdd = float(dict(item.split("=", 1) for item in params).get("vdd", spice.corner_values(corner)["vdd"]))
    path.write_text(deck_text(delay_a, delay_b, bits_count, start, vdd))
    argv = [str(path), "--corner", corner, "--folder", str(folder)]
    for item in params:
        argv += ["--param", item]
    if sim.main(argv) != 0:
        raise SystemExit(f"simulation failed in {folder}")
    if "demux_tb_done" not in Path(folder, "demux_tb.log").read_text():
        raise SystemExit(f"ngspice stopped early in {folder}")
    return check(folder, corner, bits, expect, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--delay-a", type=float, default=35.0, help="A data delay after ck, ps")
    parser.add_argument("--delay-b", type=float, default=35.0, help="B data delay after ckb, ps")
    parser.add_argument("--bits", type=int, default=300)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--expect", type=int, default=None, help="line bit in A.q0 of the first word")
    parser.add_argument("--sweep", type=float, nargs=2, default=None, metavar=("A", "B"),
                        help="bisect the data delays between the given ones and these (ps)")
    parser.add_argument("--resolution", type=float, default=2.0)
    parser.add_argument("--write", action="store_true", help="also write this deck to benches/blocks/demux_tb.sp")
    parser.add_argument("--start", default=None,
                        help="dividers start unreset as q4q2q1 (for example 011), or 'all' for every start")
    args = parser.parse_args()
    folder = args.folder or str(ROOT / "build" / "h_demux" / args.corner)
    if args.write:
        Path(ROOT, "benches", "blocks", "demux_tb.sp").write_text(
            deck_text(args.delay_a * 1e-12, args.delay_b * 1e-12, args.bits))
    if args.sweep:
        sweep(args, folder)
        return 0
    if args.start == "all":
        return starts(args, folder)
    start = divider_start.parse_start(args.start) if args.start else None
    result = run(args.corner, args.delay_a * 1e-12, args.delay_b * 1e-12, args.bits, folder,
                 args.param, args.expect, start)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if start is not None and result["ck1_phase"] != divider_start.expected_phases(start)[2]:
        print(f"dividers did not start at {args.start}", file=sys.stderr)
        return 1
    return 1 if result["bit_errors"] else 0


def starts(args, folder):
    """Every divider start; a case fails on a simulation failure, a wrong phase or any bit error."""
    failed = 0
    print("start  ck4 ck2 ck1  bits  errors  first_word_bit  word_slip")
    for start in divider_start.CASES:
        name = divider_start.start_name(start)
        try:
            result = run(args.corner, args.delay_a * 1e-12, args.delay_b * 1e-12, args.bits,
                         Path(folder, f"start_{name}"), args.param, None, start)
        except (SystemExit, ValueError, KeyError, OSError) as error:
            print(f"{name}   failed: {error}", flush=True)
            failed += 1
            continue
        phases = tuple(result[f"{clock}_phase"] for clock in ("ck4", "ck2", "ck1"))
        wrong = phases != divider_start.expected_phases(start) or result["bit_errors"] > 0
        failed += wrong
        print(f"{name}    {phases[0]}   {phases[1]}   {phases[2]}  {result['bits_compared']:4d}  "
              f"{result['bit_errors']:6d}  {result['first_word_bit']:14d}  {result['word_slip']:9d}"
              f"{'  FAILED' if wrong else ''}", flush=True)
    print(f"start_cases = {len(divider_start.CASES)}")
    print(f"start_cases_failed = {failed}")
    return 1 if failed else 0


def sweep(args, folder):
    """Bisects the latest data delay that still loses no bit, A and B in the same runs."""
    low = {"a": args.delay_a, "b": args.delay_b}
    high = {"a": args.sweep[0], "b": args.sweep[1]}
    step = 0
    while max(high[side] - low[side] for side in "ab") > args.resolution:
        trial = {side: 0.5 * (low[side] + high[side]) for side in "ab"}
        result = run(args.corner, trial["a"] * 1e-12, trial["b"] * 1e-12, args.bits,
                     Path(folder, f"sweep{step}"), args.param, args.expect)
        for side in "ab":
            if result[f"bit_errors_{side}"]:
                high[side] = trial[side]
            else:
                low[side] = trial[side]
        print(f"sweep {step}: programmed a {trial['a']:.2f} ps errors {result['bit_errors_a']}, "
              f"b {trial['b']:.2f} ps errors {result['bit_errors_b']}, actual a "
              f"{result['delay_a_ps']:.2f} b {result['delay_b_ps']:.2f}, ck4 setup a "
              f"{result['a_ck4_setup_ps']:.2f} b {result['b_ck4_setup_ps']:.2f}", flush=True)
        step += 1
    for side in "ab":
        print(f"latest_delay_{side}_ps = {low[side]:.4g}")

if __name__ == "__main__":
    sys.exit(main())
