.. ============================================================================
.. logic.rst              slice logic dq_ctrl and its testbench
.. ============================================================================

====================
isocharge-dq logic
====================

dq_ctrl is the synthesisable logic of the byte slice. It runs on the 80 MHz
word clock and moves 16 bits per pin and word clock to and from the analog
cells. It waits for the regulated supply, sets the transmit window,
calibrates the slicers, chooses the VMID tap and the strobe_rx trim, trains
the strobe delay and VREF, and retrains both while data flows. Every code
that reaches a cell comes from a register that the sequencer writes and that
software can override, and every line to a cell is a flop output. The logic
is written in SystemVerilog in rtl/, one module a file, and it is checked by
the logic bench on the real-number model of the slice (*isocharge-dq
models*).

1. Modules
==========

The modules are listed in the table below with their length.

================  =====  ==========================================================
Module            Lines  Function
================  =====  ==========================================================
dq_pkg            72     sizes, pattern and mode types, register addresses
dq_ctrl           523    top, code overrides, VREF mover, output flops
train_seq         1594   bring-up sequencer, eye training and retraining
dq_regs           247    register block and error counters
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
div_rst_n to div4             taken on div4's input clock, no synchroniser
============================  ======================================================

The clocks that timing must know are given in the table below.

==========  ============  ============================================================
Clock       Period        Relation
==========  ============  ============================================================
clk_ser     3.125 ns      source of clk_word, paths from clk_word flops are timed
clk_word    12.5 ns       rises with every fourth clk_ser edge
clk_div     6.25 ns       asynchronous group, every crossing is synchronised
ring_out    5.4 to 65 ns  asynchronous group, clocks only the ring counter
==========  ============  ============================================================

The shortest ring_out period is that of pw_ring at its shortest code on the
driver bench at ff (185.2 MHz).

The FIFO reads an entry 12.5 ns after it is written and 12.5 ns before it is
overwritten, which leaves the whole delay range of the strobe path (under
3 ns) as margin. The thermometer moves at most one line per clk_div edge, and
an assertion beside delay_therm checks it.

3. Lines to the analog cells
============================

Every port of dq_ctrl that reaches an analog cell is driven by a flop, with no
gate between the flop and the port, because a line decoded from the
sequencer's state can glitch when several of its bits change at once. The
lines are oe, rec, div_rst_n, strobe_d (which carries the strobe enable),
ser_d, ring_en, ring_sel, pw_code, delay_therm, vref_code, vmid_code,
slicer_cal, slicer_trim and srx_trim. The override multiplexers and the REC
gating of pw_code sit in front of these flops, so each line changes one word
clock after its source.

div4 holds its counter while div_rst_n is low and takes div_rst_n into the
counter's gates on its own input clock, the delayed strobe. It has no
synchroniser of its own. A div4 with two synchronising flops on its input
clock was built and restarted after every reset, but the lane at ss then
gave errors on the even slicer, so it was not kept (design notes 6.8).

4. Registers
============

The register block is addressed by reg_addr on the word clock, and a read
returns its data on reg_rdata one clock after reg_rd. Code registers read back
the code at the cell in their low bits and hold an override enable in bit 15
and the override code from bit 8 up. RC counters clear on any write to their
address. Slicer k is 2 x pin for the even slicer and 2 x pin + 1 for the odd
slicer, as in *isocharge-dq architecture*, section 3. Bits outside the fields
listed read 0 and are ignored on a write. A write to RING_UNITS above 4,095
saturates at 4,095, and the PRBS field saturates at PRBS31. The fields are
listed in the table below, with reset values in parentheses.

=======  ===============  ====  ========================================================
Address  Name             Kind  Fields
=======  ===============  ====  ========================================================
0x00     CTRL             RW    0 start bring-up (pulse), 1 retrain enable (1), 2 REC
                                enable (1), 3 OE enable (1), 4 PRBS self-test,
                                5 train again from the delay sweep (pulse)
0x01     STATUS           RO    0 trained, 1 busy, 2 time-out, 7:3 step that timed out,
                                8 strobe_rx trim at its end, 9 eye lost, 10 centre
                                clamped, 11 rx_valid, 12 low edge hidden, 13 high edge
                                hidden, 14 a slicer failed calibration, 15 VMID at its
                                end before the edges met
