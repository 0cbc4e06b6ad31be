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
       switch drive and recpulse, REC high and low. The size and PW sweep is
       pending as ``make_sweep``.
   * - 2
     - The delay range exceeds one UI, so centring between the first and last
       passing codes lands on a data crossing (code 31 at typical).
     - high
     - Training centres in the passing run of least delay and takes a hidden
       edge from a measured eye width.
     - Pending as ``logic``: the logic-bench case that steps the strobe
       insertion over one UI. The lane bench already picks the least-delay
       eye from measured delays.
   * - 3
     - A refinement of 8 codes either side never reaches an edge, so the code
       settles 8 codes from the leading edge (0.146 UI at the fast corner).
     - high
     - Retraining tracks both edges one code either side in a short PRBS
       window every 4,096 word clocks.
     - Pending as ``logic`` and ``make_drift``.
   * - 4
     - A 5% supply step on a long strobe path costs 0.126 to 0.236 UI at the
       slow corner against 0.08 UI budgeted, and VREF moves 29 mV.
     - high
     - Edge-aligned strobe, least-delay eye, intrinsic path budgeted at
       0.4 UI, own budget line for the VREF shift.
     - Pending as ``isocharge_dq:spec:delay_step`` (delay bench, supply step
       at codes 0, 32 and 63) and ``make_drift``.
   * - 5
     - A binary delay code changed from the word-clock domain passes through
       000000 or 111111 and glitches the strobe.
     - medium
     - ``delay_line`` takes 63 thermometer lines, moved one at a time.
     - The cell has thermometer inputs (schematic). The glitch run of the
       delay bench is pending as ``isocharge_dq:spec:delay_monotonic``.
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
     - Slicer block testbench (resolution at 0.35, 0.5 and 0.65 VDD). The
       signed-off slicer bench is pending as
       ``isocharge_dq:spec:slicer_offset``.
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
     - Pending as ``strobe_rx_mismatch`` (strobe receiver bench over the
       mismatch run) and ``logic`` (the trim step of bring-up).
   * - 11
     - 16 slicers kick VREF by -69/+41 mV on 1 pF, and 16 pF cannot settle a
       code step in time.
     - medium
     - Low-impedance ladder and tap tree for VREF.
     - The lane prints ``vref_ripple_mv`` with the byte's 16 slicers on VREF.
       The ladder step-settling run is in the ladder block testbench.
   * - 12
     - The store drifts towards a rail during a receive burst and shifts the
       first crossings of the next burst by up to 190 ps.
     - medium
     - A weak rppd keeper holds the store at mid-rail in every state.
     - Pending as ``driver_static`` (first crossings after 5 us of static
       data and of OE low at the fast corner and 105 C).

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
     - Pending as ``driver_static`` (not simulated yet).
   * - 14
     - PW was chosen per corner, but no step on the die can find it, so a slow
       die would keep the typical code.
     - high
     - Pending design: delay_line counted as a ring oscillator against the
       word clock, and PW chosen from the measured unit delay. Meanwhile the
       lane measures the window of every PW code at its corner and uses the
       code nearest 300 ps.
     - Pending as ``pw_search``.
   * - 15
     - At the fast and typical corners the visible passing runs are cut by
       both ends of the range, so the hidden edge cannot be placed.
     - medium
     - Pending design: codes per UI from the ring-oscillator count, centring
       from the visible failing run.
     - Pending as ``training_edges``.
   * - 16
     - The intrinsic strobe path of 0.4 UI is hard to reach at the slow corner,
       and the supply term then grows to 0.125 UI.
     - medium
     - Pending design: train to the first run whose centre is a valid code,
       budget the supply term at 1.5 UI.
     - Held: the delay-line testbench gives 838 ps from the strobe_rx input
       to OUT at code 0 (tt). The lane prints ``strobe_intrinsic_ps`` and an
       own goal row bounds it at 312.5 ps (open). Pending as
       ``train_first_valid`` and ``make_drift``.
   * - 17
     - The strobe receiver's trim cannot be observed through div4, so the
       bring-up step decides nothing.
     - medium
     - Pending design: trim after the first delay sweep until the even and odd
       eye edges coincide.
     - Pending as ``strobe_rx_trim`` and ``strobe_rx_mismatch``.
