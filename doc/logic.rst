Receive logic
=============

``rtl/rx_logic.sv`` is the slice's receive logic. It forms 16-bit words from the two demultiplexers,
checks PRBS7 and PRBS15, and trains the comparator trims, the delay-line code and the word slip.
Everything runs on the RX ck1 (1 GHz) except the word former's first rank, which takes the demux
outputs on the falling edge of ck2, opposite to the demux launch. Reset is asynchronous and active
high, and it reaches every flip-flop, because ck1 stops while the RX dividers are held in reset.

========================  ================================================================
Module                    Contents
========================  ================================================================
``word_former``           first rank on ck2, raw word and slipped word on ck1
``prbs_checker``          self-locking checker, 16-bit saturating error counter
``prbs_generator``        PRBS7 or PRBS15 source, 16 bits a cycle, phase set by ``LANE``
``training_sequencer``    calibration, centring and alignment, with their time-outs
``delay_stepper``         one delay step per 8 cycles, Gray-coded output register
``register_block``        synchronous register bus
========================  ================================================================

Ports
-----

==========================================================  =====  =======================================
Port                                                        Dir    Use
==========================================================  =====  =======================================
``ck1``, ``ck2``, ``reset``                                 in     RX 1 GHz and 2 GHz clocks, reset
``demux_a[3:0]``, ``demux_b[3:0]``                          in     demux outputs qa0..qa3, qb0..qb3
``address[2:0]``, ``write_data[15:0]``, ``write_enable``    in     register bus, taken on ck1
``read_data[15:0]``                                         out    register at ``address``, a cycle later
``cal``                                                     out    calibration switches (input to vref)
``trim_a[5:0]``, ``trim_b[5:0]``                            out    comparator trim codes
``delay_gray[4:0]``                                         out    delay-line code, Gray, registered
``word[15:0]``                                              out    received word at the current slip
``status[7:0]``                                             out    the STATUS register
==========================================================  =====  =======================================

Bit order
---------

Bit 0 of a word is the first bit on the line, as in ``bhalane.prbs`` and the TX word stage. Each
ck2 period brings eight bits in line order A0 B0 A1 B1 A2 B2 A3 B3 (comparator A samples on the
rising clock edge). The raw word holds two such groups, the older in bits 7:0, so the A decisions
sit in its even bits. The slip ``s`` takes bits ``s`` to ``s + 15`` of the last two raw words,
oldest bit first.

Registers
---------

=========  =======  ==============================================================================
Register   Address  Fields
=========  =======  ==============================================================================
CTRL       0x0      0 start training, 1 start alignment (both read 0), 3:2 pattern (0 PRBS7,
                    1 PRBS15, 2 alignment word), 4 checker enable, 5 trim override, 6 delay
                    override, 7 slip override
STATUS     0x1      0 busy, 1 done, 5:2 fail code, 6 end of line, 7 checker locked
TRIM_A     0x2      5:0 trim code of comparator A, writable with the trim override
TRIM_B     0x3      5:0 trim code of comparator B, writable with the trim override
DELAY      0x4      4:0 delay code in binary, writable with the delay override
ERRORS     0x5      15:0 saturating PRBS error count; a write clears it
WORD_SLIP  0x6      3:0 slip, writable with the slip override
=========  =======  ==============================================================================

Setting an override copies the code in use into its register, so nothing moves until the host
writes a new code. A delay override still moves the line one step every 8 cycles. While it is set,
training cannot reach the codes it asks for and ends on its time-out. A start written while busy
is ignored. ``done`` rises when a command ends, with or without a fail code.

==========  ====================================================================
Fail code   Meaning
==========  ====================================================================
0           none
1           comparator A beyond trim reach (no flip, or its 4096 cycles spent)
2           comparator B beyond trim reach
3           no error-free delay code
4           centring time-out (4096 cycles)
5           alignment time-out (512 cycles without four equal words)
6           no slip matches the alignment word
==========  ====================================================================

Training
--------

