.. ============================================================================
.. design_notes.rst       design failures with their causes and fixes
.. ============================================================================

==========================
isocharge-dq design notes
==========================

Every design failure met while the first lane was built is kept here with
its cause and its fix. Figures come from schematic runs at the corner
named, with the kit's models, unless a note says otherwise.

1. Channel
==========


Stand-in fit missed the window
------------------------------

With rpm fitted on the development stand-ins (a 270 fF capacitor), the first
run with the real far-pad cells gave 2.06 dB at 640 MHz. The measured load was
274.5 fF, and a further 0.035 dB came from the far pad's conductance at
640 MHz (about 21 uS), which a capacitor model cannot show. An AC run of each
cell alone at mid-rail placed almost all of it in the two slicer inputs. The bench now prints far_g_us beside far_cap_ff, and channel/fit_rpm.py
loads its ladder model with both, which leaves no offset against the bench.

Far-pad load moved under the fit
--------------------------------

A strongarm revision raised the far-pad capacitance from 274.5 fF to 295.9 fF
between two runs, which moved the loss from 2.00 dB to 2.12 dB and out of the
window. rpm must be refitted from the bench log whenever a far-pad cell
changes (python3 channel/fit_rpm.py --log RUN_LOG --write), and the fit now
rewrites the note in interposer.spice with the load it used.

Slicer clock bias
-----------------

With both slicer clocks held low the far pad measured 297.4 fF and 22.7 uS.
A slicer input in evaluation loads the pad more than one in reset (at typical
23.7 fF and 21.5 uS against 17.9 fF and 10.5 uS), and both clocks high would
have added about 0.1 dB. The even and odd slicers run on antiphase clocks, so
the bench now holds one in evaluation and one in reset, and rpm was refitted
to 77.2 ohm/mm on 303.2 fF and 33.7 uS.

Slow transient
--------------

The first bench ran 2.5 ns of transient at 1 ps steps and took about 100 s at
tt. The three crossings are over by about 0.6 ns even at ss, so the run was
cut to 1.2 ns. When the near pads were given their own receiver and Hi-Z
driver as well, the run grew to 90 s at 2 ps steps, and 5 ps steps brought it
back to about 50 s while moving each t50 by less than 0.5 ps.

ngspice repeats the last time point
-----------------------------------

pulse_error rejected the ladder's transient because ngspice wrote the stop
time twice. Repeated time points are now accepted, and only time that runs
backwards is rejected.

print with several expressions
------------------------------

``print -db(vf) -db(sf)`` was read as one difference and printed 3.64 dB.
Each figure is now computed with ``let`` and printed by name.

2. Serialiser and recycle-pulse generator
=========================================


Each note gives the symptom, the cause and the fix. All figures are from the
schematic with the kit's models.

1. Netlist would not parse
--------------------------

Symptom: ngspice stopped with "unknown parameter (*)" on every device line.

Cause: a ``*`` after the device parameters is not a comment in ngspice.

Fix: the sizing comments beside the devices use ``$``.

2. First recpulse window was 1.4 ns at the middle code
------------------------------------------------------

Symptom: the window came out at 1.43 ns and the pulse at 1.07 ns at code 3
(tt), about five times the target, with 234 ps from DCUR to the first output
edge.

Cause: the sizing assumed a minimum inverter of about 3 ps/fF and a 0.5 fF
load unit. A characterisation deck gave 22 ps for a fan-out-of-one minimum
inverter, about 8 ps/fF, and 1.9 fF for the 0.3/0.3 um NMOS and PMOS load
pair. A starved inverter with 0.5 um series devices added a further factor of
three.

Fix: the delay line was rebuilt as two 2.5x to 3x inverters, each with its
own switched load, and the sizes were set from simulation rather than from
hand estimates.

3. Transmission-gate load switches gave too little range
--------------------------------------------------------

Symptom: with a bank of seven units behind transmission gates, the fixed load
was nearly as large as the switched load at code 3.

Cause: the drains of the seven off switches sit on the delay node.

Fix: the load units are MOS gates on the node whose channels are tied to the
code lines (NMOS channel at PWB, PMOS channel at PW). An enabled 0.15/1 um
pair adds 2.6 fF and a disabled one leaves 0.7 fF, with no junction on the
node.

4. Gap stages in series with the window were too slow and too costly
--------------------------------------------------------------------

Symptom: a separate switched 25 ps stage for each gap gave 55 to 75 ps gaps,
and a stage fast enough for 25 ps needed a 3x to 4x inverter driving about
11 fF at each of three nodes.

Cause: the load needed for a 0.65x to 1.5x range makes a fast stage large.

Fix: the switch pulse is taken from the same open and close taps as the
window, and every output gate releases fast and asserts about 30 ps late.
The gaps then follow the corner but not the PW code.

