Design notes
============

Each note is a failure met while designing, with its cause and the fix that went in. Block
figures come from the block benches in ``benches/blocks`` at the corner named.

Channel and package
-------------------

Relative include of the line table
   ``channel.sp`` includes ``line_constants.inc`` by a relative path, so a copy of the netlist
   pasted into a run folder could not find it. ``bhalane.spice.cells_text`` now makes such
   includes absolute, and the lane includes ``channel.sp`` by its own path.

Skin branches raised Z0 at low frequency
   The two R-L branches, fitted to square-root loss from tens of MHz, added 4.7e-7 H/m at
   100 MHz (1.5 times ``ch_l``), so Z0 was 74 ohm at 100 MHz and 58 ohm at 1 GHz and the pulse
   stayed above 1% of its peak for 354 ps. A resistance that rises with frequency must carry
   reactance below the rise, and 3300 ohm/m at 8 GHz needs that much inductance. The conductor
   now follows Rdc sqrt(1 + f/0.35 GHz) with branch corners at 3 and 24 GHz, adding 15% of
   ``ch_l`` at 100 MHz, and the rest of the 4 dB is dielectric loss in two Debye relaxations at
   4 and 40 GHz (``bhalane/channel_fit.py``). Z0 is 47.1 to 53.3 ohm from 100 MHz to 16 GHz
   and the tail 191 ps (``channel`` bench, model and ngspice).

A lossy dielectric is dispersive
   About 3 dB of dielectric loss at 8 GHz takes a loss tangent near 0.18. The capacitance then
   falls from 1.79e-10 F/m at 100 MHz to 1.29e-10 F/m at 16 GHz, so the delay is 81 ps at
   1 GHz against 65 ps at 8 GHz, and the loss at 16 GHz is 7.6 dB (6.1 dB before). At ss the
   model eye gained 8.7 mV and lost 0.06 UI (120.3 mV, 0.456 UI), mostly to crosstalk on the
   clock line. Other splits of the coupling and other relaxation pairs moved the width by
   0.02 UI at most.

Far-end crosstalk against the budget
   The worst-pattern sum of one neighbour's far-end pulse is 0.055 of the source voltage
   (0.083 before the refit), about 19 mV at 0.35 V of pad swing for each neighbour. The plan
   budgets 30 mV for both neighbours together, so the model carries the larger figure.

No build-up film has a loss tangent of 0.18
   The fits above put 4 dB into 10 mm, so 3.2 dB of it had to come from the dielectric. We now
   start from a cross-section and let the length follow from the loss. The trace is a
   symmetric stripline of 15 um by 15 um copper (1.76e-8 ohm m at 25 C) with 24 um of build-up
   film to each plane and 30 um to each neighbour. The film has er = 3.4 and a loss tangent of
   0.018 at 8 GHz, held between 0.017 and 0.019 from 2 to 16 GHz by two Debye relaxations at 1.5
   and 15 GHz. The strip gives Rdc = 78.2 ohm/m, and the skin depth reaches half its thickness
   at 79 MHz, which sets the onset of the skin law. IPC-2141A gives 48.5 ohm, which the fit
   holds at 8 GHz, so that Rdc (3.0 ohm over the line) lifts Z0 no higher than 52.2 ohm at
   100 MHz. The fit (``python3 -m bhalane.channel_fit --write``) then solves for the length,
   L, C, the dielectric strength and the mutual inductance:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Refit
        - 10 mm fit
      * - Length, delay at 8 GHz
        - 38.1 mm, 228 ps
        - 10 mm, 65 ps
      * - Loss tangent at 8 GHz (row ``channel_loss_tangent_8g``)
        - 0.0180
        - about 0.18
      * - Dielectric share of the 4.0 dB
        - about 1.0 dB
        - 3.24 dB
      * - S21, FEXT from each neighbour at 8 GHz
        - -4.00 dB, -24.0 dB
        - -4.0 dB, -24.0 dB
      * - Z0 from 100 MHz to 16 GHz
        - 48.3 to 52.2 ohm
        - 47.1 to 53.3 ohm
      * - Skin branches' inductance at 100 MHz
        - 16.9% of ``ch_l``
        - 15% of ``ch_l``
      * - Loss at 16 GHz
        - 6.2 dB
        - 7.6 dB

   The channel bench (``signoff sim signoff/bhalane.toml channel``, model and ngspice ladder)
   gives these figures, with the ngspice pulse within 0.07% rms of the model's. The strip's
   edges, the planes' own loss and surface roughness are left out, and with them a real trace
   of this cross-section would reach 4 dB in a shorter length. The coupling is fitted to the
   specification's -24 dB and is not computed from the spacing. Between the two branch
   corners (3 and 24 GHz) the ladder's resistance runs up to 10% above the skin law, and below
   2 GHz it falls short of it, because lower corners would add more than 20% of ``ch_l`` at
   100 MHz.

   At ss the model eye (``python3 -m bhalane.model --corner ss`` on the recorded driver and
   package figures, comparator and sampling measured at ss) went from 114.2 mV and 0.427 UI to
   93.4 mV and 0.444 UI. The longer copper tail raises ISI from 116 to 144 mV, while far-end
   crosstalk falls from 23 to 15 mV and the reflections vanish.

The ABCD chain overflowed above the sections' cutoff
   With 128 sections the model's eye came out NaN. Its frequency grid runs to 2 THz, far above
   the cutoff of the lumped sections, where the power of one section's ABCD matrix overflows.
   The ladder is now joined as Y-parameters, in blocks of 2, 4, 8 sections as the netlist is
   built, and those stay bounded at every frequency. Below 16 GHz the two agree to 1e-6.

256 sections for a 38 mm line
   A 6.8 ps section is too coarse for the eye at 1e-12. With the neighbours at 0 ps and the
   clock's neighbours at -10 ps, the model eye width at ss (stand-in comparator and sampling
   figures) settles only slowly with the section count:

   ======== ============= ==========
   Sections Section delay Eye width
   ======== ============= ==========
   64       3.6 ps        0.504 UI
   128      1.8 ps        0.462 UI
   256      0.89 ps       0.444 UI
   512      0.45 ps       0.441 UI
   1024     0.22 ps       0.441 UI
   ======== ============= ==========

   The table held 256 sections, and the model's own eye width moved by 0.0035 UI when they
   were doubled (``tests/test_channel.py``, about 45 CPU s). At 128 sections the model picked
   the clock neighbours at +10 ps rather than -10 ps, which hid 0.036 UI of the error. The
   netlist is a hierarchy of doubled blocks, so 256 sections take a few dozen lines. The
   sections now carry their loss in groups (below).

Far-pad bit search too short for the line
   The lane and the model's pad waveform looked for bit 0 at the far pad within 4 UI of its
   launch. The 38 mm line alone takes 3.6 UI, and in the first ss lane on the refit (schematic,
   ``signoff sim signoff/bhalane.toml lane --corner ss``) bit 0 arrived 285 ps after the mux
   launched it. The search stopped at 250 ps and read the pad eye 0.6 UI late, at 149.5 mV, so
   the model (183.3 mV) disagreed by 22.6%. The search now spans 8 UI (``lane.ARRIVAL_SPAN``),
   and the same waveform gives 164.1 mV and 0.72 UI, 11.7% from the model.

256 sections double the lane's CPU time
   The two channels of 256 sections put about 13,800 node voltages and inductor currents into the
   lane deck, eight times the 1,700 of 32 sections. The ss lane above took 940 CPU s for its 128
   compared bits (7.3 CPU s a bit), against 3.56 with 32 sections.

Loss lumped into every eighth section
   A uniform section costs 27 unknowns (six nodes and three inductor currents on each line),
   but only the LC propagation needs short sections. A section's own loss is about 0.016 dB, so
   we keep L, C and their couplings in every section and lump the loss of a group of k
   sections into the first one: k times Rdc and both skin branches in series, and k times the
   admittance of both Debye branches in shunt. The other k - 1 sections are plain LC sections
   with two unknowns a line. ``bhalane/channel.py`` cascades the same groups, so the ngspice
   pulse still matches the model (0.078% rms at 352 sections, ``signoff sim signoff/bhalane.toml
   channel``).
   The per-metre table is unchanged.

   The model eye at ss (recorded ss driver and package figures, stand-in comparator and
   sampling figures, neighbour phases searched, as in ``tests/test_channel.py``):

   ======== == ========= ========== ==================
   Sections k  Eye width Eye height Twice the sections
   ======== == ========= ========== ==================
   256      1  0.4444 UI 93.87 mV   0.441 UI
   256      4  0.4434 UI 93.68 mV
   256      8  0.4462 UI 94.31 mV   0.4411 UI
   256      16 0.4447 UI 93.90 mV   0.4399 UI
   256      32 0.4421 UI 95.47 mV
   320      8  0.4421 UI 93.26 mV   0.4408 UI
   320      16 0.4670 UI 95.91 mV   0.4395 UI
   352      8  0.4414 UI 93.18 mV   0.4408 UI
   384      8  0.4415 UI 92.96 mV   0.4407 UI
   384      16 0.4445 UI 93.55 mV   0.4394 UI
   ======== == ========= ========== ==================

   With k = 16 the eye search jumps to other neighbour phases from one count to the next,
   and 256 sections at k = 8 miss the doubling test by 0.0001 UI. From 320 sections on, k = 8
   settles smoothly towards the 0.441 UI of the fine uniform ladders. At 320 sections,
   uniform or grouped, the datasheet's line-alone pre-cursor (read 1 UI before the pulse's
   peak sample) is 1.1% of the main cursor, against the 1% that ``tests/test_datasheet.py``
   holds, because the peak sample falls on the other side of the flat top. At 352 it is 0.35%.
   The table holds 352 sections in 44 groups of 8 (``python3 -m bhalane.channel_fit
   --sections 352 --loss-every 8 --write``), whose eye is 0.0030 UI and 0.7 mV below the 256
   uniform sections' and moves by 0.0006 UI at 704 sections. A channel now has 3,036 unknowns
   against 6,912.

   Symmetric T or pi sections would not save sections. Their phase per section follows
   cos(theta) = 1 + ZY/2 exactly as the L section's does, so they disperse the same. Placing
   the lossy section in the middle of its group moved the eye by up to 0.0045 UI, no closer
   to the uniform ladder, so it stays first.

   A plain LC section has no Y-parameters at DC, and the model's cascade hit a singular matrix
   at f = 0. The model now fills f = 0 with the line's DC resistance, Rdc over the length.

