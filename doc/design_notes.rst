.. ============================================================================
.. design_notes.rst       design failures with their causes and fixes
.. ============================================================================

==========================
isocharge-dq design notes
==========================

This file keeps every design failure met while the cells of the first lane
were built, each with its symptom, its cause and its fix, or its status where
no fix was made. It also holds the recorded attempts at the recycling saving
and the rework of the strobe receiver and the reference ladder that followed
the first lane. Figures come from schematic runs with the kit's models at tt
(1.20 V, 27 C) unless an entry names another corner. The ss corner runs at
1.14 V and 105 C, and the ff corner at 1.26 V and 0 C. A corner written as
ss, 0 C changes only what it names. Two further corners set the passives
against the process. The corner ss_rbcs is ss with resistors and capacitors
at bcs, and ff_rwcs is ff with them at wcs.

1. Channel
==========

1.1 Stand-in fit missed the window
----------------------------------

:Symptom: With rpm fitted on the development stand-ins (a 270 fF capacitor),
   the first run with the real far-pad cells gave 2.06 dB at 640 MHz.
:Cause: The measured load was 274.5 fF, and the far pad's conductance at
   640 MHz (about 21 uS), which a capacitor model cannot show, added a
   further 0.035 dB. An AC run of each cell alone at mid-rail placed almost
   all of it in the two slicer inputs.
:Fix: The bench was made to print far_g_us beside far_cap_ff, and
   channel/fit_rpm.py loaded its ladder model with both, which left no offset
   against the bench.

1.2 Far-pad load moved under the fit
------------------------------------

:Symptom: The loss moved from 2.00 dB to 2.12 dB between two runs, out of the
   window.
:Cause: A strongarm revision raised the far-pad capacitance from 274.5 fF to
   295.9 fF.
:Fix: The rule became that rpm is refitted from the bench log whenever a
   far-pad cell changes
   (``python3 channel/fit_rpm.py --log RUN_LOG --write``), and the fit was
   made to rewrite the note in interposer.spice with the load it used.

1.3 Slicer clock bias
---------------------

:Symptom: With both slicer clocks held low the far pad measured 297.4 fF and
   22.7 uS.
:Cause: A slicer input in evaluation loaded the pad more than one in reset
   (23.7 fF and 21.5 uS against 17.9 fF and 10.5 uS at tt), and both clocks
   high would have added about 0.1 dB.
:Fix: Because the even and odd slicers run on antiphase clocks, the bench was
   made to hold one in evaluation and one in reset. rpm was refitted to
   77.2 ohm/mm on 303.2 fF and 33.7 uS.

1.4 Slow transient
------------------

:Symptom: The first bench ran 2.5 ns of transient at 1 ps steps and took
   about 100 s at tt. Once the near pads were given their own receiver and
   Hi-Z driver as well, a run took 90 s at 2 ps steps.
:Cause: The transient ran well past the three crossings, which are over by
   about 0.6 ns even at ss, and at a finer step than the crossings need.
:Fix: The run was cut to 1.2 ns. With the near-pad cells in, 5 ps steps
   brought it back to about 50 s and moved each t50 by less than 0.5 ps.

1.5 Repeated last time point rejected
-------------------------------------

:Symptom: pulse_error rejected the interposer ladder's transient.
:Cause: ngspice wrote the stop time twice.
:Fix: Repeated time points were accepted, and only time that runs backwards
   was rejected.

2. Serialiser and recycle-pulse generator
=========================================

2.1 First recpulse window was 1.4 ns at the middle code
-------------------------------------------------------

:Symptom: At code 3 (tt) the window came out at 1.43 ns and the pulse at
   1.07 ns, about five times the target, with 234 ps from DCUR to the first
   output edge.
:Cause: The sizing assumed a minimum inverter of about 3 ps/fF and a 0.5 fF
   load unit. A characterisation deck gave 22 ps for a fan-out-of-one
   minimum inverter (about 8 ps/fF) and 1.9 fF for the 0.3/0.3 um NMOS and
   PMOS load pair, and a starved inverter with 0.5 um series devices added a
   further factor of three.
:Fix: The delay line was rebuilt as two 2.5x to 3x inverters, each with its
   own switched load, and the sizes were set from simulation rather than
   from hand estimates.

2.2 Transmission-gate load switches gave too little range
---------------------------------------------------------

:Symptom: With a bank of seven units behind transmission gates, the fixed
   load was nearly as large as the switched load at code 3.
:Cause: The drains of the seven off switches sat on the delay node.
:Fix: The load units became MOS gates on the node with their channels tied to
   the code lines (NMOS channel at PWB, PMOS channel at PW). An enabled
   0.15/1 um pair added 2.6 fF and a disabled one left 0.7 fF, with no
   junction on the node.

2.3 Gap stages in series with the window were too slow and too costly
---------------------------------------------------------------------

:Symptom: A separate switched 25 ps stage for each gap gave 55 to 75 ps gaps,
   and a stage fast enough for 25 ps needed a 3x to 4x inverter driving
   about 11 fF at each of three nodes.
:Cause: The load needed for a 0.65x to 1.5x range made a fast stage large.
:Fix: The switch pulse was taken from the same open and close taps as the
   window, and every output gate was made to release fast and assert about
   30 ps late. The gaps then followed the corner but not the PW code.

2.4 Gaps short at the fast corner
---------------------------------

:Symptom: With a 25 ps skew the gaps were below 20 ps at ff.
:Cause: The stacked assert devices sped up more than the rest at ff, so the
   gaps shrank to about 0.63x of their tt value.
:Status: The skew was raised to 29 to 36 ps at tt, which cost about 10 ps of
   pulse at code 3. In the block testbench at ff (code 7, DCUR from ser4)
   the gaps at the recpulse outputs were still 18.7 ps (rising, open end)
   and 17.8 ps (falling, close end). Gaps that scale with the code would
   need a switched 25 ps stage at each end of the delay line, about 3x
   inverters into 11 fF each.

2.5 Open and close taps out of step
-----------------------------------

:Symptom: The tap open_t trailed open_c by 25 ps on a rising DCUR and 48 ps on
   a falling one, and close_t led close_c by 23 to 37 ps. One gap was
   negative.
:Cause: The two-inverter path started with a minimum inverter driving a 3x
   stage and three gate inputs, while the one-inverter path had one input.
:Fix: The first inverter of each two-inverter path was made 2x, the heavy tap
   was placed on the two-inverter path, and the light tap was given an NMOS
   gate load (XMS3, XMC3) sized to bring the taps within 6 ps.

2.6 Rising and falling windows differed by 25 ps
------------------------------------------------

:Symptom: The window was 299 ps for a rising edge against 324 ps for a
   falling one.
:Cause: With the MOS load bank, the NMOS of the first delay inverter was weak
   against its PMOS, so a falling transition crossed the line later.
:Fix: The delay inverters were balanced separately (0.55/0.8 um and
   0.5/0.9 um), which left 301 and 307 ps in the block testbench.

2.7 Gaps shrank when DCUR came from the serialiser
--------------------------------------------------