Status: the stacked assert devices speed up more than the rest at ff, so the
gaps shrink to about 0.63x of their tt value. With a 25 ps skew they were
below 20 ps at ff, so the skew was raised to 29 to 36 ps at tt, which costs
about 10 ps of pulse at code 3. In the block testbench at ff (code 7, DCUR
from ser4) the gaps at the recpulse outputs are still 18.7 ps (rising, open
end) and 17.8 ps (falling, close end). Gaps that scale with the code need a
switched 25 ps stage at each end of the delay line, about 3x inverters into
11 fF each.

5. Open and close taps out of step
----------------------------------

Symptom: open_t trailed open_c by 25 ps on a rising DCUR and 48 ps on a
falling one, and close_t led close_c by 23 to 37 ps. One gap was negative.

Cause: the two-inverter path started with a minimum inverter driving a 3x
stage and three gate inputs, while the one-inverter path had one input.

Fix: the first inverter of each two-inverter path is 2x, the heavy tap is on
the two-inverter path, and the light tap carries an NMOS gate load
(XMS3, XMC3) sized to bring the taps within 6 ps.

6. Rising and falling windows differed by 25 ps
-----------------------------------------------

Symptom: 299 ps for a rising edge against 324 ps for a falling one.

Cause: the NMOS of the first delay inverter was weak against its PMOS with
the MOS load bank, so a falling transition crossed the line later.

Fix: the delay inverters were balanced separately (0.55/0.8 um and
0.5/0.9 um), which leaves 301 and 307 ps in the block testbench.

7. Gaps shrank when DCUR came from the serialiser
-------------------------------------------------

Symptom: the opening gap fell from 26.5 to 22.6 ps in the block testbench.

Cause: the DCUR edge from ser4 is slower than the 50 ps bench source used for
tuning, and the one-inverter and two-inverter paths of the open splitter
respond differently to the slope.

Fix: tuning was repeated with DCUR driven by an inverter of the serialiser's
output size from a 150 ps edge, and XMS3 was resized.

8. Phase drive energy integrated to zero
----------------------------------------

Symptom: the energy delivered by the four phase sources came out at
-7e-6 pJ/b.

Cause: a ramp source through 100 ohm takes back on its falling edge what it
gave on the rising one, because the edge is far slower than the RC.

Fix: the phase drive is counted as a CMOS buffer would draw it, the positive
charge into the phase pins times VDD.

9. Figures lost after the second run of the testbench
-----------------------------------------------------

Symptom: every figure computed before ``reset`` printed empty.

Cause: ``let`` vectors belong to the plot of the run that made them.

Fix: constants live in the const plot, figures are printed before the next
run, and the one figure carried over is kept in a shell variable.

10. Spurious windows reported where the bit repeats
---------------------------------------------------

Symptom: four boundaries without a transition showed UP or DN at 0.52 V.

Cause: the check started at the phase edge, but a window ends about 0.73 ns
after its own phase edge (215 ps in ser4, 190 ps to the window start in
recpulse, then the window), so the end of the previous window was still
rising.

Fix: the quiet check runs from a quarter UI after the boundary for one UI.

11. PW range narrower than planned
----------------------------------

Symptom: at tt the window runs from 0.72x (code 0) to 1.35x (code 7) of the
code 3 value, against the planned 0.65x to 1.5x.

Cause: the delay inverters were made stronger to bring the code 3 window down
to 300 ps, which shortens the switched part relative to the fixed splitter
and gate delays.

Status: the range still reaches 300 ps at both extremes (ss code 0 gives
301 and 319 ps, ff code 7 gives 318 and 301 ps), but with no margin. A larger
bank with stronger delay inverters would widen it at some cost in energy.

12. DN output moved by 30 ps with the revised dq_driver
-------------------------------------------------------

Symptom: with the dq_driver revision that adds a side delay on DN, the PW
sweep at tt showed the rising open gap at 0.8 ps and the falling close gap at
58 ps at the recpulse outputs, and the falling window 46 ps longer than the
rising one.

Cause: the new DN input (a delay element and a 1/3 um NAND) is about 10 fF,
twice the other three inputs, and the DN output NOR2 was sized for about
4.5 fF.

Status: recpulse was left as tuned against the previous dq_driver inputs
(UP about 2.5 fF, DN, SWN and SWPB about 4.5 fF), because the dq_driver skew
is being set against these outputs. A stronger DN output stage tried once
(NOR2 0.9/2.2 um, NAND2 0.6/0.9 um) misaligned the open taps by up to 12 ps
and was withdrawn. The DN input load and the DN output stage must be settled
together.

3. Driver and pad
=================

-------------------------------------
dq_driver, pad_esd and driver bench
-------------------------------------

1. Design failures
------------------

Each entry gives the symptom, the cause and the fix. All runs are schematic
runs at tt (1.20 V, 27 C) unless a corner is named.

1.1 Inline comments broke the pad netlist
-----------------------------------------
The first pad_esd deck stopped with "no .subckt mid-rail". A size comment
was written after the device with ``*``, which ngspice only takes at the start
of a line, so the comment words were read as nodes and a subcircuit name. The
reason comments now follow ``$``.

