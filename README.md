# bhalane

bhalane is one data slice of a 16 Gb/s single-ended, forwarded-clock die-to-die link for
chiplets on an organic package, designed on the ASAP7 predictive FinFET kit (LVT devices) at
0.7 V. A 16-bit word at 1 GHz is serialised by a half-rate latch-mux tree, sent by a 50 ohm
voltage-mode driver over a 10 mm coupled package trace into a grounded 50 ohm termination, and
sampled on both edges of a forwarded 8 GHz clock by two integrating PMOS-input StrongARM
comparators. Each comparator cancels its offset with a 6-bit capacitive trim DAC on its
integration nodes, and a 5-bit current-starved delay line centres the clock in the eye.

```
 near die                                                                  far die
 word stage (kit flops on TX ck2) -> 4:2 latch mux (ck4) -> 2:1 latch mux (ck8 I)
   -> pre-driver -> driver -> pad ==== data line (neighbours 0, 1) ====> pad, 150 fF, 50 ohm
                                                                           |-> switch -> comparator A (ck)  -> 1:4 demux -+
                                                                           +-> switch -> comparator B (ckb) -> 1:4 demux -+-> 8 bits at 2 GHz
 ck8 I -> dividers -> ck4, ck2, ck1                                            vref, 20 uA bias (bench)
 ck8 Q -> dummy 2:1 mux -> pre-driver -> driver -> pad ==== clock line (neighbours 2, 3) ====> pad
                                      -> AC-coupled feedback inverter -> 5-bit delay line -> clock buffer -> ck, ckb, RX dividers
 vddq: 0.1 nH + 0.1 ohm shared with 15 neighbour drivers, 100 pF of decap a lane
```

## Results

Every figure below names its run. "Schematic" means ngspice on the hand-written transistor
netlists with estimated wire loads; nothing is extracted from a layout. Rows of the
specification that are not met yet, and parts not built yet, are listed in `signoff/pending`.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| PRBS7 bit errors, 15 neighbour drivers switching | 0 | 0 of 160 | tt | schematic, lane bench, delay code 24, trims 32 |
| PRBS7 bit errors, same codes | 0 | 24 of 160 at code 16; 0 of 160 at code 28 | ss | schematic, lane bench (the code is not trained per corner yet) |
| Pad eye height at the far pad | at least 80 mV | 221 mV (tt), 185 mV (ss) | tt, ss | schematic, lane bench |
| Pad eye width at vref | at least 0.5 UI | 0.78 UI (tt), 0.72 UI (ss) | tt, ss | schematic, lane bench |
| Driver supply ripple, neighbours switching | at most 40 mV | 15.2 mV (tt), 13.1 mV (ss) | tt, ss | schematic, lane bench |
| Energy, data lane plus a sixteenth of the clock lane | at most 0.9 pJ/bit | 0.215 pJ/bit | tt | schematic, lane bench |
| RX clock duty over the compared bits | 50 +- 2% (plan) | 51.1% (tt), 53.1% (ss, code 28) | tt, ss | schematic, lane bench |
| Delay-line largest step | at most 3 ps at ss | 2.89 ps | ss | schematic, `delay` bench |
| Delay-line span | at least 40 ps at ff | 43.9 ps | ff | schematic, `delay` bench |
| Delay-line smallest step | at least 0 | 1.32 (tt), 1.39 (ss), 0.86 (ff) ps | all | schematic, `delay` bench |
| Comparator, 10 mV resolved (stretch) | at most 45 ps at ss | 44.0 ps | ss | schematic, `comparator` bench |
| Driver pull-up / pull-down | reported | 49.7 / 50.0 (tt), 64.2 / 60.8 (ss), 40.2 / 41.8 (ff) ohm | all | schematic, `driver` bench |
| Channel S21, victim | -4.0 +- 0.2 dB at 8 GHz | -4.00 dB | - | channel table, NumPy and ngspice AC |
| Far-end coupling from each neighbour | -24 +- 1 dB at 8 GHz | -24.05 dB | - | channel table, NumPy and ngspice AC |
| Lane CPU time | about 1 s a compared bit | 6.8 s a compared bit | tt | lane bench, 160 compared bits |