0x02     PRBS             RW    1:0 pattern (0 PRBS7, 1 PRBS15, 2 PRBS31)
0x03     CAL_FAILED       RO    15:0 slicer k failed calibration
0x04     DELAY            RW    15 override, 13:8 override code, 5:0 code
0x05     VREF             RW    15 override, 13:8 override code, 5:0 code
0x06     PW               RW    15 override, 10:8 override code, 2:0 code
0x07     SRX_TRIM         RW    15 override, 12:8 override code, 4:0 code
0x08     ERR_EVEN         RC    word clocks with an even-slicer error in self-test
0x09     ERR_ODD          RC    word clocks with an odd-slicer error in self-test
0x0A     ERR_WORD         RC    word clocks with an aligned-word error in self-test
0x0B     RING_PW          RO    last recpulse ring count
0x0C     RING_DELAY       RO    delay_line ring count in use
0x0D     CODES_PER_UI     RO    9:0 codes per UI, 4 fractional bits
0x0E     EYE_EDGES        RO    15:8 high edge, 7:0 low edge, signed codes
0x0F     EYE_WIDTH        RO    7:0 eye width as a fraction of a UI, 8 fractional bits
0x10     VREF_EDGES       RO    13:8 highest passing VREF, 5:0 lowest passing VREF
0x11     TRAIN_CLOCKS     RO    word clocks from start to trained
0x12     RETRAIN_COUNT    RO    retraining windows since bring-up
0x13     PW_TARGET        RW    ring count at the target window (266)
0x14     RING_UNITS       RW    11:0 unit delays in one ring_out period, used where
                                the sweep shows no full UI (1089)
0x15     VMID             RW    15 override, 11:8 override tap (8), 3:0 tap (8)
0x16     SUPPLY_WAIT      RW    word clocks waited for VREG and the ladder (256)
0x17     RING_UNITS_USED  RO    15 measured at the last sweep, 11:0 unit delays in use
0x18     MAP_EVEN0..3     RO    pass map of the even slicers at mid VREF, codes 0 to 63
0x1C     MAP_ODD0..3      RO    pass map of the odd slicers
0x20     TRIM0..15        RW    15 override, 13:8 override trim, 5:0 trim of slicer k
=======  ===============  ====  ========================================================

5. Bring-up and training
========================

Bring-up starts after reset and runs the steps below. Every step has a
time-out of 1,024 word clocks without progress, after which the sequencer
stops with the step in STATUS and trained low. Each measuring point waits for
the delay and VREF codes to reach the cells, settles for 8 word clocks and
counts errors for 16.

#. The sequencer waits SUPPLY_WAIT word clocks for VREG and the ladder. The
   reset value of 256 (3.2 us) covers their 2 us with 60 % margin.
#. delay_line's ring is counted over 256 word clocks, after 4 word clocks of
   warm-up, until two successive counts agree within 1 %. Eight counts
   without agreement end bring-up with a time-out in this step.
#. div4 is held in reset for 8 word clocks while the strobe runs, and the
   toggling preamble runs 64 UI once the divided strobe is seen.
#. recpulse's ring is counted at trial PW codes, and a binary search takes
   the shortest window whose count is at or below PW_TARGET, or the code
   below it where that count lies nearer the target.
#. CAL is asserted on all 16 slicers. Each trim starts at 0 and steps towards
   the side that its output shows until the output toggles. A slicer whose
   trim reaches -32 or +31 first is set in CAL_FAILED, and its errors and its
   pin are left out of every later decision.
#. The delay is swept over 64 codes at VREF code 32, and the even and odd
   pass maps are kept.
#. At a code between the first even edge and the nearest odd edge of the
   same kind, VMID is stepped one tap at a time (about 6.7 mV) through the
   span where both slicers agree, and it is set to the middle of that span.
   The strobe_rx trim is then stepped the same way from 0 and set to the
   middle of its own span, where the edges coincide. A higher threshold
   moves the even edge down and the odd edge up. If VMID reaches tap 0 or 15
   first, it returns to tap 8, STATUS bit 15 is set, and the trim does the
   whole correction.
#. RING_UNITS is measured. Two edges of the same kind in one slicer's pass
   map lie one UI apart, so up to four such spans (rising and falling, even
   and odd) give the codes per UI, and with the ring count the unit delays
   per ring period. A span more than a quarter away from the codes per UI
   in use (from the RING_UNITS register at the first bring-up) is skipped,
   because it comes from a marginal point in a map. Where no span is taken, the RING_UNITS register
   is used. The codes per UI that follow come from the ring count times the
   unit delays over 256.
#. The eye width is taken from a pass run that neither end of the range cuts,
   or else from the codes per UI less a whole fail run. The first pass run
   whose centre is a valid code is chosen. A run cut by code 0 or 63 is
   centred from its visible edge less or plus half an eye.
#. VREF is swept outward from code 32 in steps of 4 codes, and back in single
   codes where a point fails, and it is set to the middle of its passing run.