Fewer unknowns, little less lane time
   The grouped ladder takes 42% of the lane deck's unknowns out, but the transistor lane's CPU
   time falls by only 13%. Most of the run is spent evaluating the transistors, which a section
   count cannot touch. All three runs are ``taskset -c 1 python3 benches/lane.py --corner tt
   --codes 24 21 23`` (schematic, 128 compared bits, ngspice's own counts):

   ===================== ========= ========== ======= ========= ===========
   Channel               Equations Iterations CPU     Per bit   Matrix load
   ===================== ========= ========== ======= ========= ===========
   256 uniform sections  19,842    27,162     898 s   7.02 s    740 s
   352 in groups of 8    12,090    26,800     777 s   6.07 s    662 s
   32 uniform sections   7,746     26,907     681 s   5.32 s    610 s
   ===================== ========= ========== ======= ========= ===========

   The three runs take about 6,300 time steps and 27,000 iterations each, so the line does not
   set the step, and even the 32 sections that are too coarse for the eye cost 5.3 CPU s a bit
   at tt. The pad eye is 206.0
   mV and 0.766 UI on the grouped ladder, against 205.6 mV and 0.766 UI on the uniform one,
   with no errors on either.

   The behavioural lane tests have no transistors, so there the line is the whole cost. Their
   three stand-in lanes took 555 CPU s on 256 uniform sections and would take about 75 s each
   on a grouped ladder of 320 sections. Because they check the lane's measurements against the
   IFFT of the same ladder, they now build a 64-section ladder in groups of 8 from the fit
   into a temporary folder, and take 26 s together.

Driver and pre-driver
---------------------

Pull-up too weak
   A PMOS sized from the large-signal V/I (420 fins) gave 58.5 ohm small-signal with the pad
   at 0.35 V. It is now 600 fins, which gives 49.7 ohm at tt.

Break-before-make skew on the pull-up gave duty error
   Skewing ``pu_n`` (slow on, fast off) gave 7 to 13 ps of duty error, because once the PMOS is
   off the termination pulls the pad down, so both pad edges follow ``pu_n``. All the skew is
   now in the ``pd`` branch and ``pu_n`` is nearly symmetric.

Pad dips below ground at rising edges
   The falling ``pd`` couples through the NMOS gate-drain capacitance into a pad held only by
   the termination during the dead time, giving 11 to 19 mV below ground. We accept it as the
   cost of the dead time.

Energy of a lone driver sending 1010
   The 150 fF pad charged through the 50 ohm source adds vddq^2 Cpad / 8 = 9.2 fJ/bit to the
   0.153 pJ/bit of termination current, so the bench reads 0.163 pJ/bit at tt, 1.004 times the
   0.162 expected with the pad.

Serializer
----------

Divider reset fights the open latch
   A toggle has no reset state that both latches agree with, so a plain reset device fights
   whichever latch is open. Series reset devices in the master's forward stacks make the master
   give 0 during reset, the slave copies it, and its own reset devices only overpower a one-fin
   keeper.

2:1 mux inputs change together
   Both tx_mux2 inputs change about 30 ps after every ck8 rise (ck4 divider plus tx_mux4), so
   two latches alone would leave one input switching mid-phase. Both are now captured on ck8
   rising and d1 is retimed by a latch, which gives about 95 ps of setup and 30 ps of hold at
   tt.

Word stage used ck2 as data
   The first kit-cell word stage picked its two flop banks with ck2 and ck2b in an AOI22,
   which a static timer cannot time against ck4 at the 4:2 mux. The RTL and the stand-in now
   use the XOR double-data-rate form: a register on each ck2 edge and d = r XOR f, so every
   change of a word line is one register's edge through one XOR.

XOR stage on the bench's word lines sent 4 bits early
   The bench's lines w0 to w3 change at ck2 falling and w4 to w7 at ck2 rising, so the
   falling-edge register could not take w0 to w3 directly. Each half is held on its own
   capture edge first (16 flops), which keeps the serial latency. The RTL's byte lines change
   only after ck2 rises, so it holds the last four bits only.

4:2 input window
   The tx_mux4 capture latches need up to 29.1 ps of setup at ss, and their hold is negative at
   every corner (-8.0 ps at ff is the worst), from ``benches/blocks/tx_mux4_window_tb.py``
   (schematic). The flow's constraints take 30 ps and -8 ps.

Comparator and trim DAC
-----------------------

Slow clock inverter
   A 4/3-fin inverter gave a 15 ps edge into the tail switch. It is now 16/12 fins.

Slow output latch
   A NAND latch behind inverters added three gate delays (53 ps at tt). Direct pull-downs from
   the latch nodes with small keepers switch ``q`` one gate after the decision.

No headroom for the tail at ss
   With the input at 0.175 V and vdd at 0.665 V the tail sits in triode. A wider pair, tail and
   switch (20, 96 and 64 fins) gave 44 ps for 10 mV at ss.

Trim bits too weak
   A floating bottom plate still couples through its wire load, so each capacitor is sized for
   a binary on-minus-off change, Cu^2/(Cu + Cpar).

Uneven trim curve
   ``in`` moves while ``vref`` does not, so steps were about 25% larger on one side of code 32.
   The xp-side capacitors are 1.3 times the xn side, with a fixed capacitor on xn to re-centre.

Incomplete reset at ss
   With the DAC's capacitance, 3-fin resets left xp about 30 mV high and the trip stuck near
   -10 mV at low codes. The resets are 6 fins.

MSB step too large
   The 31 to 32 step was 6.1 mV at ss. The MSB pair was cut by about 6%, giving 2.4 mV.

Calibration switch pole
   The 6-fin series switch gave a 40 GHz pole at ss. It is 10 fins, giving 64 GHz.

1 mV decisions at ss
   At ss 4 of 24 decisions of the functional bench failed, all of them 1 mV inputs after an
   opposite 100 mV bit, and 1 of 24 on the MOS-capacitor trim DAC. Every 10 mV and 100 mV
   decision was right. The cause was the same memory as below: a 1-fin reset device left
   part of the last decision on ``ln`` or ``lp``. With 2-fin resets every decision of
   ``comparator_tb.sp`` is right at ss.

Calibration moved the trip
   The input pair kicks ``in`` by about 115 mV at each clock edge. With a 1-fin shunt the
   input had not recovered when the latch decided, so the trip in calibration was -131 mV
   against -11 mV on data (calibration bench, tt, schematic). The shunt now has 10 fins like
   the series gate, so ``in`` sees the same resistance in both modes. The trips agree within
   0.78, 0.59 and 0.68 mV at tt, ss and ff, also with doubled wires. The series pole at ss
   fell from 64 to 58 GHz.

Decisions remember the last one
   At ss the trip after a 1 lay about 0.8 mV below the trip after a 0 (comparator figures,
   schematic, 0.76 and 0.84 mV for A and B), and with doubled wires the comparator figures
   stopped on it. The 1-fin reset devices on ``ln`` and ``lp`` did not empty the node that
   had gone high within the reset phase at ss, so the next evaluation started with the last
   decision's sign on the latch. Two fins each bring the hysteresis to -0.19 and -0.13 mV at
   ss. Matching dummies on ``ln`` and ``lp`` for the direct pull-downs of q and qb made it
   worse (1.13 and 1.18 mV), as did a larger tail (1.21 mV), and 9-fin resets on ``xp`` and
   ``xn`` did not help further. The trip search still reports the mean of both histories near
   0 mV.

Resolve time with doubled wires
   10 mV took 47.9 ps to resolve at ss with doubled wires, against 45 ps. The tail switch's
   gate (``ckn``) fell slowly through the 12-fin pull-down, and the larger reset devices above
   added another 0.9 ps. ``ckn`` now has an 18-fin pull-down and a 12-fin pull-up (30 fins of
   clock load for 28), and the latch is 8 fins PMOS and 4 fins NMOS, giving 44.9 ps. A larger
   input pair was faster still (44.2 ps with 48 fins) but cost 30% of the trim's mV per code.

Trip search per code
   A bisection at each of the 64 codes would take about 1,500 transients. The comparator
   figures instead pause one transient after each decision and move the input or the code
   before the next edge, like the sequencer does, in 55 to 65 CPU seconds a corner.

Trim DAC steps back at each 8-code carry
   The first DAC at tt stepped back 0.59 mV from code 7 to 8 and 0.66 mV from 23 to 24,
   because each bit was sized to make up its own plate loss and bit 3 ended up light against
   bits 0 to 2. Every bit now switches exactly 2 fins a code of the same device, so the
   weights are binary by construction. The smallest step is 1.80 mV (``trim_dac`` bench, ss,
   wire_scale 2, schematic).

Trim range shrank with doubled wires
   At ff with wire_scale 2 the range was -52.1/+46.5 mV, and doubled wires took 1.31 times
   the mV per code off at every corner, because each bit's weight was Cu^2/(Cu + Cpar) on a
   floating bottom plate. Each bit is now a PMOS capacitor whose gate sits on xp or xn and
   whose source and drain form a plate that an inverter drives to vdd (on, 0.067 fF a fin
   at tt) or vss (off, 0.023 fF). Nothing floats, and doubled wires move the range by 4 to
   5% (2.09 to 2.00 mV a code at tt). Sizing the old DAC up was no way out, because its mV
   per code spread 1.55 times over corners and wire scales against the 1.52 that the
   step and range rows leave.

MOS capacitors follow the corner
   The kit's gate capacitance is 0.057, 0.067 and 0.082 fF a fin at ss, tt and ff, so the
   mV per code is highest at ff (2.37) and lowest at ss with doubled wires (1.97). Fixed fins
   (14 on xn, 4 on xp) set the level between those two cases, with 1.6 mV of range margin
   and 0.06 mV of step margin. The comparator's 0.5 fF integration capacitors went, because
   the DAC's capacitors now load the integration nodes. The noise at ss rose from 1.01 to
   1.09 mV rms.

Large bits light with small plate drivers
   With 2, 4 and 8 fins driving the plates of bits 3 to 5, the plates followed the
   integration nodes and the 7 to 8 step was 1.3 mV against about 3 mV elsewhere at ff.
   Each plate driver now has one fin for each capacitor fin it drives.

Uneven steps across the code range
   With equal fins on xp and xn, the step at code 0 was 35% larger than at code 63 at ff,
   because the input moves while vref does not. Bits 3 to 5 carry 1.29 times the fins on xp.

Trim reach at the crossed corners
   The mV per code follows the input pair's current over gm, which grows with temperature,
   and the MOS capacitors' weight, which grows from ss to ff. At ss and 0 C the range is
   -52.9/+49.5 mV (-50.0/+46.9 mV with doubled wires), and at ff, 105 C and 0.665 V the
   largest step is 2.92 mV, so the two crossings are 1.5 times apart where the rows leave
   about 1.25 (``trim_dac`` bench, schematic, on the comparator with 2-fin latch resets).
   Three attempts did not close it:

   1. Fixed fins set between the corners (14 on xn, 4 on xp), as in the note above: the
      locked corners hold with 0.6 mV of range and 0.02 mV of step margin, the crossings
      do not.
   2. A 48-fin input pair with every DAC device doubled, so the DAC's own capacitance is
      most of each integration node's load: -43.7/+44.2 mV at ss and 0 C, 2.54 mV largest
      step at ff, 105 C and 0.665 V, the same 1.48 spread.
   3. Two fins a unit with 1.25 to 1.5 times the fins on xp in every bit: -72.0/+56.3 mV at
      ss and 0 C but steps of 3.79 and 3.83 mV, and 57.6 ps to resolve 10 mV at ss with
      doubled wires.

   A bias whose current rises at low temperature, so that the pair's current over gm stays
   put, would be the next step; it was not built. On the slice-wired bench behind the 30-fin
   switch (below) the range at ss and 0 C is -52.8/+47.7 mV and the largest step at ff,
   105 C and 0.665 V is 2.87 mV, within its row.

Trim search lost the planted slip
   With 0.6 mV brackets, which the trim DAC bench needs on the 8/4-fin latch, a bracket that
   missed moved 0.6 mV a try, and on the planted bit-4 slip (a 33 mV step back at code 16)
   the search ran out of its 40 tries at two codes. The bench then printed no figure, and the
   fault was not caught (``.ci/run`` on commit 41a0cd8). The stride now doubles at every move,
   and the bracket is bisected back to 0.6 mV, so the patched DAC gives its -33.1 mV step at
   tt while the unpatched figures did not move.

SR latch history in a trip search
   Trips from a search started at the operating point scattered by up to 0.6 mV at ss,
   because the output latch's state there varied from run to run. The trim DAC bench pulls
   q low until evaluation starts, so every decision follows a 0.

Trim bench in front of the switch
   The trim DAC bench drove the comparator's ``in`` straight from the pad's 25 ohm source and
   its reference straight from vref, and read the first decision after an operating point. In
   the slice every comparator sees the pad through ``rx_input_switch``, and there code 63
   tripped at +58.76 mV at ss and +59.97 mV at tt (comparator B), against at least +60 mV
   (``trim_dac`` bench in its current form on the 10-fin switch, schematic). The bench now
   wires both comparators as ``rx_slice`` does: the pad strap, both switches in data mode,
   the shared bias and vref, ck and ckb from ``rx_clock_buffer`` and a demux input on each
   output. Three things in the old bench's way of reading a trip were worth up to 0.6 mV
   each at ss, and the bench avoids them:

   - The first decision after an operating point trips about 0.6 mV above one made on a
     running clock, because the switches have no kick left to settle and the comparator bias
     (``bias_cmp``) sits about 1 mV below its running level for the first ten cycles.
   - The other comparator on the shared strap moves A's trip by 0.43 mV (A with B's switch
     on a pad of its own, bisection at ss).
   - At ss a decision near the trip is still felt two cycles later: with one clear decision
     between measured ones, the steps scattered by about +-0.07 mV. Two clear decisions
     (5 mV below the level measured) before each measured one leave the steps smooth to
     about 0.01 mV.

   The bench therefore runs one transient on a steady clock, measures A at every code and B
   at codes 0 and 63, and places each trip inside its 1.2 mV bracket from the two ends' latch
   resolve times. In a trial run a linear read of lp - ln, as the old bench made, put code 56
   at ss 0.58 mV low, because one end lay within 0.01 mV of the trip and its latch stayed
   small until the other's had saturated. B's DAC is A's: in runs that walked B through every code too (30-fin
   switch, schematic), B's steps followed A's within 0.04 mV at tt and ss and 0.07 mV at ff,
   and B's largest step lay 0.02 mV above A's at tt and below it at ss and ff. A run costs
   130 to 240 CPU seconds.