The lane figures come from whole-lane runs of `benches/lane.py` on this commit's netlists
(tt and ss; the ff lane stops with a time step too small near 10 ns, see `signoff/pending`).
The lane compares 160 bits after 40 settling bits. A short run like this shows no low error
rate, and ngspice's devices carry no noise in a transient. The block figures come from the
named benches at each corner. The offset, model, logic and flow rows are not built yet.

## Blocks

| Block | File | Subcircuit ports |
|---|---|---|
| Divider /2 | `analog/clock_divider.sp` | ck ckb rst q qb |
| 4:2 latch mux | `analog/tx_mux4.sp` | d0 d1 d2 d3 ck4 ck4b q0 q1 |
| 2:1 latch mux | `analog/tx_mux2.sp` | d0 d1 ck8 ck8b q |
| Pre-driver | `analog/tx_predriver.sp` | a pu_n pd |
| Driver | `analog/tx_driver.sp` | pu_n pd pad, on vddq |
| Pad | `analog/pad.sp` | pad |
| Termination | `analog/rx_termination.sp` | pad |
| Package | `analog/package.sp` | vddq_board vddq |
| Channel | `channel/channel.sp` | near1 near2 near3 far1 far2 far3 |
| Calibration switch | `analog/rx_input_switch.sp` | pad vref cal in |
| Comparator | `analog/rx_comparator.sp` | in vref ck trim0..trim5 bias q qb |
| Trim DAC | `analog/rx_trim_dac.sp` | trim0..trim5 xp xn |
| Bias mirror | `analog/rx_bias.sp` | ibias bias_cmp bias_dly |
| 1:4 demux | `analog/rx_demux.sp` (generated by `analog/generate_rx_demux.py`) | d ck ck4 ck4b ck2 ck2b q0..q3 |
| Clock receiver | `analog/rx_clock_receiver.sp` | pad ck |
| Delay line | `analog/rx_delay_line.sp` | ck_in code0..code4 bias ck_out |
| Clock buffer | `analog/rx_clock_buffer.sp` | ck_in ck ckb |

Every subcircuit ends with `vdd vss` (the driver with `vddq vss`). The levels
`analog/tx_slice.sp` and `analog/rx_slice.sp` only instantiate these leaf blocks and carry the
estimated long-net loads. `benches/kit_word_stage.sp` is made of kit cells and stands in for
the synthesised 8:4 stage.

## Running

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`,
Python 3.11 with the packages in `requirements.txt`, and the sign-off tool `signoff`, which
is installed on the project's machines and is not part of this repository.

| Command | What it does |
|---|---|
| `make test` | the unit tests, then `signoff run signoff/bhalane.toml`; this is what CI runs |
| `make lane CORNER=tt` | the whole transistor lane at one corner through `signoff sim` |
| `make plots` | the channel-loss and pad-eye plots in `doc/plots/` |

`signoff run` prints a verdict on its last line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

Block benches live in `benches/blocks/` and run one corner at a time, for example
`python3 -m bhalane.sim benches/blocks/driver_impedance_tb.sp --corner ss`.

## Lane bench

`benches/lane.py` builds the corner's whole transistor deck from the sign-off header and leaf
netlists, the two levels, both coupled channels, the package and 15 neighbour drivers. It
sends a PRBS7 through the kit-cell word stage, lets the lane settle for 40 bits, reads the
eight demux outputs at every RX ck2 falling edge, interleaves them (A0 B0 A1 B1 ...), and
compares them with the bits sent after searching the latency and word alignment. It also
measures the far pad eye (height at the best phase, width at vref), the vddq ripple, the
energy of the data lane plus a sixteenth of the clock lane from per-group supplies and the
drivers' sense sources, the RX clock duty at the start and end of the compared bits, the
clock-pad crossing spread and the run's CPU time.

Until the training logic exists, the trims sit at mid-scale (code 32) and the delay code is
the one that centres the tt eye. Both are constants in `benches/lane.py`.

The deck has no DC operating point that ngspice can find, so it starts from initial
conditions: the supply rails, the package decap and the reference at their values, every
other node at 0 V, and the package inductor at the drivers' mean current. The dividers are
reset and the first 40 bits are not compared.
