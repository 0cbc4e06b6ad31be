.. ============================================================================
.. logic.rst              slice logic dq_ctrl and its testbench
.. ============================================================================

====================
isocharge-dq logic
====================

dq_ctrl is the synthesisable logic of the byte slice. It runs on the 80 MHz
word clock and moves 16 bits per pin and word clock to and from the analog
cells. It calibrates the slicers, trains the strobe delay and VREF, and
retrains the delay while data flows. Every code that reaches a cell comes from
a register that the sequencer writes and that software can override. The
logic is written in SystemVerilog in rtl/, one module a file, and it is
checked by the logic bench on the real-number model of the slice
(*isocharge-dq models*).

1. Modules
==========

The modules are listed in the table below with their length.

================  =====  ==========================================================
Module            Lines  Function
================  =====  ==========================================================
dq_pkg            69     sizes, pattern and mode types, register addresses
dq_ctrl           467    top, with the slice's ports, code overrides and VREF mover
train_seq         1285   bring-up sequencer, eye training and retraining
dq_regs           229    register block and error counters
slicer_cal        132    offset calibration of the 16 slicers in parallel
rx_gearbox        105    8-entry mesochronous FIFO from clk_div to clk_word
rx_align          92     interleave and word alignment of one pin
tx_gearbox        80     16-bit words to serialiser nibbles on clk_ser
prbs_gen          70     word-parallel PRBS7, PRBS15 and PRBS31 source
prbs_check        49     self-synchronising PRBS checker
ring_counter      88     ring oscillator count against a window of word clocks
delay_therm       62     delay code to thermometer lines on clk_div
sync_2ff          29     two-flop synchroniser
reset_sync        23     asynchronous assert, synchronous release
================  =====  ==========================================================

2. Clocks and crossings
=======================

The logic has four clocks. clk_word and clk_ser share one source, so the
serial side reads the word-side flops directly, and a frame toggle marks
nibble 0. clk_div follows the delayed strobe and is mesochronous to clk_word.
ring_out is asynchronous and faster than the word clock can sample, so it
clocks its own counter, and the word side reads a Gray copy.

The crossings are given in the table below.

============================  ======================================================
Crossing                      Method
============================  ======================================================
words to nibbles              same source, frame toggle, D0 first
des_even, des_odd to words    8-entry FIFO, Gray write pointer, free-running read
                              pointer started four entries behind the writer
delay code to clk_div         two-flop synchroniser, taken when two samples agree
line position to clk_word     two-flop synchroniser, gives delay_ready
slicer_q to clk_word          two-flop synchroniser, majority of 8 samples per step
ring_out count to clk_word    16-bit Gray counter on ring_out, two-flop synchroniser
rst_n                         one reset synchroniser per clock
============================  ======================================================

The clocks that timing must know are given in the table below.

==========  ===========  ============================================================
Clock       Period       Relation
==========  ===========  ============================================================
clk_ser     3.125 ns     source of clk_word, paths from clk_word flops are timed
clk_word    12.5 ns      rises with every fourth clk_ser edge
clk_div     6.25 ns      asynchronous group, every crossing is synchronised
ring_out    20 to 65 ns  asynchronous group, clocks only the ring counter
==========  ===========  ============================================================

Note that the pw_ring output measured 57.8 to 185.2 MHz over its codes on the
driver bench at tt and ff (5.4 to 17.3 ns), and the delay_ring output
56.2 MHz at ff (17.8 ns), both shorter than the ring_out period above. The
ring_out period used for timing must be brought to the shortest of these.

The FIFO reads an entry 12.5 ns after it is written and 12.5 ns before it is
overwritten, which leaves the whole delay range of the strobe path (under
3 ns) as margin. The thermometer moves at most one line per clk_div edge, and
an assertion beside delay_therm checks it.

3. Registers
============