Calibration sets ``cal`` and trims A, then B. Each starts at code 32, waits 4 cycles after every
code change, and adds the comparator's 16 decisions from two raw words. A count above 8 steps the
code up (a higher code raises the trip), otherwise down. When the side changes, the code of the
last two whose count is nearer 8 is kept. A comparator that reaches code 0 or 63 without a flip
fails; from code 32 the end of the range always comes before the rule's limit of 64 steps.

Centring enables the checker with the pattern in CTRL, walks the line down to code 0 if needed, and
then visits codes 0 to 31. At each code it waits 16 cycles, gives the checker 16 more cycles to
lock, clears the counter and counts 64 words. A code is error-free when the checker held lock with
no error. The line goes to the middle of the longest error-free run (the first, on a tie), rounded
down. A run that touches code 0 or 31 sets the end-of-line flag. A sweep takes at most about 2,700 cycles of its 4096.

Alignment is a separate command, given after the TX has switched to the alignment word 0x12EB,
whose 16 rotations differ from it in at least 8 bits. It waits for four equal consecutive words,
then tries slips 0 to 15, two cycles each, and keeps the first slip that gives the word.

The PRBS checker loads its register from the last 15 bits of a word and locks when its prediction
of the next word is exact. From then on it runs on its own prediction, so each wrong bit is counted
once. Four words in a row with at least four wrong bits (a slipped stream gives about eight) send
it back to search.

Lane streams
------------

The PRBS generator sits on the TX side in ``tx_word_path``. Both take a parameter ``LANE``, and the
slice is lane 6 (``flow/bhalane_logic.sv``).

=========  =======  ==========================================================================
Parameter  Default  Use
=========  =======  ==========================================================================
``LANE``   0        lane index, 0 to 15; lane k sends lane 0's stream advanced by 8k bits of
                    PRBS7 or 2048k bits of PRBS15
=========  =======  ==========================================================================

All 16 lanes leave one TX reset on one clock, so with one stream they would send the same bits in
phase and all 16 drivers would switch together on the shared vddq. The PRBS15 offsets spread the
lanes evenly over its period of 32,767 bits, and lanes 15 and 0 are 2,047 bits apart. PRBS7
repeats every 127 bits, which leaves room for 16 phases only about 8 bits apart, so its lanes
step by 8. Lane 0 starts from all ones, as it always has. Reset clears the register, and a
cleared register restarts at the lane's seed for the pattern in use, because an asynchronous
reset value cannot depend on the pattern input. ``python3 -m bhalane.prbs_seeds`` writes the seed
tables into ``rtl/prbs_lane_seeds.svh`` from ``bhalane/prbs.py``. The checker takes no lane
index. It loads its register from the received word, so it locks at any phase.

Logic bench
-----------

``python3 benches/logic.py`` builds ``rx_logic`` and a PRBS loop (``benches/logic/prbs_loop.sv``)
with Icarus and runs the cocotb cases in ``benches/logic`` in its run folder (``$SIGNOFF_DIR``, else
``build/logic``). The plant in ``bhalane/logic_plant.py`` draws the comparator decisions from a
training view's trip curves and noise while ``cal`` is high, and otherwise sends the TX stream
through the channel with the view's error probability at the code the line decodes from
``delay_gray``. The line flags any move of more than one pin, or one that comes less than 8 cycles
after the last. The TX sits at least 8 words away, at any of 16 bit offsets. All seeds are fixed.

``benches/logic/lane_generators.sv`` releases the generators of lanes 0 to 15 from one reset. Its
case checks, in PRBS7 and PRBS15, that each lane is lane 0 advanced by its offset and that every
pair of lanes differs in 64 of 127 or 16,384 of 32,767 bits. ``bhalane.lane_streams`` runs the
same generators in Icarus and hands their bits to the lane and model benches.

``bhalane.training.train(view_path, folder)`` runs the same logic and plant on one view and returns
the trims, the delay code, the status and a trace of the calibration counts and per-code error
counts.
