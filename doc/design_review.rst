.. ============================================================================
.. design_review.rst        review findings and the runs that cover them
.. ============================================================================

=====================================
isocharge-dq design review findings
=====================================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases at the worst corner.
Each finding below is kept with its failing case, its severity, the fix taken
into the design and the test or run that covers it. Where that test belongs to
a part that is not built yet, the pending key of ``signoff/pending`` is named
instead, and the finding stays open there.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 40 ohm transmission-gate switch at mid-rail has about 0.3 pF of gate,
       whose drive (0.13 to 0.28 pJ/b) exceeds the gross saving (0.17 pJ/b).
     - high
     - Switch sized for 100 to 150 ohm at mid-rail, only the conducting device
       pulsed (NMOS on a rise, PMOS on a fall), switch drive on its own supply
       pin (VDDSW) and budget line.
     - ``driver`` bench: ``saving_pct`` with the split into load, pre-drive,
       switch drive and recpulse, REC high and low. ``benches/sweep.py``
       sweeps PW and sizes (``make sweep``).
   * - 2
     - The delay range exceeds one UI, so centring between the first and last
       passing codes lands on a data crossing (code 31 at typical).
     - high
     - Training centres in the passing run of least delay and takes a hidden
       edge from a measured eye width.
     - ``logic`` bench cases ``insertion_tt``, ``insertion_ss`` and
       ``insertion_ff`` (strobe insertion stepped over one UI in 16 steps)
       on the model.
   * - 3
     - A refinement of 8 codes either side never reaches an edge, so the code
       settles 8 codes from the leading edge (0.146 UI at the fast corner).
     - high
     - Retraining tracks both edges one code either side in a short PRBS
       window every 4,096 word clocks.
     - ``logic`` bench case ``delay_ramp`` (0.3 UI ramp) and the model's
       drift run (``make drift``).
   * - 4
     - A 5% supply step on a long strobe path costs 0.126 to 0.236 UI at the
       slow corner against 0.08 UI budgeted, and VREF moves 29 mV.
     - high
     - Edge-aligned strobe, least-delay eye, intrinsic path budgeted at
       0.4 UI, own budget line for the VREF shift.
     - ``delay`` bench (supply step at codes 0, 32 and 63, static and with a
       10 ns edge, at most 0.054 UI at ss) and the model's drift run. The
       drift row is met at tt, ss and ff (0.358, 0.277 and 0.401 UI, model
       bench on the transmitter of design notes 2.18).
   * - 5
     - A binary delay code changed from the word-clock domain passes through
       000000 or 111111 and glitches the strobe.
     - medium
     - ``delay_line`` takes 63 thermometer lines, moved one at a time.
     - ``delay`` bench: one line switched at each eighth of the strobe
       period, edges counted and the largest jump printed (no runt at tt, ss
       or ff).
   * - 6
     - 75 ohm/mm and 0.2 pF/mm with a 0.35 pF far pad give 2.21 dB, outside
       1.9 to 2.1 dB, and the loss was not defined.
     - high
     - Loss defined at the far pad with the near pad forced and the lane's
       far-pad load, symmetric sections, resistance per mm fitted from the
       measured far-pad load.
     - ``channel`` bench (``loss_db``, ``far_cap_ff``) and
       ``tests/test_channel.py`` (pulse response against the FFT of the AC
       response).
   * - 7
     - 0.04 pF/mm coupling spreads the crossing by 94 to 145 ps at the slow
       corner against 80 ps.
     - medium
     - Shielded routing, 0.02 pF/mm to each neighbour.
     - ``channel`` bench (t50 in even, quiet and odd mode); the lane runs with
       PRBS7 aggressors shifted by 42 and 85 bits.
   * - 8
     - An NMOS input pair cannot resolve at VREF = 0.40 V at the slow corner,
       and a strobe receiver on the trained VREF adds duty-cycle error.
     - high
     - Complementary input pairs in ``strongarm``, ``strobe_rx`` on the fixed
       mid tap VMID.
     - ``slicer`` bench (resolution at VREF codes 0, 32 and 63 over 30
       samples). Open at the slow corner as ``slicer_resolution``.
   * - 9
     - Sketched cells saved only 5 to 13% net, against the 15% row.
     - high
     - Output devices, pre-drivers, switch and window sized together,
       attempts recorded from the first.
     - ``driver`` bench, attempt records in ``doc/design_notes.rst``.
   * - 10
     - The slow strobe edge turns a 23 mV strobe receiver offset into about
       40 ps of duty-cycle error against 25 ps.
     - high
     - ``strobe_rx`` on VMID with a 5-bit offset trim.
     - ``strobe`` bench over 30 samples with the trim search (own row
       ``strobe_dcd_trimmed``), and the trim step of bring-up in the ``logic``
       bench.
   * - 11
     - 16 slicers kick VREF by -69/+41 mV on 1 pF, and 16 pF cannot settle a
       code step in time.
     - medium
     - Low-impedance ladder and tap tree for VREF.
     - ``ladder`` bench (own rows ``vref_settle`` and ``vref_kick``), and the
       lane's ``vref_ripple_mv`` with the byte's 16 slicers on VREF.
   * - 12
     - The store drifts towards a rail during a receive burst and shifts the
       first crossings of the next burst by up to 190 ps.
     - medium
     - An rppd keeper of 24 kohm to each rail holds the store at mid-rail in
       every state (200 kohm before design notes 3.16.2).
     - ``driver`` bench at ff: first crossings after 5 us of static 0 and 1
       (16 and 22 ps late at 0 C). The 105 C case is open as
       ``driver_static``.