Kick through the NMOS pass gates
   The input pair kicks ``in`` and ``ref`` at every clock edge, and each kick settles through
   its NMOS gate in the switch while the comparator integrates. At code 63 the input sits
   60 mV above vref, where the series gate's overdrive is smaller than the reference gate's,
   so the two kicks settle apart and pull the trip toward vref. Taking the switch out gave
   +62.4 mV at ss (bisection, schematic). The series, shunt and reference gates now have
   30, 30 and 33 fins, three times as many as before, so both kicks have settled alike: code
   63 trips at +61.8, +61.2 and +70.8 mV at tt, ss and ff and the series pole at ss moved from
   58 to 147 GHz (``trim_dac`` and ``input_switch_tb.sp``, schematic). Tried on the way:

   1. Transmission gates, a 60-fin PMOS beside each NMOS gate: +63.4 mV at ss, but the PMOS
      sits near threshold at 0.2 V, where its conductance follows its threshold closely. With
      12 mV of mismatch on it the offset sigma at ss rose from 21.1 to 22.9 mV and the reach
      margin fell from 2.68 to 2.44 sigma, the mean code-32 trip reached 2.47 mV at ff, and
      the trained instant moved from 6.57 to 7.39 ps off the eye centre at tt (offset and
      model benches, schematic). It was left out.
   2. 20 and 22 fins: +60.6 mV at ss, too little margin.

   With the 30-fin gates the offset bench gives a reach margin of 2.71, 2.59 and 3.17 sigma
   and a mean code-32 trip of 1.04, 0.70 and 1.81 mV at tt, ss and ff, the model bench puts
   the trained instant 5.87, 3.08 and 5.21 ps from the eye centre, and the calibration trip
   stays within 0.98 mV of data mode (``.ci/run`` on commit 4293a09, schematic). The attempts
   above ran on the floorplan loads before the larger gates grew the slice.

Trim top with doubled wires behind the switch
   With doubled wires the top of the trim falls short: +59.1 mV at tt and +57.7 mV at ss on
   the 30-fin switch (+57.4 and +55.5 mV on the 10-fin one), and +59.5 mV at ss with passives
   -15%. Doubled wires take about 6% off the DAC's reach, because every integration node
   carries 0.15 fF more next to about 3 fF of DAC. Switch sizes tried at ss with doubled wires
   (``trim_dac`` bench on the floorplan loads of commit ead900b, schematic): transmission gates
   with 40 and 60 PMOS fins gave +59.0 and +59.6 mV, and 10 NMOS with 80 PMOS fins +59.96 mV,
   with the largest step at ff rising to 2.863 mV. The DAC itself is at its limit: the reach
   at ss with doubled wires over the largest step at ff with wires as drawn must be at least
   60/2.9 = 20.7 for any scaling of the DAC to meet both rows, and it is 20.4 here (57.7 mV
   over 2.83 mV), with steps that fall from 2.8 to 2.1 mV across the codes at ff. A DAC whose
   steps are more even would free the margin; it was not built, and the row stands in
   ``signoff/pending``.

Offset search on a changing DAC
   A trip-curve case written while the DAC file changed kept code 10 where its own curve
   gives 8, because the curves and the search read the cells at different times. The case
   writer now refuses when a cell's hash changes during the run, and a test compares the
   file's hashes with the current cells.

Beyond reach but within the trimmed row
   On the first DAC at ff with doubled wires, two comparators of the 40 walked to code 63
   with residuals of -7.75 and -6.25 mV, inside the 10 mV row, although calibration fails on
   them. The offset bench counts those comparators, and the project row
   ``offset_beyond_reach`` holds the count at 0.

Systematic offset in the lane's surroundings
   With no mismatch, the comparator behind its calibration switch and the floorplan's clock
   loads tripped at -10.5, -12.0 and -9.9 mV at code 32 (offset bench, tt, ss, ff, schematic),
   so code 63 reached only +51.1, +48.2 and +60.1 mV there. The clock wire had no part in it
   (-10.8 mV without it in calibration at tt). The input pair kicks both gates at every clock
   edge, and the pad's gate sat behind the 10-fin series gate while vref's sat straight on
   its 1 pF, so the two kicks settled apart. A gate of the same size, always on, in vref's
   path gives +1.8 mV in calibration and +2.4 mV on data at tt, as with no switch at all.
   Nref has one fin more than Nseries, which moves the code-32 trip about 1 mV down and
   centres it without touching the trim DAC's own range.