:Symptom: The opening gap fell from 26.5 to 22.6 ps in the block testbench.
:Cause: The DCUR edge from ser4 was slower than the 50 ps bench source used
   for tuning, and the one-inverter and two-inverter paths of the open
   splitter responded differently to the slope.
:Fix: Tuning was repeated with DCUR driven from a 150 ps edge by an inverter
   of the serialiser's output size, and XMS3 was resized.

2.8 Phase drive energy integrated to zero
-----------------------------------------

:Symptom: The energy delivered by the four phase sources came out at
   -7e-6 pJ/b.
:Cause: A ramp source through 100 ohm takes back on its falling edge what it
   gave on the rising one, because the edge is far slower than the RC.
:Fix: The phase drive was counted as a CMOS buffer would draw it (the
   positive charge into the phase pins times VDD).

2.9 Spurious windows reported where the bit repeats
---------------------------------------------------

:Symptom: Four boundaries without a transition showed UP or DN at 0.52 V.
:Cause: The check started at the phase edge, but a window ended about 0.73 ns
   after its own phase edge (215 ps in ser4, 190 ps to the window start in
   recpulse, then the window), so the end of the previous window was still
   rising.
:Fix: The quiet check was made to run from a quarter UI after the boundary
   for one UI.

2.10 PW range narrower than planned
-----------------------------------

:Symptom: At tt the window ran from 0.72x (code 0) to 1.35x (code 7) of the
   code 3 value, against the planned 0.65x to 1.5x.
:Cause: The delay inverters were made stronger to bring the code 3 window
   down to 300 ps, which shortened the switched part relative to the fixed
   splitter and gate delays.
:Status: The range still reached 300 ps at both extremes (ss code 0 gave 301
   and 319 ps, ff code 7 gave 318 and 301 ps), but with no margin. A larger
   bank with stronger delay inverters would widen it at some cost in energy.

2.11 DN output moved by 30 ps with the revised dq_driver
--------------------------------------------------------

:Symptom: With the dq_driver revision that adds a side delay on DN, the PW
   sweep at tt showed the rising open gap at 0.8 ps and the falling close
   gap at 58 ps at the recpulse outputs, and the falling window 46 ps longer
   than the rising one.
:Cause: The new DN input (a delay element and a 1/3 um NAND) was about 10 fF,
   twice the other three inputs, and the DN output NOR2 was sized for about
   4.5 fF.
:Status: recpulse was left as tuned against the previous dq_driver inputs
   (UP about 2.5 fF, DN, SWN and SWPB about 4.5 fF), because the dq_driver
   skew was being set against these outputs. A stronger DN output stage
   tried once (NOR2 0.9/2.2 um, NAND2 0.6/0.9 um) misaligned the open taps
   by up to 12 ps and was withdrawn. The DN input load and the DN output
   stage must be settled together.

3. Driver and pad
=================

3.1 Negative gaps at the gates with plain inverter chains
---------------------------------------------------------

:Symptom: The first driver (inverter chains, PG path three stages, the others
   two) gave gaps of -70 ps (PMOS switch against PG), -26 ps and -9 ps with
   a stand-in stimulus whose switch pulse sat 25 ps inside the window at
   50 %.
:Cause: The pull-up path had one inversion more, so PG turned off one stage
   late. The 10 % off criterion also cost about 0.4 of each gate edge (35
   to 80 ps edges here) on both sides of a gap.
:Fix: The parity could not be matched with inverters, so the paths were given
   turn-on skew instead (entries 3.2 to 3.4).

3.2 Weak turn-on devices starved the switch
-------------------------------------------

:Symptom: Skewing every stage with weak turn-on devices (attempts 2 and 3)
   gave gaps of 14 to 36 ps but turn-on delays of up to 290 ps at PG, a PMOS
   switch that conducted for about 120 ps and a store that settled at 0.38
   to 0.43 V. The saving fell to -1 to 3 %.
:Cause: Weak devices slow the whole on-edge, not only its start, so the
   conduction time was lost with the gap.
:Status: Not kept. The attempts that followed used side delays (entry 3.3).

3.3 Side delays on every path cost more than they bought
--------------------------------------------------------

:Symptom: Break-before-make NAND and NOR stages with a side delay on every
   turn-on edge (attempts 4 to 7) held the gaps at 23 to 48 ps but raised
   pre-drive and switch drive by up to 0.044 pJ/b. With the real recpulse
   (attempt 7) the switch pulse at the gates shrank to 147 ps (NMOS) and
   112 ps (PMOS) inside a 345 ps window, and the saving was -1.9 % on the
   full bench.
:Cause: recpulse already asserted its outputs late and slowly (SWN rose in
   100 to 230 ps), and the side delays added their own 40 to 60 ps.
:Fix: The side delays were removed from the switch paths and kept on the
   pull-down only.

3.4 Slow recpulse edges used as skew
------------------------------------

:Symptom: With the side delays on the pull-down only, the quick bench gave a
   saving of 2.5 % (attempt 8).
:Cause: recpulse released fast and asserted slowly.
:Fix: The first stage of each path was given a skewed threshold (high for UP
   and SWPB, raised for SWN), so the slow assert edge was seen early on the
   switch and late on the output devices. This lengthened the switch pulse
   at the gates by about 90 ps and raised the saving of the quick bench to
   5.5 % (attempt 9). Too much skew (sng_n 3, spg_p 6) gave gaps of -30 ps,
   so the sizes were backed off until the least gap in the gap deck was
   32 ps.

3.5 Switch resistance at mid-rail
---------------------------------

:Symptom: The charge sharing stalled as the pad neared the store. A DC run at
   tt gave 3.8 mA per 10 um of NMOS with the pad at 0 V and the store at
   0.6 V, falling to 0.19 mA with the pad at 0.5 V.
:Cause: With both terminals near 0.6 V, 10 um measured 892 ohm for the NMOS
   and 1860 ohm for the PMOS. A switch of 100 to 150 ohm at mid-rail would
   need 60 to 90 um of NMOS and about 150 um of PMOS, whose gate charge
   alone would cost more than the sharing saves.
:Status: The switch was kept at 16 um NMOS and 32 um PMOS, about 170 ohm and
   280 ohm at the middle of their sharing ramps.

3.6 Ideal gate drive bounds the saving
--------------------------------------

:Symptom: A development deck with ideal PWL sources on the four gates (no
   pre-drivers, 16/32 um switch, 36/16 um output devices, same channel and
   far-pad loads) gave a gross load saving of 18.2 % on a full PRBS7 period
   with 50 ps of dead time and a 200 ps pulse. It gave 21.5 % (first 32
   PRBS7 bits) with 25 ps and 250 ps, 21 % with a 32/64 um switch, 15 % with
   8/16 um, and 24.6 % with a 400 ps window and a 350 ps pulse.
:Cause: The switch gates alone cost about 0.025 pJ/b (5 % of the driver
   energy), and the channel was 332 ohm (provisional 83 ohm/mm).
:Status: The 15 % row could not be met at a 300 ps window with this channel
   even with ideal gate drive. These runs used ideal sources and were not
   attempts on the cell.

3.7 Bench run time
------------------

