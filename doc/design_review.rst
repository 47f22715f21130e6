Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it by reading and arithmetic. A
second review later added four cases (R1 to R4). Each row gives the failing case, its severity,
the fix taken into the design, and the run that covers it. A run marked *pending* has its row in
``signoff/pending`` until it exists.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Lane at ss from its DC point. A 1 pF coupling capacitor in the clock receiver starts far
       from the running clock's mean and settles over 4 to 10 ns, so the first compared bits see
       moved clock edges.
     - High
     - About 200 fF of coupling with about 5 kohm of feedback, a time constant of at most 0.4 ns
       at ss, and 40 settling bits.
     - ``benches/blocks/clock_receiver_tb.sp`` from its DC point: 0.79 ns to 50 +- 2% duty at
       ss, time constant 0.36 ns. The lane prints ``rx_duty_start_pct`` and
       ``rx_duty_min_pct`` and ``rx_duty_max_pct`` over the compared bits, held to 48 and 52% by
       the project rows ``rx_duty_low`` and ``rx_duty_high``.
   * - 2
     - Centring at ff. Plain gates give a slow-to-fast step ratio near 2.8, so the line is too
       short at ff and the error-free run is cut at code 31.
     - High
     - Current-starved stages from the bench's corner-independent current, a span of at least
       one UI at every corner, and training that takes no run touching code 0 or 31.
     - ``benches/delay.py`` (the ``delay`` bench) prints step and span at each corner: largest
       step 2.8 ps at ss, span 41.5 ps at ff. The one-UI span at ff is not reached, so the fixed
       clock path is sized instead to put the eye centre in codes 4 to 27 (row 15), and the
       training on the model at every corner takes the middle of the longest run (row 21).
   * - 3
     - Demux B at ss. Both demuxes capture on the same divider edges but B's bit arrives 62.5 ps
       later, which leaves negative setup at ss and swaps the A/B interleave.
     - High
     - Demux B relaunches its bit on its own clock (ckb) before the shared divider ranks, so both
       keep at least 15 ps of setup at ss with the same word alignment.
     - ``benches/blocks/demux_tb.sp`` prints each rank's setup slack at ss and the recovered bit
       order. The lane compares the interleaved stream bit by bit.
   * - 4
     - A divider that powers up in its other state puts every 4:2 capture on a data transition,
       and the word former's capture edge is untimed.
     - High
     - Every divider has a reset to a defined state. The 4:2 inputs come from flip-flops on the
       TX ck2 (kit cells in this lane). The word former captures on the opposite ck2 edge.
     - The lane releases both divider chains from reset and compares bit by bit. The serializer
       and demux benches start each divider unreset in all eight phases at tt and ss (32 cases,
       0 failed, a fixed slip that word alignment removes; ``--start all``, outside CI). The
       ``flow`` bench times the word lines into the 4:2 mux and the demux bits into the word
       former (taken on rx ck2 falling) at slow and fast.
   * - 5
     - An edge-aligned forwarded clock collects far-end crosstalk on its own edges, about 9 ps
       peak-to-peak at ss.
     - High
     - The clock is launched from the Q phase through a dummy 2:1 mux, so crosstalk onto it peaks
       between its edges. The clock line has its own two neighbour lines.
     - The lane prints ``clock_pad_spread_ps`` with neighbours switching. The model gives 0.514 UI
       at ss with clock-line crosstalk and 0.534 UI without (model, stand-in comparator and
       sampling figures), and 0.353 UI with an edge-aligned launch.
   * - 6
     - Comparator at ss with small inputs decides later than its 62.5 ps phase, so the SR latch
       keeps the previous bit and misleads calibration.
     - High
     - Design to resolve 10 mV within 45 ps at ss, SR latch included.
     - ``benches/blocks/comparator_resolve_tb.sp`` at ss. The lane checks every decision.
   * - 7
     - The model has no phase or trim anchor from the transistors, so codes trained on the model
       land 3 to 4 codes off in the transistor lane.
     - Medium
     - The model takes the code-to-sampling-instant map and the mV per code from transistor
       benches at the same corner.
     - The ``model`` and ``lane`` benches take the sampling map and the trip curves from
       transistor benches at the same corner. The lane prints ``sampling_instant_a_ps``,
       ``sampling_instant_b_ps`` and ``residual_offset_a_mv``, ``residual_offset_b_mv``.
   * - 8
     - Trim range shrinks below +-60 mV at ff, where the mV per code is lowest.
     - Medium
     - The DAC reaches +-60 mV at the corner where it is smallest.
     - The ``trim_dac`` bench (``benches/trim_dac.py``) finds comparator A's trip at all 64
       codes and B's at codes 0 and 63, both behind their input switches as in the slice, at
       every corner with wire_scale 1 and 2, held by the project rows ``trim_low``,
       ``trim_high``, ``trim_monotonic`` and ``trim_step``. The ``offset`` bench trims 40
       mismatched comparators at every corner (rows ``offset_trimmed``, ``offset_samples``,
       ``mismatch_sigma`` and ``offset_beyond_reach``). It also prints the mean and sigma of
       their code-32 trips, the sigma from each device's threshold sensitivity, and the
       smallest reach each side in the larger sigma, with the share of 32-comparator dies
       that calibrate from a Gaussian fit (rows ``offset_mean`` and ``offset_reach_sigma``).
   * - 9
     - A delay-code change mid-edge shortens a clock half-period below what the dividers take,
       which corrupts ck1 and the sequencer.
     - Medium
     - 31 thermometer-decoded loads behind a code register clocked by the line's own output.
     - The register is in ``analog/rx_delay_line.sp``. ``benches/blocks/delay_line_tb.sp``
       steps the code 0, 15, 16, 31, 0 with a divider on ck: the narrowest ck pulse is 54 ps at
       ss and 38.5 ps at ff, and the narrowest ck4 half-period 120 ps at ss and 98 ps at ff. The
       runt bench ``benches/blocks/delay_runt_tb.py`` with all three RX dividers found no runt
       on ck1 at ss and ff.
   * - 10
     - Energy read from the shared vddq source counts all 17 drivers, about 2.6 pJ/bit.
     - Medium
     - A sense source in each measured driver's branch after the package, the clock lane charged
       at one sixteenth, and every block group on its own vdd source.
     - ``benches/blocks/driver_tb.sp`` reads a lone driver sending 1010: 0.163 pJ/bit at tt,
       within 1% of the 0.162 pJ/bit expected once the 150 fF pad's charge (9.2 fJ/bit) is
       added to the 0.153 pJ/bit of termination current. The lane prints
       ``energy_pj_per_bit`` from the sense sources. The lane with neighbours idle is not run
       yet.
   * - 11
     - CI CPU time on two cores with faults rerunning rows and the lane repeating block benches.
     - Medium
     - Short settling from small time constants and initial conditions, successive approximation
       inside one ngspice process a seed, and faults aimed at short benches.
     - The lane prints ``cpu_s`` and ``cpu_s_per_bit``. The whole-run CPU sum is recorded in the
       README.
   * - 12
     - Pad eye at ss with worst-pattern ISI of 130 to 165 mV and the package's start-up ring.
     - Medium
     - The budget is restated, the package starts near the drivers' mean current (half the
       neighbours start high), and the model prints the breakdown.
     - The lane prints ``pad_eye_height_mv`` and ``pad_eye_width_ui`` at each corner, and the
       ``model`` bench prints the breakdown (swing, ISI, reflections, crosstalk, droop) at
       every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The RX word boundary can fall at any of 16 bit positions after reset, and the PRBS checker
       locks at any shift, so the word pattern arrives as 11 bits of one word and 5 of the next.
     - High
     - The word former gets a 4-bit slip across two consecutive words, set from a known word
       after clock centring, with every one of the 16 starting positions tested.
     - Logic bench case ``word_slip`` runs every one of the 16 slips. The transistor lane
       compares a bit stream and does not run alignment.
   * - R2
     - Setting the final delay code after the sweep removes up to 45 ps at once and can pass a
       runt to ck4, ck2 and ck1.
     - High
     - The sequencer moves the delay code one step at a time with a wait between steps, for
       training, restart and override writes.
     - The logic's delay stepper, checked in every logic bench case, and the runt bench of row
       9.
   * - R3
     - The error-free run can straddle both ends of the delay line at a condition between the
       corners, and neither part may be chosen.
     - Medium
     - Centring may use a run that touches an end by placing the hidden edge one UI away, and
       picks the code farthest from both edges. The logic bench tests every starting phase.
     - Replaced by row 21: the middle of the longest run, with a warning flag. Logic bench
       case ``eye_straddling_both_ends``.
   * - R4
     - Nothing times the synthesised 8:4 stage into the 4:2 latch mux, so the routed arrival can
       move about 160 ps against ck4 between ff and ss.
     - High
     - The setup and hold window at the 4:2 inputs against ck4 is budgeted from the mux bench,
       the flow's outputs are constrained to it including clock-tree latency, and the lane is
       driven with the routed arrival times at each corner.
     - ``flow`` bench: d[3:0] constrained against ck4 with the tx_mux4 window bench's 30 ps
       setup and -8 ps hold, clocks propagated, 5.3 ps of setup slack at slow. The lane's
       kit-cell stage is delayed to the routed arrival at each corner (rows
       ``word_arrival_table`` and ``word_arrival_match``).

