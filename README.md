# bhalane

bhalane is one data slice of a 16 Gb/s single-ended, forwarded-clock die-to-die link for
chiplets on an organic package, designed on the ASAP7 predictive FinFET kit (LVT devices) at
0.7 V. A 16-bit word at 1 GHz is serialised by a half-rate latch-mux tree, sent by a 50 ohm
voltage-mode driver over a 38 mm coupled stripline in organic build-up film into a grounded
50 ohm termination, and
sampled on both edges of a forwarded 8 GHz clock by two integrating PMOS-input StrongARM
comparators. Each comparator cancels its offset with a 6-bit capacitive trim DAC on its
integration nodes, and a 5-bit current-starved delay line centres the clock in the eye.

```
 near die                                                                  far die
 8:4 word stage (XOR DDR on TX ck2) -> 4:2 latch mux (ck4) -> 2:1 latch mux (ck8 I)
   -> pre-driver -> driver -> pad ==== data line (neighbours 0, 1) ====> pad, 150 fF, 50 ohm
                                                                           |-> switch -> comparator A (ck)  -> 1:4 demux -+
                                                                           +-> switch -> comparator B (ckb) -> 1:4 demux -+-> 8 bits at 2 GHz
 ck8 I -> dividers -> ck4, ck2, ck1                                            vref, 20 uA bias (bench)
 ck8 Q -> dummy 2:1 mux -> pre-driver -> driver -> pad ==== clock line (neighbours 2, 3) ====> pad
     -> AC-coupled feedback inverter -> balanced clock tree (16 taps, a local buffer at each lane)
     -> lane 6's 5-bit delay line -> clock buffer -> ck, ckb, RX dividers
 vddq: 0.1 nH + 0.1 ohm shared with 15 neighbour drivers on their own lanes' PRBS, 100 pF of decap a lane
```

## Results

Every figure below names its run. "Schematic" means ngspice on the hand-written transistor
netlists with the floorplan's wire loads; nothing is extracted from a layout. "Model" means the
statistical-eye model, whose rates are estimates. Rows of the specification that are not met,
and design faults not mended, are listed in `signoff/pending`.

The lane trains itself. At each corner the `model` and `lane` benches measure the driver,
package, comparators and sampling map in transistors, build the statistical eye, and run the
SystemVerilog training logic in Icarus against it. The `lane` bench then runs the whole
transistor deck on the codes the logic found, with the comparator mismatch of the lane seed
(seed 1, 12 mV sigma on every comparator, trim DAC and switch device), and drives the 4:2
mux from the kit-cell word stage delayed to the routed 8:4 stage's arrival.

The table holds every row of the specification and the project's own rows at the corners
where each applies, as `python3 -m bhalane.datasheet --table` prints them from the values of
`.ci/run` on a clean clone of commit 4293a09 (empty HOME, `CI=true`, two cores). Its spec check
ended `OPEN` with 61 of 65 items; the four open items are `offset_reach_sigma` (three recorded
attempts), `centring_in_time`, `sampling_instant_lane` and `trim_high` (with doubled wires),
each in `signoff/pending`, and `doc/signoff_values.csv` records the run's values for the
datasheet. Rows with wire loads doubled are shown as drawn. With doubled wires the trim rows
give -64.4 / +59.1, -62.7 / **+57.7** and -73.2 / +68.4 mV at codes 0 / 63, and the clock
tree's taps swing at least 101.6% of vdd with duty from 49.65 to 51.49% (worst at ss).