Calibration yield
   The offset bench now gives the mean code-32 trip over its 40 comparators, the sigma of
   those trips, the sigma from each device's sensitivity (one 2 mV threshold shift at a time,
   combined at 12 mV a device), and the smallest reach above and below code 32 in the larger
   sigma. On the current comparator the margin is 2.72, 2.68 and 3.18 sigma at tt, ss and ff,
   against 3.5 (offset bench, schematic). Two things hold it there.

   * The 20 fixed seeds draw high: their input pairs alone give 18.9 mV at ss where 12 mV a
     device predicts 16.1, and the 40 trips give 21.1 mV against 18.2 mV from the
     sensitivities. Predicting each trip from the sensitivities and its own draws matches
     the 40 measured trips within 0.63 mV rms at tt.
   * The smallest reach over the run is 56.5 mV each way at ss, where the trim DAC bench
     gives 62 and 69 mV from code 32. A comparator far from zero trims on a part of its curve
     where the input's common mode has moved the triode tail's current, and its steps shrink.

   The rest of the offset (latch, DAC and switch) is 6.6, 8.3 and 6.1 mV rms at tt, ss and
   ff, nearly all of it in the latch PMOS pair, whose share did not follow the input pair's
   gm over current. The attempts at ss (sensitivity, trim_dac and resolve benches, schematic):

   1. A 48-fin input pair: the latch PMOS pair kept 5.5 mV each, and the trim fell from 2.09
      to 1.48 mV a code on the pair's drain load.
   2. The same with every DAC device doubled: 1.81 mV a code, 20.0 mV predicted over the 40
      draws, and 50.8 ps to resolve 10 mV with doubled wires.
   3. As 2 with a 128-fin tail and a 96-fin switch: 1.92 mV a code and 48.7 ps. A DAC of two
      fins a unit with more fins on xp in every bit reached 2.62 mV a code but stepped up to
      3.35 mV, with 57.6 ps.

   ``offset_reach_sigma`` stays on the pending list, and each attempt's record is in
   ``doc/attempts/``.

Demultiplexer
-------------

ck4 captured too early
   B's bit changes about 16 ps after ck rising and ck4 arrived only 26 ps after ck, leaving B
   about 6 ps of setup at tt and 19 bit errors. Six inverters on ck4 inside the block first
   put the capture halfway between A's and B's relaunch.

ck4 hold shrank at slow corners
   The six inverters left demux A 6.6 ps of ck4 hold at ss with doubled wires, because the
   chain's delay grows with the corner and wire load while A's relaunched bit ends a fixed
   half period after ck rises. No chain suits both demuxes, because every divider edge
   follows ck rising and B's bits are centred on ck falling. Each demux now passes ck4 and
   ck4b through latches that are open while its own clock is high, so its ck4 rank samples
   a few gates after its own clock rises. The worst ck4 hold is 36.2 ps and setup 43.9 ps at
   ss with doubled wires (demux bench, schematic).

ck4 take latch in demux B
   In demux B, ck4 moves just after ckb falls, while the new latch closes. The latch closes
   on ck and ckn, so ck4 moves 10.1, 12.8 and 8.3 ps after ckn rises at tt, ss and ff (demux
   bench, schematic). Both sides are gate delays and track over corners, but skew that
   delays ckb's fall comes off this margin.

Divider start
   Reset is released without regard to the clock, so a divider may leave it in either
   phase. With each divider's latches forced both ways (8 starts), the demux bench recovers
   every word at tt and ss with the word boundary 2 bits later per ck period of ck2's phase,
   and the serializer sends the PRBS with the same slip once its word lines follow the TX ck2
   (32 cases, 0 failed, block benches). Word alignment removes the slip. On the XOR kit-cell
   word stage the serializer bench sent 80 bits without an error from reset and from each of
   the 8 forced starts at tt, ss and ff (27 runs, schematic).

Wires to the logic
   The demux bench now loads each output with the floorplan's 12.3 fF and 2.3 kohm, and ck2
   and ck1 with their wires to the logic, as in ``rx_slice``. Every word is still recovered at
   tt and ss, and every rank inside the demux moved by less than 0.5 ps. Two things did move,
   and neither is mended yet because the demux and the divider are unchanged:

   * The ck2 tree's wire (10.3 fF, 3.65 kohm) hangs on the divider's ck2 output alone, while
     ck2b drives only the two demuxes' buffers. ck2 at the divider now rises 50 and 74 ps
     after ck (29 and 38 ps unloaded) at tt and ss, so inside each demux c2b lags c2 by up
     to 34 and 53 ps, where it was within 3 and 5 ps. The ck2 rank's latches see their two
     enables that far apart. A buffer of its own for the logic's ck2, or the same load on
     ck2b, would remove it.
   * The 2-fin output latches now take 76 and 121 ps after ck2 rises at the logic to reach
     it, while ``flow/constraint.sdc`` gives the demux ports 50 ps. The setup to ck2 falling
     at the logic's pins is still 177 and 132 ps. The arrival in the constraints should come
     from this bench, or the output latches should drive harder.

   ck1 at the divider now rises 131 ps after its ck edge at ss, more than one ck period, so
   ``divider_start.chain_phases`` reads ck1's phase one edge late there (5 for 4). A forced
   start at ss would then be flagged for its phase even with every word right.

Clock receiver, delay line and buffer
-------------------------------------

Receiver had almost no gain
   A 2-fin inverter at about 10 uA has only about 0.3 mS of gm, and the feedback resistor
   loads its output, so the output moved 45 mV. The gain inverter is 16 fins.

Receiver time constant too long at ss
   With the output limited by the rails the loop gain is only about 1, so the time constant is
   about C R / 2 and more fins did not help. The feedback resistor is 2.5 kohm, which gives
   0.36 ns at ss.

Receiver duty at ss
   The 4/4-fin output stage driving the slice's 5 fF wire lost 5% of duty at ss. The output is
   10P/8N with a 4P/3N stage before it.

Buffer skew and duty
   8-fin drivers never swung rail to rail into about 25 fF, and a pass-gate complement path was
   slow, giving 45% duty and 17 to 25 ps of ck/ckb skew. The first whole lane at tt, run with
   that buffer, had 22 of its 24 errors in comparator B, which samples on ckb. The buffer now has
   20P/16N drivers fed by a one-versus-two-inversion split with weak latches, and the lane's
   RX duty is 49.1%.

Delay-line steps of 1.1 to 4.6 ps
   Loads behind PMOS switch stacks had floating bottom plates, so the off-state capacitance
   changed with which stack nodes were attached, and they took several cycles to settle after
   a code change. The code is now decoded by static gates into 10 enables, each switching its
   loads through one device.

Code 31 stalls at ss
   With 6 stages and 4-unit lumps the nodes never reached full swing at code 31. This matters
   because a start from initial conditions lands at code 31 for a moment, while the register
   outputs sit at 0. The line has 8 stages with at most 5 units a node.

Duty collapse at high codes
   The mismatch between charge and discharge current grows with the load, so a 12-fin charge
   device against 10 for discharge lost ck entirely at ff from about code 29. 11 fins balance
   it, but the worst-code duty at ss is still 46.5%.

Step ratio between ss and ff
   The stage current falls about 25% at ss (channel-length modulation in the bias copies) on top
   of the capacitors' 1.35 ratio, so the ss/ff step ratio is about 1.7, not 1.4. A 2.9 ps step
   at ss and a 62.5 ps span at ff can't both be met with this bias, so the line is sized for
   the ss step. The span at ff is 43.9 ps, which meets the specification's 40 ps but not the
   one UI of the plan.

Code register taken untimed
   A binary code caught mid-move by the line's own register could jump 15 codes. The code
   now arrives in Gray code and is decoded straight into the 31 thermometer enables, so a
   one-step move changes exactly one enable. The runt bench
   (``benches/blocks/delay_runt_tb.py``, not in CI) launched 64 moves across a clock period
   at ss and ff and found no runt on ck, ck4, ck2 or ck1.

Kit flip-flops in the line
   Under the sign-off tool a kit cell inside a leaf block arrives as the kit's extracted
   netlist (262 capacitors each), which made the lane slow. The line has its own static
   flip-flop now, and the earlier enable decoder of 10 gates is gone.

Eye centre outside the line
   The first fixed clock path put the eye centre near code 33 at tt, 34 at ss and 15 at ff,
   because the path's ss-to-ff spread was about 67 ps. The receiver now has one restoring
   inverter instead of three, the line has seven faster stages and one output inverter, and
   the buffer is sized for a fanout of 2 to 3. Pad to ck at code 0 went from 129, 171 and
   107 ps to 99.5, 137.0 and 80.1 ps at tt, ss and ff, and the sampling bench puts the centre
   at codes 7/6, 13/13 and 26/26 (A/B), and at 17/16 at ss 0 C and 16/15 at ff 105 C
   0.665 V (schematic). The ff centre sits one code inside the limit of 27.

Uneven steps at ss
   A unit on an even node moved the rising edge about 15% more than one on an odd node
   moved the falling edge, and the last node was the most sensitive. Even-node units are 5%
   smaller and last-node units 18% smaller. Splitting each unit over an odd and an even node
   added 17 ps of intrinsic delay at ss and cut the ff span to 37.7 ps, so it was reverted.

Six stages stalled
   With six stages the clock stopped at ss around code 29 in the sampling bench. The line
   has seven.

Sampling bench aborted at ff
   The time step collapsed on near-metastable comparator decisions at ff. A shunt, voltage
   tolerance and iteration limit alone did not cure it, and ``trtol=1`` did. The clock pad's
   mean must also sit on vref in that bench, because an offset moves the rising and falling
   crossings in opposite directions (about 8 ps of false A/B split at ff 105 C).

Sampling bench aborted again with the floorplan loads
   With the floorplan's 5.42 fF on the clock pad the bench stopped at ff with a time step too
   small at pad_clock. The named node was a bystander. The bench's own inverter, divider and
   comparator outputs carried no capacitance and switched in about 2 ps. Every net the bench
   drives now carries a wire load.

Eye centre past code 31 with the floorplan loads
   The floorplan's clock-path loads (1.6, 0.9 and 4.8 fF against estimates of 5, 4 and
   10 fF) made the clock arrive earlier, and the centre moved to codes 16/16 at tt and past
   code 31 at ff. The slice also lacked the spine to the other 15 lanes' delay lines. The
   receiver now drives the spine (1.64 mm, 568 fF) and the other lines' first stages, with
   its gain stage widened from 16 to 80 fins, and the centres are 7/8, 16/18 and 24/25 at
   tt, ss and ff (sampling bench, schematic).