Review of the first lane
------------------------

The landed lane was read as a design review: netlists, benches and measurement code, with
short block benches at one corner where a claim needed one, and an independent NumPy
calculation of the channel and pad eye. The revised plan was then read again by one reviewer
who had no part in it. Row 24 belongs to the release work, and says so until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Both comparators clocked with shared bias and vref, ``cal`` high, tt. The 1-fin shunt
       gate lets the input pair's kick lift the input about 124 mV, so the trip moves from
       -11.8 mV in data mode to -146.7 mV in calibration, beyond the +-60 mV trim.
     - High
     - Shunt and series gates of comparable impedance.
     - ``benches/calibration.py`` (the ``calibration`` bench) bisects each comparator's trip in
       both modes at every corner, and the project row ``calibration_trip`` holds the shift
       within 2 mV: 0.78, 0.59 and 0.68 mV at tt, ss and ff (schematic).
   * - 14
     - The trim DAC bench at ff with wire_scale 2 gave -52.1/+46.5 mV against +-60 mV, because
       each bit's weight rests on a floating bottom plate and its wire load.
     - High
     - Bit weights that do not rest on floating plates, or a range sized for doubled wires.
     - Each bit is now a PMOS capacitor whose plate an inverter drives to vdd or vss, 2 fins
       a code, so no plate floats. Behind the input switch the ``trim_dac`` bench gives
       -62.7/+57.7 mV at ss with wire_scale 2 (the smallest range, pending row ``trim_high``)
       and 2.83 mV as the largest step (ff, wire_scale 1), every step positive. The offset bench at ff with wire_scale 2 trims all 40 mismatched
       comparators to within 2.0 mV, where the old DAC left two beyond reach.
   * - 15
     - A data step swept against the clock shows the comparator sampling 7.5, 10.3 and 5.8 ps
       after its clock edge at tt, ss and ff, so with delay code 24 the eye centre lies near code
       33 at tt, 34 at ss and 15 at ff, and training would find runs ending at code 31.
     - High
     - A sampling-map bench through the real clock path sizes the fixed clock path so that the
       centre code lies in 4 to 27 at every corner, crossed corners included.
     - ``benches/sampling.py`` (the ``sampling`` bench) steps the Gray code in one transient and
       slides a data edge against each comparator's clock. The project rows
       ``centre_code_a`` and ``centre_code_b`` hold the centre in 4 to 27 at every corner, and
       it was 17/16 at ss 0 C and 16/15 at ff 105 C 0.665 V outside CI. The lane prints
       ``sampling_instant_a_ps`` and ``sampling_instant_b_ps`` at the trained code.
   * - 16
     - A neighbour whose driver never toggles still counts, so ``neighbour_drivers`` reads 15
       while ripple and crosstalk are understated.
     - Medium
     - Count the neighbour pads that toggle in the compared window.
     - The lane counts the neighbour pads that cross their mid level both ways in the compared
       window (``neighbour_drivers``), and ``tests/test_lane_measure.py`` holds one neighbour
       stuck.
   * - 17
     - Far-end crosstalk is two opposite lobes about one UI apart, so its cost depends on the
       neighbours' phase. Aligned neighbours cost about 4 mV of PRBS eye, neighbours 47.5 ps late
       about 31 mV, and a model that assumes aligned neighbours reads high.
     - Medium
     - The model takes the worst phase within the bundle's +-10 ps lane-to-lane skew.
     - The model searches both neighbours' phases within +-10 ps, one pair for the height and one
       for the width. At ss the eye is 111.4, 132.9 and 137.0 mV high with both at -10, 0
       and +10 ps (model, stand-in comparator and sampling figures).
   * - 18
     - Majority counts near the trip do not flip cleanly (1, 2 and 13 of 16 over one code step
       at ss), so keeping the better of the last two codes can keep the wrong one.
     - Medium
     - Keep the code whose count is nearer 8.
     - Logic bench cases ``count_not_monotonic_near_trip`` and
       ``calibration_against_successive_approximation``.
   * - 19
     - The two skin branches add 1.55 times the external inductance below a few hundred MHz, so
       Z0 is 72 ohm at 100 MHz and the pulse carries a 325 ps tail.
     - Medium
     - Refit the branches to add at most 20% at 100 MHz, keeping -4.0 dB at 8 GHz.
     - Refit in ``bhalane/channel_fit.py`` and ``channel/line_constants.inc``: the skin branches
       add 15% at 100 MHz, Z0 is 47.1 to 53.3 ohm from 100 MHz to 16 GHz, S21 -4.00 dB and
       far-end coupling -24.0 dB at 8 GHz. ``tests/test_channel.py`` checks Z0 over that band
       and the added inductance, and the ``channel`` bench holds the project rows
       ``channel_z0_low``, ``channel_z0_high`` and ``channel_skin_inductance``.
   * - 20
     - The lane costs 6.3 CPU s a compared bit run directly and 8.8 to 13.7 under the tool, so
       three corners, the model, offset bench and faults overrun 120 minutes on 2 cores.
     - High
     - Each kit cell defined once, KLU, sine clocks, no breakpoints from the stimulus, the
       stalling nodes treated at their cause, 128 compared bits after short settling.
     - The lane prints ``cpu_s_per_bit``. A direct run at tt on the trained codes gave 2.87 CPU
       s a compared bit for 128 bits. CI is timed once on 2 cores.
   * - 21
     - At ff the error-free window covers about 20 codes. With the centre at code 10 the run is
       0 to 20, and the code farthest from every failing code is code 0, 0.3 ps from the edge.
     - High
     - Always the middle of the longest run. A run that touches an end sets a warning flag.
     - Logic bench cases ``eye_centre`` (centres at 4, 10, 21 and 27) and
       ``eye_straddling_both_ends``, each within 3 codes, and training on the model's views
       at tt, ss and ff.
   * - 22
     - The alignment word needs 4 to 6 RX words to arrive, so slip 0 is tried on words that still
       carry PRBS, and "two consecutive words match" also matches any slip of a periodic word.
     - Medium
     - Wait until four consecutive words are equal, then compare each slip with the alignment
       word itself.
     - Logic bench cases ``word_slip`` (all 16 slips, the TX 8 to 10 words away) and
       ``alignment_time_out``.
   * - 23
     - The binary delay code crosses into the line's 8 GHz register untimed, so a capture during
       the 01111 to 10000 step can hold 11111 or 00000 for one period, a 45 ps jump at ss.
     - Medium
     - Carry the code in Gray code into the line's register and decoder.
     - The logic's delay stepper drives ``delay_gray``, the line decodes Gray code, and the
       logic bench's plant flags any move of more than one pin. The runt bench
       ``benches/blocks/delay_runt_tb.py`` (not in CI) found no runt at ss and ff.
   * - 24
     - An MSB built with half its weight still lands within a step of the trip for most offsets,
       so with 40 draws the planned fault fails ``offset_trimmed`` only about 6% of the time.
     - Medium
     - Plant a slip that puts one bit's capacitor on the opposite node, and check any planted
       slip by arithmetic against the 40 drawn offsets.
     - Not built yet. It belongs to the release work, with the offset bench's 40 samples.