| Figure | Unit | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors with neighbours switching | bits | at most 0 | 0 | 0 | 0 | lane, schematic |
| PRBS7 bits compared | bits | at least 127 | 128 | 128 | 128 | lane, schematic |
| Neighbour drivers switching their own patterns |  | at least 15 | 15 | 15 | 15 | lane, schematic |
| Eye height at the receiver pad | mV | at least 80 at ss |  | 162.6 |  | lane, schematic |
| Eye width at the receiver pad | UI | at least 0.5 at ss |  | 0.7188 |  | lane, schematic |
| Offset after trim, worst over the mismatch run | mV | at most 10 | 1.317 | 1.5 | 2 | offset, schematic |
| Comparators trimmed in the mismatch run |  | at least 40 | 40 | 40 | 40 | offset, schematic |
| Sigma of the threshold offsets drawn | mV | 11.5 to 12.5 | 11.8 | 11.8 | 11.8 | offset, schematic |
| Offset before trim, worst over the mismatch run (reported) | mV | reported | 58.67 | 58.42 | 59.69 | offset, schematic |
| Largest delay-line step | ps | at most 3 at ss |  | 2.922 |  | delay, schematic |
| Delay-line span, code 0 to 31 | ps | at least 40 at ff |  |  | 40.88 | delay, schematic |
| Smallest delay-line step (monotonic when not negative) | ps | at least 0 | 1.467 | 1.478 | 1.132 | delay, schematic |
| Driver supply ripple, all neighbours switching | mV | at most 40 | 13.02 | 11.24 | 13.92 | lane, schematic |
| Estimated eye height at 1e-12, 16 lanes, crosstalk and droop | mV | at least 30 | 158.6 | 93.84 | 170.6 | model bench, model |
| Estimated eye width at 1e-12, 16 lanes, crosstalk and droop | UI | at least 0.4 | 0.5855 | 0.4626 | 0.5956 | model bench, model |
| Training failures of the logic on the model |  | at most 0 | 0 | 0 | 0 | model bench, RTL on the model |
| Model against transistors, pad eye height | % | at most 20 | 9.457 | 11.77 | 4.769 | lane, schematic |
| Data lane and a sixteenth of the clock lane | pJ/bit | at most 0.9 at tt; at most 0.55 at tt | 0.2494 |  |  | lane, schematic |
| Time to resolve 10 mV | ps | at most 45 at ss |  | 40.52 |  | comparator, schematic |
| Driver pull-up impedance (reported) | ohm | reported | 49.74 | 64.17 | 40.22 | driver, schematic |
| Driver pull-down impedance (reported) | ohm | reported | 49.99 | 60.79 | 41.76 | driver, schematic |
| Failed cases of the logic bench around the model |  | at most 0 at tt | 0 |  |  | logic bench, RTL in Icarus |
| Cases run by the logic bench |  | at least 6 at tt | 93 |  |  | logic bench, RTL in Icarus |
| Unknown outputs after reset in Icarus |  | at most 0 at tt | 0 |  |  | logic bench, RTL in Icarus |
| Routing violations in the stock flow |  | at most 0 at tt | 0 |  |  | flow bench, routed logic in OpenROAD |
| Setup slack, slow corner, 5% derate | ps | at least 0 at tt | 23.93 |  |  | flow bench, routed logic in OpenROAD |
| Hold slack, slow corner, 5% derate | ps | at least 0 at tt | 39.79 |  |  | flow bench, routed logic in OpenROAD |
| Setup slack, fast corner, 5% derate | ps | at least 0 at tt | 46.27 |  |  | flow bench, routed logic in OpenROAD |
| Hold slack, fast corner, 5% derate | ps | at least 0 at tt | 2.809 |  |  | flow bench, routed logic in OpenROAD |
| Timing derate applied in the flow | % | at least 5 at tt | 5 |  |  | flow bench, routed logic in OpenROAD |
| Comparator trip in calibration mode against data mode, both comparators | mV | at most 2 | 0.488 | 0.684 | 0.977 | calibration, schematic |
| Delay code whose sampling instant lies nearest the pad-eye centre, comparator A | code | 4 to 27 | 25 | 25 | 6 | sampling, schematic |
| Delay code whose sampling instant lies nearest the pad-eye centre, comparator B | code | 4 to 27 | 26 | 26 | 7 | sampling, schematic |
| Eye-centre delay code of the lane nearest the clock receiver (d6), worse of A and B | code | 4 to 27 | 26 | 26 | 6 | sampling, schematic |
| Eye-centre delay code of the lane farthest from the clock receiver (d15), worse of A and B | code | 4 to 27 | 26 | 26 | 6 | sampling, schematic |
| Lowest clock swing at a lane's tap, share of vdd | % | at least 90 | 104.9 | 103.4 | 106.1 | tree, schematic |
| Lowest clock duty cycle at a lane's tap | % | at least 48 | 49.73 | 49.64 | 50.24 | tree, schematic |
| Highest clock duty cycle at a lane's tap | % | at most 52 | 49.73 | 49.64 | 50.24 | tree, schematic |
| Lowest RX clock duty cycle over the compared bits | % | at least 48 | 50.13 | 49.41 | 49.73 | lane, schematic |
| Highest RX clock duty cycle over the compared bits | % | at most 52 | 50.35 | 50.31 | 49.86 | lane, schematic |
| Gap between where the lane's comparators sample and the sampling map's instant at the trained code, larger of A and B | step | at most 1 | 0.8696 | 1.424 | 1.636 | lane, schematic |
| Driver supply ripple, the RTL's own PRBS15 stream on each of the 16 lanes, model | mV | at most 40 | 23.97 | 18.96 | 30.07 | model bench, model |
| Driver supply ripple, every lane sending the same PRBS15 stream in phase, model (reported) | mV | reported | 41.55 | 30.45 | 56.81 | model bench, model |
| Sampling instant at the trained code against the centre of its 1e-12 eye, worse comparator, model | ps | at most 4 | 5.868 | 3.075 | 5.209 | model bench, model |
| Victim insertion loss at 8 GHz, ngspice ladder | dB | -4.2 to -3.8 | -3.999 | -3.999 | -3.999 | channel bench, model and ngspice ladder |
| Far-end coupling from line 1 at 8 GHz, ngspice ladder | dB | -25 to -23 | -24.01 | -24.01 | -24.01 | channel bench, model and ngspice ladder |
| Far-end coupling from line 3 at 8 GHz, ngspice ladder | dB | -25 to -23 | -24.01 | -24.01 | -24.01 | channel bench, model and ngspice ladder |
| Lowest victim \|Z0\| from 100 MHz to 16 GHz, model | ohm | at least 45 | 48.27 | 48.27 | 48.27 | channel bench, model and ngspice ladder |
| Highest victim \|Z0\| from 100 MHz to 16 GHz, model | ohm | at most 55 | 52.17 | 52.17 | 52.17 | channel bench, model and ngspice ladder |
| Series inductance the skin branches add at 100 MHz, share of ch_l | % | at most 20 | 16.92 | 16.92 | 16.92 | channel bench, model and ngspice ladder |
| Loss tangent G/(omega C) of the victim's shunt admittance per metre at 8 GHz, line table |  | at most 0.02 | 0.018 | 0.018 | 0.018 | channel bench, model and ngspice ladder |
| Rms difference between the ngspice and model victim pulses, share of the peak | % | at most 1 | 0.0781 | 0.0781 | 0.0781 | channel bench, model and ngspice ladder |
| Comparator trip at trim code 0 | mV | at most -60 | -67.5 | -67.12 | -76.05 | trim_dac, schematic |
| Comparator trip at trim code 63 | mV | at least 60 | 61.79 | 61.18 | 70.76 | trim_dac, schematic |
| Smallest trip step between neighbouring trim codes | mV | at least 0 | 1.857 | 1.856 | 2.055 | trim_dac, schematic |
| Largest trip step between neighbouring trim codes | mV | at most 2.9 | 2.446 | 2.404 | 2.829 | trim_dac, schematic |
| Comparators of the mismatch run whose trim walk reaches code 0 or 63 without a flip, which fails calibration |  | at most 0 | 0 | 0 | 0 | offset, schematic |
| Mean code-32 trip over the mismatch run, data mode | mV | -2 to 2 | 1.038 | 0.7006 | 1.812 | offset, schematic |
| Trim reach beyond the mean code-32 trip on the nearer side, in the larger of the sample and sensitivity sigmas |  | at least 3.5 | 2.707 | 2.594 | 3.166 | offset, schematic |
| Setup slack, slow corner, 5% derate, routed wire resistance and capacitance doubled | ps | at least 0 at tt | 16.48 |  |  | flow bench, routed logic in OpenROAD |
| Hold slack, slow corner, 5% derate, routed wire resistance and capacitance doubled | ps | at least 0 at tt | 42.21 |  |  | flow bench, routed logic in OpenROAD |
| Setup slack, fast corner, 5% derate, routed wire resistance and capacitance doubled | ps | at least 0 at tt | 42.42 |  |  | flow bench, routed logic in OpenROAD |
| Hold slack, fast corner, 5% derate, routed wire resistance and capacitance doubled | ps | at least 0 at tt | 2.57 |  |  | flow bench, routed logic in OpenROAD |
| Largest gap between the routed word lines' latest arrival and the lane's table, over the three Liberty corners | ps | at most 5 at tt | 0.044 |  |  | flow bench, routed logic in OpenROAD |
| Gap between the word lines' latest arrival in the lane and the routed stage's | ps | at most 10 | 0.5523 | 3.463 | 0.7535 | lane, schematic |
| Smallest time from a word line's change to the next ck4 rise at the 4:2 mux, over the compared bits | ps | at least 15 | 164.2 | 110.7 | 193.1 | lane, schematic |
| Smallest time from a ck4 rise at the 4:2 mux to the next change of a word line, over the compared bits | ps | at least 15 | 72.28 | 121.3 | 45.9 | lane, schematic |