:Symptom: The first bench, with a real idle driver and two slicers at each of
   the three far pads and a 5 ps step limit, ran at about 9 s per UI on the
   shared machine.
:Cause: Every far pad carried transistor cells, and the step limit was 5 ps.
:Fix: The quiet aggressors' far pads were given a capacitor stand-in equal to
   the idle driver and two slicer inputs (measured by AC in the same run,
   98 fF at tt), and the step limit was raised to 20 ps. This brought both
   runs to 8.5 minutes in all.

3.8 Gate intervals mis-paired on a sample at the threshold
----------------------------------------------------------

:Symptom: The unit test on a ramp with a sample at 10 % failed on the first
   version of the interval finder.
:Cause: The finder took the state after a crossing from the sample found by
   ``searchsorted``, which is the crossing sample itself when a sample lies
   exactly on the threshold.
:Fix: The state was taken from the sample pair of each crossing.

3.9 Plain inverters on the switch inputs moved recpulse's edges
---------------------------------------------------------------

:Symptom: With plain inverters of the same drive in place of the stacked
   first stages of the switch paths, the PMOS switch turned on 30 ps before
   PG was off (gap -33 ps, attempt 10) and the store climbed to 0.83 V.
:Cause: The plain inverters cut the load on SWN and SWPB by about two thirds,
   so recpulse's outputs asserted faster. The gap depended on the edge rate
   that recpulse delivered into this load.
:Fix: The stacked stages were restored (dq_driver_invn and dq_driver_invp).

3.10 NMOS switch gap at the fast corner
---------------------------------------

:Symptom: With the recpulse gap deck (DCUR from a PWL source, lumped far end)
   the NMOS switch came within 16 ps of NG at ff, while tt and ss held 32 to
   34 ps.
:Cause: Not recorded.
:Fix: The NMOS stack of the SWN input stage was narrowed from 0.8 um to
   0.6 um, which gave 24 ps at ff, 36 ps at tt and 34 ps at ss in that deck.
   The full bench read about 6 ps less than the gap deck at tt, so ff was
   not shown to hold 20 ps.

3.11 Attempts at the recycling saving
-------------------------------------

The saving is (E_off - E_on) / E_off over the driver's VDD, VDDPRE and VDDSW,
with REC high against REC low. Every attempt used 36 um PMOS and 16 um NMOS
output devices, a 16 um NMOS and 32 um PMOS switch, a store of
2 x 35 x 35 um cap_cmim and a keeper of 2 x 200 kohm rppd.

The benches used are listed in the table below.

==============  =====================================================================
Bench           Content
==============  =====================================================================
stand-in 16+32  development deck with PWL stand-ins for recpulse (30 ps edges, window
                300 ps, pulse 250 ps, 25 ps at 50 % each side), a 16 UI preamble, the
                first 32 PRBS7 bits and real far-pad cells on all three lines
quick 24+48     benches/driver.py with the real ser4 and recpulse at PW 3, shortened
                to a 24 UI preamble and 48 PRBS7 bits
full            benches/driver.py as committed, with a 64 UI preamble and one PRBS7
                period
==============  =====================================================================

The attempts are listed below in the order they were run, with energies in
pJ/b.

===  ==============  ===============================================  ======  =================  =================  =====  =====
No.  Bench           Change                                           Saving  On                 Off                Store  Gap
                                                                              load/pre/sw        load/pre/sw        (V)    (ps)
===  ==============  ===============================================  ======  =================  =================  =====  =====
1    stand-in 16+32  inverter chains, final stages skewed              8.8 %  0.251/0.036/0.027  0.308/0.037/0.000  0.52     -70
2    stand-in 16+32  every stage skewed, weak turn-on                  3.0 %  0.250/0.039/0.030  0.290/0.040/0.000  0.43      14
3    stand-in 16+32  NAND/NOR with side delay on every path           -1.1 %  0.241/0.054/0.034  0.271/0.055/0.000  0.38      36
4    stand-in 16+32  as 3, PG path without side delay, larger input    0.7 %  0.258/0.064/0.043  0.304/0.065/0.000  0.46      48
5    stand-in 16+32  as 4, all gate stages down-sized                  3.4 %  0.262/0.045/0.030  0.303/0.046/0.000  0.45      26
6    stand-in 16+32  as 5, shorter PMOS side delay, weaker PG on       3.9 %  0.259/0.039/0.032  0.305/0.040/0.000  0.50      34
7    full, PW 3      attempt 5 cell as first committed                -1.9 %  0.384/0.061/0.043  0.418/0.062/0.000  0.39      35
8    quick 24+48     side delay on the pull-down only                  2.5 %  0.299/0.053/0.034  0.342/0.054/0.000  0.54      19
9    quick 24+48     as 8, skewed first-stage thresholds               5.5 %  0.278/0.055/0.032  0.329/0.055/0.000  0.66      15
10   full, PW 3      attempt 9 sizes, plain inverters on SWN, SWPB     1.4 %  0.341/0.068/0.037  0.384/0.068/0.000  0.83     -33
11   full, PW 3      stacked SWN and SWPB stages restored              0.3 %  0.345/0.068/0.038  0.384/0.068/0.000  0.82      26
12   full, PW 3      as 11, SWN stack 0.6 um (committed cell)         -1.3 %  0.352/0.068/0.038  0.384/0.068/0.000  0.89      30
===  ==============  ===============================================  ======  =================  =================  =====  =====

Attempts 1, 9 and 10 were not valid designs because their gaps were below
20 ps. In the full runs recpulse drew 0.047 to 0.051 pJ/b with REC high and
0.039 to 0.041 pJ/b with REC low. The best valid full-bench result was 0.3 %
(attempt 11), and the committed cell gave -1.3 % (attempt 12), so the row
recycle_saving (15 %) was not met. The gross load saving of the full runs was
8 to 10 % against a switch drive of 0.037 to 0.043 pJ/b (8 to 9 % of the
driver energy). The ideal-drive bound of entry 3.6 put the gross saving at
about 18 to 21 % for a 300 ps window on this channel.

4. Slicer
=========

The figures come from the strongarm schematic in its block testbench
(benches/blocks/strongarm.sp) or from development runs of the same cell.

4.1 All decisions to one side
-----------------------------

:Symptom: The first StrongARM decided 0 for +5 mV and for -5 mV.
:Cause: The calibration transmission gate was about 10 kohm at mid-rail, and
   the pair kickback pulled the internal data gate down by 90 mV while INN
   sat on 2 pF.
:Fix: The gates were enlarged (2u/3u), and a matched always-on gate was added
   on the INN side, so both pair gates saw the same series resistance.

4.2 Decision memory through the SR latch
----------------------------------------

:Symptom: With a NAND latch on the StrongARM outputs the previous decision
   won at +5 mV.
:Cause: The NAND inputs loaded the two outputs unequally, depending on the
   state of the latch.
:Fix: Each output was made to drive an inverter and one pull-down, which
   loaded both sides equally before a decision.

4.3 StrongARM too slow at the slow corner
-----------------------------------------

:Symptom: An NMOS StrongARM whose X and Y nodes also took a folded PMOS
   preamplifier needed 735 ps to resolve at ss and 0.5 VDD.