#. Both delay edges are refined with the retraining probes, the delay is
   centred, and each pin aligns to a fixed word in both interleaves of its
   even and odd slicers.

The spare slicer of *isocharge-dq architecture*, section 5.2, is not among
the cells or the ports of dq_ctrl, so bring-up sets PW from the pw_ring count
and has no spare slicer to calibrate.

6. Retraining
=============

A window starts every 4,096 word clocks, counted through the windows too. It
sends the training pattern and drops rx_valid. Each visible edge is probed at
its last code and one code outside it. A probe that finds no edge walks
outward or inward one code at a time, up to 8 codes, in the same window. An
edge beyond code 0 or 63 is taken from the visible edge and the eye width,
which is held as a fraction of a UI so that the fresh ring count of every
eighth window rescales it. That recount has the same 4 word clocks of
warm-up as bring-up and uses the unit delays measured at bring-up. The delay
is then centred, VREF is probed one code either side of its code at that
delay and moved one code away from a side that fails, and data resumes
16 word clocks later.

In the delay_ramp case 2,631 of 40,960 word clocks carried no compared data
(6.4 %), the testbench's first latency search included, against about 3 % in
the estimate of *isocharge-dq architecture*, section 5.5. Each point waits
for the line position to come back through its synchroniser, and each window
adds two VREF points.

The logic keeps the eye that it trained on. If drift carries the centre of
that eye past code 0 or 63, the code stays clamped at the end and STATUS
shows it, because a move to the next eye would also move the word alignment
by a bit.

7. Synthesis
============

rtl/synth.ys reads the sources with read_slang, runs the generic synthesis of
Yosys flattened, and fails on any latch. It then removes the aliases of the
ports and fails on any line of section 3 whose driver is not a flop. The
logic bench runs this script and counts a failure as a failed check
(unregistered_outputs). Assertions sit inside `ifndef SYNTHESIS`, which
read_slang defines.

The generic netlist has 21,182 cells, of which 3,300 are flops (logic bench
at commit 2713229). The only warning is ABC's note that the network it maps
is combinational, which is always the case because Yosys keeps the flops
outside ABC.

8. Verification
===============

The logic bench (benches/logic.py) runs rtl/synth.ys, builds tb_logic with
Verilator and runs it on model/slice_rnm.sv, then runs tb_reset with Icarus.
Each case reads the model parameter file of its corner from tests/cases
(model_params_tt.txt and so on), and a case whose file is missing fails.

The model has no input for a slicer offset beyond the trim, a shift of the
strobe path, an added strobe_rx offset or a late VREG. tb_logic therefore
writes slicer_offset_v, delay_rise_ps, delay_fall_ps, srx_offset_v and
ring_delay_hz of the model through hierarchical references. VMID reaches the
model through its vmid_code input, which takes the ladder's measured level of
each tap from the parameter file. A late VREG
slows the delay line and its ring by 25 % at power-up, falling linearly to
none at 6 us. tb_logic reads slicer_margin_ui, nominal_sample_ps,
path_delay_ps and the ring period there to judge the margin of the slicers
that carry data, the duty-cycle error, the codes per UI and the ring count.
Every assertion that fires counts as a failed check.

The cases are listed in the table below.

==============  ======  =============================================================
Case            Corner  What is checked
==============  ======  =============================================================
bringup         tt      trained within 20,000 word clocks, no time-out, CAL_FAILED
                        set for exactly the slicers whose offset the trim cannot
                        reach, codes per UI within 15 % of the model, delay ring
                        count within 2 % of the model's, first valid eye, margin
                        of at least 0.2 UI, duty-cycle error of the sampling
                        clocks within 1.5 codes, 128 or more user words without
                        error, codes read back through the registers, a RING_UNITS
                        write of 0x1234 read back as 0x0FFF, PRBS15
                        self-test clean and counting with the delay forced past
                        the eye
bringup         ss      the same without the self-test
bringup         ff      the same without the self-test, with 60 mV added to the
                        strobe_rx offset
insertion       each    strobe path moved over one UI in 16 steps, each trained again
                        from the sweep and judged as bringup (PRBS7 at tt, PRBS31 at
                        ss, PRBS15 at ff)
cal_fail        tt      slicer 5 offset at 40 trim steps beyond -32, CAL_FAILED bit 5
                        set, training and data on the other pins, then a second
                        bring-up started through CTRL
cal_fail_high   tt      slicer 10 offset at 40 trim steps beyond +31, CAL_FAILED
                        bit 10 set, training and data on the other pins
delay_ramp      tt      strobe path shortened by 0.3 UI over 40,960 word clocks, code
                        follows within 3 codes and two retraining intervals of
                        drift, live margin 0.2 UI, no data error