| Other figures | tt | ss | ff | Source |
|---|---|---|---|---|
| Trained delay code, trims A and B | 24; 21, 22 | 25; 21, 23 | 13; 21, 23 | model bench, logic on the model |
| Early / late margin to each comparator's 1e-12 eye at that code, A and B (`margin_*_ps`) | 13.3 / 23.3, 12.6 / 24.3 ps | 13.7 / 15.3, 11.4 / 17.5 ps | 23.9 / 13.5, 22.8 / 14.4 ps | model bench, model |
| The model's own centre code, and its worse centring error | 27; 0.53 ps | 26; 0.70 ps | 9; 1.27 ps | model bench, model |
| The map's sampling instant at that code on the lane's clock pad, after the pad-eye centre (A, B; `map_instant_*_ps`) | -5.6, -4.4 ps | -4.0, -4.5 ps | 5.2, 6.7 ps | lane and sampling map, schematic |
| Where A and B sample in the lane at that code, after the pad-eye centre (`sampling_instant_*_ps`) | -4.1, -5.9 ps | -0.7, -4.0 ps | 6.8, 4.6 ps | lane, schematic |
| Eye at 1e-12 at ss with the copper at 105 C (`eye_*_hot_copper_*`) |  | 82.6 mV, 0.434 UI |  | model bench, model |
| Clock tree delay from the receiver's output to every tap, wires as drawn / doubled | 30.2 / 45.8 ps | 45.4 / 66.6 ps | 21.8 / 32.6 ps | tree, schematic |
| Lowest leaf swing ahead of the local buffers, wires as drawn / doubled | 102 / 98% | 100 / 82% | 103 / 101% | tree, schematic |
| Word lines' latest arrival after ck2, lane / routed | 126.1 / 125.5 ps | 183.7 / 180.2 ps | 94.8 / 95.5 ps | lane, schematic; flow bench |
| Energy, data lane plus a sixteenth of the clock lane and tree | 0.249 pJ/bit | 0.203 pJ/bit | 0.305 pJ/bit | lane, schematic |
| Lane CPU time per compared bit, under the tool on 2 cores | 3.23 s | 3.09 s | 5.64 s | lane, same run |

The run above (`.ci/run` with `CI=true` and an empty HOME on a clean clone of commit 4293a09,
pinned to two cores with `taskset -c 0,1` while nothing else ran) ended `SIGNOFF OPEN` with 61
of 65 spec items (3,634 s) and 4 of 4 faults (1,242 s), and took 83.6 minutes of wall time.
The largest CPU costs printed by its benches are the lane's transients (1,532 s over the three
corners), the offset bench (1,004 s), the trim DAC bench (911 s over its six runs), the
sampling map (901 s), the flow (740 s) and the delay bench (302 s); the lane's and the model's
own block benches come on top. The trim DAC bench runs again under its planted fault, which
takes most of the faults' time. The single-ended configuration is over the 65 minutes it must
come down to, which stands in `signoff/pending` (`ci_budget_single_ended`).

The clock tree is balanced in its netlist, so the nearest and farthest lanes (d6 and d15) map
to the same codes and the tree bench prints no skew between taps. Their centre codes sit one
code (tt), one code (ss) and two codes (ff) inside the 4 to 27 the plan asks for. The lane
compares 128 bits after 24 settling bits, so it shows no low error rate, and ngspice's
devices carry no noise in a transient. At ff the error-free run on the model touches code 0,
so the logic sets its end-of-line warning and settles in the middle of the run.

The model's eye at 1e-12 is an estimate. It assumes 0.3 ps rms of random jitter on each of the
data and clock launch edges, 5 ps peak-to-peak of deterministic jitter (dual Dirac), each
comparator's input-referred noise from a `.noise` run (about 1.1 mV rms at ss with the MOS
capacitor trim DAC), the neighbours at their worst phase within +-10 ps, and independent,
equally likely neighbour bits. Its breakdown at ss, in mV, is a swing of 319.1 less 111.1 of
ISI, 3.5 of reflections, 33.1 of crosstalk and 4.3 of droop, which leaves a pad eye of 167.1,
and less 54.6 for the sampler (reference off the eye centre, residual offset, noise and
jitter), which leaves 112.5 at 1e-12. Clock-line crosstalk costs 0.09 UI at ss (0.51 UI
without it). The pad straps' capacitance took about 0.025 UI off the ss eye width.

### Offset and calibration yield

Each comparator's trim walks from code 32, so a comparator calibrates when its code-32 trip lies
within the trim's reach above and below that code. The offset bench trims 40 comparators (20
fixed seeds, A and B, 12 mV of threshold sigma on every comparator, trim DAC and switch device)
and prints the figures below. The sigma is taken twice: over the 40 code-32 trips, and from
each device's sensitivity (one 2 mV threshold shift at a time, combined at 12 mV a device). The
margin uses the larger of the two and the smallest reach over the run, and the die yield is an
estimate from a Gaussian fit, for the 32 comparators of a 16-lane die. The offset bench of the
run above (commit 4293a09, schematic) at each corner:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Mean code-32 trip, data mode | 1.04 mV | 0.70 mV | 1.81 mV | within 2 mV |
| Sigma of the 40 code-32 trips | 21.07 mV | 21.57 mV | 21.04 mV | |
| Sigma from device sensitivities | 17.93 mV | 18.45 mV | 17.88 mV | |
| of which the input pair, and the latch, DAC and switch | 16.68, 6.57 mV | 16.42, 8.40 mV | 16.82, 6.07 mV | |
| Smallest reach above and below code 32 | 56.0, 62.1 mV | 56.6, 56.7 mV | 64.9, 68.4 mV | |
| Reach margin on the nearer side | 2.71 sigma | 2.59 sigma | 3.17 sigma | at least 3.5 |
| Estimated 32-comparator dies with every comparator in reach | 84.4% | 75.7% | 95.2% | about 98.5% |
| Comparators beyond reach, worst residual after trim | 0, 1.32 mV | 0, 1.50 mV | 0, 2.00 mV | 0, 10 mV |

The margin row misses and stands in `signoff/pending` with three recorded attempts. The 20
seeds draw high: their input pairs alone give 18.9 mV at ss where 12 mV a device predicts
16.1 mV. And a comparator far from zero trims where the input's common mode has moved the
tail's current, so its reach is shorter than the trim_dac bench's 60.0 and 68.6 mV from code 32
at ss (comparator A). `doc/design_notes.rst` (Calibration yield) gives the attempts and the arithmetic.

## Floorplan

![Floorplan of both dies](doc/plots/floorplan.png)

Nothing analog is drawn on ASAP7, so the floorplan is the slice's one layout step.
`floorplan/floorplan.py` (gdstk) places 9 x 4 bumps at 110 um pitch on each die (16 data lanes,
the clock lane, vddq or vdd and vss), puts the slice of data lane d6 and the clock lane in the
50 um channel between their bumps' landing pads, and sizes each block from its devices (the
kit's INVx4 density at 25% for analog blocks and 70% for logic, capacitors at 2 fF/um^2, the
100 pF driver decap at 10 fF/um^2). Each long net is the rectilinear spanning tree of its pins
with a stated layer and width, and its R and C are written to `analog/floorplan_loads.sp`
(generated; CI rebuilds it and holds the committed copy to it). Nets inside the slice use the
kit's set_wire_rc figures at minimum width (`setRC.tcl` of the asap7 platform). The pad nets
are straps on M9 (0.40 ohm/sq, 0.20 fF/um^2 of plate), modelled as pi sections: the TX straps
carry the termination current, so they are 7 um wide for about 2 ohm, and the RX straps carry
no DC current and are 2 um wide. Every on-die wire resistance rises 0.39% a kelvin from 25 C,
as copper's does.

The RX clock reaches all 16 lanes' delay lines through a balanced H-tree, routed in the row
channel between bump rows 0 and 1 and the column channels between the landing pads, across
on M8 and up on M9 between grounded shields. Every line is 549.0 um of tree from the clock
receiver. The floorplan stops if a net crosses a landing pad, if two nets overlap on one
layer, or if two blocks overlap.