:Cause: Four devices were stacked on 1.14 V, and at mid-rail both latch
   devices sat about 0.15 V above threshold.
:Fix: The cell became a two-stage (double-tail) comparator, in which a
   complementary input stage with the PMOS pair folded onto the NMOS outputs
   feeds a separate latch stage. This gave 440 to 500 ps at ss before the
   trim was added, still above 400 ps.

4.4 Input stage faster than the latch stage at high VREF
--------------------------------------------------------

:Symptom: At 0.65 VDD some decisions were lost (Q never reached 90 %).
:Cause: dn1 and dn2 fell in about 40 ps, before clkb had armed the latch
   stage, so both sides were released together.
:Fix: The NMOS tail was made smaller (1.5u), and the NMOS tails were run from
   clkd, one inverter after clkb.

4.5 Systematic offset from the calibration switch
-------------------------------------------------

:Symptom: The offset at code 0 was -3 to -6 mV.
:Cause: The data gate node carried two switch junctions and the VREF gate
   node one.
:Fix: An off dummy switch was added on the VREF side.

4.6 Trim legs gated by the trim bits at VDD
-------------------------------------------

:Symptom: The slicer stalled, and the trim stepped by 8 mV per unit at
   l = 4u.
:Cause: Legs small enough in current needed l of about 30u, and in triode
   their channel (tens of fF per unit) coupled straight onto dn1 and dn2.
:Status: Abandoned.

4.7 Trim by switched MOS capacitors
-----------------------------------

:Symptom: The range was only +-15 mV, and the steps bent at the major
   carries.
:Cause: With a constant total load, the imbalance was at most one half of
   the trim capacitance. The capacitor lines also bounced through the small
   bit inverters.
:Status: Abandoned.

4.8 Trim legs with source-side switches
---------------------------------------

:Symptom: The threshold jumped by about 16 mV between codes -1 and 0.
:Cause: The switch resistance degenerated the near-threshold legs, so the
   32-unit sign leg lost about half of its current.
:Fix: The switches were placed on the drain side.

4.9 Trim depends on the data history
------------------------------------

:Symptom: The hysteresis of the threshold between a decision after a 0 and
   one after a 1 grew with the code, to about -31 and +49 mV at codes -32
   and +31 (tt, 0.5 VDD). At code 0 it was 1.8 mV.
:Cause: The clocked foot of the legs kicked the bias node vb through about
   350 fF of leg gate every cycle. The 170 kohm bias and a 600 fF decoupling
   capacitor recovered far slower than one cycle, so the leg current
   depended on the recent activity. An ideal 10 pF on vb removed the
   hysteresis.
:Status: Open. Drain-side clock switches with the leg sources held at VSS
   were tried, but charge sharing from the leg buses then moved the code-0
   threshold by more than 40 mV, so they were reverted. Parking both tails
   during precharge did not change the hysteresis.

4.10 Sign-bit step and systematic offset
----------------------------------------

:Symptom: The step from code -1 to 0 was 9.1 mV against 2.3 mV from 0 to +1,
   and code 0 sat at +14 mV (tt, 0.5 VDD).
:Cause: Not found. The sides carried an unequal number of switch junctions (7
   against 6), which accounted for about 2 mV only.
:Status: Open.

4.11 Resolution time at the slow corner
---------------------------------------

:Symptom: The resolution time was 525 to 570 ps at ss against the 400 ps
   limit, with one lost +5 mV decision at 0.5 VDD. tt reached 376 to 417 ps
   and ff 272 to 298 ps.
:Cause: The latch stage regenerated through mid-rail, where both device
   types sat about 0.15 V above threshold at 1.14 V and 105 C. Its time
   constant was about 75 ps against about 40 ps for a bare inverter pair.
   The clkd tail, the trim legs and the tail parking added about 60 ps over
   the untrimmed cell.
:Status: Open.

4.12 Energy
-----------

:Symptom: The cell drew 225 to 310 fJ per decision from its supply, against
   an aim of about 30 fJ.
:Cause: The latch stage drew crowbar current through the hold devices from
   the moment it was armed until dn1 and dn2 fell. The clock inverters drove
   about 20 fF, and alternating data recharged the 15 fF output load every
   decision.
:Status: Open.

4.13 Testbench run time
-----------------------

:Symptom: The first full deck took 6 minutes at tt.
:Cause: ``tran 1p`` also caps the internal step, and about 120 transients ran
   with it.
:Fix: The bisection runs were given 10 ps steps and the timed run 3 ps, with
   fewer bisection steps and ``option noinit``. The deck still took about
   3 minutes per corner, above the 2 minute budget for block benches.

4.14 Resolution time skewed by the slicer's own offset
------------------------------------------------------

:Symptom: At ss and 0.65 VDD one +5 mV decision came out as 0.
:Cause: The systematic offset at code 0 was larger than 5 mV.
:Fix: The deck was made to find the code-0 threshold by bisection at each
   VREF and to step the data by +-5 mV about it, which is the case of a
   calibrated slicer.

5. Strobe receiver
==================

5.1 Self-biased complementary amplifier too slow
------------------------------------------------

:Symptom: The amplifier output followed the IN crossing by 600 to 700 ps, and
   the bias node swung from 0.31 to 0.99 V.
:Cause: The strobe was a large single-ended swing (0.25 to 0.95 V) against
   a static VMID, so the self-biased tails followed the input and the bias
   node had to recover on every edge.
:Fix: The self-biased amplifier was dropped.

5.2 NMOS pair with a tail had no headroom at VMID
-------------------------------------------------

:Symptom: The receiver showed 350 ps of duty-cycle error and a 700 ps falling
   delay.
:Cause: With the inputs at 0.6 V the tail node sat at 49 mV, so the tail was
   in triode. The mirror diode floated up to 0.9 V while the pair was fully
   steered and then had to be pulled back.
:Fix: The receiver became a complementary current comparator with no tail.
   The VMID devices set an NMOS and a PMOS reference current that mirrors
   returned to the output, where they met the currents of the IN devices.

5.3 Trim devices gated by IN added Miller capacitance
-----------------------------------------------------

:Symptom: The comparator output lagged the input by about 100 ps more than
   its own devices explained.
:Cause: Long, narrow trim devices (0.15/5.2 um, 16 units) had their gates on
   IN and their drains on the output, about 50 fF of gate-drain coupling.
:Fix: The trim became current steering from sources gated by VMID, which is
   static.

5.4 Width trim uneven through code 0
------------------------------------

:Symptom: The step from code -1 to 0 was 1 mV against 2 to 7 mV elsewhere,
   and the steps shrank along the code.
:Cause: TRIM4 added width to one side only, so the pair's total width and
   operating point changed with the code.
:Fix: Every weight was steered to one side or the other and never switched
   off. A fixed unit cancelled the half step left at code 00000.

5.5 Trim complement inverters wired backwards
---------------------------------------------

:Symptom: The offset was not monotonic from code 7 to 8.
:Cause: The inverters that make the complement bits had input and output
   swapped, so they drove the TRIM pins.
:Fix: The port order was corrected.