Inverting receiver
   Three receiver stages would keep the clock's polarity but cost about 8 ps that the
   centring cannot spare, so the receiver inverts and the slice takes ck from the buffer's
   complement output. The sampling map first read a mid-flight edge and showed irregular ff
   steps; it now reads each code on the edge that the buffer follows.

Spine skew between lanes
   On the spine the farthest lane's line got the clock about 23 ps (tt) and 28 ps (ss) after
   the slice's own line, and at ss with doubled wires 39 ps late with 0.25 to 0.40 V of swing.
   The spine is replaced by a balanced H-tree (``analog/rx_clock_tree.sp``) with a repeater at
   each end of level 1 and a local buffer at each lane, so every line input is driven by a
   gate a few um away and every lane sees the same wire.

Tree insertion delay against the line's range
   The tree adds about 30 ps at tt to every lane's clock path, and the eye-centre code is the
   path's delay folded into one UI. Our first estimate was that anything from 5 to 28 ps
   would push some corner out of codes 4 to 27, because ff needs the added delay small and
   ss needs it large enough to fold the centre back inside the line. The tree's delay is
   therefore set, not minimised. With the receiver's gain stage at 128 fins the sampling
   bench puts the centres at codes 25/26 (tt), 25/25 (ss) and 6/7 (ff), one to two codes from
   the ends (schematic). More margin needs a line whose step varies less over corners.

B's centre three codes above A's at ss
   With a non-inverting tree the ss centres were 23 and 26 and B's map ran 4 to 6 ps early,
   leaving one code at ss. Making the local buffer a single inverter flips the line's input
   polarity, and the A/B split at ss fell to one code or none.

Line duty drifting with the code at ss
   The 31 unit loads went round the seven stage nodes in turn, so code 31 carried 18 units on
   the odd nodes and 13 on the even ones. A unit on an odd node delays the line's rising
   output through an NMOS discharge and the falling one through a PMOS charge, and an even
   node the other way round, so the surplus pulled the duty with the code: the ck duty at ss
   fell from 49.5% at code 0 to 45.9% at code 31 (39.8% behind the first local buffer). Odd
   codes now go to the odd nodes and even codes to the even ones, so no code holds more than
   one unit of surplus. The delay bench's worst-code duty at ss went from 55.5% to 49.3%, the
   smallest step from 0.73 to 1.49 ps and the largest from 2.86 to 2.92 ps, and the ff span
   from 41.0 to 40.9 ps (schematic).

Tree tap duty at ss with doubled wires
   With single-inverter repeaters of 640/530 fins, every tap's clock was high for 44.3% of
   the period at ss with doubled wires. The receiver's output swung only 0.08 to 0.57 V into
   the trunk and both repeaters' gates, and the repeaters' outputs 0.18 to 0.52 V into their
   groups. The repeaters are now two stages (320/265 into 1280/1060 fins), which takes their
   large gates off level 1, and the receiver's driver is 1280/1060 fins. The tree bench puts
   every tap's duty within 49.6 to 51.5% and the leaf swing at least 82% of vdd at every corner
   and wire scale (schematic).

Copper's temperature coefficient
   Every on-die wire resistance (tree, straps, logic nets) now rises 0.39% a kelvin from
   25 C, as copper's does, which the include's wire_tc1 gives. At ss (105 C) the tree is
   about 4.5 ps slower and at ff (0 C) 1 ps faster than without it.

Span at ff with doubled wires
   With every wire load doubled the line spans 33.4 ps at ff, against 40, while its
   largest step at ss is 2.92 ps, against 3
   (``signoff sim ... delay --corner ff --at wire_scale=2`` and ``--corner ss``, schematic).
   Doubling the wires costs about 18% of every step, because a switched-off unit still
   carries its bottom plate's wire load in series and every stage node carries more fixed
   load, and a node gives less delay per unit as its load grows. The ss steps are also
   uneven. Odd codes move the falling edge about 20% more than the rising one, and codes 25
   to 31 move the edges 25% less than codes 1 to 14, so the one largest step sets the unit
   size for all 31. Four attempts, each on a copy of the cells (delay bench, schematic):

   1. 17-fin charge devices, for equal rising and falling steps: largest step 2.65 ps at ss,
      span 31.2 ps at ff with doubled wires.
   2. Starving devices and both mirror diodes at half the current a fin (4-fin diodes, 28 and
      26-fin starving devices): 2.56 ps and 30.3 ps.
   3. Twice the fins and twice the unit capacitance everywhere in the line: 40.9 ps at ff with
      doubled wires but 3.34 ps at ss. Code 0 also arrives 17 ps earlier at ss, which moves
      every centre code, and the tree's local buffer sees twice the load.
   4. Each unit sized on its own from the ss code table, so that the larger of its two edge
      steps is about 2.93 ps (0.63 to 0.83 fF, largest toward code 31), with 16-fin charge
      devices and 17 on stage d: 2.95 ps at ss, 41.6 ps at ff with doubled wires and
      65.9 ps at tt (``signoff sim ... delay``, runs of commit 45234fb). This meets both
      rows but was taken out again for three faults. The ss duty falls from 49.4% at code 0
      to 47.7% at code 30, because the loaded even nodes rise slowly there, and the error
      builds up through the seven stages so steeply that 17 fins on all three even-node
      stages gave 54.1% and 19 fins gave 71% with negative steps. At ss with doubled wires
      the heavier top units nearly stop the clock: ck_line no longer falls below 0.13 V at
      code 31, ck peaks at 0.59 V, and the register misses the move to code 31, so the
      sampling bench stops. And at ss the eye centre moves to code 0 (see Eye centre with
      doubled wires and at the crossings).

   The line keeps its equal units, so the span at ff with doubled wires stays at 33.4 ps.
   Grading the units is still the lever with the most reach. It needs the top units' stages
   to drive harder at ss, so that code 31 keeps full swing with doubled wires, and a duty
   correction that does not accumulate through the stages.

Floorplan
---------

Pad nets at minimum width
   With the kit's set_wire_rc figures (32.3 ohm and 0.173 fF a um), the 34 um from the
   driver to its bump was about 1.1 kohm in series with the 150 fF pad, and the include
   carried only a lumped minimum-width capacitance. Every long net now has a stated width
   with its R and C. The TX straps are 7 um on M9 (about 2 ohm and 52.7 fF over 34 um), sized
   because their R adds to the driver's 50 ohm, and the RX straps 2 um (about 8 ohm and
   21 to 23 fF), since they carry no DC current. The straps cost the model's ss eye about
   0.025 UI (0.444 to 0.419 UI, model bench).

Tree on two layers
   An H-tree on M9 alone shorts itself, because each column's two drops span the whole row
   channel and would cross the level-1 run. Runs across the row channel are on M8 and the
   vertical pieces on M9, the kit's preferred directions, and levels 1 to 3 take their own
   tracks 5 um apart. The floorplan stops if two pieces of the tree meet on one layer except
   at a shared joint, if any net crosses a landing pad, or if two nets overlap on a layer.

A slice placed on the core side of its bumps
   With the slice in the row behind the bump field, the driver-to-pad and pad-to-comparator
   straps grow from 34 and 41.5 um to about 475 um (735 fF on each TX strap, 262 fF on each
   RX strap), and the model's eye at ss closes (0 UI, a pad eye of 9.6 mV, model bench on a
   patched copy), below the 0.4 UI row. Training moves the
   clock, not the pad's bandwidth, so it cannot win this back. This is the planted floorplan
   fault.

Crossed corners
---------------

Trim range at ss and 0 C
   The MOS-capacitor DAC reaches only -52.2/+49.9 mV at ss and 0 C (-49.1/+47.3 mV with
   doubled wires), against +-60 mV (``make crossed``, trim_dac bench, schematic). Not mended.

Trim step at ff, hot, low supply
   The largest step is 2.92 mV at ff, 105 C and 0.665 V, and 3.16 mV at ff with passives +15%
   and doubled wires, against 2.9 mV. Not mended.

Eye centre with the passives against the devices
   On the spine the centre codes moved to 28/29 at ss with passives -15%. On the tree they
   are 11/13 there (``signoff sim ... sampling --corner ss --at res_scale=0.85 --at
   cap_scale=0.85``, schematic), and the row holds.

Eye centre with doubled wires and at the crossings
   The centre code is the clock path's delay folded into one UI, and that delay moves by a
   good part of a UI between the wire scales and the crossings. On the tree the centre codes
   (A/B) of the sampling bench are, schematic, on the cells of commit d4328e8:

   ======================  ===============  ===============
   Corner                  Wires as drawn   Wires doubled
   ======================  ===============  ===============
   tt                      25/26            3/5
   ss                      25/26            1/3
   ff                      6/8              31/31
   ss, 0 C                 31/5             10/11
   ff, 105 C, 0.665 V      0/0              not run
   ss, passives -15%       11/13            not run
   ff, passives +15%       31/31            not run
   ======================  ===============  ===============

   The ss and ff figures with wires as drawn are from the README's CI run on commit a474c6e,
   and the others from ``signoff sim ... sampling --corner X --at ...``. The nearest and the
   farthest lane give the same codes in every run, because every lane sees the same tree.
   At ss and 0 C the line spans 72.6 ps, more than a UI, so A finds an eye centre at both
   code 5 and code 31 and the bench takes the nearer one.

   Every map can be read for the shift of all its sampling instants that would bring both
   comparators inside codes 4 to 27. With doubled wires tt needs -32.5 to -0.25 ps or +30 to
   +62 ps, and ff +16 to +40 ps or -46 to -22 ps. A delay added to the fixed path at tt
   moves the ss instants about 1.37 times as far (the clock buffer's 14.4 and 19.7 ps in
   ``benches/blocks/clock_path_tb.sp``) and the ff ones less than at tt. Three attempts:

   1. The graded line of the note on the span, whose steps are 20 to 25% larger at tt and
      ff: 23/23 at tt, 0/0 at ss (code 0 samples 0.5 ps after the centre, the next
      centre is at code 22), 4/5 at tt with doubled wires and 31/31 at ff with doubled
      wires (runs of commit 45234fb). At ss with doubled wires the bench stops (see Span at
      ff with doubled wires).
   2. The graded line with two half units held on, which move every code one step later:
      21/21 at ss and 6/6 at ff, but the largest ss step rises to 3.04 ps (runs of commit
      ece6f87), and the faults of the graded line remain.
   3. A shift of the fixed path alone, read from the graded line's maps and not built. A
      delay of 22.5 to 29 ps added at tt would centre tt at both wire scales and, at 1.37
      times that, ss with wires as drawn. ff moves by less than tt, and ff with wires as
      drawn allows only up to about +5 ps or from about +31 ps, so no added delay fits all
      three corners at both wire scales. A smaller shift fails at tt with doubled wires (at most +0.25 ps) or at ss
      (at least +1 ps).

   Each shift that mends one wire scale breaks the other at some corner, so the centre codes
   with doubled wires and at the crossings are not mended. A clock path whose delay moves
   less with the wire loads, or a line that spans more than a UI at tt and ff, would be
   needed.