supply_step     ff      vdd_rx stepped by -5 % at half of 40,960 word clocks, live
                        margin 0.2 UI, no data error
supply_step_ss  ss      the same at ss
warming         tt      eye cut at code 0 found by moving the strobe, 0 to 105 C over
                        98,304 word clocks, live margin 0.2 UI, no data error
vreg_late       tt      VREG reaches its level 6 us after power-up, judged as bringup
outputs         none    no line to an analog cell driven by a gate (Yosys)
reset           none    no unknown output bit and no unknown bit in any of the 64
                        register addresses, read after each of two resets and
                        1,500 word clocks after each (Icarus)
==============  ======  =============================================================

Three planted bugs, each a patch on a copy of the sources, show that the
checks catch what they are for. The unit tests apply the first two.

==================================================  ====================================
Patch                                               Caught by
==================================================  ====================================
tests/cases/logic/oe_decoded.patch                  rtl/synth.ys fails on port oe
tests/cases/logic/err_word_no_reset.patch           tb_reset names register 0x0A
tests/cases/logic/cal_high_end_unflagged.patch      cal_fail_high, CAL_FAILED 0x0000
                                                    against 0x0400
tests/faults/last_valid_eye.patch                   53 failed first_eye checks, every
                                                    case but bringup at ff, supply_step
                                                    and the two without training
==================================================  ====================================

The results of the logic bench at commit 2713229 are given in the table
below. They come from the model with the parameter files in tests/cases, and
the run took about 8 minutes of wall time on one core. The codes are delay,
VREF, PW, strobe_rx trim and VMID tap.

==============  ======  ======  ==============================================
Case            Corner  Result  Figures
==============  ======  ======  ==============================================
bringup         tt      pass    5,187 word clocks, codes 14, 31, 2, 0, 7 (eye
                                cut at 0), codes per UI 36.1 against 35.9
                                (RING_UNITS register), duty error -3.5 ps,
                                margin 0.397 UI, self-test clean
bringup         ss      pass    5,373 word clocks, codes 20, 31, 0, 0, 3,
                                codes per UI 30.0 against 28.3 (1,097 units
                                measured), duty error 8.8 ps, margin 0.339 UI
bringup         ff      pass    5,476 word clocks, codes 0, 31, 5, -13, 8
                                (VMID at its end), codes per UI 48.6 against
                                50.6, duty error -4.6 ps, margin 0.416 UI
insertion       tt      pass    codes 11 down to 0, then 33 down to 15, least
                                margin 0.377 UI, 3,268 to 4,056 word clocks
insertion       ss      pass    codes 18 down to 0, then 28 down to 22, least
                                margin 0.290 UI, 3,312 to 4,083 word clocks
insertion       ff      pass    codes 45 down to 3, least margin 0.420 UI,
                                3,270 to 3,842 word clocks
cal_fail        tt      pass    CAL_FAILED 0x0020, margin 0.371 UI, restart
                                through CTRL trained with margin 0.398 UI
cal_fail_high   tt      pass    CAL_FAILED 0x0400, margin 0.395 UI
delay_ramp      tt      pass    code 14 to 23 (9 codes against 10.8),
                                10 windows, live margin 0.378 UI
supply_step     ff      pass    code 0 to 0, live margin 0.408 UI
supply_step_ss  ss      pass    code 20 to 21, live margin 0.284 UI
warming         tt      pass    code 11 (eye cut at 0) to 21, 24 windows,
                                live margin 0.356 UI
vreg_late       tt      pass    5,540 word clocks, ring count 136 against the
                                settled model's 136.1, margin 0.397 UI
outputs         none    pass    no line driven by a gate
reset           none    pass    0 unknown output and register bits
==============  ======  ======  ==============================================

Bring-up takes 5,187 to 5,605 word clocks against the specification's
20,000. The supply wait and the second delay ring count add about 520 word
clocks to it. The unit delays measured from the sweep came to 993 to 1,097
at bring-up where a full UI was visible, and to 987 to 1,141 over the
insertion steps, against 1,081 (tt) and 1,028 (ss) for the mean step of the
model's line. The measurement therefore carries up to 8 % of code
quantisation and line non-uniformity, which at ss is no better than the
typical register value.

9. Limitations
==============

PW_TARGET (266) is the pw_ring count at PW code 2 in the typical model file,
whose window at the gates is 364 to 380 ps, and it must follow the PW code
that the driver bench chooses. The unit delays measured from the sweep are
those of the codes where the spans lie, so they differ from the mean over the
whole line by the line's own non-uniformity.