The register block is addressed by reg_addr on the word clock, and a read
returns its data on reg_rdata one clock after reg_rd. Code registers read back
the code at the cell in bits 5:0 (2:0 for PW, 4:0 for strobe_rx) and hold an
override enable in bit 15 and the override code from bit 8 up. RC counters
clear on any write to their address. Slicer k is 2 x pin for the even slicer
and 2 x pin + 1 for the odd slicer, as in *isocharge-dq architecture*,
section 3. The fields are listed in the table below.

=======  ==============  ====  ========================================================
Address  Name            Kind  Fields
=======  ==============  ====  ========================================================
0x00     CTRL            RW    0 start bring-up (pulse), 1 retrain enable (1), 2 REC
                               enable (1), 3 OE enable (1), 4 PRBS self-test,
                               5 train again from the delay sweep (pulse)
0x01     STATUS          RO    0 trained, 1 busy, 2 time-out, 7:3 step that timed out,
                               8 strobe_rx trim at its end, 9 eye lost, 10 centre
                               clamped, 11 rx_valid, 12 low edge hidden, 13 high edge
                               hidden, 14 a slicer failed calibration
0x02     PRBS            RW    1:0 pattern (0 PRBS7, 1 PRBS15, 2 PRBS31)
0x03     CAL_FAILED      RO    15:0 slicer k failed calibration
0x04     DELAY           RW    15 override, 13:8 override code, 5:0 code
0x05     VREF            RW    15 override, 13:8 override code, 5:0 code
0x06     PW              RW    15 override, 10:8 override code, 2:0 code
0x07     SRX_TRIM        RW    15 override, 12:8 override code, 4:0 code
0x08     ERR_EVEN        RC    word clocks with an even-slicer error in self-test
0x09     ERR_ODD         RC    word clocks with an odd-slicer error in self-test
0x0A     ERR_WORD        RC    word clocks with an aligned-word error in self-test
0x0B     RING_PW         RO    last recpulse ring count
0x0C     RING_DELAY      RO    last delay_line ring count
0x0D     CODES_PER_UI    RO    9:0 codes per UI, 4 fractional bits
0x0E     EYE_EDGES       RO    15:8 high edge, 7:0 low edge, signed codes
0x0F     EYE_WIDTH       RO    7:0 eye width as a fraction of a UI, 8 fractional bits
0x10     VREF_EDGES      RO    13:8 highest passing VREF, 5:0 lowest passing VREF
0x11     TRAIN_CLOCKS    RO    word clocks from start to trained
0x12     RETRAIN_COUNT   RO    retraining windows since bring-up
0x13     PW_TARGET       RW    ring count at the target window (361)
0x14     RING_UNITS      RW    delay_line unit delays in one period of ring_out (1089)
0x18     MAP_EVEN0..3    RO    pass map of the even slicers at mid VREF, codes 0 to 63
0x1C     MAP_ODD0..3     RO    pass map of the odd slicers
0x20     TRIM0..15       RW    15 override, 13:8 override trim, 5:0 trim of slicer k
=======  ==============  ====  ========================================================

4. Bring-up and training
========================

Bring-up starts after reset and runs the steps below. Every step has a
time-out of 1,024 word clocks without progress, after which the sequencer
stops with the step in STATUS and trained low. Each measuring point waits for
the delay and VREF codes to reach the cells, settles for 8 word clocks and
counts errors for 16.

#. div4 is held in reset for 8 word clocks while the strobe starts.
#. The toggling preamble runs 64 UI once the divided strobe is seen.
#. recpulse's ring is counted over 256 word clocks at trial PW codes, and a
   binary search takes the shortest window whose count is at or below
   PW_TARGET.
#. delay_line's ring is counted, and the codes per UI are the count times
   RING_UNITS over 256.
#. CAL is asserted on all 16 slicers. Each trim starts at 0 and steps towards
   the side that its output shows until the output toggles. A slicer whose
   trim reaches -32 or 31 first is set in CAL_FAILED, and its errors and its
   pin are left out of every later decision.
#. The delay is swept over 64 codes at VREF code 32, and the even and odd
   pass maps are kept.