| Net | Layer, width | Length | R | C |
|---|---|---|---|---|
| TX driver to the data bump (and the clock bump) | M9, 7 um | 34.0 um | 1.9 ohm | 52.7 fF |
| 8:4 stage to the 4:2 mux, each line | signal, minimum | 5.5 um | 178 ohm | 0.95 fF |
| TX ck4 tree | clock, minimum | 9.0 um | 463 ohm | 1.30 fF |
| RX data bump to both calibration switches | M9, 2 um | 41.5 um | 8.3 ohm | 22.8 fF |
| RX clock bump to the receiver | M9, 2 um | 38.5 um | 7.7 ohm | 21.2 fF |
| ck and ckb trees to comparators, demuxes and dividers | clock, minimum | 32.0 and 26.0 um | 1.64 and 1.34 kohm | 4.63 and 3.76 fF |
| Demux outputs to the logic, each of 8 | signal, minimum | 71.0 um | 2.29 kohm | 12.3 fF |
| ck1 and the ck2 tree to the logic | clock, minimum | 50.0 and 71.0 um | 2.57 and 3.65 kohm | 7.2 and 10.3 fF |
| Gray code lines from the logic, each of 5 | signal, minimum | 59.5 um | 1.92 kohm | 10.3 fF |
| Clock tree trunk (1) | M8/M9 shielded, 4 um | 103.5 um | 10.4 ohm | 98.0 fF |
| Clock tree level 1 (2) | M8/M9 shielded, 4 um | 220.5 um | 22.1 ohm | 209 fF |
| Clock tree level 2 (4) | M8/M9 shielded, 2 um | 115.0 um | 23.1 ohm | 62.9 fF |
| Clock tree level 3 (8) | M8/M9 shielded, 2 um | 55.0 um | 11.0 ohm | 30.1 fF |
| Clock tree level 4 (16) | M8/M9 shielded, 1 um | 55.0 um | 22.1 ohm | 19.1 fF |

The slice is 10,051 um^2 on the TX die, of which 10,000 um^2 is the 100 pF of driver decap, and
362 um^2 on the RX die with a 120 um^2 placeholder for the receive logic (`make floorplan`).

The planted floorplan fault (`tests/faults/floorplan_slice_row.patch`) places the slice on the
core side of the bump field. Its pad straps grow to about 475 um (735 fF on each TX strap),
and the model's eye at ss narrows below the 0.4 UI row, which training cannot win back.

## Doubled wires

`make wires` runs every bench that carries wire loads at tt, ss and ff with every wire load as
drawn and doubled (wire_scale 1 and 2), the lane and model training again at each, and writes
the whole table to `doc/wire_sweep.md`. The run below is `make wires` on commit d27fe01
(schematic, and model for the model rows). Rows that move most, and every failure:

| Row | Corner | Wires x1 | Wires x2 | Limit |
|---|---|---|---|---|
| PRBS7 errors, lane | tt, ff | 0, 0 of 128 | 0, 0 of 128 | 0 |
| Pad eye height, lane | ss | 194.9 mV | no figure, the run stopped (below) | at least 80 mV |
| Model eye height / width | ss | 118.4 mV / 0.444 UI | no figure, the run stopped (below) | 30 mV / 0.4 UI |
| Model eye height / width | tt | 179.3 mV / 0.566 UI | 177.4 mV / 0.556 UI | 30 mV / 0.4 UI |
| Energy | tt | 0.222 pJ/bit | 0.231 pJ/bit | 0.9 pJ/bit |
| Comparator, 10 mV resolved (stretch) | ss | 40.6 ps | 44.9 ps | 45 ps |
| Delay-line span | ff | 41.0 ps | **33.5 ps** | at least 40 ps |
| Delay-line largest step | ss | 2.86 ps | 2.34 ps | at most 3 ps |
| Eye-centre code A / B | tt | 7 / 8 | **31 / 0** | 4 to 27 |
| Eye-centre code A / B | ss | 16 / 18 | 4 / 5 | 4 to 27 |
| Eye-centre code A / B | ff | 24 / 25 | 15 / 17 | 4 to 27 |
| Trim range, code 0 / 63 | ss | -67.1 / +61.2 mV | -62.7 / **+57.7 mV** | beyond +-60 mV |
| Offset after trim, 40 comparators | ss | 1.50 mV | 1.75 mV | at most 10 mV |
| Trim reach margin, 40 comparators | ss | 2.68 sigma | 2.51 sigma | at least 3.5 sigma |

On commit d27fe01 the lane and model benches stopped at ss with doubled wires: the comparator
figures found code 25 deciding 1 at -7.44 mV and 0 at -5.06 mV, because the latch kept part
of its last decision. With 2-fin latch resets the comparator figures now run there (trip after
a 0 less trip after a 1: -0.49 and +0.15 mV for A and B, comparator figures at ss with
wire_scale 2, schematic), and the comparator and offset rows above are runs on commit
06f7865's cells. The trim row is the `trim_dac` bench behind the 30-fin input switch in the
`.ci/run` of commit 4293a09 (schematic), which puts code 63 at +59.1 mV at tt and +57.7 mV at
ss with doubled wires; that miss stands in `signoff/pending`. The lane and model were not run again at ss with
doubled wires. The delay line's span falls below 40 ps at ff, and at tt the sampling bench
puts the two comparators' centres at the two ends of the line (31 and 0), so the doubled
clock-path load moves the centre past a whole UI of the line there. Everything else holds.

### The clock path on the tree

The table above predates the balanced clock tree. The clock path's benches were run again on
the tree (`signoff sim signoff/bhalane.toml delay sampling --corner X --at wire_scale=2`, one
ngspice a core, on the clock-path cells of commit d4328e8, which are the current ones,
schematic). The near and far lanes give the same codes as lane 6 in every run.

| Row | Corner | Wires x1 | Wires x2 | Limit |
|---|---|---|---|---|
| Eye-centre code A / B | tt | 25 / 26 | **3 / 5** | 4 to 27 |
| Eye-centre code A / B | ss | 25 / 26 | **1 / 3** | 4 to 27 |
| Eye-centre code A / B | ff | 6 / 8 | **31 / 31** | 4 to 27 |
| Delay-line span | ff | 40.9 ps | **33.4 ps** | at least 40 ps |
| Delay-line largest step | ss | 2.92 ps | 2.53 ps | at most 3 ps |

Doubled clock-path load moves the fixed path's delay by more than the line can take up, and
no single fixed delay centres tt, ss and ff at both wire scales (a delay added at tt moves ss
about 1.37 times as far, and ff with wires as drawn leaves no room). A graded line reached
41.6 ps of span at ff with doubled wires but nearly stopped the clock at codes 30 and 31 at
ss with doubled wires and pulled the ss duty to 47.7%, so it was taken out. The attempts are
in `doc/design_notes.rst` (Span at ff with doubled wires; Eye centre with doubled wires and at
the crossings), and both misses stand in `signoff/pending`. The lane at ss with doubled wires
on the refit channel fails; see the end of Crossed corners.

## Crossed corners

`make crossed` runs each block's shortest bench at ss and 0 C, at ff with 105 C and 0.665 V,
and with the passives against the devices (ss devices with res_scale and cap_scale 0.85, ff
devices with 1.15), outside CI; the configured benches go through `signoff sim` with `--at`.
Runs on commit d27fe01, schematic:

| Block or row | ss, 0 C | ff, 105 C, 0.665 V | ss, passives -15% | ff, passives +15% |
|---|---|---|---|---|
| Serializer (tx_mux4, tx_mux2), errors | 0 of 80 | 0 of 80 | 0 of 80 | 0 of 80 |
| Demux, errors and worst ck4 setup / hold | 0, 51.3 / 43.4 ps | 0, 54.7 / 47.1 ps | 0, 51.3 / 41.8 ps | 0, 55.6 / 49.7 ps |
| Clock receiver settling, duty | 0.85 ns, 50.3% | 0.47 ns, 50.5% | 0.48 ns, 50.9% | 0.72 ns, 49.8% |
| Clock path to ck, duty | 122 ps, 50.1% | 94 ps, 50.2% | 120 ps, 50.2% | 91 ps, 50.9% |
| Driver edges, 20 to 80% | 9.9 / 11.5 ps | 6.9 / 7.2 ps | 9.1 / 9.4 ps | 8.0 / 8.6 ps |
| Eye-centre code A / B | 20 / 21 | 14 / 15 | **28 / 29** | 13 / 14 |
| Delay-line step / span | 2.78 / 72.7 ps | 1.54 / 43.1 ps | 2.18 / 57.3 ps | 1.95 / 54.6 ps |
| Calibration trip shift | 0.59 mV | 0.59 mV | 0.39 mV | 0.68 mV |
| Comparator, 10 mV resolved | 37.9 ps | 30.8 ps | 39.4 ps | 25.8 ps |
| Trim range, code 0 / 63 | **-52.8 / +47.7 mV** | -77.3 / +72.5 mV | -68.4 / +62.2 mV | -74.8 / +69.9 mV |
| Trim largest step | 1.87 mV | 2.87 mV | 2.43 mV | 2.77 mV |

The calibration and comparator rows are runs on commit 06f7865's cells through `signoff sim`
at each crossing, and the other rows are the runs on commit d27fe01. The trim rows are the
`trim_dac` bench behind the 30-fin input switch on commit 4293a09 (`signoff sim` with `--at`,
schematic), at every crossing with wire loads as drawn and doubled:

| Crossing | Code 0 / 63, wires x1 | Largest step, x1 | Code 0 / 63, wires x2 | Largest step, x2 |
|---|---|---|---|---|
| ss, 0 C | **-52.8 / +47.7 mV** | 1.87 mV | **-49.7 / +45.1 mV** | 1.74 mV |
| ff, 105 C, 0.665 V | -77.3 / +72.5 mV | 2.87 mV | -74.7 / +70.1 mV | 2.73 mV |
| ss, passives -15% | -68.4 / +62.2 mV | 2.43 mV | -65.0 / **+59.5 mV** | 2.32 mV |
| ff, passives +15% | -74.8 / +69.9 mV | 2.77 mV | -71.6 / +67.0 mV | 2.62 mV |

The trim DAC reaches only -52.8/+47.7 mV at ss and 0 C, against +-60 mV, and stands in
`signoff/pending`. Its mV per code follows the input pair's current over gm, which rises with
temperature, so the cold and hot crossings lie about 1.5 times apart; the three attempts are
in `doc/design_notes.rst` (Trim reach at the crossed corners). At ff, 105 C and 0.665 V the
largest step is 2.87 mV, within the 2.9 mV row. At ss with passives -15% and doubled wires
code 63 falls short like the locked ss corner with doubled wires. On commit
d27fe01, before the clock tree, the eye centre moved to codes 28/29 at ss with passives -15% and
to 13/14 at ff with passives +15%; the figures on the tree follow the table. Every block works at
every crossing: the serializer, demux, receiver, clock path and driver benches ran at all four
without an error or a duty outside 50 +- 1%.

On the tree the eye-centre codes at the crossings are 31 / 5 at ss and 0 C (10 / 11 with
doubled wires), 0 / 0 at ff, 105 C and 0.665 V, 11 / 13 at ss with passives -15% and 31 / 31
at ff with passives +15% (sampling bench through `signoff sim` with `--at`, schematic, on the
clock-path cells of commit d4328e8), with a largest step and span of 2.83 / 72.6, 1.62 /
42.9, 2.21 / 57.2 and 1.96 / 54.5 ps. The ss passives crossing is mended by the tree. The
other three put a comparator's centre at an end of the line, and stand in `signoff/pending`
with the doubled-wire codes.

The lane, with the model and the logic trained at the crossing, was run at two of them on
commit 934071e's design (`signoff sim signoff/bhalane.toml lane --corner ss --at temp=0`, and
`--corner ff --at temp=105 --at vdd=0.665`, one core each, schematic and model):

| Figure | ss, 0 C | ff, 105 C, 0.665 V | Limit |
|---|---|---|---|
| PRBS7 errors | 0 of 128 | 0 of 128 | 0 |
| Pad eye height / width | 176.6 mV / 0.734 UI | 196.0 mV / 0.813 UI | 80 mV / 0.5 UI (ss) |
| Model eye height / width at 1e-12 (model) | 114.5 mV / 0.510 UI | 127.0 mV / 0.559 UI | 30 mV / 0.4 UI |
| Model against transistors, pad eye | 10.5% | 7.9% | 20% |
| Supply ripple | 12.4 mV | 11.1 mV | 40 mV |
| RX duty, lowest / highest | 50.56 / 50.87% | 49.98 / 50.12% | 48 to 52% |
| Trained delay code | 6 | 5 | |
| Lane's sampling instant against the map's | **1.07 steps** | **1.38 steps** | 1 step |
| Word lines' arrival against the lane's table | **15.6 ps** | **22.2 ps** | 10 ps |