Lane
----

No operating point
   The whole lane deck found no DC operating point: Newton, gmin stepping and source stepping
   all failed after five minutes, with every node at NaN. The lane now starts from initial
   conditions (``uic``) with the supply rails, the package decap and the reference set, and
   the package inductor at the drivers' mean current.

Time step collapse at ff
   At ff the lane stopped with a time step too small. Trapezoidal integration failed on a
   clock edge at 2.6 ns, and Gear then failed at 10 ns on the package node between the 0.1 nH
   inductor and its resistor, whose 0.15 fF wire load rings near 1 THz. That node is off the
   die and takes no wire load now. With a 2 ps step limit Gear still failed at 10.07 ns at
   ff, while runs to 10.4 ns with a 1 ps limit passed under both methods, so the lane limits
   the step to 1 ps and integrates with Gear. The 2 ps limit had been 1.4 times faster.

Run time of the lane
   The first whole deck had 14,906 equations, most of them the extracted parasitics of the
   kit cells that stand in for sources and the word stage, and ran at about 140 ms a time
   point. Kit cells are now taken from the kit's CDL netlist, which gives 6,708 equations. The
   remaining cost is the evaluation of about 1,750 BSIM-CMG devices, about 16 us each per
   Newton iteration. Looser tolerances and Gear integration changed it by under 5%. With the
   1 ps step limit the lane costs 13.7 CPU seconds a compared bit at tt, against about 1 in
   the plan.

Kit cells defined twice
   Under the sign-off tool the same lane deck cost 94 CPU s a simulated ns against 63 to 67
   run directly (tt), because the delay line instantiated the kit flip-flop, the tool handed
   over its extracted netlist, and ngspice dropped the bench's CDL copy. The line has its
   own flip-flops now, and the lane defines only the kit cells the leaf cells do not bring.

Breakpoints from the bench's sources
   PULSE and PWL corners gave 1,332 time points a ns. The clocks are now sine sources into
   the kit inverters and the data, reset and neighbour sources are B sources through
   ``pwl()`` of time, which gave 1,014 points a ns but only 7% less CPU, because the short
   steps converge quickly. ``pwl()`` extends its last segment past the last point, so every
   such source ends on a flat segment, or a reset ramp heads for -15 V.

KLU
   KLU made no measurable difference (512.7 against 512.8 s), because device evaluation is
   90% of the time. It is kept, since it costs nothing. With KLU, an ``.ic`` on a node that
   has no diagonal entry (``vddq_board``) aborts the run with "out of memory".

Aborts with a 2 ps step limit
   With a 2 ps limit ff stopped between 2.3 and 7.6 ns, naming the package node, channel
   nodes or ``ck8i_m``. Capacitance added at the inductor nodes left the abort time the same
   to the picosecond, so those nodes were not the cause. The aborts followed word-stage
   edges: stack nodes of the CDL kit cells floated below ground, and the unloaded inverters
   after the demux swung in about 2 ps. Every kit-cell internal net and bench net now carries
   0.15 fF, like the blocks' own nets, and ff runs through at 2 ps. The package and channel
   are unchanged.

Integration
   Gear needed the 1 ps limit to stay accurate. Trapezoidal integration had been dropped over
   an ff clock-edge failure, which was the same floating-node problem. Trapezoidal at 2 ps
   matches Gear at 1 ps at tt (pad eye 222.9 against 223.2 mV, sampling offsets within
   0.05 ps, same ripple and energy) in 42% fewer iterations.

Late RX clock
   The RX clock started about 2.2 ns in at tt and 2.6 ns at ss, and at ss the first two
   compared bits failed. The 20 uA mirror charges the delay line's bias slowly, and under
   ``uic`` a rail left out of ``.ic`` starts at 0 V and kicks every capacitor to it. A short
   operating-point run now sets the bias, receiver and rail nodes, and the RX clock runs
   from 0.25 ns.

Run time of the trained lane
   The lane now costs 2.4 to 3.4 CPU seconds a compared bit at tt (about 27,200 Newton
   iterations for 128 bits after 24 settling bits), against 13.7 before. The figure moves by
   about 30% with the load on the machine, while the iteration count does not.

Lane at ss with doubled wires sends wrong bits
   On the refit channel the lane at ss with every wire load doubled (``signoff sim
   signoff/bhalane.toml lane --corner ss --at wire_scale=2``, schematic) got 48 of 128 bits
   wrong and no pad eye against the expected bits, while the model trained there kept 86.4 mV
   and 0.417 UI. Its word lines reached the 4:2 mux 43.4 ps off the word stage's arrival
   table, which holds the locked corners with wires as drawn, so the likely cause is the TX
   capturing the wrong word rather than the channel or the receiver. Not mended yet.

Flow bench ran out of time
   With the tracking states the logic grew from 1,809 to 2,776 generic cells, and detailed
   routing alone took most of a 30-minute run on one core, so the tool stopped the flow bench
   at its time-out (``signoff sim`` of the flow bench pinned to one core). The bench's
   time-out is now an hour. The route itself closed with no violations and the slacks of that
   run were met (slow setup 6.1 ps, fast hold 8.7 ps).