#. The strobe_rx trim is stepped at a code between the first even edge and
   the nearest odd edge of the same kind. A higher threshold moves the even
   edge down and the odd edge up, so the trim passes through a span where
   both slicers agree at that code. It is set to the middle of that span,
   where the edges coincide.
#. The eye width is taken from a pass run that neither end of the range cuts,
   or else from the codes per UI less a whole fail run. The first pass run
   whose centre is a valid code is chosen. A run cut by code 0 or 63 is
   centred from its visible edge less or plus half an eye.
#. VREF is swept outward from code 32 in steps of 4 codes, and back in single
   codes where a point fails, and it is set to the middle of its passing run.
#. Both delay edges are refined with the retraining probes, the delay is
   centred, and each pin aligns to a fixed word in both interleaves of its
   even and odd slicers.

5. Retraining
=============

Every 4,096 word clocks a window sends the training pattern and drops
rx_valid. Each visible edge is probed at its last code and one code outside
it. A probe that finds no edge walks outward or inward one code at a time, up
to 8 codes, in the same window. An edge beyond code 0 or 63 is taken from the
visible edge and the eye width, which is held as a fraction of a UI so that
the fresh ring count of every eighth window rescales it. The delay is then
centred, and data resumes 16 word clocks later.

The windows cost about 5 % of the word clocks against about 3 % in the
estimate of *isocharge-dq architecture*, section 5.5, because each point also
waits for the line position to come back through its synchroniser. In the delay_ramp case 1,852
of 40,960 word clocks carried no compared data, the testbench's first
latency search included.

The logic keeps the eye that it trained on. If drift carries the centre of
that eye past code 0 or 63, the code stays clamped at the end and STATUS
shows it, because a move to the next eye would also move the word alignment
by a bit.

6. Synthesis
============

rtl/synth.ys reads the sources with read_slang, runs the generic synthesis of
Yosys flattened, and fails on any latch. Assertions sit inside
`ifndef SYNTHESIS`, which read_slang defines. The generic netlist has 18,824
cells, of which 2,978 are flops. The only warning is ABC's note that the
network it maps is combinational, which is always the case because Yosys
keeps the flops outside ABC.

7. Verification
===============

The logic bench (benches/logic.py) builds tb_logic with Verilator and runs it
on model/slice_rnm.sv, then runs tb_reset with Icarus. Each case reads the
model parameter file of its corner from tests/cases (model_params_tt.txt and
so on), and a case whose file is missing fails. The model has no input for a
slicer offset beyond the trim, a shift of the strobe path or an added
strobe_rx offset. tb_logic therefore writes slicer_offset_v, delay_rise_ps,
delay_fall_ps and srx_offset_v of receiver_rnm through hierarchical
references, and it reads slicer_margin_ui, nominal_sample_ps and
path_delay_ps there to judge the margin of the slicers that carry data, the
duty-cycle error and the codes per UI. Every assertion that fires counts as a
failed check.

The cases are listed in the table below.

=============  ======  ==============================================================
Case           Corner  What is checked
=============  ======  ==============================================================
bringup        tt      trained within 20,000 word clocks, no time-out, CAL_FAILED
                       set for exactly the slicers whose offset the trim cannot
                       reach, codes per UI within 15 % of the model, first valid
                       eye, margin of at least 0.2 UI, duty-cycle error of the
                       sampling clocks within 1.5 codes, 128 or more user words
                       without error, codes read back through the registers,
                       PRBS15 self-test clean and counting with the delay forced
                       past the eye
bringup        ss      the same without the self-test
bringup        ff      the same without the self-test, with 60 mV added to the
                       strobe_rx offset
insertion      each    strobe path moved over one UI in 16 steps, each trained again
                       from the sweep and judged as bringup (PRBS7 at tt, PRBS31 at
                       ss, PRBS15 at ff)
cal_fail       tt      slicer 5 offset at 40 trim steps, CAL_FAILED bit 5 set,
                       training and data on the other pins, then a second bring-up
                       started through CTRL
delay_ramp     tt      strobe path shortened by 0.3 UI over 40,960 word clocks, code
                       follows within 3 codes and two retraining intervals of
                       drift, live margin 0.2 UI, no data error