1.2 Negative gaps at the gates with plain inverter chains
---------------------------------------------------------
The first driver (inverter chains, PG path three stages, the others two) gave
gaps of -70 ps (PMOS switch against PG), -26 ps and -9 ps with a stand-in
stimulus whose switch pulse sat 25 ps inside the window at 50 %. The pull-up
path has one inversion more, so PG turned off one stage late, and the 10 %
off criterion costs about 0.4 of each gate edge (35 to 80 ps edges here) on
both sides of a gap. The parity cannot be matched with inverters, so the
paths were given turn-on skew instead (1.3 to 1.5).

1.3 Weak turn-on devices starved the switch
-------------------------------------------
Skewing every stage with weak turn-on devices (attempts 2 and 3) gave gaps of
14 to 36 ps but turn-on delays of up to 290 ps at PG, a PMOS switch that
conducted for about 120 ps and a store that settled at 0.38 to 0.43 V. The
saving fell to -1 to 3 %. Weak devices slow the whole on-edge, not only its
start, so the conduction time was lost with the gap.

1.4 Side delays on every path cost more than they bought
---------------------------------------------------------
Break-before-make NAND and NOR stages with a side delay on every turn-on edge
(attempts 4 to 7) held the gaps at 23 to 48 ps but raised pre-drive and
switch drive by up to 0.044 pJ/b. With the real recpulse (attempt 7) the
switch pulse at the gates shrank to 147 ps (NMOS) and 112 ps (PMOS) inside a
345 ps window, because recpulse already asserts its outputs late and slowly
(SWN rises in 100 to 230 ps) and the side delays added their own 40 to 60 ps.
The saving was -1.9 % on the full bench. The side delays were removed from
the switch paths and kept on the pull-down only.

1.5 Slow recpulse edges used as skew
------------------------------------
recpulse releases fast and asserts slowly. The first stage of each path now
has a skewed threshold (high for UP and SWPB, raised for SWN), so the slow
assert edge is seen early on the switch and late on the output devices. This
lengthened the switch pulse at the gates by about 90 ps and raised the saving
of the quick bench from 2.5 % to 5.5 % (attempts 8 and 9). Too much skew
(sng_n 3, spg_p 6) gave gaps of -30 ps, so the sizes were backed off until
the least gap in the gap deck was 32 ps.

1.6 Switch resistance at mid-rail
---------------------------------
A DC run at tt gave, per 10 um, 892 ohm for the NMOS and 1860 ohm for the
PMOS with both terminals near 0.6 V, and 3.8 mA (NMOS, pad at 0 V, store at
0.6 V) falling to 0.19 mA with the pad at 0.5 V. The charge sharing
therefore stalls as the pad nears the store, and 100 to 150 ohm at mid-rail
would need 60 to 90 um of NMOS and about 150 um of PMOS, whose gate charge
alone costs more than the sharing saves. The switch is 16 um NMOS and 32 um
PMOS, about 170 ohm and 280 ohm at the middle of their sharing ramps.

1.7 Ideal gate drive bounds the saving
--------------------------------------
A development deck with ideal PWL sources on the four gates (no pre-drivers,
16/32 um switch, 36/16 um output devices, same channel and far-pad loads)
gave a gross load saving of 18.2 % on a full PRBS7 period with 50 ps of dead
time and a 200 ps pulse, 21.5 % (first 32 PRBS7 bits) with 25 ps and 250 ps,
21 % with a 32/64 um switch, 15 % with 8/16 um, and 24.6 % with a 400 ps
window and a 350 ps pulse. The switch gates alone cost about 0.025 pJ/b
(5 % of the driver energy), so the 15 % row cannot be met at a 300 ps window
with this channel (332 ohm, provisional 83 ohm/mm) even with ideal gate
drive. These runs used ideal sources and are not attempts on the cell.

1.8 Bench run time
------------------
The first bench, with a real idle driver and two slicers at each of the three
far pads and a 5 ps step limit, ran at about 9 s per UI on the shared
machine. The quiet aggressors' far pads now carry a capacitor stand-in equal
to the idle driver and two slicer inputs (measured by AC in the same run,
98 fF at tt), and the step limit is 20 ps, which brought both runs to
8.5 minutes in all.

1.9 Gate intervals mis-paired on a sample at the threshold
----------------------------------------------------------
The first version of the interval finder took the state after a crossing
from the sample found by ``searchsorted``, which is the crossing sample itself
when a sample lies exactly on the threshold. The unit test on a ramp with a
sample at 10 % caught it. The state is now taken from the sample pair of each
crossing.

1.10 Plain inverters on the switch inputs moved recpulse's edges
----------------------------------------------------------------
Replacing the stacked first stages of the switch paths by plain inverters of
the same drive cut the load on SWN and SWPB by about two thirds. recpulse's
outputs then asserted faster, the PMOS switch turned on 30 ps before PG was
off (gap -33 ps, attempt 10) and the store climbed to 0.83 V. The stacked
stages were restored (dq_driver_invn and dq_driver_invp), because the gap
depends on the edge rate that recpulse delivers into this load.