5.6 Weight 16 short of sixteen units
------------------------------------

:Symptom: The step from code -1 to 0 was 1.35 mV against 2.2 mV.
:Cause: All steering switches were one 0.15 um device, so the largest weight
   lost more voltage across its switch than the smallest.
:Fix: Each switch was given a multiplier equal to its weight.

5.7 Rework of strobe_rx
-----------------------

The strobe receiver was reworked after the first lane. Its figures come from
schematic runs by ``signoff sim`` of the block testbench srx_block
(benches/blocks/strobe_rx.sp) and of the bench strobe (benches/strobe.sp),
at the corner named with each.

5.7.1 Design
~~~~~~~~~~~~

The comparator is the first lane's complementary current comparator, but its
reference devices take their gate from a node ``ref`` instead of VMID. A
5-bit R-2R ladder of 100 kohm rppd units sets ``ref`` between two trim rails,
which a divider gated by EN places 0.069 VDD either side of VMID. Because the
divider's midpoint is tied to VMID, the trim stays centred on the ladder's
own mid tap. The ladder moves ``ref`` by VDD/230 a code and the comparator
passes 0.82 of a ``ref`` step to its threshold, which therefore moves by
about VDD/282 a code. The step is set by ratios of like resistors and like
devices, so it holds over process and temperature and follows VDD as the
strobe swing does. The divider draws about 31 uA.

The output swings on VDD and needs no level shifter, because a full-swing VDD
clock drives the delay line's first stage on VREG (0.95 V) with no static
current. That stage switches near VREG/2, which a rising VDD edge reaches
early and a falling one late. The output NMOS is therefore sized to make both
edges cross VREG/2 alike, which leaves a static offset of about +9 mV at
code 0 but almost no duty-cycle error there with a centred strobe. The cell
contains 37 transistors against 44 in the first lane.

5.7.2 Threshold trim
~~~~~~~~~~~~~~~~~~~~

The threshold is found by a DC sweep of IN at each of the 32 codes in
srx_block. It is given against VMID in the table below, one row for each
corner at which srx_block was run.

=================  =========  =========  =========  =========  =========  ======
Corner             Mean step  Least      Largest    Code -16   Code +15   Code 0
                   (mV)       step (mV)  step (mV)  (mV)       (mV)       (mV)
=================  =========  =========  =========  =========  =========  ======
tt                 4.30       3.77       5.28       -60.3      +73.1      +9.1
ss                 4.07       3.54       5.06       -57.5      +68.5      +8.3
ff                 4.45       3.87       5.28       -58.4      +79.6      +12.6
ss, 0 C            4.19       3.59       5.26       -62.5      +67.4      +5.5
ff, 105 C, 1.14 V  3.85       3.27       4.41       -44.4      +74.9      +16.3
=================  =========  =========  =========  =========  =========  ======

The span is 126 mV or more at every corner except ff at 105 C and 1.14 V,
where it is 119 mV. Steps near code 0 are within 0.3 mV of the mean, and the
ends keep up to 1.2 mV because the comparator's gain changes far from
balance. The static window sits above VMID by the output stage's skew, so
what the trim must cover is better read from the duty cycle (section 5.7.3),
where code 0 is close to the centre.

5.7.3 Duty-cycle trim over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench strobe drives the interposer's strobe line from an inverter
stand-in of the transmitter's output stage, with pad_esd and estimated driver
drains at both pads. The stand-in's input is stretched until the far-pad mean
lies 30 mV above VDD/2, the most that the transmitter may leave. VMID comes
from a resistive stand-in of the ladder's mid tap (2.2 kohm and 1.9 pF), and
strobe_rx drives a stand-in of the delay line's first two stages on a 0.95 V
source.

The bench measures the static offset at code 0 by a DC sweep, then the
duty-cycle error at code 0, taken as the high time less half the period at
VREG/2 on OUT. It steps the trim as the logic does, one code at a time until
the error changes sign, and keeps the better of the last two codes. The walk
starts from the code that 5.5 ps a code predicts. This reaches the same code
as a walk from code 0, because the error falls monotonically with the code.
A walk of more than 12 runs fails the bench. The results over 30 mismatch
samples at each corner are given in the table below.

======  ============  ===========  =========  ===========  ==========  ==========
Corner  Offset at     Error at     Trim code  Error after  Error at    Time a
        code 0 (mV)   code 0 (ps)             trim (ps)    stage (ps)  sample (s)
======  ============  ===========  =========  ===========  ==========  ==========
tt      -8.6 to 22.5  34 to 87     5 to 12    3.6          6.1         15.7
ss      -9.1 to 21.8  42 to 118    5 to 12    4.4          14.5        22.4
ff      -4.7 to 27.9  29 to 70     6 to 12    2.6          4.8         14.1
======  ============  ===========  =========  ===========  ==========  ==========

The offset's standard deviation is 7.9 to 8.2 mV and the trim code's 1.8 to
2.0. The error after trim is the worst sample at the delay line's input. The
error at the stage is taken at the output of the delay line's first stage,
which the trim does not aim at and which belongs to the delay line's share of
the 25 ps.

The trim code reaches 12 of 15 with the residue at its limit. A sample three
standard deviations out would need code 14, so the range holds with about
one code to spare on that side and 20 codes on the other.

The crossed corners (ss at 0 C, ff at 105 C and 1.14 V, ss_rbcs and
ff_rwcs) were run outside CI. The bench strobe gave the results in the table
below at these corners, on the nominal devices where the column says so and
over ten mismatch samples otherwise.

=================  =======  ===========  =========  ===========
Corner             Samples  Error at     Trim code  Error after
                            code 0 (ps)             trim (ps)
=================  =======  ===========  =========  ===========
ss, 0 C            nominal  48.8         7          1.1
ss, 0 C            10       22 to 65     3 to 9     2.7
ff, 105 C, 1.14 V  nominal  45.8         7          1.6
ff, 105 C, 1.14 V  10       18 to 63     3 to 9     3.3
ss_rbcs            nominal  72.2         8          1.3
ff_rwcs            nominal  47.2         9          0.2
=================  =======  ===========  =========  ===========

No duty-cycle figure failed at the crossed corners. The tightest figure is
the static trim window at ff, 105 C and 1.14 V, which reaches only 44 mV
below VMID (section 5.7.2), while the duty-cycle search still ends at codes 3
to 9 there.

The logic sees the strobe's duty cycle only through the delay codes of the
even and odd eye edges, one code being 19 ps at tt. To reach the errors
above it must take the middle of the run of trim codes over which the even
and odd edges coincide, not the first code at which they do. A trim code of
5 to 12 is typical with the transmitter's residue at +30 mV.

5.7.4 Threshold moved by 0.82 of the reference step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the R-2R ladder set for 4.17 mV a code, the threshold moved by
   3.44 mV a code (srx_block, tt).
:Cause: At balance the mirror outputs sit at the output trip point while the
   mirror diodes follow ``ref``, and channel-length modulation scales the
   threshold's response to ``ref`` by 0.815 to 0.82 at every corner.
:Fix: The divider ratio was raised by that factor.