supply_step    ff      vdd_rx stepped by -5 % at half of 40,960 word clocks, live
                       margin 0.2 UI, no data error
warming        tt      eye cut at code 0 found by moving the strobe, 0 to 105 C over
                       98,304 word clocks, live margin 0.2 UI, no data error
reset          none    no unknown output bit from power-up reset through 1,500 word
                       clocks, a second reset and 1,500 more (Icarus)
=============  ======  ==============================================================

The results of an earlier run of the logic bench are given in the table
below. They come from the model, with the typical and fast parameter files
then in tests/cases, which the model bench had made from schematic runs at tt
and ff before the transmitter of design notes 2.18; the table has not been
redone on the present files (commit 37abe76, slow file included), on which
the logic bench passes its 10 cases with no unknown output after reset, and
brings up at tt in 4,537 word clocks with PW 2, delay 14, VREF 31 and
strobe_rx trim -2. The ss cases of the table were run on the typical file with a
unit step of 29 ps, its intrinsic delay scaled by 1.4 and its ring
frequencies scaled with the step and by 1/1.35, so the ss rows show the
behaviour of the logic and not a result at ss. The run took 147 CPU seconds.

=============  ======  ======  ===========================================
Case           Corner  Result  Figures
=============  ======  ======  ===========================================
bringup        tt      pass    4,810 word clocks, PW 1, delay 13 (eye cut
                               at 0), VREF 31, strobe_rx trim 9, duty
                               error 2.5 ps, margin 0.377 UI
bringup        ss      pass    4,540 word clocks, PW 0, delay 12 (eye cut
                               at 0), trim 10, duty error 1.3 ps, margin
                               0.403 UI
bringup        ff      pass    4,954 word clocks, PW 3, delay 40, trim -3
                               with 60 mV added, duty error 0.1 ps, codes
                               per UI 48.4 against 50.8, margin 0.452 UI
insertion      tt      pass    codes 9 down to 0, then 33 down to 13,
                               least margin 0.395 UI
insertion      ss      pass    codes 9 down to 0, then 26 down to 13,
                               least margin 0.412 UI
insertion      ff      pass    codes 36 down to 0, then 45 and 42, least
                               margin 0.409 UI
cal_fail       tt      pass    CAL_FAILED 0x0020, margin 0.377 UI, restart
                               through CTRL passes
delay_ramp     tt      pass    code 13 to 20 (7 codes against 10.8), 9
                               windows, live margin 0.378 UI
supply_step    ff      pass    code 40 to 40, live margin 0.416 UI
warming        tt      pass    code 9 (eye cut at 0) to 19, 23 windows,
                               live margin 0.357 UI
reset          none    pass    0 unknown output bits
=============  ======  ======  ===========================================

Bring-up takes 4,540 to 5,202 word clocks against the specification's
20,000. Each insertion step trains again in 3,054 to 3,593 word clocks,
because it keeps the calibration and the ring counts. The ratio of unit delay
to ring period differs by 7 % between the typical and fast files, so the
codes per UI read 5 % low at ff with RING_UNITS taken at tt. In the delay
ramp the code lags the ideal by about 3 codes, because each edge is found one
interval of drift late and the eye of the first windows is centred from its
one visible edge.

The planted fault tests/faults/last_valid_eye.patch, applied to a copy of the
sources, gives 49 failed first_eye checks on the same files. It fails every
case except bringup at ff and supply_step, whose first valid eye is also the
last.

8. Limitations
==============

RING_UNITS (1089) is the ratio of the ring_out period to the unit delay in
the typical model file, and it must follow the design of delay_ring. The
delay bench gives the same ratio at tt (42.1 MHz and a 21.8 ps unit).
PW_TARGET (361) is 2 % above the pw_ring count at PW code 1 in the typical
file, the code at which that file's channel was taken, and it must follow the
PW code that the driver bench chooses. The driver bench chooses code 2 at tt,
where the window at the gates is 457 to 472 ps.