1.11 NMOS switch gap at the fast corner
---------------------------------------
With the recpulse gap deck (DCUR from a PWL source, lumped far end) the
NMOS switch came within 16 ps of NG at ff while tt and ss held 32 to 34 ps.
The NMOS stack of the SWN input stage was narrowed from 0.8 um to 0.6 um,
which gave 24 ps at ff, 36 ps at tt and 34 ps at ss in that deck. The full
bench reads about 6 ps less than the gap deck at tt, so ff is not shown to
hold 20 ps.

2. Attempts at the recycling saving
-----------------------------------

The saving is (E_off - E_on) / E_off over the driver's VDD, VDDPRE and VDDSW,
REC high against REC low. Output devices 36 um PMOS and 16 um NMOS, switch
16 um NMOS and 32 um PMOS, store 2 x 35 x 35 um cap_cmim and keeper
2 x 200 kohm rppd in every attempt. Energies are in pJ/b.

The benches used are the following.

================  ===================================================================
Bench             Content
================  ===================================================================
stand-in 16+32    dev deck, PWL stand-ins for recpulse (30 ps edges, window 300 ps,
                  pulse 250 ps, 25 ps at 50 % each side), 16 UI preamble, first 32
                  PRBS7 bits, real far-pad cells on all three lines
quick 24+48       benches/driver.py with the real ser4 and recpulse, PW 3, shortened
                  to a 24 UI preamble and 48 PRBS7 bits
full              benches/driver.py as committed, 64 UI preamble, one PRBS7 period
================  ===================================================================

The attempts are listed below in the order they were run.

=== ============== =============================================== ======= ================== ================== ======== ========
 #  Bench          Change                                          Saving  On load/pre/sw     Off load/pre/sw    Store V  Gap ps
=== ============== =============================================== ======= ================== ================== ======== ========
 1  stand-in 16+32 inverter chains, final stages skewed              8.8 % 0.251/0.036/0.027  0.308/0.037/0.000  0.52     -70
 2  stand-in 16+32 every stage skewed, weak turn-on                  3.0 % 0.250/0.039/0.030  0.290/0.040/0.000  0.43      14
 3  stand-in 16+32 NAND/NOR with side delay on every path           -1.1 % 0.241/0.054/0.034  0.271/0.055/0.000  0.38      36
 4  stand-in 16+32 as 3, PG path without side delay, larger input    0.7 % 0.258/0.064/0.043  0.304/0.065/0.000  0.46      48
 5  stand-in 16+32 as 4, all gate stages down-sized                  3.4 % 0.262/0.045/0.030  0.303/0.046/0.000  0.45      26
 6  stand-in 16+32 as 5, shorter PMOS side delay, weaker PG on       3.9 % 0.259/0.039/0.032  0.305/0.040/0.000  0.50      34
 7  full, PW 3     attempt 5 cell as first committed                -1.9 % 0.384/0.061/0.043  0.418/0.062/0.000  0.39      35
 8  quick 24+48    side delay on the pull-down only                  2.5 % 0.299/0.053/0.034  0.342/0.054/0.000  0.54      19
 9  quick 24+48    as 8, skewed first-stage thresholds               5.5 % 0.278/0.055/0.032  0.329/0.055/0.000  0.66      15
 10 full, PW 3     attempt 9 sizes, plain inverters on SWN, SWPB      1.4 % 0.341/0.068/0.037  0.384/0.068/0.000  0.83     -33
 11 full, PW 3     stacked SWN and SWPB stages restored              0.3 % 0.345/0.068/0.038  0.384/0.068/0.000  0.82      26
 12 full, PW 3     as 11, SWN stack 0.6 um (committed cell)         -1.3 % 0.352/0.068/0.038  0.384/0.068/0.000  0.89      30
=== ============== =============================================== ======= ================== ================== ======== ========

Attempts 1, 9 and 10 are not valid designs because their gaps are below
20 ps. recpulse drew 0.047 to 0.051 pJ/b with REC high and 0.039 to
0.041 pJ/b with REC low in the full runs. The best valid full-bench result
is 0.3 % (attempt 11), and the committed cell gives -1.3 % (attempt 12). The
row recycle_saving (15 %) is not met. The gross load saving of the full runs
is 8 to 10 %, against a switch drive of 0.037 to 0.043 pJ/b (8 to 9 % of the
driver energy), and the ideal-drive bound of 1.7 puts the gross saving at
about 18 to 21 % for a 300 ps window on this channel.

4. Slicer
=========


Each note gives the symptom, the cause and the fix. All figures come from the
schematic of strongarm in the block testbench benches/blocks/strongarm.sp or
from development runs of the same cell at the named corner.

Testbench
---------

Supply parameter overridden by the deck
   Symptom: a deck that sets ``.param vdd=1.2`` ran every corner at 1.2 V.
   Cause: signoff writes its own ``.param vdd`` first and keeps the deck's
   parameter lines, so the later one wins.
   Fix: the deck never sets vdd.

Inline comments after device lines
   Symptom: ngspice read the size comments as extra device parameters.
   Cause: ``*`` only starts a comment at the start of a line.
   Fix: inline comments use ``$``.