Lane samples off the map
   At the trained codes the lane's comparators sample more than one of the map's mean delay
   steps from the map's instant (row ``sampling_instant_lane``, at most one step, lane under
   signoff, schematic):

   ====== ===== ============ ============ =========== =====
   Corner Code  Gap of A     Gap of B     Mean step   Gap
   ====== ===== ============ ============ =========== =====
   tt     23    +2.01 ps     -1.28 ps     1.77 ps     1.14
   ss     25    +0.44 ps     +2.62 ps     2.29 ps     1.15
   ====== ===== ============ ============ =========== =====

   The map times its instants from the clock pad's vref crossings, and its pad is a sine
   centred on vref at every corner. The lane's far clock pad is not. At tt its mean sits
   3.9 mV above vref and its second and third harmonics are 5.5 and 10.6 mV against 122.9 mV,
   so it is high for 65.1 ps of the 125 ps period at vref. At ss vref stays at 175 mV while
   the pad swings from the 0.665 V supply, so its mean sits 13.3 mV below vref and it is high
   for 59.5 ps. The receiver is AC-coupled and switches on the wave about its own mean, so
   these moves shift the map's reference crossings and not the clock.

   The clock-pad shape bench (``benches/blocks/clock_pad_shape_tb.py``, the slice alone with
   its clock pad forced to the lane's averaged pad wave, schematic) bears this out. On the tt
   wave it gives 112.88 ps from the pad's rising crossing to ck and 108.17 ps from its
   falling crossing to ckb, within 0.1 ps of the lane's own 112.78 and 108.10 ps, so the
   lane's supply, package and loads play no part. On a sine of the same fundamental centred
   on vref the delays are 111.23 and 109.77 ps, within 0.5 ps of the map's 110.77 and
   109.39 ps. The mean's offset alone moves A and B by +0.63 and -0.63 ps, and the harmonics
   alone by +1.12 and -1.08 ps.

   At ss the bench gives 51.00 and 50.60 ps on the lane's wave (folded into one UI), within
   0.2 ps of the lane's 50.82 and 50.42 ps. A sine centred on vref with the lane's 103.9 mV
   fundamental gives 51.75 and 49.45 ps, 1.4 and 1.7 ps later than the map, whose pad swings
   130 mV. At ss the lane's smaller clock swing therefore delays both clocks as well, and
   the wave's shape then moves A by -0.75 ps and B by +1.15 ps.

   The lane's map instants and the model now time the clock from the pad's crossings of its
   own mean, which is where the AC-coupled receiver switches and where the map's sine crosses
   vref. On the refit channel (lane under ``signoff sim``, schematic) the gap is then 0.93
   steps at tt (A -4.32 ps against the map's -5.87, B -6.72 against -5.08) and 1.44 steps at
   ss (A -1.12 against -4.45, B -4.19 against -4.57), so the mean was not the larger part at
   ss. The harmonics' part and the swing's part remain. Either
   the map drives its clock pad with the lane's own far-pad wave at the corner, or the far
   clock pad must reach the map's swing with crossings half a period apart at every corner.

Model timed its clock from vref
   The model crossed its far clock pad at vref, so at ss, where the pad's mean sits below
   vref, its falling crossing came 57.6 ps after the rising one instead of 62.5 ps. B then
   sampled about 7 ps earlier in its eye than A at the same code, and no code put both within
   4 ps of their 1e-12 centres. With the crossings of the pad's own mean the worse centring
   error at the trained code fell from 6.69 to 3.17 ps at ss, and moved from 5.58 to 6.48 ps
   at tt and from 5.54 to 5.17 ps at ff (model bench on one set of block figures measured at
   each corner on the previous clock path, ``benches/model.py --figures``, refit channel).
   At tt and ff the training's error-free run still touches a line end, so the row
   ``centring_in_time`` stays open there (see Trained code off the eye centre).

Model
-----

Worst neighbour phase
   One neighbour phase picked at the eye centre gave 0.567 UI at ss, while neighbours 10 ps
   late give 0.514 UI. At -10 ps the crosstalk lobes land on the eye centre, and at +10 ps on
   its edges. The model now picks one pair of phases for the height and one for the width,
   each with its own statistical eye.

Bounded search missed the worst statistical pair
   After the floorplan loads the bounded search picked (-10, +10) ps for 118.74 mV at ss,
   while both neighbours at -10 ps gave 117.91 mV at 1e-12, because the search takes every
   term at its peak. The statistical eye is now built for the search's two pairs and for the
   nine pairs of the skew's ends and middle, and the worst is kept. A model evaluation takes
   about 13 s instead of 4 s.

Reflection split
   Dividing out 1/(1 - rho) put the whole DC level into the reflection term, because the DC
   resistance makes Z0 infinite at DC. Z0 is taken without the DC resistance, which only
   matters below about 40 MHz.

Droop at the pad
   A vddq change reaches the pad through the driver and termination divider and only on
   ones, so 15 to 21 mV of ripple costs 5 to 8 mV of eye, not the 20 mV of the budget.

Every lane sent the same PRBS in phase
   Every lane's generator reset to all ones with no lane index, so 16 lanes leaving one TX
   reset sent the same bits at the same time. The lane and the model drove their neighbours
   with patterns of their own, so neither saw it. Over a whole PRBS15 period in periodic
   steady state the model gives 40.6, 29.7 and 55.9 mV of vddq ripple at tt, ss and ff with one
   stream on all 16 lanes, against 40 mV. Each lane now sends its own phase (``LANE`` in
   ``prbs_generator``, see ``logic.rst``), the lane and the model take the RTL's streams, and the
   ripple is 23.5, 18.6 and 29.5 mV. The same-data case is still printed as the worst case a
   system can send.

Supply of a crossed corner
   The model took vdd from the locked corner table, so at ff 105 C 0.665 V it turned the
   package's droop into a fraction of 0.735 V while the block benches ran at 0.665 V. The
   model now takes the supply that signoff hands the benches (``SIGNOFF_VDD``) as they do.

Trained code off the eye centre
   Judged in time against each comparator's own 1e-12 eye, the code the RTL trained sampled
   7.4, 6.7 and 5.5 ps from the centre at tt, ss and ff (worse comparator, model bench on the
   block figures of ``python3 -m bhalane.model --corner X --json``), against 4 ps. At every
   corner the training's error-free run touched an end of the line, so its middle sat on the
   visible part of the window. The model's own centre code gave 1.3, 4.3 and 1.0 ps. At ss
   the two comparators' eye centres lie about 6 ps apart in time, so only one code meets 4 ps
   for both. Training narrows the window it counts on to reach the row.

   The narrowing sweeps (trims moved up and then down by the centring offset, the mean of
   the two middles) did not move the trained code at any corner with offsets of 4, 8, 12 or
   15 trim codes (model bench with the RTL on the same block figures, one run an offset and
   corner): 24, 25 and 13 at tt, ss and ff every time. At the 1024-bit criterion the eye is
   about 80 mV tall on each side of vref, so moving the threshold by at most 15 codes (about
   37 mV) takes one code or none off each end of the error-free run. The run is cut by the
   line's end, not by its own edges: at ff the line spans 41 ps and the run covers codes 0 to
   25, and at tt the centre code is 27 with the run reaching past code 31. What is left is the
   clock path's placement of the centre codes and a window narrow enough to fit the line at
   ff, which trims cannot give.

Drift from cold to hot
   On the code trained at ss 0 C the model at ss 105 C put comparator A 4.0 ps beyond the
   late edge of its 1e-12 eye and 18.1 ps from its centre, and the code trained at ff 105 C
   0.665 V sat 6.3 ps early at ff 0 C (``make tracking``, model with the copper at each
   temperature). The clock path's delay moves the sampling instant by about 14 ps from 0 to
   105 C at ss and nothing on the data path follows it. Mission-mode tracking in the RTL is
   the fix, and the same target reports the margins after it.

Logic
-----

Alignment before centring times out
   At delay code 0 the eye is shut, so four equal words never arrive. Alignment is a command
   of its own and runs on a centred, error-free line.

PRBS cannot show the word boundary
   16 shares no factor with 127 or 32767, so every 16-bit PRBS window is also some
   word-aligned window. The slip is found only from the alignment word.

Bench reads raced the clock edges
   ck1 and ck2 rise together in the bench, so the plant read and drove on the edge. It now
   reads and drives 125 ps after the edge, and bus accesses come 300 ps after it.

Icarus and SystemVerilog names
   ``checker`` is a SystemVerilog keyword, so the instance is ``pattern_checker``. Icarus
   wants explicit casts for enum ternaries, so next-state logic uses if/else.

Icarus and the seed tables
   Icarus 13 has no packed or unpacked array parameters, so each seed table is one flat
   vector read with an indexed part-select. By default it also looks for an include only in
   its ``-I`` folders, not beside the including file, so every build passes ``-I rtl``.

Trained code early at ff
   At the training's 1024-bit criterion the error-free window is much wider than the 1e-12
   eye, and at ff it reaches code 31, so the middle of the run sat about 6 ps early of the
   eye centre. Centring now counts errors with both trims moved off their calibrated codes
   (4 codes by default, OFFSETS 3:0). That lifts the threshold off the middle of the eye and
   shrinks the run toward the centre. We sweep once with the trims raised and once with them
   lowered, and take the mean of the two middles. A single direction is biased when the upper
   and lower halves of the eye are centred at different times (unequal rise and fall), while
   the mean cancels that to first order. The middle of the codes error-free in both sweeps
   would do the same for a small tilt, but it is empty when the tilt is larger than the
   narrowed run, which the mean never is. The second sweep costs up to about 3,000 cycles,
   and each sweep has its own 4096-cycle budget.

Narrowed runs can still reach a line end
   On a synthetic eye centred at code 4 that shuts 18 mV off vref, both narrowed runs still
   began at code 0 (0 to 12 and 0 to 10), and training chose code 6 (logic bench,
   ``centring_narrowed_by_the_trims``). The centring offset has to bring the 1024-bit half
   window below the distance from the centre to the nearer line end. The offset is a register
   field, and its default must be checked on the model's threshold tables at ff, where the
   window is widest. The bench case now uses an eye that shuts at 16 mV.

An offset that shuts the eye stops training
   A centring offset larger than the eye's vertical opening leaves no error-free code in
   either sweep, which would fail training on an eye that is open at the calibrated trims. A
   third sweep now runs at the calibrated trims in that case.

Tracking stalled after a 4-code drift
   With the trims 8 codes off, the synthetic eye is error-free only within about 2 codes of its
   centre. After a drift of 4 codes both neighbours were shut, both sides counted full scale,
   and tracking never moved. A tie with errors on both sides now repeats the window's probes with
   the offset one trim code lower, down to 0, so the neighbours reach the edge of the eye at
   some offset. The large offset is kept for the first round because it resolves the centre to
   a code once the drift has been followed. Adding the raised and lowered counts weighs the more
   shut half of the eye more, so a tilted eye can leave the code one step toward that half.

PRBS7 word check passed at every slip
   A shifted PRBS7 is the same sequence later, so matching a received word against any run of
   sent words proved nothing about the order. The word-path case compares each received word
   with the sent word that its stream position gives.

Logic flow
----------

Error count missed 1 GHz at slow by 0.68 ns
   The kit's adder map turned the checker's popcount and saturating add into ripple chains of
   full-adder cells. ``ADDER_MAP_FILE`` is left empty, so abc builds the adders.

Error count still 139 ps short with RVT cells
   At the slow corner (0.63 V, 100 C) the RVT cells missed by 138.6 ps. The logic now takes the
   LVT cells, the threshold of the slice's own devices.

Word lines 9.9 ps short at slow
   The output port buffer added about 23 ps to about 67 ps of ck2 tree, a 70 ps clock-to-Q of
   the asynchronous-reset flop and the XOR. The outputs are driven straight from their XOR,
   which leaves 5.3 ps of setup slack at slow (flow bench).

Lane driven with the routed arrival
   The routed 8:4 stage's latest word line arrives 132.1, 191.7 and 99.2 ps after its ck2 port
   edge with typical, slow and fast cells, while the bare kit-cell stand-in arrives after
   72.6, 102.9 and 54.2 ps (tt, ss, ff, schematic). The lane puts six kit inverter pairs on
   ck2 ahead of the stand-in at every corner (10.3, 14.2 and 8.1 ps a pair), prints the arrival
   it sees, and the flow bench holds the lane's table to the routed figures.

Hold repair inserted about 230 buffers
   Host inputs have a 0 ps minimum budget from the ideal edge, while the capture side carries
   60 to 90 ps of clock tree. The repair is correct, but it costs area and routing time. Port
   budgets that follow the tree would save it if the area is ever needed.

Planted faults
--------------

Pre-driver fin count
   ``Nup2_p`` at 7 fins instead of 72 slows the pad's fall from 11.7 to 68.5 ps at ss
   (driver figures, schematic), and the model's eye at ss narrows from 0.444 to 0.145 UI
   (0.456 UI at tt and 0.442 at ff, still above 0.4), so the fault is caught by
   ``model_eye_width`` at ss. Slips in ``Nup2_n`` or ``Nup1_p`` that stop the pad from
   finishing a 1010 pulse make the driver bench's measure fail, which is a crash and no catch.

Trim DAC capacitor on the wrong node
   A halved bit weight would be caught only about 6% of the time, because the walk still stops
   across a small step. With bit 4's xp capacitor on xn the whole curve moves (code 0 from
   -67 mV to -1 mV at tt) and codes 31 and 32 lie 36 mV apart. Worked out from the 40 drawn
   offsets and the patched trim DAC's curve, 12, 11 and 9 comparators end above 10 mV at tt,
   ss and ff, the worst at 43.8, 45.1 and 40.0 mV, and the offset bench on a patched copy gave
   45.0, 46.25 and 41.25 mV. Bit 3 on the wrong node misses by only 1 to 3 mV, and bit 5
   breaks nearly every comparator. The fault is aimed at the trim_dac bench's
   ``trim_monotonic`` row instead, which it fails at every corner and wire scale (smallest
   step -33.0, -33.0 and -37.7 mV at tt, ss and ff between codes 15 and 16, trim_dac bench on
   a patched copy), in about 500 CPU s against about 3,100 for the offset bench at three
   corners.

Checker tap
   The checker's PRBS7 feedback on register bit 4 instead of bit 5 never locks on the
   generator's stream. The logic bench on a patched copy failed 11 of 46 cases, among them
   training at every corner.

Bench run time
--------------

Trim DAC operating points
   Each of the trim DAC bench's 140 runs needed about 1,130 Newton iterations of gmin stepping
   for its operating point (a third also source stepping), because the first Newton step is
   singular at internal nodes of the DAC devices, and a ``reset`` re-parsed the deck before
   each run. The sources are now altered without a reset and the solver is KLU (about 490
   iterations). Every trip stayed within 0.0012 mV at tt, ss and ff, and a run costs 64 to 95
   CPU s instead of about 210.

Delay bench read after a code change
   Reading the first cycle after a code change moved fall delays by up to 0.28 ps, because the
   register takes the code on the line's own rising output edge, which can come just before
   that cycle's first edge. The bench holds each code for 4 cycles and reads the third, and
   fails if the next code could load while a read edge is still in the line (19% fewer time
   points, every delay within 0.02 ps).

Step limits of the comparator and sampling decks
   With a step limit of 1.5 or 2 ps about 120 of the 128 trip searches ended without a
   bracket, and the sampling map aborted at 4 ps and gained 5% at 3 ps. Holding each code for
   3 cycles moved the map by up to 0.35 ps, because the lag is quantised by the vernier's
   phases. Both decks keep their settings.

Logic flow with doubled wires
-----------------------------

Receive logic failed with the routed wires doubled
   With placement, the tree and repair on the platform's wire RC, the routed logic met timing
   as drawn (39.4 ps of setup at slow, 8.6 ps of hold at fast) but not with the resistance and
   capacitance of its extraction doubled: -60.3 ps of setup at slow and -1.4 ps of hold at fast
   (flow bench on commit 4b49e56). The setup path runs from the training sequencer's state
   through the trim logic to trim_b[4], which has 200 ps of output budget on rx ck1, and its
   high-fanout nets are where doubled capacitance costs most. The hold path is rx_reset's
   removal at the checker's bad_words registers, whose ck1 tree slows more than the reset's
   buffers (16.1 against 6.7 ps). The word lines moved by only 7.5 ps. Every stage before the
   final extraction now estimates its wires with the platform's RC doubled
   (``flow/doubled_rc.tcl`` as ``LAYER_PARASITICS_FILE``), and the logic closes at both scales:
   16.5 ps of setup at slow and 2.6 ps of hold at fast with the wires doubled, 23.9 and 2.8 ps
   as drawn (``signoff sim signoff/bhalane.toml flow`` on commit 0f4b5db).

Word lines now arrive earlier than the lane's table
   With the doubled estimates the tree builder roots the ck2 tree on BUFx16f cells instead of
   BUFx8, and the latest word line arrives 125.5, 180.2 and 95.5 ps after its ck2 port edge
   with typical, slow and fast cells, against 132.1, 191.7 and 99.2 ps in
   ``ROUTED_WORD_ARRIVAL_PS`` (same run). ``word_arrival_table`` misses by 11.5 ps until the
   lane's table takes the new figures.


Word-stage clock
----------------

The 8:4 stage and its clock tree run on ``ck2w``, a copy of the TX divider's own ck2 retimed
by two flops of the divider's C2MOS style (``analog/tx_clock_retime.sp``, inside
``tx_slice``). The first flop takes ck2 on the ck8 I rise after the one that moved it, 125 ps
later, with about 80 ps of setup. The second takes that on the following ck8 Q fall, which
lies 218.75 ps after the first ck8 I rise because Q lags I by 31.25 ps. ck1 for the 16:8
stage stays on the divider chain. The capturing ck4 rise at the 4:2 mux then comes
281.25 ps plus the ck4 divider delay less the retime's clock-to-q after the ck2w edge
(serializer bench from reset on commit 5880882, schematic, medians over both edges):