The word stage's arrival table holds the three locked corners only, so at the crossings the
lane's kit-cell word stage arrives off it; both misses stand in `signoff/pending`. At ss with doubled wires (`signoff sim signoff/bhalane.toml lane --corner ss --at
wire_scale=2`, same design, schematic) the lane fails: 48 of its 128 PRBS7 bits are wrong,
the pad eye against the expected bits is shut (-188 mV), its word lines arrive 43.4 ps off
the word stage's arrival table and the RX duty falls to 47.69%. The model trained there gives
86.4 mV and 0.417 UI at 1e-12. The late word lines at the 4:2 mux are the first suspect; the
miss stands in `signoff/pending` (`lane_ss_wires_doubled`).

## Blocks

| Block | File | Subcircuit ports |
|---|---|---|
| Divider /2 | `analog/clock_divider.sp` | ck ckb rst q qb |
| Word-stage clock retime | `analog/tx_clock_retime.sp` | ck2 ck2b ck8i ck8ib ck8q ck8qb ck2w ck2wb |
| 4:2 latch mux | `analog/tx_mux4.sp` | d0 d1 d2 d3 ck4 ck4b q0 q1 |
| 2:1 latch mux | `analog/tx_mux2.sp` | d0 d1 ck8 ck8b q |
| Pre-driver | `analog/tx_predriver.sp` | a pu_n pd |
| Driver | `analog/tx_driver.sp` | pu_n pd pad, on vddq |
| Pad | `analog/pad.sp` | pad |
| Termination | `analog/rx_termination.sp` | pad |
| Package | `analog/package.sp` | vddq_board vddq |
| Channel | `channel/channel.sp` | near1 near2 near3 far1 far2 far3 |
| Calibration switch | `analog/rx_input_switch.sp` | pad vref cal in ref |
| Comparator | `analog/rx_comparator.sp` | in vref ck trim0..trim5 bias q qb |
| Trim DAC | `analog/rx_trim_dac.sp` | trim0..trim5 xp xn |
| Bias mirror | `analog/rx_bias.sp` | ibias bias_cmp bias_dly |
| 1:4 demux | `analog/rx_demux.sp` | d ck ck4 ck4b ck2 ck2b q0..q3 |
| Clock receiver | `analog/rx_clock_receiver.sp` | pad ck |
| RX clock tree | `analog/rx_clock_tree.sp` | ck_in ck_lane0..ck_lane15 |
| Delay line | `analog/rx_delay_line.sp` | ck_in code0..code4 (Gray code) bias ck_out |
| Clock buffer | `analog/rx_clock_buffer.sp` | ck_in ck ckb |

Every subcircuit ends with `vdd vss` (the driver with `vddq vss`). The levels
`analog/tx_slice.sp` and `analog/rx_slice.sp` instantiate these leaf blocks. The RX level also
holds the slice's clock path as two subcircuits that the sampling bench instantiates too
(`rx_clock_distribution`, the receiver and the tree, and `rx_lane_clock`, one lane's delay
line and clock buffer), the first stage of another lane's line that loads each of the tree's
other 15 taps, and the nets to the logic. Long nets take their loads from
`analog/floorplan_loads.sp`, which `floorplan/floorplan.py` writes (see Floorplan below).
`benches/kit_word_stage.sp` is made of kit cells and stands in for the synthesised 8:4 stage
in the transistor benches.

## Running

On a fresh machine of the project's kind, two commands do the whole set-up:

```
make lane     # the whole transistor lane at tt
make test     # the unit tests, then signoff run signoff/bhalane.toml (what CI runs)
```

Each installs on first use what it needs (the Debian packages git and rsync, and the Python
packages in `requirements.txt`, among them cocotb and gdstk) and leaves `build/setup.stamp`,
so later runs skip it. Both then check for the tools that the machine image carries and stop
with a message when one is missing: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT/asap7`, Icarus Verilog, and the sign-off tool `signoff`, which is installed on the
project's machines and is not part of this repository. `make test` also needs Yosys and
OpenROAD with OpenROAD-flow-scripts and its asap7 platform in `$FLOW_HOME`, for the `flow`
bench. `signoff run` prints its verdict on its last line, and only `SIGNOFF PASS` is signed off.

`.ci/run` calls `make test`. On a clean clone of commit 4293a09 with an empty HOME and
`CI=true`, pinned to two cores (`taskset -c 0,1`) with nothing else running, it took 83.6
minutes (unit tests 2.1, sign-off spec 60.6, faults 20.7) and ended `SIGNOFF OPEN bhalane (not
signed off): 3 passed; open: spec`, with the four open rows in `signoff/pending`. The lane there
cost 3.23, 3.09 and 5.64 CPU s a compared bit at tt, ss and ff. On commit 9d7eff4, `make lane`
on a clean clone with an empty HOME installed the Python packages, left the stamp and ran the
tt lane: 0 errors of 128 bits, pad eye 205.7 mV and 0.766 UI (schematic).

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | the whole transistor lane at one corner through `signoff sim` |
| `make plots` | the channel-loss, statistical-eye and training-trace plots in `doc/plots/` |
| `make plots-lane` | lane runs at tt, ss and ff and their pad-eye plots |
| `make bathtub` | the model's bathtub curves at every corner to 1e-15, `doc/bathtub.md` |
| `make datasheet` | `doc/datasheet.md` from the last sign-off run or the recorded values |
| `make signoff-values` | keeps the last sign-off run's values as the datasheet's record |
| `make views` | the model's training views of tt, ss and ff in `tests/cases/`, which the logic bench reads |
| `make floorplan` | the floorplan's long-net include, `doc/plots/floorplan.png` and each die's slice area |
| `make wires` | every bench that carries wire loads at every corner with wire_scale 1 and 2, and `doc/wire_sweep.md` |
| `make crossed` | each block's shortest bench at the crossed corners, logs in `build/crossed/` |
| `make tracking` | training at ss 0 C and at ff 105 C 0.665 V, then the margins at ss 105 C and ff 0 C without and with tracking windows (model with the RTL, outside CI) |
| `python3 benches/blocks/clock_pad_shape_tb.py --corner tt --lane FOLDER --codes D A B` | the slice's clock path with its pad forced to a lane run's averaged far clock pad wave |
| `signoff sim signoff/bhalane.toml tree --corner ss --at wire_scale=2` | the clock tree bench at one corner and wire scale |
| `python3 -m bhalane.offset_sensitivity --corner ss` | the offset sigma from each device's threshold sensitivity, each device's share listed on stderr |
| `signoff sim signoff/bhalane.toml trim_dac --corner ss --at wire_scale=2` | both comparators' trip against trim code behind their input switches at one corner and wire scale, comparator A's curve on stderr |