2. Cases from the second review
===============================

A second reading of the plan and the specification gave five more cases, none
of them simulated when reported. Each is kept below with what the design does
about it.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The keeper worked only with OE low, so a pin driven static for 3 us at
       the fast corner and 105 C loses its store and the next two edges move.
     - high
     - The keeper divider is on in every state.
     - ``driver`` bench at ff (static 0 and 1 for 5 us). The 105 C case is
       open as ``driver_static``.
   * - 14
     - PW was chosen per corner, but no step on the die can find it, so a slow
       die would keep the typical code.
     - high
     - pw_ring, a replica of recpulse's delay cell on VDD, is counted against
       the word clock, and the logic chooses PW from that count.
     - ``logic`` bench (bring-up at each corner's model parameters, with the
       PW code checked against the code whose count on the model's ring lies
       nearest the target; design notes 12.7).
   * - 15
     - At the fast and typical corners the visible passing runs are cut by
       both ends of the range, so the hidden edge cannot be placed.
     - medium
     - Codes per UI from the delay_ring count, a cut run centred from its one
       visible edge.
     - ``logic`` bench cases ``bringup_tt`` (eye cut at code 0) and
       ``warming``.
   * - 16
     - The intrinsic strobe path of 0.4 UI is hard to reach at the slow corner,
       and the supply term then grows to 0.125 UI.
     - medium
     - Training takes the first eye whose centre is a valid code, and the
       strobe path runs on strobe_reg, so the supply term stays small on a
       long path.
     - ``delay`` bench (pad to OUT 1724 ps at tt and 2138 ps at ss) and the
       ``logic`` bench's insertion cases. Open as ``strobe_intrinsic``.
   * - 17
     - The strobe receiver's trim cannot be observed through div4, so the
       bring-up step decides nothing.
     - medium
     - The trim is stepped after the first delay sweep until the even and odd
       eye edges coincide.
     - ``logic`` bench (bring-up at ff with 60 mV added to strobe_rx's offset)
       and the ``strobe`` bench over 30 samples.

3. Findings on the first lane
=============================

The first transistor lane was read cell by cell, its CI run was repeated on a
clean clone, and the transmit and receive cells were run again at typical, at
the slow corner and at the slow process at 0 C and 1.14 V. The findings below
changed the plan, and each is kept with the test or run that covers it.

.. list-table:: Findings on the first lane
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On the toggling pattern with REC low the near pad was high for 933 ps
       and low for 629 ps, and the far-pad mean sat at 0.75 V, which moved the
       strobe 65 mV above VMID.
     - high
     - UP and DN paths, the two windows and ser4's output matched.
     - ``driver`` bench: near-pad high and low times and far-pad mean with REC
       low (778.6/784.5 ps and 0.589 V at tt, schematic). Open at ff
       (``duty_ff``) and ss (``pw_range_ss``); the lane rows at every
       corner.
   * - L2
     - The NMOS switch's gate driver delayed turn-on by 189 ps, SN was 126 ps
       wide against 211 ps for SP, and the store settled at 0.885 V.
     - high
     - Switch gate edges of 40 ps or less, conduction times matched within
       10% at the gates.
     - ``driver`` bench: conduction of each switch at its gate (354/344 ps at tt)
       and the store mean (0.532 V). Gate edges of 43 to 66 ps stay open
       as ``switch_edges``.
   * - L3
     - A 300 ps window cannot give 15% net even with ideal drive.
     - high
     - A longer window, the PW code found on the die, the eye checked at
       each code.
     - ``driver`` bench at the same PW code and ``benches/sweep.py`` (PW and
       sizes). The row stays open as ``isocharge_dq:spec:recycle_saving``.
   * - L4
     - The delay line lost the strobe from code 57 at the slow corner and at
       code 63 at typical.
     - high
     - Units spread so that no stage's transition at full code exceeds about
       60% of the half period at the slow corner.
     - ``delay`` bench: every code over at least 10 strobe periods at tt, ss and
       ff, edges carried stage by stage, no runt (rows ``delay_step``,
       ``delay_range``, ``delay_monotonic``).
   * - L5
     - At the slow process, 0 C and 1.14 V the slicer's trim bias remembered
       the data, the hysteresis was 17.6 mV and +5 mV decisions were lost.
     - high
     - Low-impedance trim bias, crossed corner added to the slicer runs.
     - ``slicer`` bench (hysteresis and resolution over 30 samples) and a hand
       run at the slow process, 0 C and 1.14 V (design notes section 4).
       Resolution stays open as ``slicer_resolution``.
   * - L6
     - A strobe path of 1.5 to 2.5 UI with S = 1.66 loses up to 0.21 UI to a
       5% supply step.
     - high
     - Strobe path designed for S x P of at most 1.3 UI (see L14).
     - ``delay`` bench supply step at codes 0, 32 and 63 (at most 0.054 UI at
       ss), and the model's drift run. The drift row is met at tt, ss and
       ff (0.358, 0.277 and 0.401 UI, model bench on the transmitter of
       design notes 2.18).
   * - L7
     - strobe_rx's trim spanned +36 to -33 mV while the strobe sat 65 to
       155 mV off VMID.
     - high
     - Transmitter duty cycle fixed first, then a wider trim.
     - ``strobe`` bench over 30 samples with the trim search (own row
       ``strobe_dcd_trimmed`` at ss). The static window stays open as
       ``strobe_rx_window``.
   * - L8
     - About 2,350 devices over 224 UI took about 50 minutes a corner.
     - medium
     - Measured stand-ins outside the data and strobe paths, lean cells, the
       PRBS period split over two parallel runs.
     - ``lane`` bench in two parallel segments, 1,878 devices, about 31 CPU-
       minutes a corner. Open as ``runtime``.
   * - L9
     - The aggressor sources led the victim by about 0.18 UI at the near pads.
     - medium
     - Aggressors replay the victim's own near-pad edges, aligned to its bit
       boundaries.
     - The lane prints the skew between aggressor and victim near-pad crossings
       (``standin_aggressor_skew_ps``).
   * - L10
     - 22 of 45 planted single-line errors survived the unit tests.
     - medium
     - Judged figures moved into the measurement package with known-answer
       tests.
     - ``driver`` bench: near-pad high and low times and far-pad mean with REC
       low (778.6/784.5 ps and 0.589 V at tt, schematic). Open at ff
       (``duty_ff``) and ss (``pw_range_ss``); the lane rows at every
       corner.0
   * - L11
     - The delay testbench printed stale figures when a measure failed at the
       slow corner.
     - medium
     - Any failed measure fails the run, edges paired by time.
     - ``driver`` bench: near-pad high and low times and far-pad mean with REC
       low (778.6/784.5 ps and 0.589 V at tt, schematic). Open at ff
       (``duty_ff``) and ss (``pw_range_ss``); the lane rows at every
       corner.1
   * - L12
     - Unscaled trim switches gave a 9.1 mV step from code -1 to 0 against
       2.3 mV from 0 to +1.
     - medium
     - Switch width proportional to the leg's weight.
     - ``driver`` bench: near-pad high and low times and far-pad mean with REC
       low (778.6/784.5 ps and 0.589 V at tt, schematic). Open at ff
       (``duty_ff``) and ss (``pw_range_ss``); the lane rows at every
       corner.2
   * - L13
     - Against the switch held open over the same window, a longer window
       buys almost no saving (20.4 to 23.4% gross with ideal drive).
     - high
     - A window of 400 to 450 ps, switch drive near its gates' own cost, and
       the row named as the first candidate to be shown out of reach.
     - ``driver`` bench: near-pad high and low times and far-pad mean with REC
       low (778.6/784.5 ps and 0.589 V at tt, schematic). Open at ff
       (``duty_ff``) and ss (``pw_range_ss``); the lane rows at every
       corner.3
   * - L14
     - strobe_rx and delay_line have S of about -2 at every corner and code,
       so S x P is 3.2 to 5.0 UI at the slow corner.
     - high
     - delay_line and the clock spine on a local regulated supply
       (strobe_reg) whose reference does not follow VDD.
     - ``driver`` bench: near-pad high and low times and far-pad mean with REC
       low (778.6/784.5 ps and 0.589 V at tt, schematic). Open at ff
       (``duty_ff``) and ss (``pw_range_ss``); the lane rows at every
       corner.4


4. Review of the revised plan
=============================

The revised plan was read again by a fresh reviewer, and later once more after the
regulator and the longer window were taken into it. Each finding is kept below.

.. list-table:: Findings on the revised plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A load and pre-drive line of 0.36 pJ/b gives only 11.5% net.
     - high
     - Window of 450 to 500 ps with at least 400 ps of conduction.
     - ``driver`` bench: 472/457 ps windows with 354/344 ps of conduction at
       tt. Open with the saving row.
   * - R2
     - The drift budget closed at 0.171 UI without the VREF and quantisation
       terms.
     - high
     - Both terms carried, S x P held to 1.3 UI.
     - The model's drift run (``model`` bench). Open as
       ``isocharge_dq:spec:drift_margin``.
   * - R3
     - A cut eye re-centred with the bring-up count drifts 0.056 UI over the
       temperature ramp.
     - high
     - Every eighth retraining window repeats the ring count.
     - ``logic`` bench case ``warming`` (0 to 105 C with the eye cut at code
       0) on the model.
   * - R4
     - A 5% step moves the edges by 1.3 to 5.2 codes, beyond a one-code
       probe.
     - medium
     - A probe that finds no edge steps outward up to 8 codes.
     - ``logic`` bench case ``supply_step`` at the fast corner's step size.
   * - R5
     - Two segments that each repeat a 64-UI preamble exceed 15 minutes a
       corner.
     - medium
     - Segments start from the store and VREF levels measured by the same
       script, with a 20-UI preamble.
     - ``lane`` bench; its wall time per corner is in the README.
   * - R6
     - A regulator sized for 1.14 V drops out at 1.083 V and VREG follows
       VDD.
     - high
     - VREG about 0.95 V, the 1% rule down to 1.083 V at 0 C and 105 C.
     - ``strobe_reg`` block testbench: 0.36 to 0.47% for a 5% step at ss.
       Open at ff, 105 C, 1.14 V as ``strobe_reg_ff_hot``.
   * - R7
     - On about 1.0 V the slow corner's largest step grows to about 50 ps.
     - high
     - The line sized at VREG's lowest value at the slow corner.
     - ``delay`` bench: largest step 32.2 ps at ss, range 1.24 UI at ff.
   * - R8
     - A saving measured against the shortest window reads about 5 points
       high.
     - high
     - The row is measured against REC low at the same PW code, the other
       figure printed for information.
     - ``driver`` bench (``saving_pct`` and ``saving_shortest_pct``).
   * - R9
     - Switch drive of 0.03 pJ/b cannot coexist with 40 ps gate edges.
     - medium
     - Switch drive budgeted at 0.038 pJ/b, the saving row named as the first
       candidate for out of reach.
     - ``driver`` bench energy split (0.046 pJ/b at tt) and the attempts in
       design notes section 3.
   * - R10
     - A PW code from delay_line's count on VREG misses the window at the
       corners.
     - low
     - PW counted on pw_ring, a replica of recpulse's own delay cell on VDD.
     - ``pw_ring`` frequency per code in the ``driver`` bench, and the
       ``logic`` bench's check of the PW code. At ff, 1.14 V and 105 C every
       count still lies above the target (``crossed_ff_hot``).

5. Lesser findings on the first lane
====================================

The smaller findings of the same reading are kept below.

.. list-table:: Lesser findings
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The lane's delay code was interpolated and VREF chosen by DC.
     - medium
     - The lane takes every code (PW, delay, VREF, slicer and strobe_rx
       trims) from the logic trained on the model at its corner, and prints
       the model's eye beside its own.
     - ``lane`` bench at tt, ss and ff (row model_agreement).
   * - X2
     - The nets between cells carried no route capacitance.
     - medium
     - Each driving cell carries its output route as a capacitor.
     - The cells (schematic).
   * - X3
     - .ci/run relied on the image's Python.
     - low
     - The Makefile builds the project's own environment under build/.
     - ``.ci/run`` on a clean clone.
   * - X4
     - deser4's state-00 capture latch had less setup margin than the other
       three.
     - medium
     - All four capture latches close through one identical gate.
     - deser4 block testbench at tt, ss and ff, and the lane's
       ``deser_setup_ps``.
   * - X5
     - The channel bench does not itself compare its pulse response with the
       FFT of its AC response.
     - low
     - None yet. ``tests/test_channel.py`` checks it on a stand-in load.
     - Open as ``channel_fft``.

6. Findings on the corners
==========================

The corners lane was read again cell by cell, and its transmitter and logic
were run apart from CI. The findings on the transmitter are kept below, with
the plan's review that followed (P3, P5). The findings on the receive side and
the logic (C6 to C15, P1, P2, P4) are kept in section 7.

.. list-table:: Findings on the corners, transmitter
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Against the product's REC-low mode the driver saved 16.4% at tt, but
       two thirds of that was lost far-pad swing, and at equal swing it saved
       6.4%. recpulse cost more with REC high than the driver saved.
     - high
     - The saving row is judged at equal far-pad swing against REC low at
       the shortest window, with the cost per volt checked at the REC-high
       code. recpulse's extra energy is printed against the driver's saving.
     - ``driver`` bench at tt, ss and ff: ``saving_pct`` and the same-code and
       shortest-window figures beside it, each case's swing and eyes; rows
       ``reference_cost_match`` and ``recpulse_share``. Known-answer tests in
       ``tests/test_driver_saving.py``. The row stays open
       (``recycle_saving``, design notes 3.11, 3.13.2 and 3.14).
   * - C2
     - recpulse drew 0.343 pJ/b at tt, seven times its budget line, because
       all four chains toggled their loaded nodes at every phase edge.
     - high
     - A chain launched only at a boundary that a transition follows, with
       weak stages and cap_cmim units of the kit's least width (design notes
       2.16.4 and 2.17), draws 0.183 pJ/b at tt with REC high, of which its
       output section takes about 0.077 pJ/b.
     - Row ``recpulse_energy`` (0.08 pJ/b at tt) in the ``driver`` bench,
       open (``recpulse_energy``).
   * - C3
     - At ss and PW 0 no switch pulse reached the gates, because the window's
       fixed gaps and merge took half of it, so the slow corner recycled
       nothing and the pad floated through the window.
     - high
     - A window that is the launched pulse itself, single-stack merge and
       output gates, a switch that turns on once its output device is sensed
       off, faster switch drivers and a longer bank step (design notes 2.15,
       2.17). At ss and PW 0 the switches conduct for 173 and 214 ps, and
       with the 24 kohm keeper the settled store sits 88 mV above VDD/2
       (design notes 3.16). The lane at ss gave errors on the even
       slicer until the strobe's transmitter was given REC and PW tied low
       (design notes 2.18); it is now error-free with a 0.695 UI eye.
     - ``driver`` bench at tt, ss and ff with the logic's code (rows
       ``driver_gap``, ``store_centre``), and the lane at ss. The conduction
       at ss stays 19 % apart (``conduction_ss``).
   * - C4
     - pw_ring copied only the loaded stages, so its count chose a 619 ps
       window at the fast process, 1.14 V and 105 C, where the eye closed.
     - high
     - The driver bench takes the PW code by the logic's rule from pw_ring at
       its corner. pw_ring is a ring of the stages that set the window, and
       with the longer bank step of design notes 2.17 the code that the logic
       takes gives a window within 1 % of typical at ff and 10.7 % short at
       ss.
     - ``driver`` bench's ``pw_code`` and window at tt, ss and ff and at the
       crossed corners (design notes 2.18.1), and the model's ring counts.
   * - C5
     - The store sat at 0.273 V at PW 2, because fixed delays in the switch
       paths shrank the two switches' pulses unequally as the code changed.
     - medium
     - The gap sensed at the output gates (design notes 3.13, 3.15) and the
       24 kohm keeper (design notes 3.16). The driver bench judges the store
       after one PRBS7 period of settling, and its settled offset is 32.3 mV
       (tt), 88.4 mV (ss) and 13.3 mV (ff).
     - Row ``store_centre`` at every corner, met; scratch runs at the crossed
       corners put it at 92 mV or less.
   * - P3
     - A window measured against a ladder that no longer follows VDD, by an
       uncalibrated slicer, would land at 387 to 466 ps.
     - high
     - A ring of the window path on the transmitter's own VDD, counted
       against the word clock, needs no ladder or slicer. The filtered-duty
       measure was not built.
     - ``driver`` bench's ring counts at tt, ss, ff and the crossed corners
       (design notes 2.18.1).
   * - P5
     - The equal-swing reference could not be interpolated where REC high
       swings further than every REC-low code.
     - medium
     - The reference scales the REC-low load energy by the ratio of swings,
       with its cost per volt checked at a second code.
     - ``tests/test_driver_saving.py`` (known answer, extrapolation, swapped
       modes, missing inputs); row ``reference_cost_match`` at tt.