5.7.5 Trim range short at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The threshold reached only -57 mV at code -16 (srx_block, ss).
:Cause: The ladder was terminated at VMID, which put code 0 half a step high,
   and the comparator's own +2.9 mV offset added to it.
:Fix: The ladder was terminated at the low rail, so that code 0 sits on VMID,
   and the step was raised to about 4.1 mV at ss.

5.7.6 Leg switches uneven near mid-rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Steps alternated by up to 0.7 mV, worst at the sign bit.
:Cause: The leg switches pass the trim rails near mid-rail with body effect,
   and the 2 and 1 um devices were several kohm, unequal for the PMOS and
   NMOS, against 200 kohm legs.
:Fix: The switches were made 8 and 4 um.

5.7.7 Intrinsic duty-cycle error used a quarter of the trim range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With a centred strobe and no mismatch the duty-cycle error at the
   delay line's input was +23 ps at code 0 (strobe, tt), so the transmitter
   residue and mismatch together reached code +15.
:Cause: The output is judged at VREG/2, and the comparator's falling delay
   was also 18 ps longer than its rising delay.
:Fix: The output NMOS was made 1.8 um. With the +30 mV residue and no
   mismatch the trim then settled on codes 8, 8 and 9 (strobe at tt, ss and
   ff).

5.7.8 Transmitter stand-in too strong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A 100 ohm source gave a far-pad swing of 0.09 to 1.13 V (strobe,
   tt).
:Cause: The first lane's driver has slower edges than a stiff source.
:Fix: An inverter stand-in (12/5 um) gives 0.21 to 1.02 V at tt and 0.30 to
   0.87 V at ss, near the first lane's far-pad shape.

5.7.9 Far-pad mean moved faster than the source's duty cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A stretch of 2 UI times the wanted mean over VDD put the far-pad
   mean at +42 mV instead of +30 mV (strobe, tt).
:Cause: The stand-in's own edge delays change with the stretch.
:Fix: The bench measures the mean twice and corrects the stretch by the
   measured slope, which puts it within 0.1 mV of the target.

6. Delay line and divider
=========================

6.1 Operating point failed with NaN on every node
-------------------------------------------------

:Symptom: gmin and source stepping failed, with NaN on every node, as soon
   as delay_line was in the deck.
:Cause: An idle unit capacitor hung on an off switch only, and the kit's
   compiled transistor model adds no conductance there, so the node had no
   DC path.
:Fix: Each unit was made to tie its idle capacitor low with a small NMOS
   gated by the complement of its code line.

6.2 NMOS-only unit switch made duty-cycle error
-----------------------------------------------

:Symptom: The duty-cycle error was -29 ps at code 32.
:Cause: The unit capacitor only charged to VDD less a threshold, so a unit
   loaded rising and falling edges differently.
:Fix: Every unit was given a CMOS pass gate.

6.3 Six loaded stages lost the strobe at code 63
------------------------------------------------

:Symptom: At code 63 no edges came out after the fourth stage.
:Cause: Eleven units on one node slowed it so far that the next inverter saw
   a partial swing, and the swing shrank further at every stage.
:Fix: The line was rebuilt as eight loaded stages of seven or eight units.

6.4 Intrinsic delay far above its budget
----------------------------------------

:Symptom: The delay from the delay line input to OUT was about 690 ps at
   code 0, on top of about 150 ps in strobe_rx.
:Cause: Each loaded stage carried its off switches, its wire and the next
   gate, about 50 ps, and the spine drivers took four stages into 205 fF.
:Status: Not met. The 0.4 UI budget of the intrinsic strobe path at the slow
   corner was out of reach with eight loaded stages in this process.

6.5 Start-up edge taken for a long delay
----------------------------------------

:Symptom: The bench showed a 46 ps rising step at code 46 and a duty-cycle
   error that jumped from +11 to -16 ps.
:Cause: Once the delay passed one period, the first OUT edge after the
   measured input edge belonged to the first input edge, and that edge left
   a line that had not yet settled.
:Fix: Because OUT started low and followed every input edge, the bench was
   made to pair the second input edge with the second OUT edge.

6.6 div4 power-up state
-----------------------

:Symptom: The divider showed no design failure, and its first transient gave
   the expected divide-by-four and reset behaviour. At the slow and fast
   corners, however, the bench measured a negative duty cycle.
:Cause: The operating point left q2 high at those corners, so CLKDIV fell
   once during reset and the bench counted that edge.
:Fix: The bench was made to take the first CLKDIV fall after the measured
   rise.

7. Reference ladder
===================

7.1 VREF settling measure
-------------------------

:Symptom: The settling time read 159 ns.
:Cause: It was taken as the last crossing of the settled level, which picked
   up the kickback ripple later in the same run.
:Fix: The kickback stand-in was made to start at 100 ns and the bench to take
   the first crossing of the half-step level. A quarter-step figure was
   dropped, because at ss the start of the kickback moved VREF before the
   level was reached.

7.2 VREF span at the resistor corners
-------------------------------------

:Symptom: Codes 0 and 63 sat 3.8 mV inside (ss) or outside (ff) 0.35 and
   0.65 VDD.
:Cause: The rppd end resistance was a fixed 1.35 ohm per end on the 26 um
   unit (21 % of a unit) but only 2 % of the long end resistors, so a
   sheet-resistance corner changed their ratio. The steps stayed equal
   (largest step error 2 uV).
:Status: Accepted, because the shift is less than one step and training
   sweeps the code.

7.3 Transmission gates at mid-rail
----------------------------------

:Symptom: A 10 um / 10 um transmission gate measured 593 ohm at 0.6 V at tt
   and 1.21 kohm at ss.
:Cause: The worst point lay near 0.65 V, where the PMOS was the weaker side.
:Fix: The tap switches were sized from these figures, with the PMOS 1.5
   times the NMOS.

7.4 Rework of vref_ladder
-------------------------

The reference ladder was reworked after the first lane. Its figures come from
schematic runs by ``signoff sim`` of the block testbench ladder_block
(benches/blocks/vref_ladder.sp), at the corner named with each.

7.4.1 Design
~~~~~~~~~~~~

The string has 63 units of about 42 ohm between taps and 73.5 units below
tap 0 and above tap 63, with VMID between two half units in the middle. It
draws 116 to 158 uA. Taps below VDD/2 pass through NMOS switches only and
taps above it through PMOS switches only, so every node of the tree stays on
one side of mid-rail and each switch is a single device. R1 and R0 choose one
tap in four through a 2-to-4 decoder, and R2 to R5 halve the sixteen groups
in a binary tree, so a tap reaches VREF through five 30 um switches. Every
PMOS switch sits in its own well tied to its ladder side. VREF carries 7.8 pF
of cap_cmim and VMID 1.9 pF.

The cell contains 130 transistors against 328 in the first lane. It is plain
static CMOS with a DC path at every node, so it needs no initial condition. A
lane that holds the VREF code from power-up and runs an operating point
starts with VREF and VMID settled and the decoder powered, which removes the
11 mV start-up movement of the first lane.

7.4.2 Results
~~~~~~~~~~~~~