Review of the floorplan work
----------------------------

The floorplan, the clock spine, the trim DAC on driven plates, the demux take latches, the
offset bench and the channel refit were read again by a reviewer who had no part in them,
with scratch decks at ss and tt where a claim needed one. Rows 25 to 28 are mended. Rows 29
and 30 stand on the pending list with their failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The far lanes on the RX clock spine get a weak, late and distorted clock. At ss with
       wire_scale 2 the far second-row lane's line input swings only 0.25 to 0.40 V on
       0.665 V, 39 ps after the spine's root, with 57.4% duty (53.4% at the nearest lane). At
       tt it is 23.6 ps late, at ss 28.1 ps, so the far lane's eye centre would sit near code
       -6 at tt and -13 at ss with doubled wires. The spine's pi sections in
       ``rx_slice.sp`` carry its wire resistance, and its Elmore delay with the drops and taps
       is about 29 ps.
     - High
     - A balanced H-tree on the top metals (``analog/rx_clock_tree.sp``) with a two-stage
       repeater at each end of level 1 and a local buffer at each lane, its wires from the
       floorplan. The fixed path is resized with the tree's delay, so that the eye centre
       folds into codes 4 to 27 at every corner.
     - The ``tree`` bench at tt, ss and ff with wire_scale 1 and 2 prints arrival, swing and
       duty at all 16 taps (rows ``tree_swing``, ``tree_duty_low``, ``tree_duty_high``). The
       ``sampling`` bench maps the nearest (d6) and farthest (d15) lanes in one transient
       (rows ``centre_code_near`` and ``centre_code_far``).
   * - 26
     - The spine is drawn at y = 55 um straight through the landing pads of d2 to d12 and ck.
       The floorplan checks blocks for overlap but not nets. A legal route about 35 um
       lower, with stubs to the taps, adds about 0.56 mm (34% more spine R and C).
     - Medium
     - Route the spine around the landing pads, and check nets as well as blocks.
     - ``floorplan/floorplan.py`` routes the tree in the row and column channels (across on
       M8, up on M9) and stops on any net crossing a landing pad or two nets overlapping on
       one layer. Tests in ``tests/test_floorplan.py``; CI rebuilds the include.
   * - 27
     - The long-net loads use minimum-width capacitance a um (5.9 fF from driver to pad), while
       the notes assume straps of about 1 ohm. By the floorplan's own top-metal figures such a
       strap is about 13.6 um wide and 98 fF, and even a 2.5 ohm strap is 42 fF, 3.5 times the
       doubled-wire sweep. At minimum width the series R is far from a lumped load instead
       (1.93 kohm from the clock bump into the receiver's 200 fF coupling capacitor).
     - Medium
     - Give each long net a width, and write its R and C for that width, pad straps as R in
       series with C. Run the pad eye at ss again.
     - The include gives every net's layer, width, R and C. The slices, the sampling bench
       and the lane's neighbours model the straps as pi sections. The lane's pad eye and the
       model's eye run on them at every corner.
   * - 28
     - Long RX nets missing from the floorplan: the eight demux outputs run 65 to 71 um to the
       logic (about 12 fF and 2.2 kohm each, from 2-fin inverters), ck1 to the logic (50 um),
       the ck2 tree (21 um) and the Gray delay code from the logic to the line (61.5 um).
     - Medium
     - Add those nets, and load the demux outputs and ck1 with them in the lane and the demux
       bench.
     - ``rx_slice.sp`` carries the eight demux outputs, ck1, the ck2 tree and the five Gray
       code lines to the logic as pi sections, and the demux bench loads its outputs and
       clocks the same way.
   * - 29
     - Calibration fails on about 1.2% of comparators at ss. In the offset bench the code-32
       trip has mean -12.1 mV and sigma 21.8 mV at ss (the plan assumed 17.5 mV), and the reach
       above code 32 is 56.3 mV at worst, so the upward margin is about 2.25 sigma, and about
       a third of 16-lane dies (32 comparators) would hold one comparator beyond reach.
     - High
     - Take the systematic -12 mV out, and size the reach against the measured sigma.
     - The cause was the input switch: the pad reached the input pair through the series gate
       and vref did not, so the pair's kicks settled apart. ``rx_input_switch`` now passes vref
       through a reference gate of the same size (one fin more, which centres the trip). The
       offset bench at tt, ss and ff (schematic) gives a mean code-32 trip of 0.70, 0.16 and
       1.62 mV (row ``offset_mean``, within 2 mV) and reach margins of 2.72, 2.68 and 3.18
       sigma (row ``offset_reach_sigma``, pending with three recorded attempts, see row 36).
   * - 30
     - The channel refit takes 3.24 of its 4.0 dB at 8 GHz from the dielectric, a loss tangent
       of 0.21, and the line's capacitance falls 29% from 0.1 to 16 GHz. An organic build-up
       dielectric has a loss tangent of about 0.005 to 0.02 and a few percent of dispersion.
     - Medium
     - Take the loss from length and conductor loss (a longer or narrower trace), with a loss
       tangent of 0.02 or less, keeping Z0 within 50 +- 5 ohm.
     - ``bhalane/channel_fit.py`` fits the table to a stated stripline (15 um by 15 um copper,
       24 um of film with er 3.4 and a loss tangent of 0.018 to each plane), so the line is
       38.1 mm long (228 ps) and the dielectric takes about 1 dB. The ``channel`` bench prints
       the loss tangent (row ``channel_loss_tangent_8g``, at most 0.02) beside the S21, FEXT and
       Z0 rows. In ``.ci/run`` on a clean clone of 934071e it read 0.018, with S21 -4.0 dB,
       FEXT -24.0 dB and Z0 48.3 to 52.2 ohm (channel bench, model and ngspice ladder).

Review of the release
---------------------

The release was read again as a design review: the netlists of the comparator, trim DAC and
delay line, the RTL, the lane's measurement code, a ss lane waveform, an independent NumPy
channel calculation, and package-only decks run by a reviewer with no part in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Every lane's PRBS generator resets to all ones and the TX word path gives it no lane
       index, so 16 lanes leaving one reset send the same bits in phase. A package-only deck
       then gives 28.8/21.6/39.1 mV of vddq ripple for PRBS7 and 34.0/24.5/48.3 mV for
       PRBS15 at tt, ss and ff (49.9 mV over a whole period at ff), against 40 mV.
     - High
     - The generator takes a lane index (``LANE``), so lane k starts 2048k bits on in PRBS15
       and 8k bits on in PRBS7. The lane drives its 15 neighbours with the streams the RTL
       gives their lanes. The datasheet gives the same-data ripple as the worst case with its
       mitigation.
     - Logic-bench case releasing 16 generators from one reset (every pair differs). The
       model bench prints ``supply_ripple_rtl_mv`` over one whole PRBS15 period at every
       corner (row ``supply_ripple_rtl``, at most 40 mV) and ``supply_ripple_same_data_mv``.
   * - 32
     - The lane's ``sampling_phase_a_ps`` and ``_b_ps`` are the RX clock edge against the
       pad-eye centre, without the comparator's sampling lag, so they read about 4 to 6 ps
       off the sampling map.
     - Medium
     - Measure the sampling instant at the trained code with a small data step, as the
       sampling bench does, and name the figure for what it is.
     - The old figures did hold the lag. They were the lane's clock-pad crossing plus the
       map's ``sample_ps`` at the trained code, so what they lacked was the lane's own clock
       path. They are now ``map_instant_a_ps`` and ``map_instant_b_ps``. The lane prints
       ``sampling_instant_a_ps`` and ``sampling_instant_b_ps``, the rising edge at each
       comparator's own clock pin (``ck_rx`` and ``xrx.ckb``) plus the lag that the map
       measures with a data step. Row ``sampling_instant_lane`` holds the larger gap of A and
       B within one of the map's mean delay steps. With the lane's clock pad timed from its
       own mean, on the refit channel, it reads 0.90, 1.45 and 1.70 steps at tt, ss and ff
       (``.ci/run`` on a clean clone of 934071e, lane, schematic), so it is unmet at ss and
       ff. What remains is the shape and swing of the lane's clock pad wave against the map's
       sine (design notes, Lane samples off the map). Pending row
       ``bhalane:spec:sampling_instant_lane``.
   * - 33
     - The trained codes sat 2.5, 1 and 4.5 codes from the mean of A's and B's map centres at
       tt, ss and ff, because at ff the eye's late edge lies past code 31.
     - Medium
     - Both eye edges inside the line, and centring judged in time (row 35).
     - Built in part. The model bench prints each comparator's early and late margins and
       centring error at the trained code (row ``centring_in_time``, at most 4 ps). On one set
       of block figures a corner the trained code sat 6.5, 3.2 and 5.2 ps from the 1e-12
       centre at tt, ss and ff, and 6.57, 3.07 and 4.83 ps in ``.ci/run`` on a clean clone of
       934071e (model bench, model), because
       the error-free run still touches a line end at tt and ff. Pending row
       ``bhalane:spec:centring_in_time``.
   * - 34
     - Nothing tracks temperature after training: the ss centre codes move 7 to 9.4 ps from
       0 C to 105 C, against about +-14 ps of bathtub at 1e-12.
     - Medium
     - Re-centre in mission mode (row 37).
     - Built in part: the tracking command (row 37). ``make tracking`` on stored block figures
       (model with the RTL) puts the code trained at ss 0 C 18.8 ps from the centre at ss
       105 C, 4.2 ps past A's late edge, and 11.5 ps after 12 tracking windows; the code
       trained at ff 105 C 0.665 V sits 6.5 ps early at ff 0 C and tracking does not move it,
       because both neighbours count no errors. Pending item ``temperature_tracking``.

Review of the revised plan
--------------------------

One reviewer with no part in the design read the revised plan (clock tree, bundle, channel
refit, calibration yield, centring, tracking and the differential variant) against the
specification and the release's figures, by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Centring within two codes cannot be met at ff, where the training's 1024-bit window
       covers about the whole 41 ps line, and with doubled wires no centre fits.
     - High
     - Judge centring in time: the trained instant within 4 ps of the 1e-12 eye's centre,
       with the margins to both eye edges printed; training may narrow its window.
     - Model bench row ``centring_in_time`` at tt, ss and ff, and the logic bench's narrowed
       centring cases (trims raised and lowered by the centring offset, mean of the two
       middles; within one code on synthetic eyes at codes 4, 10, 21 and 27). On the model's
       views the offsets of 4 to 15 codes leave the trained code where it was, because the
       1024-bit eye is about 80 mV tall on each side (design notes, Trained code off the eye
       centre). Open at tt and ff; pending row ``bhalane:spec:centring_in_time``.
   * - 36
     - 3.9 sigma of reach does not fit six bits of 2.9 mV: 31 steps with the release's DNL and
       corner spread reach about 66.6 mV, against 85 mV.
     - High
     - 3.5 sigma each side with the code-32 trip within 2 mV of zero, the latch's share of
       the offset cut, a DAC whose mV per code varies less, and sigma from device
       sensitivities beside the 40-sample run.
     - Partly built. The offset bench prints both sigmas, the smallest reach each side and the
       margin in sigma. At tt, ss and ff (schematic) the 40 trips give 20.8, 21.1 and 20.8 mV,
       the sensitivities 17.7, 18.2 and 17.7 mV, of which the latch, DAC and switch are 6.6,
       8.3 and 6.1 mV (nearly all the latch PMOS pair). The margin is 2.72, 2.68 and 3.18
       sigma, an estimated 86, 79 and 96% of 32-comparator dies. Row ``offset_reach_sigma``
       stays pending: with steps of at most 2.9 mV at ff, the ss level at 0.88 of ff and the
       carries, even a DAC without the common-mode gradient reaches about 73 mV at ss, while
       these seeds need 3.5 x 21.1 = 74 mV. The three attempts are recorded in ``doc/attempts/``
       and summed up in ``doc/design_notes.rst`` (Calibration yield).
   * - 37
     - The drift check could not fail, since the eye rows do not depend on the code, and
       nothing on the RX data path matches the 122 ps clock path.
     - Medium
     - Mission-mode re-centring, margins printed at a given code, and the copper's drift in
       the model.
     - The sequencer's tracking command (CTRL bit 8, OFFSETS 7:4) and its logic-bench cases
       (a drift of 4 codes each way followed to within one code); margins at a code in the
       model bench; ``make tracking`` (``benches/tracking.py``) prints the margins at the far
       end of the temperature range without and with tracking; the model prints the ss eye
       with the copper at 105 C (``eye_height_hot_copper_mv``, ``eye_width_hot_copper_ui``),
       and the datasheet states the copper's 0.393 %/K. The crossings still miss 4 ps after
       tracking (row 34). Pending item ``temperature_tracking``.
   * - 38
     - CI would pass 100 minutes on 2 cores once the differential variant lands.
     - Medium
     - A budget for each configuration, the single-ended one brought down first: the trim-DAC
       fault moved to the short trim_dac bench, and the tree's other taps in the lane loaded
       by a line's first stage rather than whole lines.
     - The trim-DAC fault is aimed at ``trim_monotonic`` on the trim_dac bench, and the lane's
       other taps carry ``rx_clock_tree_load``. CI is timed on 2 cores with the single-ended
       configuration alone; pending item ``ci_budget_both_configurations``.
   * - 39
     - 32 sections do not model a longer line: at about 31.6 mm each section is 6.8 ps long,
       and 160 sections narrow the ss eye by 0.039 UI.
     - Medium
     - Enough sections that doubling them moves the ss eye width by less than 0.005 UI.
     - 352 sections with the loss of each 8 lumped into one, in a generated hierarchical
       netlist. ``tests/test_channel.py`` compares 352 and 704 sections on the model's ss eye
       width (0.0006 UI apart), and checks that the line's resistance enters the model's swing.
       The unit suite of ``.ci/run`` on a clean clone of 934071e ran both tests.

Review of the sixteen lanes, the comparator and the first margins work
---------------------------------------------------------------------

Three landings were read as a design review, with short block benches at one corner where a
claim needed one, and an independent NumPy calculation of the refit channel. Rows 40, 42, 43,
46 and 47 belong to the delay line's reach and to tracking, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The lane at ss with doubled wires sends 48 of 128 bits wrong. The 4:2 mux closes its d
       latches about 230 ps after the word lines' launching ck2 edge, while the routed lines
       arrive up to 192 ps after it at ss and doubled wires add 43 ps, so the capture sits at
       the opening of the window. The serializer bench had neither the ck2 tree's insertion
       nor the word stage's loads and passed.
     - High
     - The word stage's ck2 is the divider's own ck2 retimed on ck8 I rising and then ck8 Q
       falling (``analog/tx_clock_retime.sp``), so the capturing ck4 rise comes 288.6 to
       302.1 ps after the launching edge, in the middle of the 235 to 326 ps window. The
       flow's tx_ck2 moves to that edge with a setup multicycle of 2 into the mux, and the
       flow closes with the wire RC as drawn and doubled.
     - The serializer bench (``make serializer``) with the lane's ck2 chain and the floorplan's
       word-stage and ck4 loads, at tt, ss, ff, ss with doubled wires, ss 0 C and ff 105 C
       0.665 V, from four reset releases over a ck8 period and all eight forced divider
       starts: 0 errors of 80 bits in every case (commit 5880882, schematic), smallest setup
       68.6 ps and hold 50.8 ps, and the ck1 phase of one forced start at ff 105 C mended in
       commit c69951f. The lane's rows ``word_setup`` and ``word_hold`` (at least
       15 ps at tt, ss and ff): 158.4 / 78.0 ps at tt and 103.1 / 128.8 ps at ss, and 66.9 /
       160.6 ps at ss with doubled wires. The flow's four doubled-RC slack rows (flow bench
       on commit 0f4b5db: 16.5 ps of setup at slow and 2.6 ps of hold at fast, doubled). The
       lane at ss with doubled wires still sends 34 bits wrong, all from comparator A's
       demux (pending item ``lane_ss_wires_doubled``).
   * - 45
     - CPU figures taken on a busy machine misstate CI's cost: the same commit spent 12,592
       CPU s in 36.3 minutes on 8 busy cores and 6,973 CPU s in 61.5 minutes on 2 idle ones.
     - Medium
     - CPU seconds and the 2-core time are measured on otherwise idle cores and named as such.
       The cheaper channel netlist was tried as the first lever.
     - The 2-core run of ``.ci/run`` on a clean clone, timed under ``taskset -c 0,1`` with
       nothing else running (figures in the README's Running section and in pending item
       ``ci_budget_single_ended``). The segmented channel stalled the lane at ff and is not
       in the tree (design notes, Segmented channel for the lane).
   * - 48
     - A ck2 copy leading the mux's ck2 by half a ck8 period from a second divider chain
       comes out of reset leading or lagging by 62.5 ps, depending on where the release falls.
     - Medium
     - The copy is the divider's own ck2 retimed on ck8 edges, and the flow's ck1-to-ck2
       transfers are timed again on it.
     - The serializer bench with the reset release at 0, 31, 62 and 94 ps: the capture stays
       291.1 ps after ck2w at tt and no case errs at any of the six conditions. The flow's
       timing report pairs the bytes launched on tx_ck1 with the next tx_ck2 fall (224.8 ps
       of setup at slow, 77.8 ps of hold at fast).
   * - 44
     - The comparator's tail is in triode: with the switch on and the inputs at 0.175 V it has
       about 60 mV across it at tt and 50 mV at ss, four times the bench current moves its
       current by only 24 to 36%, and tt to ss moves it by -31%. The trim's mV per code then
       follows supply and temperature, and the trim misses its range at ss 0 C.
     - Medium
     - A replica of the tail, switch and pair at the evaluation headroom that sets bias_cmp,
       kept slow and decoupled, with the comparator bench printing the tail current at 10, 20
       and 40 uA of bench current at every corner and crossing.
     - Not built yet. Pending item ``comparator_tail_triode``; the trim range at ss 0 C stands
       as ``trim_range_ss_cold``.
   * - 49
     - At a fixed current the pair's I/gm still rises 1.28 to 1.39 times from 0 to 105 C,
       while six bits of at most 2.9 mV with the recorded DNL allow about 1.25 between the
       weakest and the strongest condition.
     - Medium
     - The trim DAC's upper bits thermometer-coded, so the largest step stays within about 5%
       of the mean, and the comparator bench printing the mV per code at 0 and 105 C. The
       re-trim in the scheduled window belongs to tracking.
     - Not built yet. Pending item ``comparator_tail_triode``.
   * - 50
     - Behind the NMOS input switch code 63 trips at +58.8 mV at ss, since the kicks on in and
       ref settle apart.
     - Medium
     - 30/33-fin gates.
     - ``trim_dac`` bench, slice wiring: +61.2 mV at ss; doubled wires pending.