============================  ============  ============  ============  =================
Serializer bench, from reset  tt            ss            ff            ss, wires doubled
============================  ============  ============  ============  =================
ck8 I rise to ck4 at the mux  20.5 ps       28.1 ps       16.2 ps       37.4 ps
ck8 Q fall to ck2w            10.2 ps       13.9 ps       8.2 ps        16.8 ps
ck2w edge to capturing ck4    291.1 ps      295.4 ps      288.6 ps      302.1 ps
Word lines after ck2w         129.3 ps      189.3 ps      99.3 ps       232.5 ps
Setup / hold of the lines     161 / 76 ps   105 / 127 ps  188 / 51 ps   69 / 159 ps
============================  ============  ============  ============  =================

The routed stage's lines are stable from about 235 ps (its latest arrival at ss, 191.7 ps,
plus 43 ps for doubled wires) to about 326 ps (the next bit's earliest arrival at ff,
76.3 ps, plus 250 ps) after their ck2w edge. A capture at 288.6 to 302.1 ps keeps about
37 ps of hold at ff and 67 ps of setup at ss with doubled wires, against the latches' own
-8 and 30 ps. The flops have no reset, because ck2 is held while the dividers are in reset
and both flops follow it within two ck8 periods.

Word lines captured at the opening of their window
   With doubled wires the lane at ss sent 48 of 128 bits wrong with a shut pad eye, while the
   model kept 86.4 mV. The serializer bench with the lane's ck2 chain and the floorplan's
   word-stage and ck4 loads, and the word stage on the divider's own ck2, showed why: the
   lines changed 120 to 130, 177 to 191, 92 to 100 and 216 to 234 ps after their ck2 edge at
   tt, ss, ff and ss with doubled wires, and the ck4 rise that closes the d latches came 229,
   223, 233 and 216 ps after that edge. At ss with doubled wires every line changed 0 to 18 ps
   after that rise (1.3 ps of hold on the worst line), and the stream came out one ck4 period
   late. The old serializer bench had neither the chain nor the loads and passed. The word
   stage now hangs on ck2w, which moves the capture into the middle of the window.

A second divider for the leading ck2
   A ck2 copy from another divider chain released by the same reset would come out of reset
   leading or lagging by 62.5 ps, depending on where the release falls. The retime takes the
   divider's own ck2 instead, so its phase follows ck2 from every start. With the release at
   four places over one ck8 period the dividers left reset on either of two ck8 edges and the
   capture stayed 291.1 ps after ck2w at tt.

Serializer bench run time
   On the kit's extracted cells the serializer bench took about 9 CPU minutes at ss for 80
   bits, most of it in the word stage's flops. It now takes the kit's schematic cells with the
   house wire load on their internal nets, as the lane does, sine clocks and ``pwl()``
   sources that set no breakpoints, and a 1 ps step limit. A run costs about 2 CPU minutes.
   With no operating point for the schematic cells it starts from initial conditions, the
   clock and reset chains at their levels for time zero.

Lane at ss with doubled wires after the change
   On the retimed clock the lane at ss with doubled wires (``signoff sim`` on commit 5880882,
   trained on the model at delay code 5 with the end-of-line flag, trims 20 and 22) has an
   open pad eye of 146.5 mV and 0.672 UI, with 66.9 ps of setup and 160.6 ps of hold on the
   word lines, but 34 of its 128 bits are wrong, every one of them a comparator A bit. An
   ideal sampler at A's clock edges reads every bit of the far pad right. The same deck with
   comparator A's outputs and demux A's nets saved shows A deciding every bit as the pad
   gives it and demux A's outputs holding mostly ones, at code 5 and at code 2 alike
   (34 wrong, RX duty 48.2 to 49.4% at code 2). There the RX ck4 reaches demux A 46.6 to
   48.0 ps after ck rises, while ck stays high for only 53.8 to 66.9 ps at code 5. Demux A is
   not mended here.

Forced start lost at ff, 105 C, 0.665 V
   In ``make serializer`` on commit 5880882 the forced start 011 at ff, 105 C and 0.665 V came
   out with ck1 on phase 2 instead of 6, with no bit error. The run starts from initial
   conditions, and the ck1 divider's clock (ck2 and ck2b) began with both phases at 0 V,
   which let its latches move. A forced divider's outputs now start at its state as well, and
   the eight starts at that crossing then passed (commit c69951f).

Time step at ff on the retimed word clock
   The lane at ff (``signoff sim`` on commit 745a269) stopped 5.24 ns in with a time step too
   small at the package node between the 0.1 nH inductor and its resistor, which carries no
   capacitance. Trained codes 12, 22 and 23 on the same deck with a 1 ps step limit gave 0
   errors of 128, a pad eye of 230.9 mV and 0.750 UI, and 689 CPU s instead of about 380.
   The lane now takes 1 ps at ff and keeps 2 ps at tt and ss.

Segmented channel for the lane
   To cut the lane's cost, the channel was generated as 8 segments of ideal coupled line (one
   T element a mode between modal transformers, ``rel=10``) with each segment's loss lumped at
   its centre, and held to the 352-section ladder by the channel bench: 0.18% pulse rms and a
   0.0002 UI gap on the model's ss eye width (branch of commit ac5f0e2, ngspice and model).
   The transistor lane at tt on it gave 0 errors of 128, a pad eye of 213.3 mV and 0.734 UI
   and 2.57 CPU s a compared bit, about 23% less than on the ladder with the same codes. At ff
   the same deck stopped 0.13 ns in with a time step too small at the package node, with a
   2 ps or a 1 ps step limit, with Gear integration, with 1 pF or 10 ohm across that node
   (direct ngspice runs of the ff lane deck to 2.5 ns), while the ladder deck ran through.
   The cause was not found in the time available, so the lane keeps the ladder and the
   segmented netlist is not in the tree. The attempt stands in ``ci_budget_single_ended``.