The settling time is the last crossing of the level half a step from the new
code's level after a step between codes 31 and 32. In this step R5 moves
60 ps after the other bits, so the tree passes through code 0 on the way up
and code 63 on the way down. The kickback load draws 8 fC (eight slicers at
1 fC) in a 50 ps edge on every strobe edge, alternately for the even and the
odd group, and returns it over the reset phase. The results of ladder_block
at each corner are given in the table below.

=================  ======  =======  =======  ======  ========  =========  ========  =======
Corner             Code 0  Code 32  Code 63  VMID    Settling  Settling   Kickback  Current
                   (V)     (V)      (V)      (V)     up (ns)   down (ns)  (mV p-p)  (uA)
=================  ======  =======  =======  ======  ========  =========  ========  =======
tt                 0.4199  0.6029   0.7801   0.6000  13.7      10.7       0.94      136
ss                 0.4013  0.5727   0.7387   0.5700  25.6      19.6       0.87      116
ff                 0.4387  0.6330   0.8213   0.6300  7.7       5.9        1.04      158
ss, 0 C            0.3998  0.5727   0.7402   0.5700  56.6      43.6       0.88      118
ff, 105 C, 1.14 V  0.3987  0.5727   0.7413   0.5700  8.2       6.9        1.04      141
ss_rbcs            0.3987  0.5727   0.7413   0.5700  20.3      16.3       1.05      141
ff_rwcs            0.4419  0.6330   0.8181   0.6300  9.8       7.3        0.86      130
=================  ======  =======  =======  ======  ========  =========  ========  =======

The step between codes is 5.72 mV at tt with a largest error of 2.4 uV.
Codes 0 and 63 sit up to 2.3 mV inside or outside 0.35 and 0.65 VDD at the
resistor corners, for the reason given in entry 7.2. The crossed corners (ss
at 0 C, ff at 105 C and 1.14 V, ss_rbcs and ff_rwcs) were run outside CI,
and no settling or kickback figure failed there. The tightest is the
settling at ss and 0 C (57 ns against 100 ns).

7.4.3 PMOS switches nearly off at mid-rail at the slow corner and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After the step from code 31 to 32, VREF had not reached the
   half-step level by 115 ns, and each 40 um PMOS switch dropped 0.7 mV at a
   fraction of a microampere (ladder_block, ss, 0 C).
:Cause: With its well at VDD a PMOS passing 0.57 V has 0.57 V of reverse body
   bias, and a 10 um device measured 10.4 kohm there against 2.6 kohm for
   the NMOS.
:Fix: Every PMOS switch was placed in its own well tied to its ladder side,
   which brings a 10 um device to 2.6 kohm, and every switch was made 30 um.

8. Deserialiser
===============

8.1 deser4 clock energy
-----------------------

:Symptom: The first deser4 was correct at every clock case, but it drew
   0.47 pJ per word (117 fJ/b) at tt.
:Cause: It shifted D through four master-slave flip-flops on the falling CLK
   edge and loaded four output flip-flops from a clock gated by the retimed
   CLKDIV, so six flip-flops took the 640 MHz clock on both phases.
:Fix: The shift register was replaced by four capture latches opened in turn
   by the two-bit state that retimes CLKDIV, so only two flip-flops and one
   gate input saw the full-rate clock. Energy fell to 0.28 pJ per word
   (69.5 fJ/b) at tt with the same error count and stable window.

8.2 CLKDIV delay chain too slow
-------------------------------

:Symptom: Four long-channel inverters (l = 0.39 um), meant to delay CLKDIV by
   about 0.2 ns before the retiming flip-flop, gave 360 to 385 ps at tt. This
   left only about 100 ps of setup at t_div = 300 ps and less at ss, and
   their slow edges cost more energy.
:Cause: Each long-channel inverter took 90 to 96 ps against the 50 ps
   planned.
:Fix: Six minimum inverters (167 ps at tt) replaced them, which centred the
   retimed edge in the gap between CLK edges for both slicers.

8.3 Latch race at the word load
-------------------------------

:Symptom: A hold race of about one flip-flop delay appeared at the word load.
:Cause: With every capture latch enabled by its state alone, the latch for
   state 00 opened on the same CLK edge that ended state 01 and loaded the
   output register.
:Fix: That latch was also gated by the high half of CLK, so it opened half a
   CLK period after the load.

8.4 Testbench run time
----------------------

:Symptom: The deser4 bench took 8 to 10 minutes.
:Cause: ``tran`` with a 5 ps step forces a 5 ps maximum step.
:Fix: The step was raised to 20 ps, which took about 4 minutes.

8.5 Kit models reloaded for every clock case
--------------------------------------------

:Symptom: Stepping the clock cases with ``alterparam`` reloaded the kit models
   for every case.
:Cause: ``alterparam`` takes effect through ``reset``, which reloads the
   models.
:Fix: The bench was given one copy of the cell for each clock case instead.

9. Lane
=======

9.1 Port names taken as digital nets in the stand-ins
-----------------------------------------------------

:Symptom: The global ``hi`` net was driven to 2.95 V, and the strobe receiver
   stand-in could not switch.
:Cause: The first behavioural stand-ins named their XSPICE digital nets after
   the ports (d0, rec, oe, up, q). ngspice is not case-sensitive, so a port
   and an event net became one node.
:Fix: Every digital net of a stand-in was given its own name.

9.2 XSPICE stand-ins left nets unknown
--------------------------------------

:Symptom: 24 of 222 bits at the far pad were wrong although every cell was
   behavioural.
:Cause: The XSPICE serialiser and recycle-pulse stand-ins passed unknown
   states through their delays.
:Fix: They were rewritten with analog switches and B-sources, after which the
   behavioural lane closed with no error.

9.3 Transmission-line delays stalled the run
--------------------------------------------

:Symptom: The delay run stalled near 17 ns with no progress for minutes.
:Cause: The recycle-pulse stand-in made its 25, 275 and 300 ps delays with
   ideal transmission lines.
:Fix: RC delays with a threshold replaced them.

9.4 Subcircuit multiplier rejected
----------------------------------

:Symptom: ``m=5`` on a strongarm instance failed with "Mismatch: 0 formal but
   1 actual params".
:Cause: ngspice passes m to the nested subcircuits, which take no parameters.
:Fix: The other pins' slicers and deserialisers were represented by their
   measured clock-pin capacitance and a kickback capacitor from each clock to
   VREF.

9.5 Operating point of the transistor lane
------------------------------------------

:Symptom: The transient operating point of the whole transistor lane failed
   after gmin and source stepping.
:Cause: Not recorded.
:Fix: Every supply and control source was made to ramp up from 0 V in the
   first 200 ps, so the operating point was all zeros and the lane powered up
   as a die does. The div4 reset and the preamble then brought the state in
   order.

9.6 A warning taken for a fault
-------------------------------

:Symptom: The bench's log check failed the VREF run on "singular matrix".
:Cause: ngspice prints this as a warning before gmin stepping converges.
:Fix: The check was made to fail on errors, a failed operating point, a
   failed measure or a stalled time step, and a test was added that keeps the
   warning from failing a run.

9.7 Transmit data window
------------------------