Measure named ``eq``
   Symptom: ``let ... = -1e15*eq*...`` failed to parse.
   Cause: ``eq`` is a relational operator in the control language.
   Fix: the vector was renamed.

Run time
   Symptom: the first full deck took 6 minutes at tt.
   Cause: ``tran 1p`` also caps the internal step, and about 120 transients
   ran with it.
   Fix: 10 ps steps for the bisection runs, 3 ps for the timed run, fewer
   bisection steps and ``option noinit``. The deck still takes about
   3 minutes per corner, above the 2 minute budget for block benches.

Resolution time skewed by the slicer's own offset
   Symptom: at ss and 0.65 VDD one +5 mV decision came out as 0.
   Cause: the systematic offset at code 0 was larger than 5 mV.
   Fix: the deck finds the code-0 threshold by bisection at each VREF and
   steps the data +-5 mV about it, which is the case of a calibrated slicer.

Circuit
-------

All decisions to one side
   Symptom: the first StrongARM decided 0 for +5 mV and for -5 mV.
   Cause: the calibration transmission gate is about 10 kohm at mid-rail.
   The pair kickback pulled the internal data gate down by 90 mV while INN sat
   on 2 pF.
   Fix: larger gates (2u/3u) and a matched always-on gate on the INN side, so
   both pair gates see the same series resistance.

Decision memory through the SR latch
   Symptom: with a NAND latch on the StrongARM outputs the previous decision
   won at +5 mV.
   Cause: the NAND inputs load the two outputs unequally, depending on the
   state of the latch.
   Fix: the outputs now drive an inverter and one pull-down each, which load
   both sides equally before a decision.

StrongARM too slow at the slow corner
   Symptom: 735 ps at ss, 0.5 VDD, with an NMOS StrongARM whose X and Y
   nodes also took a folded PMOS preamplifier.
   Cause: four devices stacked on 1.14 V, and at mid-rail both latch devices
   sit about 0.15 V above threshold.
   Fix: the cell became a two-stage (double-tail) comparator. A complementary
   input stage with the PMOS pair folded onto the NMOS outputs feeds a
   separate latch stage. This gave 440 to 500 ps at ss before the trim was
   added, still above 400 ps.

Input stage faster than the latch stage at high VREF
   Symptom: at 0.65 VDD some decisions were lost (Q never reached 90%).
   Cause: dn1 and dn2 fell in about 40 ps, before clkb had armed the latch
   stage, so both sides were released together.
   Fix: the NMOS tail is smaller (1.5u) and the NMOS tails run from clkd, one
   inverter after clkb.

Systematic offset from the calibration switch
   Symptom: -3 to -6 mV offset at code 0.
   Cause: the data gate node carries two switch junctions, the VREF gate node
   one.
   Fix: an off dummy switch on the VREF side.

Trim legs gated by the trim bits at VDD
   Symptom: the slicer stalled, and an 8 mV step per unit at l = 4u.
   Cause: legs small enough in current need l of about 30u, and in triode
   their channel (tens of fF per unit) couples straight onto dn1 and dn2.
   Fix: abandoned.

Trim by switched MOS capacitors
   Symptom: range of only +-15 mV, and steps that bent at the major carries.
   Cause: with a constant total load, the imbalance is at most one half of
   the trim capacitance. The capacitor lines bounced through the small bit
   inverters.
   Fix: abandoned.

Trim legs with source-side switches
   Symptom: a jump of about 16 mV between codes -1 and 0.
   Cause: the switch resistance degenerated the near-threshold legs, so the
   32-unit sign leg lost about half of its current.
   Fix: the switches sit on the drain side.

Trim depends on the data history (open)
   Symptom: hysteresis of the threshold between a decision after a 0 and
   after a 1 grows with the code, to about -31 and +49 mV at codes -32 and
   +31 (tt, 0.5 VDD). At code 0 it is 1.8 mV.
   Cause: the clocked foot of the legs kicks the bias node vb through about
   350 fF of leg gate every cycle. The 170 kohm bias and a 600 fF decoupling
   capacitor recover far slower than one cycle, so the leg current depends on
   the recent activity. An ideal 10 pF on vb removed the hysteresis.
   Tried: drain-side clock switches with the leg sources held at VSS. Charge
   sharing from the leg buses then moved the code-0 threshold by more than
   40 mV, so this was reverted. Parking both tails during precharge did not
   change the hysteresis.

Sign-bit step and systematic offset (open)
   Symptom: the step from code -1 to 0 is 9.1 mV against 2.3 mV from 0 to
   +1, and code 0 sits at +14 mV (tt, 0.5 VDD).
   Cause: not yet found. The sides carry an unequal number of switch
   junctions (7 against 6), which accounts for about 2 mV only.

Resolution time at the slow corner (open)
   Symptom: 525 to 570 ps at ss against the 400 ps limit, and one lost
   +5 mV decision at 0.5 VDD. tt reaches 376 to 417 ps, ff 272 to 298 ps.
   Cause: the latch stage regenerates through mid-rail, where both device
   types sit about 0.15 V above threshold at 1.14 V and 105 C. Its time
   constant is about 75 ps against about 40 ps for a bare inverter pair. The
   clkd tail, the trim legs and the tail parking added about 60 ps over the
   untrimmed cell.