`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

Block benches live in `benches/blocks/` and run one corner at a time, for example
`python3 -m bhalane.sim benches/blocks/driver_impedance_tb.sp --corner ss`.

## Lane bench

`benches/lane.py` first does what the `model` bench does: it measures the driver, package,
comparators (trip against trim code at the lane seed, mV per code, noise) and the sampling map
at the corner, builds the statistical eye, writes the training view, and trains `rx_logic` on
it in Icarus. It then builds the corner's whole transistor deck from the sign-off header and
leaf netlists, the two levels, both coupled channels, the package and 15 neighbour drivers,
puts the trained trims and the trained delay code (in Gray code) on the receiver's pins, and
gives comparators A and B, their trim DACs and their switches the lane seed's mismatch, the
same draws the comparator figures were measured with.

It sends the RTL's PRBS7 stream of lane 6 through the kit-cell word stage, and each of the 15
neighbour drivers sends the RTL's PRBS7 stream of its own lane (`bhalane/lane_streams.py` runs
the 16 generators in Icarus from one reset). It lets the lane settle for 24 bits, reads the
eight demux outputs at every RX ck2 falling edge, interleaves them (A0 B0 A1 B1 ...), and
compares 128 bits with the bits sent after searching the latency and word alignment. It also
measures the far pad eye (height at the best phase, width at vref), the vddq ripple, the
energy of the data lane plus a sixteenth of the clock lane, the RX clock duty in windows of
10 ck8 periods over the compared bits, the neighbour pads that toggle, where each comparator
samples at the trained code, the residual offsets, and the model's pad eye for the same bits
and neighbour phases (`model_eye_error_pct`). `python3 benches/lane.py --codes 10 27 28` skips
training, for design work, and `--idle-neighbours` with it holds every neighbour driver still.
With `--codes` the lane measures the sampling map first, or reads the map of an earlier
sampling run with `--map FOLDER`.

Where a comparator samples in the lane (`sampling_instant_a_ps`, `sampling_instant_b_ps`) is
the rising edge at its own clock pin (ck for A, ckb for B) plus the sampling lag that the map
measures after that edge with a data step, given against the far pad-eye centre and folded
into one UI. `map_instant_a_ps` and `map_instant_b_ps` are the map's prediction instead: the
lane's clock-pad crossing of vref plus the map's `sample_ps` at the trained code. The two
differ only in the clock path from the pad to the comparator, which the lane has with its
own package, supply and loads. Row `sampling_instant_lane` holds the larger gap of A and B
within one delay step, the map's mean step over the line at the corner
(`sampling_instant_gap_steps`).

The deck has no DC operating point that ngspice can find, so it starts from initial
conditions at the running values, with the package inductor at the drivers' mean current.
The clocks are sine sources squared by kit inverters and the data and neighbour sources are
B sources through `pwl()`, so the stimulus puts no breakpoints into the time step.

## Receive logic

`rtl/` holds the receive logic (`rx_logic`): the word former, the PRBS7 and PRBS15 generator
and checker, the training sequencer, the delay stepper and the register block.
`doc/logic.rst` describes it. Calibration trims A then B from majorities of 16 decisions,
clock centring sweeps the delay code one step per 8 cycles and takes the middle of the longest
error-free run, counted once with both trims raised by the centring offset and once with them
lowered. Word alignment is a command of its own, and a tracking command re-centres the delay
code in a PRBS window the link schedules, one step toward the neighbour code with fewer errors.

| Register | Address | Fields |
|---|---|---|
| CTRL | 0x0 | 0 start training, 1 start alignment, 3:2 pattern (PRBS7, PRBS15, word), 4 checker enable, 5 trim override, 6 delay override, 7 slip override, 8 start tracking |
| STATUS | 0x1 | 0 busy, 1 done, 5:2 fail code, 6 end of line, 7 checker locked |
| TRIM_A, TRIM_B | 0x2, 0x3 | 5:0 trim code, writable with the trim override |
| DELAY | 0x4 | 4:0 delay code in binary, writable with the delay override |
| ERRORS | 0x5 | 15:0 saturating PRBS error count |
| WORD_SLIP | 0x6 | 3:0 slip, writable with the slip override |
| OFFSETS | 0x7 | 3:0 centring trim offset (reset 4), 7:4 tracking trim offset (reset 8), in trim codes |

The `logic` bench (`benches/logic.py`) runs cocotb cases around a plant in
`bhalane/logic_plant.py`, among them training on the model's views of tt, ss and ff in
`tests/cases/` (written by `make views`), offsets beyond trim reach, the eye centre at codes 4,
10, 21 and 27 and straddling both ends, all 16 word slips, the offset bench's transistor trip
curves, centring narrowed by the trim offsets with the eye at codes 4, 10, 21 and 27 and cut by
a line end, tracking that follows a drift of 4 codes each way and holds on clean or equal
neighbours, and reset in every state, plus a reset test that counts unknown outputs. It also
runs the 32 cases of the transmit word path below. Its last run (commit d4b3c57, `python3
benches/logic.py`, on synthetic views and the views then committed) gave 0 failed of 93 and 0
unknown outputs in 142 CPU s.

## Transmit word path

`rtl/tx_word_path.sv` takes a 16-bit word on the TX ck1 from the PRBS7 or PRBS15 generator or
from the fixed alignment word, and drives the 4:2 latch mux's d[3:0] on the TX ck2. Both the
16:8 and the 8:4 stage are XOR double-data-rate pairs: a register on each clock edge, with the
line taken as their XOR, so every change of a line is one register's edge through one XOR and
no clock is used as data. The static timer can then time each line into the 4:2 mux as an
ordinary register-to-output path. The serial order is the one the lane has always used, bit 0
of the word first.

| Port | Direction | Width | Use |
|---|---|---|---|
| ck1 | in | 1 | TX ck1, 1 GHz |
| ck2 | in | 1 | TX ck2, 2 GHz |
| reset | in | 1 | asynchronous, active high |
| pattern | in | 2 | static: 0 PRBS7, 1 PRBS15, 2 fixed word (3 acts as PRBS7) |
| fixed_word | in | 16 | alignment word, bit 0 sent first |
| word | out | 16 | word being sent, on ck1 |
| d | out | 4 | to tx_mux4 d0..d3, changes only after a ck2 edge |

The logic bench's word-path cases drive the path from a ck4 divider model, serialise d[3:0] as
tx_mux4 and tx_mux2 do, deserialise into the two demux outputs and feed `rtl/word_former.sv`.
At every slip from 0 to 15, for PRBS7 and for the alignment word, exactly one slip of the word
former must give the sent words, each at the index its stream position gives.

The path's ck2 is not the divider's own. The 4:2 mux closes its d latches on ck4 rising, and
the synthesised stage's lines arrive 76 to 192 ps after their ck2 port edge (ff to ss, wires as
drawn), about 43 ps later with doubled wires, so on the divider's ck2 the capture came at the
opening of their window. The slice therefore retimes the divider's ck2 with two C2MOS flops
of the divider's own style (`analog/tx_clock_retime.sp`), the first on the ck8 I rise after the
one that moved ck2 and the second on the following ck8 Q fall, and gives the copy (`ck2w`) to
the word stage. A ck2 copy from a second divider would come out of reset leading or lagging
by half a ck8 period, while the retimed one follows ck2 from every start. ck1 stays on the
divider chain.

In the transistor lane the path is `benches/kit_word_stage.sp`, the same XOR form in kit
cells, behind a chain of kit inverter pairs on ck2w that stands for the routed clock tree
(`WORD_CLOCK_PAIRS` in `bhalane/lane.py`). Its lines then arrive as late as the routed stage's
at each corner (see Logic flow), which the lane measures and prints as `word_arrival_ps`. The
lane also prints each word line's setup and hold against the ck4 rise that captures it
(`word_setup_min_ps`, `word_hold_min_ps`, rows `word_setup` and `word_hold`, at least 15 ps).

`make serializer` runs the serializer bench (`benches/blocks/tx_serializer_tb.py`: dividers,
retime, kit-cell word stage behind the lane's chain, 4:2 and 2:1 muxes, with the floorplan's
word-stage and ck4 loads) at tt, ss, ff, ss with doubled wires, ss 0 C and ff 105 C 0.665 V,
from four reset releases over one ck8 period and from all eight forced divider starts. On
commit 5880882 (schematic) all 72 cases sent 80 bits without error and 71 passed. The forced
start 011 at ff 105 C 0.665 V came out with ck1 on the wrong phase, because its divider's clock
began with both phases at 0 V; with the forced divider's outputs starting at its state
(commit c69951f) the eight starts at that crossing passed. The capture came 288.6 to 302.1 ps
after the ck2w edge:

| Condition | ck8 I rise to ck4 at the mux | ck8 Q fall to ck2w | ck2w edge to capturing ck4 | Word lines after ck2w |
|---|---|---|---|---|
| tt | 20.5 ps | 10.2 ps | 291.1 ps | 129.3 ps |
| ss | 28.1 ps | 13.9 ps | 295.4 ps | 189.3 ps |
| ff | 16.2 ps | 8.2 ps | 288.6 ps | 99.3 ps |
| ss, wires doubled | 37.4 ps | 16.8 ps | 302.1 ps | 232.5 ps |
| ss 0 C | 25.6 ps | 12.5 ps | 294.0 ps | 173.3 ps |
| ff 105 C 0.665 V | 19.4 ps | 9.9 ps | 290.4 ps | 118.5 ps |

The smallest setup over those runs was 68.6 ps and the smallest hold 50.8 ps. The runs'
chain counts are those of commit 5880882, one inverter pair more at each corner than the lane
now takes for the arrival of the flow closed for doubled wires.

## Logic flow

The `flow` bench (`benches/flow.py`) takes the receive logic and the transmit word path as one
design (`flow/bhalane_logic.sv`) through the kit's stock OpenROAD flow for asap7
(`flow/config.mk`, LVT cells, synthesis at the slow corner, repair at slow and fast, the
constraints read again after the clock tree with the clocks propagated). Every stage before the
final extraction estimates its wires with the platform's RC doubled (`flow/doubled_rc.tcl`), so
placement, the tree and repair close the logic for doubled wires as well as drawn ones. The
bench then times the routed database with one Liberty corner loaded at a time, slow, fast and
typical, with a 5% derate on cell and net delays. Each corner is timed on the routed extraction
and again, in the same run, with every resistance and capacitance of that extraction doubled
(OpenRCX `adjust_rc`). The bench prints the routing violations, the worst setup and hold slack
at each corner and wire scale, the derate the timer holds, and the word lines' arrival after
their ck2 port edge. A missing tool, a failed step or a report section it cannot read fails the
bench.

The word stage's ck2 is the divider's ck2 retimed on ck8 I rising and then on ck8 Q falling, so
its edges reach the logic's tx_ck2 port about 218.75 ps after a ck4 rise at the 4:2 mux. A word
line launched there is taken by the second ck4 rise after it, about 281 ps later, in the middle
of its window. For example, a line launched by the ck2 rise at 218.75 ps must meet setup at the
ck4 rise at 500 ps and hold at the one at 250 ps.

| Clock or path | Constraint (`flow/constraint.sdc`, ps) |
|---|---|
| rx_ck2, rx_ck1 | 500 and 1000, ck1 one divider delay (12 to 23 ps) after ck2 |
| tx_ck4 (virtual) | 250, rising where the 4:2 mux's d latches close |
| tx_ck2 | 500, rising 218.75 after ck4 rising, -11 to +11 for the retime flop's clock-to-q less the divider delay |
| tx_ck1 | 1000, two divider delays after ck4 rising |
| TX and RX clocks | asynchronous to each other |
| demux bits | in 10 to 110 after rx ck2 rising, taken on ck2 falling |
| d[3:0] to the 4:2 mux | 30 of setup against the second ck4 rise after launch (multicycle of 2) and -8 of hold against the first, from the tx_mux4 window bench |
| bytes from tx_ck1 | taken on the next tx_ck2 fall, as the timer pairs them by default |
| host ports | 200 and 0 against their own ck1 |
| derate | 0.95 early, 1.05 late |

`signoff sim signoff/bhalane.toml flow` on commit 0f4b5db (NUM_CORES=2) took 8.3 minutes and
802 CPU s on a machine shared with other runs, 554 of them in detailed routing. The design has
4,310 cells and 499 um^2 (taps and ties included, fill excluded).

| Figure | Slow (WC) | Fast (BC) | Typical (TC) |
|---|---|---|---|
| Worst setup slack, wires as drawn / doubled | 23.9 / 16.5 ps | 46.3 / 42.4 ps | 38.7 / 33.3 ps |
| Worst hold slack, wires as drawn / doubled | 39.8 / 42.2 ps | 2.8 / 2.6 ps | 15.7 / 16.7 ps |
| Word lines' setup / hold slack at the 4:2 mux, as drawn | 60.1 / 92.6 ps | 144.8 / 37.4 ps | 114.7 / 57.7 ps |
| Word lines' arrival after ck2, earliest to latest, as drawn | 126.9 to 180.2 ps | 71.7 to 95.5 ps | 92.0 to 125.5 ps |
| Same with the wires doubled | 133.7 to 188.9 ps | 76.4 to 101.7 ps | 97.3 to 132.7 ps |

Routing violations were 0. The tightest setup check at slow is tx_reset's recovery at the 8:4
stage's rising-edge registers, because a reset released up to 100 ps after a tx ck1 rise must
recover before the retimed ck2 rises. The word lines keep 60.1 ps of setup at slow (51.4 ps with
doubled wires, d[3] launched on ck2 falling). The tightest hold check is tx_reset's removal at a
16:8 register at fast (2.8 ps), and with doubled wires rx_reset's at the register block
(2.6 ps). The bytes reach the 8:4 stage with 224.8 ps of setup at slow and 77.8 ps of hold at
fast. The lane's kit-cell stage is delayed to the latest arrival at each corner
(`bhalane/lane.py`, `ROUTED_WORD_ARRIVAL_PS`, now the figures of this run), and the project rows
`word_arrival_table` (flow) and `word_arrival_match` (lane) hold the table to the routed figures
and the lane to the table.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off tool applies to a copy of the
project, and must turn a passing row into a failing one.

| Fault | Slip | Row that catches it | Figure on the patched copy |
|---|---|---|---|
| `floorplan_slice_row.patch` | the slice on the core side of the bump field | `model_eye_width_slow` | 0 UI at ss (pad eye 13.5 mV) |
| `predriver_pullup_fins.patch` | the pull-up branch's last PMOS at 7 fins, not 72 | `model_eye_width_slow` | 0.120 UI at ss (pad eye 72.1 mV) |
| `trim_dac_bit4_node.patch` | bit 4's xp capacitor on xn | `trim_monotonic` | smallest step -32.6, -32.3, -37.3 mV at tt, ss, ff |
| `prbs_checker_tap.patch` | the checker's PRBS7 tap on bit 4, not 5 | `logic_failures` | 21 of 93 cases failed |

The figures are from the faults check of the run above (commit 4293a09; schematic, and model
for the eye). The design notes give the arithmetic that chose each slip. The trim-DAC slip is aimed at
the trim_dac bench (six runs of 160 to 240 CPU seconds) rather than the offset
bench, which it also failed on an earlier comparator (45.0, 46.3, 41.3 mV at tt, ss, ff) at six
times the cost. Both slips that close the
model's eye do so at ss only, where it is narrowest, so they are aimed at the project row
`model_eye_width_slow` (the locked row's figure and limit at ss), and their faults rerun the
model at that corner alone.

## Datasheet, bathtub and plots

`make datasheet` writes `doc/datasheet.md` from the last sign-off run's values, or from the
record `doc/signoff_values.csv` when there is none, with the floorplan's areas, the ports and
registers, the case for a forwarded clock and the channel's cursors that make pre-emphasis
unnecessary. `make bathtub` runs the model at tt, ss and ff and writes `doc/bathtub.md` and
`doc/plots/bathtub.png` down to 1e-15, which is a Gaussian-tail estimate. `make plots` draws
the channel loss, the model's statistical eye at ss and a training trace from the logic bench,
and `make plots-lane` the pad eyes of lane runs at the three corners. The committed pad-eye
plots are drawn by `benches/plots_eye.py` from the lane runs of `.ci/run` on a clean clone of
commit 934071e (schematic).