7. Findings on the corners, receive side and logic
==================================================

The findings of the same reading on the receive side and the logic, with the
plan's review that followed (P1, P2, P4) and the lesser findings, are kept
below with the run or test that covers each. Where a fix missed its target,
the pending key of ``signoff/pending`` is named.

.. list-table:: Findings on the corners, receive side and logic
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C6
     - strobe_reg idled at 1.041 V at ss and fell to 0.952 V within 35 ns
       of the strobe starting, which moved the strobe path by 0.35 UI at
       the start of every burst.
     - high
     - The delay line draws its own load from VREG while the strobe is
       idle, and two edge watchers release the stage and spine dummies at
       the first edges, so strobe_reg sees one load across bursts (design
       notes 11.2.4). It costs about 1 mA while the strobe is idle.
     - Row ``vreg_load`` in the ``delay`` bench at every corner (0.10, 0.28
       and 0.01 % at tt, ss and ff on the strobe_reg of commit 3fe8828, 0.04
       to 0.22 % at the crossed corners outside CI and 0.15 % at ss and 0 C
       by hand). One dummy value serves every code (``delay_dummy_code``).
   * - C7
     - VREG reached 99 % only 6.9 to 7.2 us after a 1 us ramp at ss and
       0 C.
     - medium
     - The sequencer waits 3.2 us and repeats the ring count until two
       counts agree. The regulator's own start was not made faster
       (design notes 11.2.3).
     - ``delay`` bench figure ``vreg_start_us`` at every corner, logic bench
       case ``vreg_late``. Open (``strobe_reg_start``, 3.30 to 6.95 us over
       the seven corners of design notes 14).
   * - C8
     - The slicer took 434 to 449 ps at ss and 474 to 497 ps at ss and 0 C
       to resolve 5 mV.
     - medium
     - A low-trip first clock inverter and a stronger latch stage
       (design notes 4.16.1).
     - Row ``slicer_resolution`` (400 ps) at tt, ss and ff: 262, 360 and
       191 ps. At ss and 0 C 378 ps, outside CI.
   * - C9
     - With a -30 mV residue at ff, 105 C and 1.14 V the strobe_rx trim ran
       out, and its static reach was -44.4 mV there.
     - medium
     - Trim rails at 0.104 VDD (design notes 5.8.1).
     - Row ``strobe_rx_trim_reach`` (60 mV) at tt, ss and ff; the strobe
       bench at residues of +-30 and +-60 mV (rows ``strobe_dcd_trimmed``
       at ss over 30 samples and ``strobe_dcd_trimmed_fast`` at ff).
   * - C10
     - The slicer's trim reached -41.8/+46.3 mV at 0.5 VDD and
       -31.8/+28.5 mV at 0.65 VDD at ff.
     - medium
     - Trim legs biased from a replica of the pair and tail, calibration at
       the VREF in use (design notes 4.16.3).
     - Slicer bench at VREF codes 0, 32 and 63 (``offset_ends_mv``), block
       testbench. Open at code 0 (``slicer_trim``, ``slicer_vref_cal``).
   * - C11
     - VREF moved 29 mV and VMID with it for a 5 % step of the receiving
       die's VDD, which cost 0.066 UI of drift margin at ss.
     - high
     - The ladder is fed from strobe_reg's bandgap through its own buffer,
       and VMID is a ladder tap that the logic chooses (design notes 7.5).
     - Rows ``vref_supply`` and ``vmid_supply`` (6 mV) at every corner in
       the ``ladder`` bench. The model's drift run prints its terms (half the
       eye, strobe path, VREF, VMID) at every corner, and drift_margin is met
       at tt, ss and ff.
   * - C12
     - The drift run at ss trained at 0 C and took PW 1 while the channel
       was measured at PW 0, and the channel model had no PW input.
     - medium
     - The channel is measured at the code the logic takes, the drift run
       gets its own parameter file, and dq_driver_rnm stops the run when REC
       is high at another PW code, after which the flow measures the
       channel again at that code.
     - ``tests/test_model_rnm.py`` (the model stops on another code) and
       ``tests/test_model_flow.py`` (the flow reads the stop).
   * - C13
     - div_rst_n, oe and rec were decoded from the sequencer's state and
       could pulse when several state bits changed.
     - high
     - Every line to an analog cell leaves dq_ctrl from a flop (design
       notes 12.8).
     - Row ``logic_outputs_from_flops`` (rtl/synth.ys in the logic bench)
       and a unit test on a copy with a decoded oe.
   * - C14
     - tb_reset never read the register block, so a register without reset
       went unseen.
     - medium
     - The reset test reads all 64 addresses after each reset and again
       1,500 word clocks later.
     - Row ``reset_unknowns``; a unit test runs Icarus on a copy without the
       reset of err_word_q and sees the unknowns.
   * - C15
     - The supply step ran only at ff, a calibration failure only at the
       negative trim end, and nothing kept the model's parameter files
       current.
     - medium
     - Logic-bench cases supply_step_ss, cal_fail_high and vreg_late.
       The model bench compares its fresh parameters with the committed
       files and prints the count that differ by more than their rounding.
     - Logic bench (14 cases); a unit test on a copy whose slicer_cal never
       flags +31. Row
       ``model_params_current`` at every corner.
   * - C16
     - The blocks had been run only at tt, ss and ff. At the crossed corners
       (ss at 0 C, ff at 1.14 V and 105 C, ss with bcs and ff with wcs
       passives) strobe_reg lost its loop gain (VREG 1.013 V at ff_hot, a
       supply step that moved the delay by 0.27 UI at ss_rbcs), and the
       ser4_recpulse, delay_line and deser4 testbenches failed on faults of
       their own.
     - high
     - strobe_reg's loop reworked (design notes 11.3); the three testbenches
       mended (design notes 2.19, 6.9, 8.8).
     - ``make crossed`` outside CI, with rows of its own for each mended
       case (design notes 14). Open: ``delay_crossed``, and the crossed
       figures of ``slicer_trim``, ``slicer_vref_cal``, ``vref_start``,
       ``conduction_ss`` and ``window_ss``.
   * - C17
     - At ss OUTB was high for 1046 of 1562.5 ps, and its slicer, left
       516 ps to precharge, stuck (36 errors in 131 decisions).
     - high
     - OUTB's falling edge made fast (design notes 6.10, 8.9).
     - Rows spine_slicer_errors and slicer_reset_margin.
   * - P1
     - A reset synchroniser on the divided strobe would lock div4 in reset.
     - high
     - div4 takes RSTB through two flops on its input clock, which runs
       through reset. Its extra t_div had put deser4's retimed CLKDIV on the
       even deserialiser's sampling edge at ss, so deser4's CLKDIV chain
       was shortened (design notes 6.8 and 8.7).
     - ``div4`` bench resets div4 twice and sees CLKDIV restart (row
       ``div4_restart`` at tt, ss and ff); the lane is error-free at tt, ss
       and ff with this div4 (row ``prbs_corners``).
   * - P2
     - The 1.3 mA load step at a burst's first edge droops VREG by about
       13.5 mV a strobe period until the loop responds.
     - high
     - The delay line's idle dummy holds the load across bursts (design
       notes 11.2.4). The delay bench prints the first 16 edges' delay after
       an idle line and the preamble that brings them within 0.05 UI.
     - ``delay`` bench figures ``burst_edge00_ui`` to ``burst_edge15_ui``
       and ``burst_preamble_ui`` (0 UI at the seven corners of design notes
       14 on the strobe_reg of commit 3fe8828, against an aim of 8 UI). The
       run starts from the idle operating point (``burst_idle``).
   * - P4
     - A VMID that ignores VDD leaves the strobe up to 60 mV off it at 1.14
       or 1.26 V.
     - medium
     - VMID is tap 22 + M of the ladder, set at bring-up from the even and
       odd slicers' edges before the strobe_rx trim.
     - Ladder bench at VMID codes 0, 8 and 15; strobe bench at residues of
       +-60 mV at 1.14 and 1.26 V; logic bench's bring-up cases.
   * - L
     - The model's strobe path got faster at the lower supply at ss, its
       sharing efficiency could reach 1, its store did not reach the eye, and
       three single-line errors survived the measurement tests. RING_UNITS
       was a typical constant, the recount skipped bring-up's warm-up and
       ring_units_i[15:12] was cut silently.
     - lesser
     - VMID held in the path runs and the step's transient taken (design
       notes 13.20, 13.21); sharing held to C_S / (C_S + C_IO); the store's
       shift reaches the eye through a measured share response; RING_UNITS
       measured from the sweep (12.10); the recount warms up; the field
       saturates.
     - Model bench at every corner; ``tests/test_model_rnm.py``,
       ``tests/test_model_flow.py`` and ``tests/test_measure.py`` (each of
       the three errors fails a test); logic bench cases warming and
       bringup_ring_units_saturate. Open: ``logic_ring_units``,
       ``model_store_fall``.