Energy (open)
   Symptom: 225 to 310 fJ per decision from the cell supply, against an aim
   of about 30 fJ.
   Cause: the latch stage draws crowbar current through the hold devices
   from the moment it is armed until dn1 and dn2 fall. The clock inverters
   drive about 20 fF, and alternating data recharges the 15 fF output load
   every decision.

5. Strobe receiver, delay line and divider
==========================================


These notes record the design failures met on strobe_rx, delay_line and div4,
each with its symptom, cause and fix. All figures are from schematic
simulations at the typical corner unless a corner is named.

1. strobe_rx
------------

1.1 Self-biased complementary amplifier too slow
   Symptom: 600 to 700 ps from the IN crossing to the amplifier output, and
   the bias node swung from 0.31 to 0.99 V.
   Cause: the strobe is a large single-ended swing (0.25 to 0.95 V) against
   a static VMID, so the self-biased tails followed the input and the bias
   node had to recover on every edge.
   Fix: dropped the self-biased amplifier.

1.2 NMOS pair with a tail has no headroom at VMID
   Symptom: 350 ps of duty-cycle error and a 700 ps falling delay.
   Cause: with the inputs at 0.6 V the tail node sat at 49 mV, so the tail
   was in triode, and the mirror diode floated up to 0.9 V while the pair was
   fully steered, then had to be pulled back.
   Fix: a complementary current comparator with no tail. The VMID devices set
   an NMOS and a PMOS reference current that mirrors return to the output,
   where they meet the currents of the IN devices.

1.3 Trim devices gated by IN added Miller capacitance
   Symptom: the comparator output lagged the input by about 100 ps more than
   its own devices explained.
   Cause: long, narrow trim devices (0.15/5.2 um, 16 units) had their gates
   on IN and their drains on the output, about 50 fF of gate-drain coupling.
   Fix: the trim became current steering from sources gated by VMID, which
   is static.

1.4 Width trim uneven through code 0
   Symptom: the step from code -1 to 0 was 1 mV against 2 to 7 mV elsewhere,
   and the steps shrank along the code.
   Cause: TRIM4 added width to one side only, so the pair's total width and
   operating point changed with the code.
   Fix: every weight is steered to one side or the other and never switched
   off. A fixed unit cancels the half step left at code 00000.

1.5 Trim complement inverters wired backwards
   Symptom: the offset was not monotonic from code 7 to 8.
   Cause: the inverters that make the complement bits had input and output
   swapped, so they drove the TRIM pins.
   Fix: port order corrected.

1.6 Weight 16 short of sixteen units
   Symptom: the step from code -1 to 0 was 1.35 mV against 2.2 mV.
   Cause: all steering switches were one 0.15 um device, so the largest
   weight lost more voltage across its switch than the smallest.
   Fix: each switch carries a multiplier equal to its weight.

2. delay_line
-------------

2.1 Operating point failed with NaN on every node
   Symptom: gmin and source stepping failed as soon as the delay line was
   in the deck.
   Cause: an idle unit capacitor hung on an off switch only, and the kit's
   compiled transistor model adds no conductance there, so the node had no
   DC path.
   Fix: each unit ties its idle capacitor low with a small NMOS gated by the
   complement of its code line.

2.2 NMOS-only unit switch made duty-cycle error
   Symptom: -29 ps of duty-cycle error at code 32.
   Cause: the unit capacitor only charged to VDD less a threshold, so a unit
   loaded rising and falling edges differently.
   Fix: CMOS pass gate for every unit.

2.3 Six loaded stages lost the strobe at code 63
   Symptom: no edges after the fourth stage at code 63, typical corner.
   Cause: eleven units on one node slowed it so far that the next inverter
   saw a partial swing, and the swing shrank further at every stage.
   Fix: eight loaded stages of seven or eight units.

2.4 Intrinsic delay far above its budget
   Symptom: about 690 ps from the delay line input to OUT at code 0, on top
   of about 150 ps in strobe_rx.
   Cause: each loaded stage carries its off switches, its wire and the next
   gate, about 50 ps, and the spine drivers take four stages into 205 fF.
   Status: not met. The 0.4 UI budget of the intrinsic strobe path at the
   slow corner is out of reach with eight loaded stages in this process.

3. div4
-------

No design failure. The first transient showed the expected divide-by-four
and reset behaviour.

4. Bench and tool traps
-----------------------

4.1 Inline comments
   ngspice reads an inline comment after "$ ", not after "*", so the size
   reasons beside the devices use "$".

4.2 Supply parameter
   A deck that declares its own .param vdd overrides the corner's supply, so
   the decks take vdd from the configuration only.

4.3 Vectors lost in control loops
   A let vector belongs to the current plot and vanishes once an analysis
   makes a new one. The loops keep their results in a plot of their own and
   read each run's measures through the run's plot name.