:Symptom: Only 0.5 UI of hold was left at ser4's CK180 capture.
:Cause: The first lane decks changed D0..D3 1.5 UI before CK0.
:Fix: The data was made to change on CK0 rising, two UI from the capture
   edge on both sides, and a group left ser4 one phase period after its
   capture.

9.8 Run time
------------

:Symptom: A 6 ns slice of the first transistor lane took 90 s.
:Cause: The slice took 652 time points, 2,235 iterations and 75 s of device
   loading for about 4,100 PSP devices. This was about 8 us per device
   evaluation, the same as a plain ring oscillator of the kit's devices on
   this machine.
:Fix: The other seven pins' slicers and deserialisers became measured
   stand-ins, the aggressors were fed at recpulse from sources timed as
   ser4's outputs, and the three delay codes were made to share one run.

9.9 Reference still charging when the data started
--------------------------------------------------

:Symptom: The first whole transistor lane (tt, delay code 28, run by hand
   from the lane script in 39 minutes) compared 149 bits with 9 errors on
   the odd slicer. VREF averaged 0.515 V instead of 0.597 V over the data.
:Cause: The ladder's 59 pF of decoupling charged through about 1 kohm from
   power-up and had not settled by the end of the preamble. The far-pad eye
   of that run was 0.63 UI at 0.6 V and 0.485 UI at 0.515 V.
:Fix: The lane was made to start VREF and VMID at the levels measured for
   the chosen code, as a die does whose reference settled before the burst.

9.10 Strobe lost at code 63
---------------------------

:Symptom: The delay run stepped the code from 0 to 32 to 63. At code 63 the
   delayed strobe stopped toggling, both after the step and with code 63
   held from power-up, although the delay-line testbench reaches code 63.
:Cause: In the lane the far-pad strobe swung from about 0.25 to 1.08 V,
   centred about 65 mV above VMID, and strobe_rx gave a high time of about
   1.1 ns and a low time of about 0.45 ns. The eight loaded stages at code 63
   swallowed the short low pulse. The duty-cycle error came from the
   transmitter, whose pull-up and pull-down turned on at different times
   after the recycle window.
:Status: The lane was made to measure codes 0, 16 and 32 and choose among
   them, and the fault stayed open (strobe_dcd).

9.11 Swapping stand-ins for transistors
---------------------------------------

:Symptom: The lane was first closed on behavioural stand-ins of all ten cells
   with no error (146 bits, far-pad eye 0.84 UI), and the transistor cells
   were then put in one at a time. pad_esd (eye 0.82 UI) and dq_driver
   (0.80 UI) closed with no error. The run with ser4 alone added, and the one
   with recpulse and strongarm added, stopped at the 30-minute limit.
:Cause: The stand-ins' switches and B-sources slowed the solver badly beside
   transistor edges.
:Status: The run with ser4 and recpulse together closed with no error and an
   eye of 0.655 UI, the drop coming from the transistor driver's late
   turn-on. The remaining cells went into the whole transistor lane
   together.

9.12 Far pad centred above mid-rail
-----------------------------------

:Symptom: At ss the lane stopped in its delay run, because the far-pad strobe
   swung from 0.40 to 1.05 V and never fell below VMID (0.57 V), so
   strobe_rx had nothing to switch on. At tt the same waveform sat about
   65 mV above VMID.
:Cause: The driver bench showed the store at 0.77 to 0.98 V (mean 0.885 V at
   tt) instead of near mid-rail. The PMOS switch of the falling edges
   delivered more charge to the store than the NMOS switch of the rising
   edges took from it, so the store climbed until the two balanced. Each
   rising edge then got a large lift and each falling edge a small one, the
   pad's mean moved up, and the strobe's high time grew. The cause lay in
   dq_driver and recpulse together (switch strengths and pulse widths per
   direction).
:Status: No fix was made in this release, and the rows at the slow corner
   stayed open.

9.13 Odd-slicer errors at typical
---------------------------------

:Symptom: The whole transistor lane at tt (CI run of this release) compared
   149 bits. The even slicer made no error in 74 and the odd slicer 6 errors
   in 75.
:Cause: The far-pad eye was 0.64 UI wide at VREF (0.610 V), but its
   crossings lay near 0.75 V, so the strobe that clocks the slicers had the
   duty-cycle error of entry 9.12. The rising delayed strobe (even slicer)
   sat mid-eye, and the falling one (odd slicer) landed late. The same lane
   at ff, whose store sat lower (0.60 to 0.85 V), made no error in 142 bits
   with a 0.81 UI eye.
:Status: The fix lay in the store balance of the driver, and after it in
   the strobe_rx trim step of bring-up. The row stayed open.

10. Testbenches and tools
=========================

10.1 Inline comments after device lines
---------------------------------------

:Symptom: The ser4 and recpulse netlists stopped with "unknown parameter (*)"
   on every device line, the first pad_esd deck stopped with "no .subckt
   mid-rail", and the strongarm deck read the size comments as extra device
   parameters.
:Cause: ngspice takes ``*`` as a comment only at the start of a line, so the
   words of a comment after a device were read as parameters, nodes or a
   subcircuit name.
:Fix: The reasons beside the devices were written after ``$`` and a space.

10.2 Supply parameter overridden by the deck
--------------------------------------------

:Symptom: A deck that set ``.param vdd=1.2`` ran every corner at 1.2 V.
:Cause: signoff writes its own ``.param vdd`` first and keeps the deck's
   parameter lines, so the later one wins.
:Fix: The decks were made to take vdd from the configuration only.

10.3 Vectors lost between runs
------------------------------

:Symptom: In the serialiser and recycle-pulse testbench every figure computed
   before ``reset`` printed empty. In the control loops of the strobe
   receiver, delay-line and divider benches, vectors vanished once an
   analysis had run.
:Cause: A ``let`` vector belongs to the plot of the run that made it. After
   ``op``, ``tran`` or ``linearize`` the vectors of another plot are not
   visible.
:Fix: Constants were created in the const plot first and written as
   const.name, figures were printed before the next run, and the one figure
   carried over was kept in a shell variable. The loops kept their results in
   a plot of their own and read each run's measures through the run's plot
   name.

10.4 Relational operators in let
--------------------------------

:Symptom: ``let ... = -1e15*eq*...`` failed to parse in the strongarm deck,
   ngspice rejected ``let x = a < b`` in the strobe receiver, delay-line and
   divider decks, and ">" and "<" in a let line wrote files.
:Cause: ``eq`` is a relational operator in the control language, and ">" and
   "<" in a let line are read as redirections.
:Fix: The vector named eq was renamed, and the decks used gt, lt, ge and le,
   if blocks or modular arithmetic instead.

10.5 Expression passed to alter
-------------------------------

:Symptom: ``alter`` did not accept an expression.
:Cause: ``alter`` takes a number, not an expression.
:Fix: The value was computed with ``let`` and passed as ``$&name``.

10.6 print with several expressions
-----------------------------------

:Symptom: On the channel bench ``print -db(vf) -db(sf)`` printed 3.64 dB.
:Cause: ngspice read the two expressions as one difference.
:Fix: Each figure was computed with ``let`` and printed by name.