4.4 Relational operators in let
   ngspice rejected "let x = a < b" in these decks, so the decks use if
   blocks or modular arithmetic instead.

4.5 Start-up edge taken for a long delay
   Symptom: a 46 ps rising step at code 46 and a duty-cycle error that
   jumped from +11 to -16 ps, typical corner.
   Cause: the first OUT edge after the measured input edge belonged to the
   first input edge once the delay passed one period, and that edge left a
   line that had not yet settled.
   Fix: OUT starts low and follows every input edge, so the bench pairs the
   second input edge with the second OUT edge.

4.6 div4 power-up state
   Symptom: a negative duty cycle at the slow and fast corners.
   Cause: the operating point left q2 high at those corners, so CLKDIV fell
   once during reset and the bench counted that edge.
   Fix: the bench takes the first CLKDIV fall after the measured rise.

6. Reference ladder and deserialiser
====================================


1. deser4 clock energy
----------------------

The first deser4 shifted D through four master-slave flip-flops on the
falling CLK edge and loaded four output flip-flops from a clock gated by the
retimed CLKDIV. It was correct at every clock case, but it drew 0.47 pJ per
word (117 fJ/b) at tt, because six flip-flops took the 640 MHz clock on both
phases. The shift register was replaced by four capture latches opened in
turn by the two-bit state that retimes CLKDIV, so only two flip-flops and
one gate input see the full-rate clock. Energy fell to 0.28 pJ per word
(69.5 fJ/b) at tt with the same error count and stable window.

2. CLKDIV delay chain too slow
------------------------------

Four long-channel inverters (l = 0.39 um) were meant to delay CLKDIV by
about 0.2 ns before the retiming flip-flop. Measured, they gave 360 to 385 ps
at tt, which leaves only about 100 ps of setup at t_div = 300 ps and less at
ss. They also cost more energy through their slow edges. Six minimum
inverters (167 ps at tt) replaced them, which centres the retimed edge in the
gap between CLK edges for both slicers.

3. Latch race at the word load
------------------------------

With every capture latch enabled by its state alone, the latch for state 00
opens on the same CLK edge that ends state 01 and loads the output register,
a hold race of about one flip-flop delay. That latch is now also gated by the
high half of CLK, so it opens half a CLK period after the load.

4. VREF settling measure
------------------------

The settling time was first taken as the last crossing of the settled level,
which picked up the kickback ripple later in the same run and read 159 ns.
The kickback stand-in now starts at 100 ns and the bench takes the first
crossing of the half-step level. A quarter-step figure was dropped, because
at ss the start of the kickback moved VREF before the level was reached.

5. VREF span at the resistor corners
------------------------------------

Codes 0 and 63 sit 3.8 mV inside (ss) or outside (ff) 0.35 and 0.65 VDD.
The rppd end resistance is a fixed 1.35 ohm per end on the 26 um unit (21 %
of a unit) but only 2 % of the long end resistors, so a sheet-resistance
corner changes their ratio. The steps stay equal (largest step error 2 uV).
This was accepted, because it is less than one step and training sweeps the
code.

6. Transmission gates at mid-rail
---------------------------------

A 10 um / 10 um gate measured 593 ohm at 0.6 V at tt and 1.21 kohm at ss,
with the worst point near 0.65 V where the PMOS is the weaker side. The tap
switches were sized from these figures, with the PMOS 1.5 times the NMOS.

7. ngspice control language
---------------------------

The first benches failed in ways that are easy to repeat:

- ">" and "<" in a let line are read as redirections and write files; use
  gt, lt, ge, le.
- After op, tran or linearize, vectors of another plot are not visible.
  Create them in the const plot first and write them as const.name.
- alter takes a number, not an expression; compute it with let and pass
  $&name.
- tran with a 5 ps step forces a 5 ps maximum step and took 8 to 10 minutes
  for the deser4 bench; a 20 ps step takes about 4 minutes.
- alterparam with reset reloads the kit models for every case, so the
  deser4 bench places one copy of the cell for each clock case instead.

7. Lane bench and integration
=============================


Port names taken as digital nets in the stand-ins
-------------------------------------------------

The first behavioural stand-ins named their XSPICE digital nets after the
ports (d0, rec, oe, up, q), and ngspice is not case-sensitive, so a port and
an event net became one node. The global ``hi`` net was then driven to 2.95 V
and the strobe receiver stand-in could not switch. Every digital net of a
stand-in now has its own name.

XSPICE stand-ins left nets unknown
----------------------------------

The XSPICE serialiser and recycle-pulse stand-ins passed unknown states
through their delays, so 24 of 222 bits at the far pad were wrong although
every cell was behavioural. They were rewritten with analog switches and
B-sources, after which the behavioural lane closed with no error.

Transmission-line delays stalled the run
----------------------------------------

The recycle-pulse stand-in first made its 25, 275 and 300 ps delays with
ideal transmission lines, and the delay run then stalled near 17 ns with no
progress for minutes. RC delays with a threshold replaced them.

Subcircuit multiplier rejected
------------------------------

``m=5`` on a strongarm instance failed with "Mismatch: 0 formal but 1 actual
params", because ngspice passes m to the nested subcircuits, which take no
parameters. The other pins' slicers and deserialisers are therefore their
measured clock-pin capacitance and a kickback capacitor from each clock to
VREF.

Operating point of the transistor lane
--------------------------------------

The transient operating point of the whole transistor lane failed after gmin
and source stepping. Every supply and control source now ramps up from 0 V in
the first 200 ps, so the operating point is all zeros and the lane powers up
as a die does. The div4 reset and the preamble then bring the state in order.

A warning taken for a fault
---------------------------

The bench's log check first failed the VREF run on "singular matrix", which
ngspice prints as a warning before gmin stepping converges. The check now
fails on errors, a failed operating point, a failed measure or a stalled time
step, and a test keeps the warning from failing a run.

Transmit data window
--------------------

The first lane decks changed D0..D3 1.5 UI before CK0, which left only
0.5 UI of hold at ser4's CK180 capture. The data now changes on CK0 rising,
two UI from the capture edge on both sides, and a group leaves ser4 one phase
period after its capture.

Run time
--------

A 6 ns slice of the first transistor lane took 90 s: 652 time points, 2,235
iterations and 75 s of device loading for about 4,100 PSP devices (about
8 us per device evaluation, the same as a plain ring oscillator of the kit's
devices here). The other seven pins' slicers and deserialisers became
measured stand-ins, the aggressors are fed at recpulse from sources timed as
ser4's outputs, and the three delay codes share one run.

Reference still charging when the data started
----------------------------------------------

The first whole transistor lane (tt, delay code 28, run by hand from the
lane script in 39 minutes) compared 149 bits with 9 errors on the odd slicer.
VREF averaged 0.515 V instead of 0.597 V over the data, because the ladder's
59 pF of decoupling charges through about 1 kohm from power-up and had not
settled by the end of the preamble. The far-pad eye of that run was 0.63 UI
at 0.6 V and 0.485 UI at 0.515 V. The lane now starts VREF and VMID at the
levels measured for the chosen code, as a die does whose reference settled
before the burst.

Strobe lost at code 63
----------------------

The delay run stepped the code from 0 to 32 to 63. At code 63 the delayed
strobe stopped toggling, both after the step and with code 63 held from
power-up, although the delay-line testbench reaches code 63. In the lane the
far-pad strobe swings from about 0.25 to 1.08 V, centred about 65 mV above
VMID, and strobe_rx gives a high time of about 1.1 ns and a low time of about
0.45 ns. The eight loaded stages at code 63 swallow the short low pulse. The
duty-cycle error comes from the transmitter, whose pull-up and pull-down turn
on at different times after the recycle window. The lane now measures codes
0, 16 and 32 and chooses among them, and the fault stays open (strobe_dcd).

Swapping stand-ins for transistors
----------------------------------

The lane was first closed on behavioural stand-ins of all ten cells with no
error (146 bits, far-pad eye 0.84 UI). The transistor cells were then put in
one at a time. pad_esd (eye 0.82 UI) and dq_driver (0.80 UI) closed with no
error. The run with ser4 alone added, and the one with recpulse and strongarm
added, stopped at the 30-minute limit, because the stand-ins' switches and
B-sources slow the solver badly beside transistor edges. The run with ser4
and recpulse together closed with no error and an eye of 0.655 UI, the drop
coming from the transistor driver's late turn-on. The remaining cells went
into the whole transistor lane together.

Far pad centred above mid-rail
------------------------------

At the slow corner the lane stopped in its delay run, because the far-pad
strobe swung from 0.40 to 1.05 V and never fell below VMID (0.57 V), so
strobe_rx had nothing to switch on. At typical the same waveform sits about
65 mV above VMID. The driver bench shows the store at 0.77 to 0.98 V (mean
0.885 V at tt) instead of near mid-rail: the PMOS switch of the falling edges
delivers more charge to the store than the NMOS switch of the rising edges
takes from it, so the store climbs until the two balance. Each rising edge
then gets a large lift and each falling edge a small one, the pad's mean
moves up, and the strobe's high time grows. The cause is in dq_driver and
recpulse together (switch strengths and pulse widths per direction); no fix
was made in this release, and the rows at the slow corner stay open.

Odd-slicer errors at typical
----------------------------

The whole transistor lane at tt (CI run of this release) compared 149 bits:
the even slicer made no error in 74 and the odd slicer 6 errors in 75. The
far-pad eye is 0.64 UI wide at VREF (0.610 V), but its crossings lie near
0.75 V, so the strobe that clocks the slicers has the duty-cycle error of
the note above. The rising delayed strobe (even slicer) sits mid-eye, and
the falling one (odd slicer) lands late. The same lane at ff, whose store
sits lower (0.60 to 0.85 V), made no error in 142 bits with a 0.81 UI eye.
The fix belongs to the store balance of the driver, and after it to the
strobe_rx trim step of bring-up. The row stays open.

