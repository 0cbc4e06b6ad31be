.. ============================================================================
.. design_notes.rst       design failures with their causes and fixes
.. ============================================================================

==========================
isocharge-dq design notes
==========================

This file keeps every design failure met while the cells of the first lane
were built, each with its symptom, its cause and its fix, or its status where
no fix was made. It also holds the recorded attempts at the recycling saving
and the rework that followed the first lane, in a sub-section of each block
(ser4, recpulse and pw_ring, dq_driver, strongarm, strobe_rx, the delay line,
vref_ladder, deser4 and the lane bench), the new strobe regulator, and the
design failures of the logic and of the models. Figures in sections 1 to 11
come from schematic runs with the kit's models at tt (1.20 V, 27 C) unless an
entry names another corner, and those in sections 12 and 13 from the
real-number model. The ss corner runs at 1.14 V and 105 C, and the ff corner
at 1.26 V and 0 C. A corner written as ss, 0 C changes only what it names. Two
further corners set the passives against the process. The corner ss_rbcs is ss
with resistors and capacitors at bcs, and ff_rwcs is ff with them at wcs.
In the later entries ss_cold is ss at 0 C with wcs passives, and ff_hot is ff
at 1.14 V and 105 C with bcs passives.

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

2.12 Rework of ser4, recpulse and pw_ring
-----------------------------------------

The transmit cells were reworked after the first lane. Their figures come
from schematic runs of the driver bench (benches/driver.py) and of a quick
development deck, which places ser4, recpulse, dq_driver and pad_esd on the
interposer with 100 fF far-pad stand-ins and runs 16 to 40 toggling bits and
24 PRBS7 bits. Entries that name no other run come from the quick deck at tt.

2.12.1 Design
~~~~~~~~~~~~~

recpulse launches the recycle window from the serialiser's phase edges. Each
of the four phases drives its own edge chain of two fast stages, two starved
stages with switched MOS-gate loads and three fast stages. The window runs
from the phase edge to the last tap and the switch pulse from the second tap
to the fifth. Every bit boundary passes a rising phase edge through an
identical chain, so the window does not depend on the direction of the data.
The four windows and the four pulses are merged in two NAND2 levels and one
NOR2 level, and a rising and a falling boundary of the toggling pattern share
each stack position.

DCUR and DNXT give the direction of the next boundary a whole UI ahead. Two
level latches hold the rise and fall flags from the opening of each window to
its end and drive the output gates directly. UP and DN are held off for the
window of a boundary with a transition, and only the switch of that direction
is pulsed (SWN on a rise, SWPB on a fall). With REC low the window is kept and
the switch stays off, which is the reference of the saving.

pw_ring copies recpulse's two loaded stages into a ring closed by a NAND on EN
and divides the ring by 16. ser4 drives DCUR and DNXT through 4 fF routes and
recpulse drives UP, DN, SWN and SWPB through 4 fF routes. The block testbench
benches/blocks/ser4_recpulse.sp still measures the first lane's DCUR-launched
window and was not rerun with these cells. A second rework of the load bank
and pw_ring (entry 2.13) is not in the cells yet.

2.12.2 pw_ring output
~~~~~~~~~~~~~~~~~~~~~

The ring's divided output at each PW code is given in the table below
(schematic, 5 fF load, OUT within 2 % of the ring frequency over 16). The ff
column comes from the driver bench at ff and the tt column from a hand run of
an equivalent deck (36 ns a code, ring edges 5 to 25).

====  =========  =========
Code  tt (MHz)   ff (MHz)
====  =========  =========
0     132.4      185.2
1     109.8      150.2
2     95.1       128.8
3     83.5       112.0
4     76.7       102.8
5     69.0       92.1
6     63.0       83.9
7     57.8       76.8
====  =========  =========

The driver bench's code 2 at tt gives 95 MHz and its code 6 at ff gives
84 MHz, so a count against the 80 MHz word clock does not map to one window
in the same way at both corners. The logic needs a table from count to code,
and entry 2.12.7 limits that table at ss. Entry 2.13.3 gives the frequencies
of the second rework, which is not in the cells yet.

2.12.3 Windows longer than a UI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The loaded stages took 350 and 840 ps and each window lasted
   1.14 ns, so the merged window never closed.
:Cause: The first edge chain used starved inverters (0.15/0.15 um,
   l = 0.5 um) for the loaded stages, and their PMOS rose four times slower
   than their NMOS fell.
:Fix: The loaded stages were made 0.5/1.5 um at minimum length with a 2 um
   long load unit, which gives 366 to 667 ps per phase at tt over the eight
   codes. Entry 2.13.2 gives the windows of the second rework.

2.12.4 Latch closed after DCUR moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: UP and DN toggled together with no window between them, and the
   toggling pattern showed 0.92 pJ/b of crowbar.
:Cause: The merged window closed 189 ps after the phase edge and DCUR moved
   at 186 ps, so the latch took the next boundary's direction.
:Fix: The merge gates were enlarged, and the latch inputs were taken through
   an inverter of l = 0.3 um so that they move 100 ps or more after the latch
   has closed.

2.12.5 Output devices left on after the switch turned on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The gaps were -68 ps at SN and -97 ps at SP.
:Cause: A chain of minimum NOR2 gates (window, flag, output) took 270 ps from
   the merged window to NG, against 170 ps from the merged pulse to SN.
:Fix: UP and DN were taken from one AOI gate on the two pair-merged windows,
   which removed two stages from the output path.

2.12.6 Gap that depended on the data history
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: NG turned off up to 464 ps after the boundary instead of 330 ps,
   and the least gap fell to -32 ps in the PRBS part while the toggling part
   held 60 ps.
:Cause: After a boundary without a transition the latch opens only at the
   end of that window, about 100 ps before the next one opens, and the flag
   then reached the AOI through a NAND2 about 60 ps late.
:Fix: The AOI was made to take the rise and fall flags directly on two
   parallel inputs, and the latch's clocked stage was made 1.2/2.4 um. The
   spread of the NG turn-off fell to about 40 ps.

2.12.7 PW range short of the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At code 0 the window per phase is 366 ps at tt, 515 to 524 ps at ss
   and 259 ps at ff. At ss and PW 0 the output devices are on for only about
   190 ps of each UI, UP reaches only 0.93 V, PG never turns on and the pad
   does not toggle with REC low or high (quick deck, ss).
:Cause: The fixed part of each chain (the fast stages, the NAND and the
   self-load of the loaded stages) scales by about 2.4 between ff and ss,
   while the load bank changes the window by only 1.8 to 2.2 over the eight
   codes. Stronger loaded stages did not help, because their own drain and
   the next stage's gate dominate the node at code 0.
:Status: Not repaired. The lane cannot run at ss with these cells. The
   second rework (entry 2.13), not in the cells yet, brings code 0 to 388 ps
   per phase at ss, and the pad toggles there at codes 1 and 2.

2.12.8 recpulse energy
~~~~~~~~~~~~~~~~~~~~~~

:Symptom: recpulse draws 0.27 pJ/b with REC high (driver bench, tt) and
   0.379 pJ/b at ff, against 0.05 pJ/b budgeted.
:Cause: Most of it goes to the four edge chains and their load banks, which
   all run at every boundary.
:Status: Open. With the second rework (entry 2.13.4) recpulse drew 0.343 pJ/b
   at tt and PW 4.

2.13 Second rework of the window bank
-------------------------------------

The switched-load bank of recpulse and the ring of pw_ring were reworked a
second time, because the cells of entry 2.12 left code 0 too long for the
slow corner (entry 2.12.7), and the logic's PW target was set again for the
new ring. The figures come from schematic runs with the kit's models. The edge
deck holds one recpulse_edge per code, loaded by a merge NAND, and takes the
window on WINB. The quick deck is the one of entry 2.12, run with 32 toggling
bits and REC high. The ring deck runs pw_ring at every code into a 5 fF load.

The rework is in the present cells. It was first taken back out until the
lane and the model bench could run on it at every corner, and was then put
back with the lane and the model bench run at tt, ss and ff.

2.13.1 Design
~~~~~~~~~~~~~

The switched-load delay of each edge chain is set by two loaded stages (XI3,
XI4). The output node of each carries a three-bit bank of MOS gate capacitors
behind NMOS switches, with 1, 2 and 4 units of a 1/2 um capacitor and a
0.6 um switch. A disabled unit leaves only the drain of its switch on the
node. Only the edge launched by a rising phase is timed, so XI3 (1/1 um) and
XI5 (0.8/0.7 um) favour their pull-downs. XI4 keeps 0.5/1.5 um, because it
must reset its heavily loaded node while the phase is low. The opening gap
(XI1, XI2), the closing gap (XI6, XI7), the latches, the merge and the output
gates are those of entry 2.12.1.

pw_ring holds copies of XI3 to XI7 with their banks, closed into a ring by the
NAND on EN and one more inverter that makes the loop odd, and divides the ring
by 16.

2.13.2 Window per code
~~~~~~~~~~~~~~~~~~~~~~

The window per phase (edge deck, low time of WINB) is given in the table
below. The last column is the fast process at 1.14 V and 105 C.

====  =========  =========  =========  ==========================
Code  tt (ps)    ss (ps)    ff (ps)    ff, 1.14 V, 105 C (ps)
====  =========  =========  =========  ==========================
0     273        388        194        239
1     300        426        216        267
2     342        481        251        314
3     392        545        295        373
4     444        610        342        435
5     495        675        390        497
6     545        738        437        560
7     595        798        484        620
====  =========  =========  =========  ==========================

The window at the gates (NG off to PG on and PG off to NG on, at the 10 %
points) is given in the next table. At tt it lies within 20 ps of the window
per phase. At ss it is 11 ps shorter to 27 ps longer at code 1, and 38 to
91 ps longer at code 2, where UP and DN no longer reach the rail (1.00 and
1.05 V).

=====  ====  =========  =========  ========  ================
Point  Code  Rise (ps)  Fall (ps)  Gap (ps)  Run
=====  ====  =========  =========  ========  ================
tt     3     409        385        59        quick deck, tt
tt     4     459        443        54        driver bench, tt
ss     1     453        415        none      quick deck, ss
ss     2     572        519        111       quick deck, ss
=====  ====  =========  =========  ========  ================

At ss the pad now toggles with REC high, from 0.08 to 1.01 V at code 1 and
from 0.10 to 0.92 V at code 2 (near pad, quick deck, ss).

2.13.3 pw_ring output and the PW target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divided output of pw_ring at each code is given in the table below, with
the count over 256 word clocks of 80 MHz in parentheses (ring deck).

====  ==============  ==============  ==============
Code  tt (MHz)        ss (MHz)        ff (MHz)
====  ==============  ==============  ==============
0     103.23 (330)    72.31 (231)     142.39 (456)
1     93.48 (299)     65.61 (210)     128.26 (410)
2     84.03 (269)     59.16 (189)     115.44 (369)
3     76.85 (246)     54.13 (173)     106.30 (340)
4     71.64 (229)     50.48 (162)     99.15 (317)
5     67.35 (216)     47.51 (152)     93.79 (300)
6     63.78 (204)     45.02 (144)     89.47 (286)
7     60.90 (195)     42.96 (137)     85.53 (274)
====  ==============  ==============  ==============

With this ring PwTargetDefault would be 230 (the present logic keeps 361), the count of code 4 at tt (71.80 MHz in the driver
bench at tt and 71.64 MHz in the ring deck). Code 4 was taken because its
window at the gates (459/443 ps) lies nearest 475 ps, the middle of the aim
of entry 3.12.2. The sequencer takes the shortest code whose count is at or
below the target. This gives code 4 at tt, code 1 at ss (453/415 ps at the
gates) and code 7 at ff (484 ps per phase). Note that a count of 231 at
code 4 will select code 5 at tt. The ring's count falls less from tt to ss
than the window grows, and at ss the target lies just below the count of
code 0 (231). At ff every code counts above the target, and code 7 is taken
by default. The driver bench would take code 4 at tt, 2 at ss and 7 at ff.

The sequencer now takes the nearer of the two codes about the target
(entry 12.7), which gives code 4 at tt, code 0 at ss and code 7 at ff on the
model's ring counts (330 to 195 at tt, 231 to 137 at ss).

2.13.4 Driver bench at tt
~~~~~~~~~~~~~~~~~~~~~~~~~

The driver bench ran at tt with PW 4 and passed (driver bench, tt). Its main
figures are given in the table below.

==============================  ==============
Figure                          tt, PW 4
==============================  ==============
Window at the gates, rise       459 ps
Window at the gates, fall       443 ps
Least gap at the gates          54 ps
SN/SP conduction (10 %)         331/322 ps
Near-pad high/low, REC low      777.1/785.8 ps
Far-pad mean, REC low           0.587 V
Store mean, PRBS7               0.522 V
Store mean, toggling            0.536 V
Saving, same PW code            1.9 %
Saving against PW 0             16.4 %
recpulse energy, REC high       0.343 pJ/b
==============================  ==============

The bench was not run at ss, at ff or at the crossed point with these cells.

2.13.5 Code 0 too long at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the cells of entry 2.12 the window per phase at code 0 was
   366 ps at tt and 524 ps at ss. At ss the output devices were on for about
   190 ps of each UI and the pad did not toggle.
:Cause: Timing taps showed that every stage sees only one timed edge, and
   that the disabled bank units set much of the delay at code 0. A unit with
   its channel tied to a code line keeps much of its capacitance when it is
   disabled.
:Fix: Skewing XI3 and XI5 towards their timed edges with a 3.5 um bank unit
   brought code 0 to 336 ps at tt but left it at 479 ps at ss, because every
   picosecond added to the step cost 1.7 ps at code 0 (edge deck, tt and
   ss). The bank was then changed to MOS gate capacitors behind NMOS
   switches, which gives 273 ps at code 0 at tt and 388 ps at ss, with steps
   of 27 to 52 ps at tt (edge deck).

2.13.6 Chain did not reset at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With XI4 skewed to 0.3/1.7 um the window per phase at ss fell from
   784 ps at code 5 to 672 ps at code 7 (edge deck, ss).
:Cause: The weak pull-down of XI4 did not reset its heavily loaded node
   within the 1.5 ns that the phase is low, and the next rising edge found
   the chain still busy.
:Fix: XI4 keeps 0.5/1.5 um, and the windows rise monotonically up to code 7
   at ss.

2.13.7 Ring stopped at long codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A three-stage pw_ring (the NAND and the two loaded stages) with the
   new bank oscillated at codes 0 to 2 and settled at mid-rail at longer
   codes (r0 0.58 V, r1 0.64 V and r2 0.58 V at code 4, ring deck, tt).
:Cause: The loaded nodes could not finish their swing within so short a
   loop.
:Fix: Copies of XI5 and XI6 were added, and the five-stage ring ran at every
   code (entry 2.13.8).

2.13.8 Ring fast in its first cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the five-stage ring r2 swung only 0.41 to 1.07 V at code 7, and
   the driver bench failed its divider check, with pw_ring dividing by 15.63
   at code 7 (driver bench, tt, first run).
:Cause: The ring period was the same over edges 5 to 25 and 30 to 50, while
   the first OUT period, which begins 1.5 ns after EN, was 0.3 ns short. The
   ring most likely ran fast for its first cycles.
:Fix: The ring now carries copies of XI3 to XI7 and one more inverter to make
   the loop odd. It divides by 16 within 0.03 % at every code at tt, ss and
   ff (ring deck).

2.13.9 Falling edges not recycled at ss and code 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss and code 1, the code that the target selects there, SP never
   turns on and only the rising edges recycle (quick deck, ss).
:Cause: The switch pulse of the falling edge is too short to reach the SP
   gate.
:Status: Not repaired. Both switches turn on at code 2. Entry 2.13.10 gives
   the cause in full and entry 2.14 the attempt to repair it.

2.13.10 Fixed overhead of the window at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss and code 1 neither switch gate rose above 0.11 V, and at
   code 2 every other rising edge failed with REC low, the pad was high for
   360 ps and low for 2769 ps in each 4 UI, and the store sank to 0.33 V with
   REC high (quick driver deck, ss).
:Cause: The merged window winn followed the window of the phase by about
   200 ps, because the merge NAND gates rise slowly on their 1.2 um
   pull-ups, and DN took about 200 ps more through its AOI stack, so NG
   turned off about 490 ps after the phase edge. The pulse NAND(c2, c5) was
   only about 200 ps wide at code 1, and the NOR gates after it and
   dq_driver's deliberately weak XS1 swallowed it. At code 2 the drive time
   left between windows (about 250 ps at winn) was too short for the
   three-stage PG path. pw_ring copies only the loaded stages, not these
   logic paths, which are 1.4 times slower at ss than at tt.
:Status: Not repaired. The lane at ss runs at code 1, where the pad toggles
   without recycling.

2.13.11 pw_ring's first output period short at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The driver bench at ff stopped with "pw_ring divides by 13.68 at
   code 0" (driver bench, ff).
:Cause: The bench timed OUT from its first to its second rising edge. The
   divider starts in no set state, so its first period may hold fewer than
   16 ring periods: at ff and code 0 it was 5.96 ns against 6.98 ns for every
   later period, which is 16.0 ring periods of 0.436 ns (ring deck, ff,
   code 0). The divider itself divided by 16 throughout.
:Fix: The bench times OUT over its second period, and the ring run lasts
   80 ns at ss, where the third rising edge of code 7 comes after 60 ns. The
   driver bench now runs at ff: PW 7, saving 9.29 %, near pad high 788.2 ps
   and low 775.2 ps with REC low, far-pad mean 0.640 V, and first crossings
   after 5 us of static data shifted by 17.1 ps (static 0) and 31.8 ps
   (static 1), with the store at 0.630 V (driver bench, ff).

2.13.12 PW codes at the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring deck and the quick deck were run at the crossed corners with the
nearest-code rule of entry 12.7, with REC high. The ring counts over 256 word
clocks, the code they select and the transmitter's figures at that code are
given in the table below.

========================  ==================  ====  =============  =============  ==================
Corner                    Counts, code 0..7   Code  Window (ps)    High/low (ps)  Switches
========================  ==================  ====  =============  =============  ==================
ss, 0 C, 1.14 V           235 to 144          0     409/398        774/790        no pulse at gates
ss, bcs passives          232 to 138          0     398/382        775/789        no pulse at gates
ff, wcs passives          458 to 275          7     494/486        786/777        408/400 ps
ff, 105 C, 1.14 V         367 to 230          7     none           pad stuck      none
========================  ==================  ====  =============  =============  ==================

:Symptom: At ff, 105 C and 1.14 V the logic takes code 7, whose count of 230
   equals the target, and the pad never crosses mid-rail (quick deck).
:Cause: The window there is 620 ps a phase at code 7. The ring counts 265 at
   code 4, whose window (435 ps) is close to that of code 4 at tt (444 ps),
   which counts 229, so
   pw_ring's count does not follow the window over process and temperature.
   At codes 4 and 5 the transmitter works there, with windows of 439/425 and
   516/496 ps, both switches on (339/323 and 402/388 ps) and the pad high and
   low for 782/781 and 785/778 ps (quick deck).
:Status: Open (crossed_ff_hot). The ring must time the edges that the window
   times, or the target must depend on the corner that the ring sees.

2.14 Switch drive interlocked with the output gates
---------------------------------------------------

A third rework tried to remove the fixed overhead of entry 2.13.10. In
dq_driver each switch turned on only once its output device was off (SN
sensed NG and SP sensed PG through a sense inverter and a NAND or NOR), and
the deliberately weak first stages of the switch drivers went. In recpulse
the pulse started with the window (NAND of CK and c5), the switch flags got
latches of their own, closed while the pulse runs, and the window merge and
AOI gates were widened. The figures below come from the driver bench with
these cells (tt PW 4, ss PW 1, ff PW 7).

===============================  ============  ============  ============
Figure                           tt            ss            ff
===============================  ============  ============  ============
Saving, same PW code             -1.67 %       -8.0 %        3.85 %
SN/SP conduction                 354/364 ps    206/193 ps    418/427 ps
Window at the gates, rise/fall   434/444 ps    370/410 ps    474/494 ps
Least gap                        19.1 ps       61 ps         19.2 ps
Near-pad high/low, REC low       780/783 ps    831/731 ps    797/766 ps
Store, PRBS                      0.528 V       0.263 V       0.619 V
===============================  ============  ============  ============

The interlock made the gaps follow the corner, and at tt the window,
conduction and duty met their aims, but the saving at tt fell from 1.9 % to
-1.67 %, the least gap fell below 20 ps at tt and ff, SP fired on only 28 of
49 edges at ss with PRBS, so the store sank to 0.26 V, and switch drive
nearly doubled (0.082 against 0.046 pJ/b at tt). The cells were not taken.
The design failures met on the way were these.

:Interlock on both switch edges: With the output device also waiting for
   the switch to turn off, NG was on for only 150 to 190 ps a UI at tt, so
   the interlock was kept only where the switch turns on.
:Timing-based gaps with strong first stages: The SN opening gap was 28 ps at
   tt and 6 ps at ff, because it is the difference of two paths of about
   350 ps that scale differently. Sensing NG and PG directly gave 48 to 77 ps
   over the corners.
:Slow sense: A small sense inverter driving 7 um of gate gave opening gaps of
   80 to 90 ps at tt; strong sense inverters and asymmetric gates fixed it.
:Load on c2: About 1 fF more on c2 moved the window by about 30 ps and left
   PG on for 114 ps, so the pulse NAND took CK instead of c2.
:Flag cut at ss: The pulse outlasted the window at ss and the window latches
   reopened under it, which cut SWPB short. Separate flag latches, clocked by
   the pulse, fixed it.
:Output turn-on latency: PG turned on 276 ps after the window closed through
   the AOI's three series PMOS, and the duty went to 739/823 ps until the
   AOI PMOS were widened and XU1 and XD1 retrimmed at tt.
:SP closing gap against store balance: A wide NOR on SWPB made SP turn off
   late (-4 ps gap at tt). At equal conduction the PMOS switch moves less
   charge, so the ss store sat low, and balancing it needed SP about 1.3
   times SN, which breaks the 10 % matching aim.

2.15 Window launched at transitions and a ring of the window path
-----------------------------------------------------------------

A fourth rework followed the corners lane, because recpulse drew 0.343 pJ/b
at tt, no switch pulse reached the gates at ss and PW 0, and pw_ring's count
chose a 620 ps window at ff, 1.14 V and 105 C (entries 2.13.10 and 2.13.12).
The figures come from schematic runs with the kit's models. The quick deck is
benches/driver.py's stream deck (ser4, recpulse, dq_driver and pad_esd on the
interposer with the real far end) shortened to 32 toggling bits and 24 to 32
PRBS7 bits, with the aggressors' stand-in set to 98 fF. The ring deck runs
pw_ring at all eight codes in one transient and times r0 after its first four
periods.

The cells of this entry and of entry 3.13 were not taken into the product,
because on the lane at ss they gave 7 errors in 127 bits and a far-pad eye of
0.445 UI (entry 2.15.16). The release keeps the cells of entries 2.13 and
3.12, whose lane is error-free at tt, ss and ff. The entries below record the
rework as attempts, with the failures met on the way. The netlists of the
rework are in the repository's history at commit 54172f7.

2.15.1 Design
~~~~~~~~~~~~~

recpulse forms a transition flag from DCUR and DNXT (XAR, XAF, XAT, XIT).
Each phase samples the flag with a clocked inverter while its copy delayed by
two long-channel inverters (XK0A to XK3B) is low, and the sampled node floats
while that copy is high, for two UI at most. The phase's rising edge launches
its chain through XL only when the flag marks a transition, so the chains run
at about half the boundaries of PRBS7. A flag that settles after the phase
edge delays the launch (entry 2.15.11). A chain holds two loaded inverters
(XI1, XI2, 0.15/0.3 um), each with a bank of 1, 2 and 4 cap_cmim units of the
kit's least width (1.14 um), two sharpening inverters and the pulse gate XP
(NAND3 of phase, flag and chain). A unit's upper plate is grounded by an NMOS
switch (entry 2.15.9). The four pulses are merged by two NAND2 and one NOR2
into puln.

The window is puln with its closing edge delayed by XG1 and XG2, whose weak
pull-down sets the closing gap. UP and DN are NAND3 gates of the window, the
data and OE, followed by an inverter, so that both edges of an output pass one
series stack. They take DCUR from a latch (XLD) that is open only during the
pulse, so both pad edges follow the window's closing edge (entry 2.15.12).
DNXT reaches the direction latch through two long-channel inverters, so that
it does not move before the window has opened. The direction latch holds the
new bit from the start of the pulse to its end, and SWN and SWPB are the pulse
gated by that bit and REC.
The switch turns on only once dq_driver has sensed its output device off
(entry 3.13), so recpulse sets no opening gap.

pw_ring is a ring of the stages that set the window: a copy of XL closed
through EN, the loaded pair with its banks and the sharpening pair, five
inverting stages in all, divided by 16. The merge and output gates enter the
window only as the difference of their two edges, so they are left out.
Every stage of the ring passes both edges, so the period is close to two
windows at the gates (1.91 to 2.01 at the code taken at every corner where
the transmitter ran).

The block testbench benches/blocks/ser4_recpulse.sp now takes the window,
the conduction and the gaps at dq_driver's gates at their 10 % points, as
the driver bench does. It was not run with these cells.

The device counts are given in the table below (kit devices, without the
route capacitors).

=========  ======  =====
Cell       Before  After
=========  ======  =====
recpulse   254     236
pw_ring    112     108
dq_driver  26      34
=========  ======  =====

2.15.2 Window and ring count per code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's count over 256 word clocks at each code is given in the table
below (ring deck, count = 3.2 us over 16 ring periods). The driver bench's
own ring run gave 135.2 to 54.5 MHz at tt, which is 433 to 175 counts.

====  =======  =======  =======  =======  =================  =======  =======
Code  tt       ss       ff       ss, 0 C  ff, 105 C, 1.14 V  ss_rbcs  ff_rwcs
====  =======  =======  =======  =======  =================  =======  =======
0     432      293      609      298      490                295      606
1     349      232      504      235      407                242      485
2     297      195      436      197      353                208      410
3     258      168      383      169      310                182      355
4     231      149      347      149      281                164      317
5     208      133      314      133      255                148      284
6     190      121      289      121      235                136      259
7     174      111      266      110      217                125      238
====  =======  =======  =======  =======  =================  =======  =======

At tt and code 4 the window at the gates is 428/445 ps (rise/fall), and SN
and SP conduct for 307/294 ps on the toggling preamble (quick deck, tt). On
the cells before the last two changes of entry 2.15.7, code 3 gave 411/408 ps
with 287/247 ps of conduction and code 4 gave 458/457 ps with 340/294 ps.
Code 4 lies in the aim of 400 to 450 ps and conducts longest, so the proposed
PwTargetDefault is 231, the count of code 4 at tt (231.2 in the ring deck,
and 72.33 MHz or 231.5 counts in the driver bench's ring run).

2.15.3 Codes at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code that the nearest-count rule takes with a target of 231 and the
transmitter's figures at that code are given in the table below (quick deck
at each corner, REC high). Windows are rise/fall, and the conduction is the
mean over the toggling preamble, because the 24 PRBS7 bits hold only two or
three pulses of each switch. The edge column gives the slower of each
switch's two edges (10 to 90 %).

==================  ====  ===========  ==========  ========  ================
Corner              Code  Window (ps)  SN/SP (ps)  Gap (ps)  Edges SN/SP (ps)
==================  ====  ===========  ==========  ========  ================
tt                  4     428/445      307/294     44        45/45
ss                  1     430/464      212/253     82        71/58
ff                  7     373/382      287/296     30        36/38
ff, 105 C, 1.14 V   6     419/431      313/295     37        46/45
ss_rbcs             1     411/455      160/229     93        none
ff_rwcs             7     421/433      336/344     32        39/36
==================  ====  ===========  ==========  ========  ================

The levels at the same codes are given in the next table. The store is the
mean on PRBS7 and on the toggling preamble with REC high, the high and low
times and the far-pad mean come from the REC-low run, and the near pad's
range from the REC-high toggling preamble.

==================  ===========  =============  ============  ============
Corner              Store (V)    High/low (ps)  Far mean (V)  Near pad (V)
==================  ===========  =============  ============  ============
tt                  0.55/0.53    782/780        0.587         0.05 to 1.13
ss                  0.64/0.65    808/752        0.595         0.08 to 1.03
ff                  0.62/0.60    783/780        0.630         0.03 to 1.24
ff, 105 C, 1.14 V   0.58/0.54    785/777        0.577         0.05 to 1.09
ss_rbcs             0.78/0.74    819/742        0.602         0.08 to 1.03
ff_rwcs             0.62/0.60    785/778        0.632         0.03 to 1.23
==================  ===========  =============  ============  ============

The ring follows the window. At every corner in the table but ff the code
taken gives a window within 2.7 % of the window at tt (437 ps, the mean of
rise and fall), where 10 % was required. At ff every code counts above the
target (266 at code 7), so the rule takes code 7, whose window of 373/382 ps
is 13.7 % short, and the bank needs more range there. At ss and 0 C the ring
takes code 1 (235 counts), as at ss, but the transmitter was not run there
(entry 2.15.9). The switches conduct for too short a time at the ss process
(entry 3.13.7), and ss_rbcs puts the store 170 to 210 mV above VDD/2.

2.15.4 Operating point lost with the cap_cmim bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The quick deck's operating point failed at tt, with every node
   NaN, as soon as the bank units were made of cap_cmim.
:Cause: The plate behind an open switch had no DC path, which the MOS gate
   capacitors of the earlier bank had not shown.
:Fix: The upper plate sits on the delay node and the switch grounds the
   lower plate, so the floating plate lies on the switch's drain. This
   converged at every corner but ss and 0 C (entry 2.15.9).

2.15.5 Direction latch closed after DNXT moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss and PW 0 SN never turned on and SP turned on at the wrong
   edges (quick deck, ss).
:Cause: puln fell 213 to 235 ps after the phase edge and DNXT moved at 263 ps
   (154 to 166 ps against 183 ps at tt), so the latch took the next bit.
:Fix: The merge and pulse gates were widened, and DNXT and DCUR reach the
   latch and the output gates through two long-channel inverters each.

2.15.6 Output devices held off by the slow closing edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss and PW 1 DN reached only 0.61 V and UP 1.03 V, NG never
   turned on and the near pad stayed between 0.67 and 1.04 V on the toggling
   preamble (quick deck, ss).
:Cause: The closing edge passed two NOR2 pull-ups in series (puln, then UP
   and DN), and UP rose about 220 ps after puln against 120 ps for its fall,
   so the output devices had about 180 ps of each UI.
:Fix: UP and DN became a NAND3 and an inverter, and the closing gap moved to
   XG1 and XG2 on the window's closing edge only. At tt the window at the
   gates fell from 482/481 to 411/408 ps at code 3.

2.15.7 Pull-down timing set by sizing alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the DN output as strong as UP's, NG turned on 166 ps after the
   pulse ended against 217 ps for PG, and SP overlapped NG by 39 ps (quick
   deck, tt, PW 3). With a skewed DN output (0.5/0.45 um) the windows agreed
   at tt (458/457 ps at PW 4), but at ss and PW 1 with REC low the near pad
   was high for 1103 ps and low for 167 ps on average, and the
   far-pad mean was 0.826 V (quick deck, ss).
:Cause: The NG path has one stage fewer than the PG path, and a skewed stage
   that matches the extra stage at tt does not match it at ss.
:Fix: DN passes two more inverters, and the UP and DN output inverters are
   equal. With REC low the near-pad high and low times now agree within 8 ps
   at tt, ff and ff_rwcs and at the fast process at 105 C and 1.14 V, but
   differ by 56 ps at ss and 77 ps at ss_rbcs (entry 2.15.3).

2.15.8 recpulse energy
~~~~~~~~~~~~~~~~~~~~~~

:Symptom: recpulse drew 0.139 pJ/b with REC high and 0.112 pJ/b with REC low
   at PW 4, and 0.101 pJ/b with REC low at PW 0 (driver bench, tt), against
   the budget of 0.08 pJ/b. Before the output gates of entry 2.15.6 it drew
   0.112, 0.085 and 0.078 pJ/b (PW 3).
:Cause: Not broken down by supply group. On the toggling preamble the cell
   drew 0.21 pJ a transition with REC high and 0.16 pJ with REC low (quick
   deck, tt), so about 0.05 pJ a transition goes to SWN and SWPB, which now
   drive the sensing gates of dq_driver.
:Status: Open. The REC-high excess over the REC-low mode (0.038 pJ/b) is
   larger than the driver's saving, which is negative (entry 3.13.2). The
   delayed sample phases and the output latch of entries 2.15.11 and 2.15.12
   raised the figures to 0.159 pJ/b with REC high at PW 4, 0.132 with REC
   low at PW 4 and 0.122 with REC low at PW 0 (driver bench, tt).

2.15.9 Operating point at ss and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The quick deck's operating point failed at ss and 0 C, with every
   node NaN (quick deck, ss, 0 C, PW 1). The ring deck ran there.
:Cause: Every PW line ramps from 0 V, so at the operating point all bank
   switches are open and every lower plate floats. With the bank capacitors
   taken out of a copy of the deck the operating point converged, and a
   diode-connected 0.15/10 um leak on each plate did not help.
:Fix: The switch now grounds the cap's upper plate (PLUS) and the lower plate
   sits on the delay node, in recpulse and in pw_ring. A DC path on each
   switched plate did not help (a 1 Gohm resistor, or a 0.15/10 um NMOS to
   VSS with its gate at VDD), and a plain capacitor in place of cap_cmim
   converged, so the failure followed the cap model's orientation and not the
   floating plate. With the plates swapped the operating point converged and
   the stream deck ran 40 ns (quick deck, ss, 0 C, PW 1). The switched plate
   of an open unit still has only its switch's drain junction to VSS.

2.15.10 Ring runs of the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss and code 7 the ring period is 1.80 ns, so OUT's period is
   28.9 ns and its third rising edge came at about 82 ns (ring deck, ss).
:Cause: The ring now lasts about two windows, where the earlier ring of the
   loaded stages alone lasted about one.
:Status: The driver bench times OUT from its second to its third rising edge
   in an 80 ns run at ss, and the model bench needs two rising edges in 60 ns,
   so their ring runs must be lengthened (about 110 ns at ss and at ss, 0 C).
   Neither bench was run with pw_ring at ss.

2.15.11 Windows missed on PRBS7 at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss the near pad missed isolated bits of PRBS7 with REC high at
   PW 1 and with REC low at PW 0, crossing VDD/2 88 to 90 times against
   DCUR's 100. Around PRBS bit 53 PG stayed off through a 1 and the pad sat
   at 0.5 to 0.58 V for two bits (driver bench, ss). The toggling preamble
   passed.
:Cause: The transition flag settles only about 50 ps before the phase edge
   at ss, because DNXT leaves ser4 about 420 ps after the previous boundary
   and the flag gates add 300 ps. The sampling inverter closed on the phase
   edge with ST halfway up, so ST floated at 0.5 V, the chain gave no pulse,
   and the half-driven pulse gate held puln low through the next window as
   well (stream deck of the driver bench with recpulse probed, ss, PW 1). The
   long-channel DCUR delay was not the cause.
:Fix: The samples close on the phases delayed by two long-channel inverters,
   and the flag gates and the samplers were widened, so a late flag delays
   the launch. The near pad then crossed VDD/2 99 times on the full run at ss
   with REC high at PW 1 and with REC low at PW 0, the last DCUR edge falling
   after the run's end (stream deck, ss).

2.15.12 Near-pad duty following DCUR at the shortest window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With REC low at PW 0 the near pad was high for 846 ps and low for
   717 ps on the toggling pattern (driver bench, tt), and 808/752 ps at the
   logic's code at ss.
:Cause: DCUR leaves ser4 high for 841 ps and low for 721 ps at tt. At PW 0
   its delayed copy reached the output gates after the window had closed, so
   the pad's edges followed DCUR instead of the window.
:Fix: The output gates take DCUR from a latch (XLD) that is open only during
   the pulse, and the long-channel delays XDC1 to XDC3 were removed. The near
   pad was then high for 769 ps and low for 795 ps at tt and 773/793 ps at
   ss (stream deck, REC low, PW 0), so the remaining error comes from the two
   output paths and is still above the 10 ps limit.

2.15.13 Flag sample closed at mid-swing after the first fix
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the samples delayed by two minimum inverters, ST of the
   CK270 chain stopped at 0.45 to 0.52 V and a whole window was missed at
   34.9 ns (stream deck, ss, PW 1).
:Cause: The flag still settled 320 ps after DNXT, behind minimum inverters
   on DCUR and DNXT, and two minimum inverters closed the sample only 75 ps
   after the phase edge.
:Fix: XIC and XIN were doubled and the delay is made of long-channel
   inverters.

2.15.14 Output latch too slow at PW 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With XLD at the direction latch's sizes the near pad crossed VDD/2
   81 times against DCUR's 100 at tt with REC low at PW 0 (stream deck, tt).
:Cause: The latch's own minimum inverter drove the 1.2/0.8 um NAND3 input,
   so the latched bit settled about 200 ps after the window had closed.
:Fix: XLD's input devices were doubled and two 0.6/1.2 um inverters buffer
   its output. recpulse now holds 260 devices against 236.

2.15.15 Driver bench on the present cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cells of entries 2.15.11 to 2.15.14 were run through the whole driver
bench (32 toggling bits, then one PRBS7 period) at tt, ss and ff. The ring
counts are unchanged (432 to 175 at tt, 231 at code 4), and PwTargetDefault
is 231, so the logic's rule takes code 4 at tt, 1 at ss and 7 at ff. The
figures are given in the table below. The ss column was measured with the
bench's own functions on the bench's waveforms, because the bench stopped
on the far-pad swing of its REC-low run at PW 1 (entry 3.13.8).

=========================================  ===================  ===================  ===================  ========
Figure                                     tt, PW 4             ss, PW 1             ff, PW 7             Limit
=========================================  ===================  ===================  ===================  ========
DCUR edges missed by the near pad          none in 3 runs       none in 3 runs       none in 3 runs       none
Window at the gates, rise/fall             431/449 ps           428/452 ps           374/386 ps
SN/SP conduction                           310/331 ps           211/277 ps           288/300 ps
Conduction mismatch                        6.3 %                23.9 %               4.3 %                10 %
Least gap at the gates                     38.6 ps              64.4 ps              25.6 ps              20 ps
Near-pad high/low, REC low at PW 0         784.5/779.8 ps       784.3/781.0 ps       784.6/779.0 ps
Near-pad high/low, REC low at same code    783.7/781.0 ps       783.0/780.0 ps       783.9/780.2 ps
Near-pad duty error                        4.6 ps               3.3 ps               5.6 ps               10 ps
Store mean, PRBS7/toggling                 0.540/0.532 V        0.619/0.547 V        0.616/0.625 V        VDD/2 +-0.1 V
Driver, REC high (load/pre/switch, pJ/b)   0.313/0.081/0.087    0.271/0.070/0.071    0.364/0.095/0.101
Driver, REC low at the same code           0.377/0.082/0.009    0.287/0.070/0.008    0.474/0.097/0.011
Driver, REC low at PW 0                    0.445/0.083/0.010    0.326/0.071/0.008    0.525/0.097/0.011
recpulse, REC high/same code/PW 0 (pJ/b)   0.159/0.132/0.122    0.133/0.110/0.107    0.188/0.156/0.138    0.08 at tt
Far-pad swing, REC high/same code/PW 0     0.961/0.916/1.081 V  0.751/none/0.827 V   1.127/1.100/1.216 V
Far-pad eye, REC high/same code/PW 0 (UI)  0.893/0.843/0.810    0.650/0/0.638        0.948/0.923/0.963
Saving at equal far-pad swing              -0.6 %               not printed          4.0 %                15 % at tt
=========================================  ===================  ===================  ===================  ========

Every DCUR edge that the run covers is followed by a near-pad crossing in
its direction within 1 ns, in the three runs at each corner. At ss the
REC-low run at PW 1 also crosses back and forth four times within 120 ps
after one isolated bit, because the pad floats through the window (entry
3.13.8). After 5 us of static data at ff the first far-pad crossings moved
by 2.6 ps and 9.2 ps.

Three crossed corners were run through the same bench, with the figures
given in the next table. The operating point at ss and 0 C now converges
(entry 2.15.9). At ss_rbcs the bench stopped as at ss, and its column was
measured in the same way. ff_rwcs was not run.

=====================================  ================  =================  ================  ========
Figure                                 ss, 0 C, PW 1     ff, 105 C, 1.14 V  ss_rbcs, PW 1     Limit
                                                         PW 6
=====================================  ================  =================  ================  ========
DCUR edges missed by the near pad      none in 3 runs    none in 3 runs     none in 3 runs    none
Window at the gates, rise/fall         428/452 ps        420/434 ps         409/433 ps
SN/SP conduction                       210/270 ps        315/332 ps         162/254 ps
Conduction mismatch                    22.1 %            5.3 %              36.5 %            10 %
Least gap at the gates                 69.8 ps           30.5 ps            66.5 ps           20 ps
Near-pad duty error                    6.4 ps            7.4 ps             3.9 ps            10 ps
Store mean, PRBS7/toggling             0.587/0.547 V     0.569/0.576 V      0.841/0.678 V     VDD/2 +-0.1 V
Far-pad eye, REC high/PW 0             0.770/0.743 UI    0.883/0.898 UI     0.633/0.640 UI
Saving at equal far-pad swing          -8.7 %            -2.7 %             not printed
=====================================  ================  =================  ================  ========

After 5 us of static data at the fast process, 105 C and 1.14 V the first
far-pad crossings moved by 57.1 ps and 40.8 ps, against 2.6 and 9.2 ps at
ff. The store at ss_rbcs is 271 mV above VDD/2 on PRBS7, because SN conducts
for 162 ps against SP's 254 ps (entry 3.13.7).

2.15.16 Lane at ss on the reworked cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The lane on the cells of entry 2.15.15, with the codes that the
   logic found on the model (PW 1, delay 20, VREF 31), gave 7 errors in 127
   compared bits and a far-pad eye of 0.445 UI at ss, where the model gave
   0.666 UI (lane, ss). At tt and ff it was error-free, with eyes of 0.855
   and 0.9125 UI and a slice energy of 1.39 pJ/b at tt (lane, tt and ff).
:Cause: At ss and PW 1 the window at the gates is 428/452 ps, so the output
   devices drive the pad for only about 300 ps of each UI, and the switches
   conduct for 211 and 277 ps. With quiet aggressors the driver bench gave a
   far-pad eye of 0.650 UI with a vertical opening of 150 mV (driver bench,
   ss), so the aggressors' crosstalk closes what is left. The code that the
   ring takes at ss keeps the window of tt, 437 ps, which the slow corner's
   pad cannot afford.
:Status: Not repaired. The cells were not taken, and the release keeps those
   of entries 2.13 and 3.12, which drive as a push-pull stage at ss. A window
   target per corner, shorter at the slow process, is the next thing to try.

2.16 Longer-channel loaded stages and the PW target at code 2
-------------------------------------------------------------

The loaded pair of every recpulse chain (XI1, XI2) and its copy in pw_ring
have a channel length of 0.2 um instead of 0.13 um. Each code step then
adds about 129 ps to the ring period at tt (about 65 ps of window), against
98 ps before, and the period at code 0 grows from 463 to 579 ps. The window
of the former code 4 is reached at code 2 with half the bank, and codes 3 to
7 are left for the fast corners, where the ring ran out of range (entry
2.15.3). The proposed PwTargetDefault is 233, the count of code 2 at tt.
Ports, instance parameters and device counts are unchanged (recpulse 260,
pw_ring 108, without the route capacitors).

The figures come from schematic runs with the kit's models, in the ring deck
and the quick deck of entry 2.15. The quick deck runs 32 toggling bits and
then 24 PRBS7 bits with REC high, or a whole PRBS7 period where stated.
Like those of entry 2.15, these cells were not taken (entry 2.17), and the
block testbench of entry 2.16.7 went with them. Both are in the repository's
history at commit 89e3f87.

2.16.1 Ring count per code
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's count over 256 word clocks is given in the table below (ring
deck at each corner, count = 3.2 us over 16 ring periods). The crossed
corners are ss at 0 C and 1.14 V with wcs passives (ss, 0 C), ff at 105 C
and 1.14 V with bcs passives (ff, 105 C), ss at 105 C and 1.14 V with bcs
passives (ss_rbcs) and ff at 0 C and 1.26 V with wcs passives (ff_rwcs).
The driver bench's own ring run gave 346 to 135 counts at tt, and 233 at
code 2.

====  =====  =====  =====  =======  =========  =======  =======
Code  tt     ss     ff     ss, 0 C  ff, 105 C  ss_rbcs  ff_rwcs
====  =====  =====  =====  =======  =========  =======  =======
0     345.4  235.4  479.8  247.4    376.7      236.9    477.2
1     276.0  183.8  393.2  192.6    309.1      192.3    377.1
2     233.1  153.0  337.7  159.7    265.8      164.0    316.4
3     201.3  130.7  295.2  136.0    232.8      142.5    272.3
4     179.7  115.8  266.1  120.1    210.1      127.8    242.5
5     161.1  103.2  240.4  106.7    190.0      114.9    217.2
6     146.9  93.7   220.7  96.6     174.7      105.1    198.1
7     134.8  85.6   203.5  88.0     161.3      96.5     181.8
====  =====  =====  =====  =======  =========  =======  =======

2.16.2 Codes and windows at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code that the nearest-count rule takes with a target of 233 and the
window at dq_driver's gates at that code are given in the table below. The
windows are the mean over the toggling preamble (quick deck, REC high), and
the error is that of the mean of rise and fall against the target window,
424.8/442.7 ps at tt and code 2 (433.8 ps). The launch column counts puln's
windows against DCUR's edges over the preamble and a whole PRBS7 period
(quick deck with 127 PRBS7 bits), and the last column gives the switch
conduction on the preamble.

=========  ====  =====  ===========  ======  ========  ===========
Corner     Code  Count  Window (ps)  Error   Launches  SN/SP (ps)
=========  ====  =====  ===========  ======  ========  ===========
tt         2     233.1  424.8/442.7  0 %     98/98     302/297
ss         0     235.4  421.5/450.8  +0.6 %  98/98     201/259
ff         5     240.4  416.8/429.5  -2.4 %  98/98     332/345
ss, 0 C    0     247.4  406.4/435.2  -3.0 %  98/98     151/230
ff, 105 C  3     232.8  421.5/435.9  -1.2 %  98/98     316/306
ss_rbcs    0     236.9  418.4/448.5  -0.1 %  98/98     194/256
ff_rwcs    4     242.5  413.0/425.5  -3.3 %  98/98     328/341
=========  ====  =====  ===========  ======  ========  ===========

Every corner lies within 3.3 % of the target window, where 10 % is
required, and the farthest single edge is the rising window at ss and 0 C,
6.3 % short. A window was launched at every transition, none elsewhere, and
from the ninth bit on each was followed by a near-pad crossing and a pulse
of the switch of its direction (entry 2.16.6 gives the first bits at ss and
0 C). With REC low at PW 0 at ff, where the window at the gates is shortest
(196.9/209.6 ps), puln also opened at all 98 DCUR edges. The slow corners
take code 0, so the ring has no shorter code left there. At the ss process
SN still conducts far shorter than SP (entry 3.13.7).

2.16.3 Driver bench at tt
~~~~~~~~~~~~~~~~~~~~~~~~~

The whole driver bench at tt took code 2 from its own ring run. The window
at the gates was 425.7/443.5 ps, SN and SP conducted for 303/325 ps (6.8 %
mismatch), the least gap was 39.4 ps, the near-pad duty error 3.4 ps and the
store 66 mV above VDD/2. The saving was -0.8 % on the bench's own row,
-2.7 % against REC low at the same code and 7.7 % against REC low at PW 0.
Every DCUR edge was followed by a near-pad crossing in its direction within
1 ns in the three runs (99 edges each), and SN and SP pulsed 49 and 51 times
with REC high (driver bench, tt, with the ring run of entry 2.16.5).

2.16.4 recpulse energy
~~~~~~~~~~~~~~~~~~~~~~

:Symptom: recpulse drew 0.155 pJ/b with REC high at code 2, 0.127 pJ/b with
   REC low at code 2 and 0.122 pJ/b with REC low at PW 0 (driver bench, tt),
   against 0.08 pJ/b. At code 4 before this change it drew 0.159, 0.132 and
   0.122 pJ/b (entry 2.15.15).
:Cause: The output section, from the closing gap to the switch pulses,
   draws 76.5 fJ/b with REC high, 27 fJ/b of it in SWN and SWPB. The merge
   draws 30.7 fJ/b, most of it to charge the output section's inputs on
   puln and pul. The flag logic, delayed phases, chains and merge together
   draw 75 fJ/b.
:Status: Open. The shorter bank at code 2 saved 5 fJ/b. The budget can't be
   met while the output section alone draws 76.5 fJ/b.

The energy of each supply group is given in the table below, split inside a
copy of the cell (quick deck, tt). Each figure is the PRBS7 estimate in
fJ/b, from the energy per transition and per boundary without a transition
on the toggling and PRBS spans, with 64 transitions in 127 bits. With REC
high at code 2 the cell draws 284 fJ at a transition and 17 fJ at a
boundary without one, 11.3 fJ of it in the delayed phases and samplers.
At a transition the output gates (XAU to XOD) draw 52 fJ, the switch gates
(XSA to XSP) 52 fJ, the closing gap 20 fJ, the output latch and its buffers
18 fJ and the direction latch with its delay 8 fJ. In the merge the NOR2
that drives puln draws 30 fJ, the NAND2 pair 15 fJ and the inverter to pul
16 fJ (quick deck, tt, code 2).

======================  ======  ======  ======  ======  ======  ======
Group                   Before                  After
----------------------  ----------------------  ----------------------
REC, code               on, 4   off, 4  off, 0  on, 2   off, 2  off, 0
======================  ======  ======  ======  ======  ======  ======
Flag logic              10.8    10.8    10.8    10.8    10.8    10.8
Delayed phases          6.2     6.2     6.2     6.2     6.2     6.2
Samplers                2.7     2.7     2.7     2.7     2.7     2.7
Launch gates            1.7     1.7     1.7     2.0     2.0     2.0
Loaded pairs and banks  16.8    16.8    5.8     11.7    11.7    6.1
Sharpening pairs        4.6     4.6     4.7     4.6     4.6     4.7
Pulse gates             6.2     6.2     6.2     6.2     6.2     6.2
Merge                   30.7    29.2    29.0    30.7    29.2    29.1
Output section          76.6    49.8    49.5    76.5    49.9    49.6
Total                   156.3   128.0   116.6   151.4   123.3   117.3
Driver bench (pJ/b)     0.159   0.132   0.122   0.155   0.127   0.122
======================  ======  ======  ======  ======  ======  ======

2.16.5 Driver bench's ring run too short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The driver bench stopped at tt with "measure ring_t trig(TARG):
   out of interval" in its ring run (driver bench, tt).
:Cause: The ring's period at code 7 is 1.48 ns at tt and 2.34 ns at ss, so
   the 14th rising edge of r0 comes after the bench's ring run of 20 ns at
   tt and 28 ns at ss.
:Status: The bench's ring runs must last about 26 ns at tt and 40 ns at ss.
   The run of entry 2.16.3 used a copy of the bench with these lengths. The
   model bench's pw_ring run was not made with this ring.

2.16.6 First window after power-up at ss and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first window of the run held puln low from 1.55 to 3.35 ns,
   and the near pad missed the third DCUR edge at 2.95 ns (quick deck with
   127 PRBS7 bits, ss, 0 C, PW 0). From the ninth bit on, every DCUR edge
   was followed by a near-pad crossing and a switch pulse.
:Cause: Not traced. The chains start from the operating point with every
   phase at its level at time zero.
:Status: Open. The preamble of 32 toggling bits covers it in these decks.

2.16.7 Block testbench
~~~~~~~~~~~~~~~~~~~~~~

benches/blocks/ser4_recpulse.sp now runs at code 2 and checks the window at
puln as well as at the gates. At every transition of the 32-bit word puln
must fall within 0.6 UI of the phase edge, and where the bit repeats it must
stay high from 0.3 to 0.8 UI after the edge. A sweep of codes 0 to 5 times
puln's window on the first 12 bits and counts every step shorter than 10 ps.
The results at tt are given in the table below (block testbench, tt).

===================================  ===============================
Figure                               tt, code 2
===================================  ===============================
DCUR and DNXT errors                 0/0 of 32 bits
Windows missed at transitions        0 of 16
Launches where the bit repeats       0 of 16
Output pulses where the bit repeats  0 of 16
Window at puln, mean                 465.6 ps (460.8 to 469.9)
Window at the gates, rise/fall       431.5/447.9 ps
SN/SP conduction                     300.6/321.5 ps
Least opening/closing gap            73.9/43.5 ps
Window at puln, codes 0 to 5         321, 395, 464, 536, 601, 678 ps
Code steps shorter than 10 ps        0
recpulse, REC high/REC low           0.154/0.111 pJ/b
Output disabled, worst output        23 mV
===================================  ===============================

:Symptom: The first run reported 4 spurious output pulses at boundaries
   without a transition, and the code sweep stopped on a missing closing
   edge at code 6 (block testbench, tt).
:Cause: The quiet check ran to 1.3 UI after the edge, where SWN of the next
   window already rises, because puln now falls about 160 ps after its phase
   edge at tt. At codes 6 and 7 the window at puln is longer than a UI at
   tt and merges with the next one.
:Fix: The quiet check runs from 0.8 to 1.1 UI after the edge, and the sweep
   stops at code 5. No corner of entry 2.16.2 takes code 6 or 7, which
   are left as range for the fast corners.

2.17 Reworked transmitter on the lane
-------------------------------------

The cells of entries 2.15, 2.16 and 3.15 were put together and run on the
lane and the driver bench, with the PW code taken by the logic's rule at each
corner. They were at first not taken into the product, because the lane at ss
gave errors in every variant tried, while the earlier cells gave none.
Entry 2.18 found the cause in the strobe's transmitter, and variant B is the
product's transmitter since. The runs
are listed below (schematic, kit models, one PRBS7 period of 127 compared
bits in the lane). The netlists are in the repository's history at commits
2fbfaf4 (variant A) and 34bb37f (variant B).

======================================  ===================  ===================  ===================
Figure                                  A: 0.2 um pair,      B: 0.13 um pair,     C: as B with a
                                        target 233, 32 um    units 1.35 times     40 um PMOS switch
                                        PMOS switch          longer, target 266,
                                                             48 um PMOS switch
======================================  ===================  ===================  ===================
Codes at tt, ss, ff                     2, 0, not run        2, 0, 5              not run, 0, not run
Lane errors at tt / ss / ff             not run / 17 / not   0 / 6 / 0            not run / 6 / not
                                        run                                       run
Lane far-pad eye at tt / ss / ff (UI)   - / 0.6575 / -       0.845 / 0.6975 /     - / 0.6975 / -
                                                             0.900
Lane strobe_rx trim at ss               -16                  -13                  -14
Lane store, settled at ss               0.418 V              0.577 V              0.565 V
Slice energy at tt                      not run              1.474 pJ/b
Window at the gates, tt                 419/434 ps           364/380 ps
Saving at equal far-pad swing, tt       -2.45 %              -3.06 %
Driver energy at tt, load/pre/switch    0.313/0.083/0.098    0.334/0.083/0.102    not run
Store, PRBS7/toggling, tt               0.522/0.510 V        0.596/0.604 V        not run
Store, PRBS7/toggling, ss               0.454/0.459 V        0.657/0.580 V        0.663/0.633 V
Far-pad eye, REC high, ss (driver)      0.695 UI, 234 mV     0.735 UI, 398 mV     0.735 UI, 402 mV
Least gap, tt / ff                      40.8 ps / not run    34.1 / 24.5 ps       not run
Near-pad duty error, tt / ff            4.9 ps / not run     1.2 / 5.0 ps         not run
recpulse with REC high, tt              0.181 pJ/b           0.183 pJ/b           not run
======================================  ===================  ===================  ===================

Variant A left the shortest code as long as the target window at ss
(421/451 ps at code 0), so with REC low the far pad no longer crossed after
isolated bits there, and the driver bench stopped. Variant B keeps the
0.13 um pair and steps the window with longer bank units, so that code 0
stays short at ss (ring counts 428 to 145 at tt, 291 to 91 at ss and 604 to
223 at ff). With the target at code 3 at tt (225) the logic took code 1 at
ss, whose window of 456/483 ps left a far-pad eye of 0.5775 UI with REC
high (driver bench, ss, 48 um PMOS switch). The target of 266 (code 2 at tt)
takes code 0 at ss, and at ff code 5, whose window (365/377 ps) lies within
1 % of tt's.

2.17.1 Errors on the even slicer at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With variants B and C the lane at ss gave 6 errors in 127 bits,
   3 and 4 on the even slicer in the two segments and none on the odd
   slicer, although the far-pad eye at VREF was 0.6975 UI against 0.6025 UI
   on the released cells (lane, ss, codes PW 0, delay 20, VREF 31).
:Cause: Not found. The strobe now recycles as well, and its far pad is high
   for 738 ps and low for 825 ps in the lane's settle run, which the model's
   strobe edges give as well (1360.6 and 1317.1 ps), so the logic trims
   strobe_rx to -13 or -14 of -16. The store on PRBS7 climbs from its settled
   0.577 V to 0.825 V in the segments, because the settle run toggles and
   the store sits about 80 mV higher on PRBS7 (driver bench, ss). The
   slicer's slow resolution at ss is open on the receive side.
:Status: Mended in entry 2.18: the strobe's store moved the strobe's duty
   cycle, and the strobe's transmitter now has REC and PW tied low.

2.17.2 Saving on the reworked cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts at the 15 % row on these cells are listed below in the form of
entry 3.13.2 (driver bench, tt, energies in pJ/b, same-code saving against
REC low at the REC-high code).

===  ==============================  =======  =======  =====  =====  =================  =================  ======  =======
No.  Change                          Window   SN/SP    Store  Swing  On                 Off                Equal   Same
                                     (ps)     (ps)     (V)    (V)    load/pre/sw        load/pre/sw        swing   code
===  ==============================  =======  =======  =====  =====  =================  =================  ======  =======
21   variant A                       419/434  329/347  0.522  0.964  0.313/0.083/0.098  0.383/0.084/0.008  -2.45%  -3.72%
22   as 21 with a 40 um PMOS switch  419/435  329/350  0.554  0.964  0.311/0.083/0.099  0.385/0.084/0.008  -2.04%  -3.50%
23   variant B                       364/380  274/298  0.596  1.005  0.334/0.083/0.102  0.409/0.084/0.008  -3.06%  -3.54%
===  ==============================  =======  =======  =====  =====  =================  =================  ======  =======

At equal far-pad swing the load saves about 0.085 pJ/b (18 % of the
reference) on these cells, as on the released ones, and the switch drive
takes 0.09 to 0.10 pJ/b of it, against 0.046 pJ/b on the released cells.
The sensed switch drive (entries 3.13 and 3.15) charges two final stages and
the sensing gates besides the switch's gate, which costs about twice what the
switch's gates alone would (0.026 pJ/b with ideal drive, isocharge-dq
architecture, section 5.1). The earlier cells' 6.38 % stays the best
figure.

2.18 Strobe transmitter without recycling
-----------------------------------------

:Symptom: Variant B of entry 2.17 gave 6 errors in 127 compared bits at ss,
   all on the even slicer (3 and 4 wrong of the 40 bits that each segment's
   even slicer decides, overlap included), with a far-pad
   eye of 0.6975 UI at VREF (lane, ss, commit 5c1be57, codes PW 0, delay 20,
   VREF 31, strobe_rx trim -13).
:Cause: The strobe's store. Three lanes at ss were run side by side on
   variant B. A settle run of 127 PRBS7 bits, with the store taken as the
   mean of its last 64, left the errors as they were (6 in 127 bits, eye
   0.70 UI),
   so the data store's start does not cause them. The same lane with the
   strobe's transmitter at REC low in the lane's decks alone (the model and
   its codes unchanged) gave no
   error in either segment, the trim still at -13 from the model. On the
   toggling strobe the store climbs from 0.559 V to 0.637 V within 40 ns of
   the settle run and keeps climbing through the segments, and the data store
   on PRBS7 climbs from 0.557 V to 0.779 V within 117 ns: at ss each falling
   edge adds 35 to 47 mV to the store and a rising edge after one low UI
   takes only about 9 mV, because the NMOS switch conducts for 163 ps against
   the PMOS switch's 215 ps (driver bench, ss). A strobe store that moves
   with time moves the strobe's rising edge against its falling edge, and so
   the even slicer's sampling point against the odd one's, which a static
   strobe_rx trim cannot follow. The data pins take the same store movement
   as edge jitter, which the eye width holds.
:Fix: The strobe's transmitter keeps the same cells with REC and the PW
   lines tied low, so its duty cycle no longer depends on a store; the data
   pins recycle. The strobe is one pin in nine, and with the driver's saving
   at -3.06 % at equal swing the slice spends less without it (1.469 pJ/b at
   tt against 1.474 pJ/b with a recycling strobe in entry 2.17, and 1.259
   against 1.281 pJ/b at ss). The lane bench, the
   model flow's channel run and the driver model (the strobe's line never
   shares) follow the slice. The driver model now shares on every code with
   REC high, because variant B recycles at PW 0 as well.
:Runs: Lane, commit 37abe76, one PRBS7 period of 127 compared bits at each
   corner, schematic:

   =========  =======  ==============================  ========  =========  =====
   Corner     Errors   Codes: PW, delay, VREF, trim    Eye (UI)  Slice      Model
                                                                 (pJ/b)     error
   =========  =======  ==============================  ========  =========  =====
   tt         0        2, 14, 31, -1                   0.85      1.469      3.3 %
   ss         0        0, 20, 31, -9                   0.695     1.259      5.9 %
   ff         0        5, 0, 31, 0                     0.90      1.725      2.4 %
   =========  =======  ==============================  ========  =========  =====

   Driver bench on the same cells (schematic): least gap 34.1 ps (tt),
   61.2 ps (ss) and 24.5 ps (ff); near-pad duty error with REC low 1.2, 3.0
   and 5.0 ps; store offset from VDD/2 4.4, 87.0 and 19.7 mV (PRBS7 means
   0.596, 0.657 and 0.650 V, toggling 0.604, 0.580 and 0.635 V); switch
   conduction 274/298 ps (7.9 % apart), 163/215 ps (24.1 %) and 301/320 ps
   (5.8 %); saving at equal swing -3.06 %, -15.5 % and 2.44 %; recpulse
   0.183, 0.153 and 0.218 pJ/b with REC high.
:Status: The lane is error-free at every corner with variant B. The
   conduction at ss stays 24 % apart against 10 % (``conduction_ss``), which
   holds the store 87 mV above VDD/2 there, 13 mV inside the row.

The far pad's idle dq_driver of variant B adds about 8 fF to the far-pad
load (301.9 fF against 294 fF), so the channel bench now gives 2.04 dB at
640 MHz against 2.00 dB (CI run of commit dbc22ed, tt), inside the 1.9 to
2.1 dB window. rpm was not fitted again (entry 1.2), because every run above
was made on the present channel.

2.18.1 Crossed corners
~~~~~~~~~~~~~~~~~~~~~~

The driver bench was run once at each crossed corner on commit 37abe76 from
a scratch configuration outside CI that adds the four corners to the same
bench (schematic, PW code by the logic's rule from pw_ring at the corner).
ff_hot is the fast process at 1.14 V and 105 C.
The windows are at the gates, rising and falling; typical's is 364/380 ps at
code 2.

==================================  =========  =========  =========  =========  =========  =========  =========
Figure                              tt         ss         ff         ss, 0 C    ff_hot     ss_rbcs    ff_rwcs
==================================  =========  =========  =========  =========  =========  =========  =========
PW code                             2          0          5          0          3          0          4
Window (ps)                         364/380    325/348    365/377    328/358    341/355    324/347    361/372
Window against tt's                 0 %        -10.7 %    +0.2 %     -9.9 %     -6.5 %     -11.2 %    -0.9 %
SN/SP conduction (ps)               274/298    163/215    301/320    169/210    263/288    160/213    296/315
Conduction apart                    7.9 %      24.1 %     5.8 %      19.6 %     8.5 %      25.0 %     6.0 %
Least gap (ps)                      34.1       61.2       24.5       65.9       30.3       61.2       24.7
Store offset from VDD/2 (mV)        4.4        87.0       19.7       37.9       34.4       136.9      22.4
Near-pad duty error, REC low (ps)   1.2        3.0        5.0        3.4        5.2        3.3        5.3
Far-pad eye, REC high (UI)          0.8925     0.735      0.9375     0.82       0.8925     0.7375     0.94
Saving at equal swing               -3.06 %    -15.5 %    2.44 %     -10.8 %    -6.80 %    -15.6 %    2.50 %
==================================  =========  =========  =========  =========  =========  =========  =========

Every code that the logic takes turns both switches on at every corner, the
least gap is at least 24.5 ps and the duty error at most 5.3 ps. The slow
process misses three marks: the conduction lies 19.6 to 25.0 % apart, the
window is 9.9 to 11.2 % short of typical's, and with bcs passives the store
sits 137 mV above VDD/2 (``conduction_ss``, ``window_ss``). The fast process
at 1.14 V and 105 C, where the earlier pw_ring chose a window that closed the
eye, now takes code 3 and a window 6.5 % short of typical's.

The short window at ss is the code step, not the ring: pw_ring counts 291
at code 0 and 215 at code 1 there (driver bench, ss), 26 % apart, so the
nearest count to the target of 266 lies 9.4 % off it, and the window follows
the count (10.7 % short at the gates). At tt and ff the steps near the target
are 18 to 22 %. A window within 10 % at every corner therefore needs code
steps of at most about 20 % of the count at ss: a window at code 0 nearer
the target there, or a fourth PW bit with half the bank unit, so that ss
takes a code above 1 where each step is a smaller share; neither was tried. A target
moved to 280 would take the same codes at every corner run here and only
move the reference that the errors are read against, so it was not taken.

2.18.2 Conduction at the slow process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss the NMOS switch conducts for 163 ps and the PMOS switch for
   215 ps (driver bench, ss). Of the NMOS switch's 325 ps window, the
   opening gap (NG off to SN on) takes 71 ps and the closing gap (SN off to
   PG on) 91 ps, against 66 and 64 ps for the PMOS switch. At tt the NMOS
   switch's closing gap is 45 ps and at ff 32 ps.
:Cause: The closing gaps are timed: SN falls through a minimum inverter
   from the window's end, while PG turns on through recpulse's output stage
   and three stages of dq_driver, so the gap is the difference of two chains
   that both slow by about 2.8 times from ff to ss.
:Attempts: Each on the REC-high deck of the driver bench (PRBS7, logic's
   code), measured at the gates:

   ======================================  ==================  ==================  ==================
   Change                                  tt: SN/SP, close    ss: SN/SP, close    ff: SN/SP, close
   ======================================  ==================  ==================  ==================
   none (variant B)                        275/298, 45 ps      163/216, 91 ps      300/320, 32 ps
   a: SN turn-off inverter PMOS 0.5 um     317/298, 2 ps       207/216, 47 ps      328/319, 6 ps
   b: as a, SN pull-up 18 um               not run             198/216, 47 ps      331/320, 0 ps
   sc: PG and NG wait for the switches     265/280, 57 ps      100/190, 133 ps     294/308, 42 ps
   g1: as a, PG waits for SN through a     not run             210/222, 256 ps     332/309, 135 ps
   skewed sensing inverter and a NAND
   g2: as g1, balanced sensing inverter    not run             210/205, 208 ps     332/309, 108 ps
   g3: as g2, stronger sensing inverter    322/275, 109 ps     212/183, 154 ps     333/304, 79 ps
   on the NAND's inner input
   ======================================  ==================  ==================  ==================

   Variant a matches the conduction at ss within 4.1 % and holds the store
   at 0.581 V there, but leaves closing gaps of 2 ps at tt and 6 ps at ff.
   Sensing the closing (sc, g1 to g3) loads SN or delays PG by 40 to 110 ps
   more than the timed chain, which unbalances tt instead.
:Status: Open (``conduction_ss``). A closing gap that tracks the process
   needs the PG chain's delay on the SN side, a replica of it rather than a
   sensed gate; not tried.

2.18.3 Block testbench on variant B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/blocks/ser4_recpulse.sp (entry 2.16.7) was run once at tt on commit
37abe76 from a scratch configuration outside CI (schematic, code 2, 32-bit
word). It found no DCUR or DNXT error in 32 bits, no missed window at the 16
transitions, no launch and no output pulse where the bit repeats, and no code
step shorter than 10 ps. The window at puln is 408.9 ps (404.1 to 413.4) and
262.7, 337.2, 407.7, 479.3, 545.3 and 616.7 ps at codes 0 to 5; at the gates
it is 370.1/383.1 ps, the switches conduct for 270.5/294.2 ps, and the least
opening and closing gaps are 48.4 and 39.9 ps. recpulse draws 0.181 pJ/b
with REC high and 0.123 pJ/b with REC low on this word, and with OE low the
worst output moves by 31 mV.

2.18.4 Sweep at the long codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The sweep bench at tt on commit dbc22ed's cells exited with a
   failure: at PW 5, 6 and 7 "a far pad does not turn after every bit, so its
   swing is not defined".
:Cause: With the longer bank step of entry 2.17 the window at code 5 is
   about 620 ps at puln (entry 2.18.3), and the far pad no longer crosses
   mid-rail after isolated bits in either mode (far-pad eye 0 UI at codes 5
   to 7). The bench then cannot judge an equal-swing saving there, and a
   point it cannot measure fails the run after the table is written. At
   codes 0 to 4 the saving at equal swing is -15.7, -6.0, -3.1, -1.7 and
   -2.1 %, with far-pad eyes of 0.875, 0.905, 0.8925, 0.8725 and 0.835 UI
   with REC high.
:Status: Open (``sweep_codes``). No corner run here takes a code above 5,
   and ff takes code 5, where the window is within 1 % of typical's.

2.19 Block testbench at the slow crossed corners
------------------------------------------------

:Symptom: On commit 2733e23 the block testbench stopped at ss_cold and
   ss_rbcs, because measures of the gate edges and of puln's closing edge
   found nothing (e_off, e_s1, e_s2, e_on and p_close at ss_cold, e_on,
   e_off and p_close at ss_rbcs). Before it stopped, its REC-high run at
   ss_cold had printed no missed window, no spurious output and no bit
   error, beside windows at the gates of -8031 to 6841 ps. ff_hot and
   ff_rwcs passed (block testbench, commit 2733e23, schematic). The same
   deck failed in the same way at ss (copy of commit 87ff513's deck, ss).
:Cause: The testbench ran code 2 at every corner, which the logic takes
   only at tt. At the slow process code 2 gives a window at puln of 616 to
   684 ps at ss_cold and 577 to 621 ps at ss_rbcs, against 404 to 413 ps at
   tt, and with the closing gap the window at the gates runs into the next
   UI. A copy of the deck with the nodes probed showed the cells dropping
   bits at that code. At ss_cold puln ended the window of bit 10 (a 0
   between two 1s) at 19.034 ns and opened that of bit 11 at 19.141 ns, so
   winn stayed low from 18.553 to 19.950 ns, DN never rose and the pad
   stayed high through the 0. At ss_rbcs winn rose for 150 ps between the
   two windows, NG was on for 175 ps while SP still conducted, and through
   the toggling bits 14 to 17 UP and DN stayed low, so that neither output
   device drove the pad, which did not cross mid-rail in either mode. The
   measures took each edge as the first one after the phase edge, so an
   edge that never came was replaced by one of a later transition, and the
   missed-window count looked only at puln's launch. The code sweep timed
   every transition of its first 12 bits, and from code 3 at the slow
   process the windows of bits 10 and 11 merge at puln, which is where
   p_close found nothing.
   The cells are not at fault at the code that the logic takes there. With
   the code set to 0, the deck found no missed window, spurious launch or
   output and no bit error at ss_cold and ss_rbcs, with the figures that
   the mended deck gives below (copies of commit 2733e23's deck at code 0,
   stopped during the sweep).
:Fix: The testbench first sweeps codes 0 to 7 and times puln's window at
   bits 0, 5 and 8, which have no other transition within 2 UI. It then
   runs its checks at the code whose window at puln lies nearest tt's at
   code 2 (408 ps), a tie keeping the longer code. pw_ring copies the
   window path, so this stands in for the logic's count, and it took the
   codes that the driver bench's logic took at all seven corners (entry
   2.18.1). Every edge of a transition is looked for from its phase edge
   and must arrive in order within 2 UI, which the next transition of the
   same direction can't reach. Where a transition follows another one a UI
   earlier, its output device must also turn off after the previous window
   turned it on, and drive_min_ps gives the least time between. A
   transition that fails is counted in output_windows_missed (REC high),
   rec0_windows_missed (REC low) or code_windows_missed (sweep), and
   missed_windows now also counts a window at puln that does not close
   within 2 UI. A DCUR edge later than a UI after its phase edge counts as
   a DCUR error. Each time is preset to zero before its measure, so a
   measure that finds nothing fails the run and leaves no earlier value
   behind. Three rows of the crossed configuration hold missed_windows,
   output_windows_missed and rec0_windows_missed at 0 at all seven of its
   corners.
:Runs: Block testbench, commit 90969d3, at every corner of the crossed
   configuration, schematic. Windows at the gates are rise/fall means over
   the 16 transitions of the 32-bit word, energies are per bit over the
   word, and the REC-low figures come from its first 16 bits (7
   transitions). The three rows were met at every corner.

   ===================================  ===========  ===========  ===========  ===========  ===========  ===========  ===========
   Figure                               tt           ss           ff           ss_cold      ff_hot       ss_rbcs      ff_rwcs
   ===================================  ===========  ===========  ===========  ===========  ===========  ===========  ===========
   PW code taken                        2            0            5            0            3            0            4
   DCUR/DNXT errors of 32               0/0          0/0          0/0          0/0          0/0          0/0          0/0
   Late or open puln windows            0            0            0            0            0            0            0
   Output windows missed, REC high/low  0/0          0/0          0/0          0/0          0/0          0/0          0/0
   Sweep windows missed                 0            0            0            0            0            0            0
   Spurious launches/outputs            0/0          0/0          0/0          0/0          0/0          0/0          0/0
   Window at puln (ps)                  408.9        388.6        401.6        381.6        391.4        387.0        396.8
   Window at the gates (ps)             370.1/383.1  329.3/355.9  369.9/378.1  333.1/366.4  346.9/358.5  327.6/355.4  365.1/373.3
   Shortest/longest window (ps)         367/386      324/396      368/379      327/443      345/360      323/403      363/374
   SN/SP conduction (ps)                280.4/294.2  172.8/212.4  305.1/317.0  179.4/208.1  269.5/285.7  169.6/210.3  300.3/312.1
   Least open/close gap (ps)            48.4/39.4    68.7/66.2    33.6/27.0    72.1/71.1    40.0/32.1    68.7/66.4    33.6/27.1
   Least drive (ps)                     366.8        397.6        378.8        371.6        392.8        399.4        383.7
   recpulse, REC high/low (pJ/b)        0.181/0.123  0.152/0.103  0.216/0.148  0.151/0.103  0.172/0.117  0.152/0.103  0.216/0.147
   ser4 with phases (pJ/b)              0.0388       0.0338       0.0446       0.0334       0.0369       0.0338       0.0446
   OE low, worst output (mV)            31.1         27.8         32.5         28.5         27.3         27.8         32.5
   puln at codes 0 and 7 (ps)           260/749      384/1187     183/482      376/1192     228/590      382/1040     184/548
   Code steps under 10 ps               0            0            0            0            0            0            0
   ===================================  ===========  ===========  ===========  ===========  ===========  ===========  ===========

   With the code held at 2 at ss_cold the mended deck counted 12 of 16
   output windows missed with REC high and 4 of 7 with REC low, and with
   REC low its measures of NG's rise found nothing after bit 10, so the run
   fails as it should (copy of commit a893a4b's deck with the code held at
   2, ss_cold).
:Status: Mended. At the ss process one falling window of the word, at bit
   16 in the middle of the toggling bits 14 to 18, closes 122 ps (ss), 132
   ps (ss_rbcs) and 175 ps (ss_cold) after SP turns off, against 66 to 74
   ps at the other falling transitions, so NG turns on about 55 to 100 ps
   late there and that window is the longest in the table. It is the only
   falling transition of the word that CK0 launches. DCUR reaches that
   boundary no later than at the other falling ones (402 ps after the
   phase edge at ss, against 379 to 411 ps). The gap and drive checks hold
   it, tt and ff do not show it (39 to 41 and 27 to 30 ps at every
   transition), and its cause was not traced (``window_pattern_ss``).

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
with REC high against REC low at the same PW code. Attempts 1 to 12 were made
on the cells of the first lane, with 36 um PMOS and 16 um NMOS output devices,
a 16 um NMOS and 32 um PMOS switch, a store of 2 x 35 x 35 um cap_cmim and a
keeper of 2 x 200 kohm rppd. Attempts 13 to 15 were made on the reworked
recpulse and dq_driver (entries 2.12 and 3.12), with the same switch, a 39 um
pull-up, the 3.7 pF cap_cmim store and the same keeper.

The benches used are listed in the table below.

==============  =====================================================================
Bench           Content
==============  =====================================================================
stand-in 16+32  development deck with PWL stand-ins for recpulse (30 ps edges, window
                300 ps, pulse 250 ps, 25 ps at 50 % each side), a 16 UI preamble, the
                first 32 PRBS7 bits and real far-pad cells on all three lines
quick 24+48     benches/driver.py with the real ser4 and recpulse at PW 3, shortened
                to a 24 UI preamble and 48 PRBS7 bits
full            benches/driver.py of the first lane, with a 64 UI preamble and one
                PRBS7 period
driver          benches/driver.py with the reworked cells, a 32-bit toggling
                preamble and one PRBS7 period
sweep           benches/sweep.py, the same stimulus as driver at one point a run
==============  =====================================================================

The attempts are listed below in the order they were run, with energies in
pJ/b. Every run was a schematic run at tt.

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
12   full, PW 3      as 11, SWN stack 0.6 um (first lane's cell)      -1.3 %  0.352/0.068/0.038  0.384/0.068/0.000  0.89      30
13   driver, PW 2    reworked recpulse and dq_driver                   2.0 %  0.303/0.075/0.046  0.357/0.076/0.000  0.532    46
14   sweep, PW 3     as 13 at PW 3                                    -0.3 %  0.269/0.074/0.046  0.314/0.074/0.000  0.584    45
15   sweep, PW 3     as 14, switch drivers scaled by 0.7               1.8 %  0.268/0.074/0.039  0.314/0.074/0.000  0.584    32
===  ==============  ===============================================  ======  =================  =================  =====  =====

Attempts 1, 9 and 10 were not valid designs because their gaps were below
20 ps. In the full runs recpulse drew 0.047 to 0.051 pJ/b with REC high and
0.039 to 0.041 pJ/b with REC low. The best valid full-bench result was 0.3 %
(attempt 11), and the committed cell of the first lane gave -1.3 %
(attempt 12). The gross load saving of the full runs was 8 to 10 % against a
switch drive of 0.037 to 0.043 pJ/b (8 to 9 % of the driver energy). The
ideal-drive bound of entry 3.6 put the gross saving at about 18 to 21 % for a
300 ps window on this channel.

The windows and conduction times of attempts 13 to 15 at the gates are given
in the table below. The window runs from one output device off to the other
on (rising and falling transitions), and the conduction time is taken at the
10 % points.

===  ===================  ==================  ==========
No.  Window, rise/fall    SN/SP conduction    Store mean
===  ===================  ==================  ==========
13   472/457 ps           354/344 ps          0.532 V
14   526/507 ps           397/391 ps          0.584 V
15   526/507 ps           406/400 ps          0.584 V
===  ===================  ==================  ==========

recpulse drew 0.27 to 0.28 pJ/b with REC high in attempts 13 to 15, which is
not part of the saving (entry 2.12.8). The row recycle_saving (15 %) is not
met, and the best result of the reworked cells is 2.0 % (attempt 13).

The gross load saving of attempts 13 and 14 is 0.054 pJ/b at PW 2 and
0.045 pJ/b at PW 3, which is 12.4 % and 11.5 % of the reference driver
energy, while the switch drive costs 0.039 to 0.046 pJ/b (10 to 12 %). A
longer window lowers the reference itself from 0.433 to 0.388 pJ/b, because
the output devices have less of the UI left to swing the pad. The saving
therefore does not grow with the window.

The bound follows from *isocharge-dq architecture*, section 5.1. Against the
switch held open over the same window, ideal gate drive gives about 23 %
gross at a window of 450 to 500 ps. The gates' own 0.026 pJ/b brings this to
about 15 % net, and a driver chain of 1.5 times the gate load to about
12.5 %. The reworked cells reach about half of the ideal gross saving and pay
1.5 to 1.8 times the gates' own drive. The row is out of reach with this
switch, store and channel. Measured against REC low at PW 0, the cells of
attempt 13 give 12.5 % at tt, but the row's definition excludes that
reference.

3.12 Rework of dq_driver
------------------------

The driver was reworked after the first lane, together with recpulse. Its
figures come from schematic runs of the driver bench (benches/driver.py) and
the sweep bench (benches/sweep.py) at the corner named with each.

3.12.1 Design
~~~~~~~~~~~~~

dq_driver has a three-stage pull-up pre-driver (PG is active low), two-stage
pull-down and switch pre-drivers, the 16/32 um switch, the 3.7 pF cap_cmim
store and the 2 x 200 kohm rppd keeper. The output devices, the switch and
the strength of the final switch drivers are instance parameters (wpu, wpd,
wsn, wsp, sdrive) for the sweep. PAD carries a 6 fF route inside the cell.

3.12.2 Results
~~~~~~~~~~~~~~

The driver bench chooses the PW code per corner (2 at tt, 6 at ff, 0 at ss),
which stands in for the code that the logic sets from the pw_ring count. Its
figures are given in the table below. The second rework of the window bank
(entry 2.13.3), not in the cells yet, would take 4 at tt, 2 at ss and 7 at ff.

==============================  ============  ============  ==========================
Figure                          tt, PW 2      ff, PW 6      Limit or aim
==============================  ============  ============  ==========================
Near-pad high/low, REC low      778.6/784.5   788.3/775.1   within 10 ps
Far-pad mean, REC low           0.589 V       0.639 V       VDD/2 within 30 mV
Window at the gates, rise       472 ps        478 ps        450 to 500 ps at tt
Window at the gates, fall       457 ps        469 ps
SN/SP conduction (10 %)         354/344 ps    403/394 ps    400 ps, matched within 10 %
Least gap at the gates          46 ps         26 ps         20 ps
Store mean, PRBS7               0.532 V       0.612 V       VDD/2 within 100 mV
Store mean, toggling            0.542 V       0.616 V       VDD/2 within 100 mV
Store range, PRBS7              0.36-0.72 V   0.44-0.80 V
Saving, same PW code            2.0 %         10.0 %        15 % at tt
Saving against PW 0             12.5 %        22.4 %        information only
recpulse energy, REC high       0.271 pJ/b    0.379 pJ/b    0.05 pJ/b budget
Far-pad eye at VDD/2, REC high  0.903 UI      0.928 UI
Far-pad eye, REC low            0.803 UI      0.873 UI
Far-pad eye, REC low, PW 0      0.855 UI      0.948 UI
==============================  ============  ============  ==========================

The eye widths were taken afterwards from the waveforms of the same runs with
the sweep's eye function (measure.eye_width over the PRBS7 part). At ss the
driver bench was not run to the end, because the pad does not toggle at PW 0
(entry 2.12.7).

After 5 us of static data at ff (clocks paused, REC high, PW 6) the store sat
at 0.630 V, and the first far-pad crossing of the next burst came 16 ps
(after static 0) and 22 ps (after static 1) later than the steady timing of
the burst (driver bench, ff).

The sweep bench runs REC high and REC low at each point and prints the
saving, the far-pad eye at VDD/2 with REC high and low, the mean conduction
time, the least gap and the store mean. Its two points at tt are given in the
table below.

==================  ======  ==========  ==========  ==========  =======  =======
Point               Saving  Eye, REC    Eye, REC    Conduction  Gap      Store
                            high (UI)   low (UI)    (ps)        (ps)     (V)
==================  ======  ==========  ==========  ==========  =======  =======
PW 3                -0.3 %  0.843       0           394         45       0.584
PW 3, drivers 0.7    1.8 %  0.843       0           403         32       0.584
==================  ======  ==========  ==========  ==========  =======  =======

With REC low at PW 3 the far-pad eye is closed, because the pad floats for
about two thirds of each UI. REC low must therefore come with the shortest
window. The rest of the planned sweep (PW 0 to 7, the switch at 12/24 and
20/40 um, the output devices at 30/12 and 48/20 um) was not run.

3.12.3 Parity of the pull-up path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: From any common window node the PG path had one inversion more
   than the NG path, and SP one more than SN.
:Cause: PG and SP are active low, and NG and SN active high, so the stage
   counts cannot be equal.
:Fix: The NG path was slowed by sizing (XOD and XD1) to match PG, and the
   first stages of the switch paths (XS1, XT1) were skewed so that the switch
   turns on at least 20 ps after either output device is off. The gap is
   tightest at ff (26 ps, driver bench).

3.12.4 Duty cycle with REC low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A first balance by on-time alone gave a near-pad high time of
   802 ps and a low time of 760 ps, with the far-pad mean at 0.604 V.
:Cause: With a 450 to 500 ps window the output devices drive the pad for
   only about 280 ps of each UI and the pad floats for the rest. The far-pad
   mean then follows the balance of pull-up and pull-down charge, about
   2.3 mV per ps of difference in their on-times, and the on-times and the
   device strengths set the mean and the crossings differently.
:Fix: The pull-up was made 39 um and the on-times were trimmed with XU1 and
   XD1, which gave 778.6 and 784.5 ps with the far-pad mean at 0.589 V
   (driver bench, tt).

3.12.5 Near-pad duty cycle at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ff the near-pad high and low times differ by 13 ps with REC
   low, over the 10 ps limit, while the far-pad mean holds (driver bench,
   ff, PW 6).
:Cause: Not found. The on-times were trimmed at tt only.
:Status: Open.

3.12.6 Switch-gate edges over 40 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: SN and SP rise and fall in 43 to 66 ps (10 to 90 %).
:Cause: The skewed first stages (entry 3.12.3) and the Miller charge of the
   switch gate set the edge.
:Status: Final stages 1.5 times wider (4.5/10 and 7/14 um) moved the edges by
   only 3 ps and raised the switch drive by 25 %, so they were not kept. The
   edges are not within 40 ps.

3.12.7 Pad stuck at the fast process, 1.14 V and 105 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The driver bench at ff, 1.14 V and 105 C took PW 6 from the
   process, as at ff, and failed. With REC low the near pad stayed between
   0.45 and 1.14 V and never crossed mid-rail, because PG was on for only
   135 ps and NG for 50 ps of each UI.
:Cause: The window at code 6 is too long at that supply and temperature, and
   the pull-down path, slowed to match the pull-up at tt, loses most of the
   short on-time.
:Status: The code must come from the pw_ring count at the operating point
   itself. The bench was not rerun with a shorter code, so the keeper case at
   105 C was not reached. The crossed corners ss at 0 C, ss_rbcs and ff_rwcs
   were not run. Entry 2.13.2 gives the windows of the second rework at this
   point, which is not in the cells yet.

3.12.8 Driver bench run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The driver bench takes 6.2 minutes of wall time at tt without the
   pw_ring run (9.6 CPU minutes), and 12.7 minutes at ff with the ring and the
   keeper case (16 CPU minutes), with two ngspice runs at a time.
:Cause: Each corner runs REC high and REC low over a toggling preamble and
   one PRBS7 period with the real ser4 and recpulse.
:Status: Open.

3.13 Switch turn-on sensed at the output gates
----------------------------------------------

dq_driver was reworked with recpulse (entry 2.15) and, like it, was not
taken into the product (entry 2.15.16). Each switch waited for
its own output device's gate, so the opening gap was sensed and the two
switches did not lose unequal parts of a pulse that shrinks with the code.
The figures come from schematic runs of the driver bench and of the quick
deck of entry 2.15.

3.13.1 Design
~~~~~~~~~~~~~

XS0 senses NG with a high threshold (0.3/2 um), and XS1, a NAND2 of the sense
and SWN, drives XS2, so SN rises only once NG is low. XT0 senses PG with a
low threshold (1.5/0.4 um), and XT1, a NOR2 of the sense and SWPB, drives XT2,
so SP falls only once PG is high. The sensed input is placed next to the
output of XS1 and XT1, because it arrives last. The closing gap stays timed,
by XG1 and XG2 in recpulse against the switch's turn-off path, and XSN's
weak pull-down ends SWN a little later than SWPB so that the two closing gaps
agree. The pre-drivers XU1 and XD1 and recpulse's XOD were resized so that
the two output devices turn on and off within 15 ps of each other at tt. The
16/32 um switch, the 3.7 pF store and the 2 x 200 kohm keeper are kept.

3.13.2 Results
~~~~~~~~~~~~~~

The driver bench was run at tt with PW 3 on the cells before the output gates
of entry 2.15.6 (attempt 16) and with PW 4 on the final cells (attempt 17).
Their figures are given in the table below, with the far-pad swing taken from
the same waveforms (mean far-pad voltage at the end of each bit that a
transition follows, high less low, at the sampling phase that gives the
largest swing).

==============================  ===================  ===================
Figure                          Attempt 16, PW 3     Attempt 17, PW 4
==============================  ===================  ===================
Window at the gates, rise/fall  486/481 ps           431/445 ps
SN/SP conduction (10 %)         355/376 ps           308/321 ps
Conduction mismatch             5.4 %                4.2 %
Least gap at the gates          25.1 ps              43.8 ps
Store mean, PRBS7/toggling      0.556/0.547 V        0.533/0.528 V
Store range, PRBS7              0.38 to 0.75 V       0.39 to 0.70 V
Near-pad high/low, REC low      779.8/784.5 ps       782.4/782.3 ps
Far-pad mean, REC low           0.596 V              0.587 V
Far-pad swing, REC high         0.907 V              0.958 V
Far-pad swing, REC low          0.858 V              0.919 V
Far-pad swing, REC low PW 0     1.013 V              1.064 V
Saving, same PW code            -3.26 %              -2.84 %
Saving against PW 0             9.97 %               8.96 %
Saving at equal far-pad swing   -0.6 %               -1.1 %
REC-low pJ/b per volt, 2 codes  0.4114/0.4119        0.4117/0.4117
==============================  ===================  ===================

The energy split is given in the next table, in pJ/b.

==================  ======  =========  ============  ========
Case                Load    Pre-drive  Switch drive  recpulse
==================  ======  =========  ============  ========
REC high, PW 3      0.291   0.080      0.087         0.112
REC low, PW 3       0.353   0.081      0.009         0.085
REC low, PW 0       0.417   0.081      0.010         0.078
REC high, PW 4      0.315   0.081      0.087         0.139
REC low, PW 4       0.378   0.082      0.009         0.112
REC low, PW 0       0.438   0.083      0.010         0.101
==================  ======  =========  ============  ========

The first three rows are attempt 16 and the last three attempt 17. At equal
far-pad swing the load saves 18 % of the reference in both, and the switch
drive costs 18 to 19 %. The recorded attempt is listed below in the form of
entry 3.11.

===  ===============  ================================================  ======  =================  =================  =====  =====
No.  Bench            Change                                            Saving  On                 Off                Store  Gap
                                                                                load/pre/sw        load/pre/sw        (V)    (ps)
===  ===============  ================================================  ======  =================  =================  =====  =====
16   driver, PW 3     transition-launched recpulse, sensed switch       -3.3 %  0.291/0.080/0.087  0.353/0.081/0.009  0.556  25
17   driver, PW 4     as 16, NAND3 outputs, closing gap, DN inverters   -2.8 %  0.315/0.081/0.087  0.378/0.082/0.009  0.533  44
18   driver, PW 4     as 17, delayed flag samples, latched DCUR         -2.8 %  0.313/0.081/0.087  0.377/0.082/0.009  0.540  39
===  ===============  ================================================  ======  =================  =================  =====  =====

Attempt 18 holds the committed cells (entry 2.15.15), with -0.6 % at equal
far-pad swing. No attempt meets the 15 % row, because the switch drive costs
as much as the load recycling saves.

3.13.3 Switch drive energy
~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The switch drive draws 0.087 pJ/b with REC high against the aim of
   0.038 pJ/b (driver bench, tt, PW 3 and PW 4).
:Cause: On the toggling preamble each switch pulse costs 0.15 pJ more than
   the 0.017 pJ a transition that the sensing gates draw with REC low (quick
   deck, tt). The final drivers (5/12 and 9/15 um) take slow inputs from the
   sensing NAND2 and NOR2, and their crowbar current was not separated from
   the gates' own charge.
:Status: Open. The switch edges are 41 to 46 ps (10 to 90 %, quick deck, tt).

3.13.4 Closing overlap with a faster switch drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the switch final stages enlarged, SP stayed on 64 ps into NG's
   turn-on (least gap -64 ps, quick deck, tt, PW 3).
:Cause: SP turned off 268 ps after the pulse ended, because SWPB and the NOR2
   rose slowly into the larger XT2, while NG turned on after 219 ps.
:Fix: SWPB and the NOR2 were strengthened, which gave a least gap of 31 ps.

3.13.5 Larger sensing gates slowed the switch's end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A 4 um NAND2 and a 10 um NOR2 cut the opening by only 4 ps and left
   a least gap of 9.8 ps (quick deck, tt, PW 3).
:Cause: Their inputs loaded SWN and SWPB, whose drivers in recpulse are small,
   so the switches turned off 13 to 16 ps later.
:Fix: Withdrawn (3 um NAND2, 8 um NOR2).

3.13.6 Opening gaps of 65 to 80 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: SN turns on 68 ps after NG is off and SP 75 ps after PG (quick
   deck, tt, PW 4), so the switches conduct for about 120 ps less than the
   window.
:Cause: The sense, the NAND2 or NOR2 and the final driver make three stages
   after the gate's sense threshold.
:Status: Open. Skewed sense thresholds shortened the opening by only 9 to
   19 ps.

3.13.7 Switches short at the slow process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss and PW 1 SN conducts for 212 ps and SP for 253 ps in a
   window of 430/464 ps, with switch edges of up to 71 ps, and at ss_rbcs
   SN conducts for 160 ps and the store sits at 0.74 to 0.78 V (quick deck at
   each corner, entry 2.15.3).
:Cause: The sensed path (sense, NAND2 or NOR2, final driver) and the timed
   closing gap both slow more than the window at the ss process, so SN turns
   on 100 ps after NG is off at ss against 66 ps at tt.
:Status: Open. On the cells of entry 2.15.15 SN conducts for 211 ps and SP
   for 277 ps at ss, 23.9 % apart, and the PRBS7 store mean is 0.619 V
   (driver bench waveforms, ss, PW 1, measured with the bench's own
   functions after the bench stopped, entry 3.13.8).

3.13.8 Far pad closed with REC low at the logic's code at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The driver bench stopped at ss with "no crossing within 2 UI of the
   transition at bit 61". The far pad crossed VDD/2 90 times with REC low at
   PW 1 against 98 with REC high and 100 with REC low at PW 0, while the
   near pad followed DCUR in all three runs (driver bench, ss).
:Cause: With REC low at PW 1 the output devices drive for only about 250 ps
   of each UI at ss and the pad floats through the rest. After a long run of
   1s an isolated 0 pulled the near pad to 0.31 V, the line pulled it back to
   0.62 V during the next window, and the far pad stopped at 0.63 V.
:Status: Open. This run is the bench's check of the cost per volt at the
   REC-high code and is no product mode, because the logic selects PW 0
   whenever REC is low. Its far-pad eye is closed at ss, so the bench prints
   no figures there.

3.14 Saving at equal far-pad swing
----------------------------------

The driver bench judges the recycling saving at equal far-pad swing, as
defined in *isocharge-dq architecture*, section 5.1. It takes the PW code by
the sequencer's rule from pw_ring's counts measured in the same run, runs REC
low at the shortest window (PW 0) as the reference and REC low at the REC-high
code as the check of the cost per volt, and prints the same-code and
shortest-window savings beside it as information. The far-pad swing is taken
where the far pad turns after each bit that a transition follows, searched
from 0.25 UI before to 1.25 UI after the bit boundary on DCUR.

3.14.1 Results
~~~~~~~~~~~~~~

The figures of the present cells are given in the table below (driver bench,
schematic, one PRBS7 period of 127 bits after a 32-bit toggling preamble).

=========================================  =========================  =========================  ===================
Figure                                     tt, PW 4                   ff, PW 7                   Limit or aim
=========================================  =========================  =========================  ===================
Saving at equal far-pad swing              6.38 %                     13.92 %                    15 % at tt
Saving against REC low at the same code    1.93 %                     9.29 %                     information
Saving against REC low at PW 0             16.43 %                    24.85 %                    information
Equal-swing reference                      0.458 pJ/b                 0.534 pJ/b
REC-low cost per volt, PW 0 and same code  0.4115/0.4117 pJ/b/V       0.4313/0.4310 pJ/b/V       within 3 % at tt
Driver, REC high (load/pre/switch)         0.429 (0.308/0.075/0.046)  0.459 (0.318/0.088/0.053)
Driver, REC low at the same code           0.437 pJ/b                 0.506 pJ/b
Driver, REC low at PW 0                    0.513 pJ/b                 0.611 pJ/b
recpulse, REC high and REC low at PW 0     0.343/0.204 pJ/b           0.535/0.230 pJ/b           0.08 pJ/b at tt
recpulse extra over the driver's saving    4.76                       4.10                       0.2 at tt
Far-pad swing, REC high/same/PW 0          0.925/0.877/1.059 V        1.027/0.968/1.207 V
Far-pad eye, REC high/same/PW 0            0.9075/0.8225/0.895 UI     0.920/0.860/0.955 UI
Vertical eye, REC high/same/PW 0           492/372/849 mV             532/523/1058 mV
Store mean (range), PRBS7                  0.522 (0.361-0.695) V      0.614 (0.435-0.812) V      VDD/2 within 100 mV
Store mean, toggling                       0.536 V                    0.619 V                    VDD/2 within 100 mV
SN/SP conduction                           331/322 ps                 408/399 ps
Least gap at the gates                     53.9 ps                    30.2 ps                    20 ps
Near-pad high/low, REC low at PW 0         771.8/791.0 ps             773.1/789.3 ps
Near-pad high/low, REC low at same code    777.1/785.8 ps             788.2/775.2 ps
Near-pad duty error, worse code            19.2 ps                    16.2 ps                    10 ps
Far-pad mean, REC low at PW 0/same code    0.583/0.587 V              0.623/0.640 V
pw_ring counts, codes 0 to 7               331 to 195                 459 to 275                 target 230
=========================================  =========================  =========================  ===================

The logic's rule took PW 4 at tt and PW 7 at ff, as the hand-set codes did
before. At both corners the least gap, the store and the cost per volt hold,
while the saving, recpulse and the near-pad duty with REC low at PW 0 do not.
After 5 us of static data at ff the first far-pad crossings moved by 17.1 ps
(static 0) and 31.8 ps (static 1) with the store at 0.630 V. The bench was
not run at ss, where the present cells give no switch pulse at PW 0 (entry
2.13.10), nor at the crossed corners.

3.14.2 Closed far-pad eye with REC low at PW 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Entry 3.12.2 reports a closed far-pad eye with REC low at PW 3
   from the sweep bench, while the driver bench gives 0.8225 UI with REC low
   at PW 4, whose window is longer.
:Cause: The two figures come from different cells, and both are right for
   their cells. The sweep's figure was taken on the cells of entry 2.12,
   whose window at PW 3 was 526/507 ps at the gates. There the near pad of an
   isolated bit reached only 0.51 to 0.54 V (a single 0) before the next
   window opened, the far pad of such a 0 stayed at 0.69 V and that of a
   single 1 at 0.64 V, so no sampling offset separated the bits (vertical
   eye -49 mV, old cells rerun with the sweep's deck at tt, PW 3, REC low).
   The window bank of entry 2.13 shortened every code (PW 3 now about
   392 ps a phase at tt), and on the present cells the sweep gives 0.8475 UI
   at PW 3 and 0.8225 UI at PW 4, the same as the driver bench at PW 4 (sweep
   bench, tt, PW 3 and 4). Both benches use the same deck, DCUR alignment and
   eye function.
:Fix: Entry 3.12.2 holds only for the cells of entry 2.12. The sweep now
   runs the REC-low reference at PW 0 for every size and prints, for REC high
   and REC low at each code, the driver energy, far-pad swing, horizontal eye
   at VDD/2 and vertical eye, with the equal-swing saving, so that a closed
   eye shows beside its swing and energy.

3.14.3 Far-pad turn searched too briefly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first far-pad swing measure rejected the REC-low run at PW 4
   with "the far pad does not turn towards every next bit" (sweep waveforms,
   tt, PW 4).
:Cause: With REC low the far pad turns 0.74 to 0.85 UI after the bit
   boundary on DCUR, against 0.34 to 0.43 UI with REC high, and the check of
   its movement was taken at the end of a search span that closed 1.25 UI
   after the boundary.
:Fix: The turn is now searched in the UI before each transition's own
   crossing of VDD/2 at the far pad, and the movement is checked half a UI
   after that crossing, so the measure follows the pad's latency. A first fix
   with a fixed check 1.5 UI after the boundary held at tt but failed at ss,
   where the far pad lags DCUR by about half a UI more (driver bench, ss).

3.14.4 Near-pad duty with REC low at the shortest window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With REC low at PW 0 the near pad is high for 771.8 ps and low for
   791.0 ps on the toggling pattern, 19.2 ps apart, while at PW 4 it is
   777.1 and 785.8 ps (driver bench, tt).
:Cause: Not found. The on-times of the pull-up and pull-down were trimmed
   at PW 4 only (entry 3.12.4), and PW 0 leaves the output devices about
   170 ps more of each UI.
:Status: Open. The row driver_duty takes the worse of the two REC-low codes.

3.14.5 Ring run longer than a stream run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the code taken from the ring in the same run, the driver
   bench took 11.5 minutes of wall time and 21.3 CPU minutes at tt, because
   the streams at the chosen code waited 5.8 minutes for the pw_ring run.
:Cause: The ring run timed OUT over its second period at all eight codes,
   which needs 60 ns of simulated time a code.
:Fix: The ring itself is timed over 10 periods and OUT is taken as a
   sixteenth of it, which needs 20 ns a code (28 ns at ss) and gives the
   same counts (976.45 against 976.44 MHz of ring at code 7). The REC-low run
   at PW 0 runs beside the ring, and at ff the keeper case takes the slot
   that the ring frees. The bench then took 9.1 minutes of wall time and
   16.0 CPU minutes at tt and 11.3 minutes and 20.3 CPU minutes at ff with
   the keeper case (driver bench, tt and ff). The ss corner was not timed.

3.14.6 Sweep at tt
~~~~~~~~~~~~~~~~~~

The sweep bench was run at tt at PW 0, 3 and 7 only, with the base sizes. Its
figures are given in the table below, with energies in pJ/b (sweep bench, tt,
schematic). The points at PW 1, 2, 4 (given by the driver bench above), 5 and
6 and the size points were not run. The sweep's plot at tt draws these
points.

====  ===  ======  ======  ======  ========  =======
Code  REC  Driver  Swing   Eye     Vertical  Saving
                   (V)     (UI)    (mV)      (%)
====  ===  ======  ======  ======  ========  =======
0     1    0.513   1.059   0.895   849       none
0     0    0.513   1.059   0.895   849
3     1    0.459   0.978   0.9075  639       4.48
3     0    0.467   0.949   0.8475  577
7     1    0.234   none    0       -734      none
7     0    0.213   none    0       -1225
====  ===  ======  ======  ======  ========  =======

:Symptom: The sweep exited with three failures and printed nothing for
   PW 7: at PW 0 with REC high no switch pulse was found at the gates
   (0.00002 pJ/b of switch drive), at PW 7 with REC high the far pad did not
   turn after every bit, and at PW 7 with REC low the eye measure stopped on
   its vertical search (sweep bench, tt).
:Cause: PW 0 is the case of entry 2.13.10, where no switch pulse reaches the
   gates. At PW 7 (595 ps a phase at tt, entry 2.13.2) the far-pad eye is
   closed with either REC setting, and the driver energy falls to 0.21 to
   0.23 pJ/b because the pad hardly swings. The eye measure's guard against
   a wrong bit alignment also rejected a closed eye, and the swing is not
   defined where the pad does not turn.
:Fix: The guard applies only to an open eye. The sweep prints the energy and
   eye of every case, leaves out the swing and saving where the pad does not
   turn, lists those points and exits with a failure. The PW 7 rows of the
   table come from the waveforms of the same run, measured again with this
   fix. The cells are open at both codes.

3.14.7 Ring run past its last timed edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The pw_ring run took 114.5 of the driver bench's 908.9 CPU seconds
   at tt (driver bench, tt).
:Cause: Each of the eight codes ran for 20 ns (28 ns at ss), the length that
   the slowest code needs at the slowest corner, while code 0 gives the 14th
   rising edge that ends its timing at about 6.5 ns at tt.
:Fix: Each code's run stops at that edge (a .meas on the ring node with
   .option autostop), and 20 ns and 28 ns only bound a ring that is too
   slow. At tt the ring frequencies are unchanged in every printed digit
   (2162.07 MHz at code 0 to 872.697 MHz at code 7), and the run takes 65.9
   CPU seconds (the bench's pw_ring deck at tt, run by hand before and after).

3.14.8 Keeper case held to a 1 ns step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The keeper case, which the driver bench runs at ff, took 285.0 CPU
   seconds, more than any stream run (keeper deck, ff, PW 7).
:Cause: Its two 5 us pauses, in which every source is held, took 9,996 of
   its 11,618 time points at the 1 ns largest step.
:Fix: The largest step is 5 ns. Run side by side from the same deck, the
   first crossings after the pauses move by 3.0e-6 ps (2.587354 against
   2.587351 ps after the hold at 0) and 2.3e-6 ps (9.170020 against
   9.170018 ps after the hold at 1), and the store after each pause by less
   than 0.1 uV (0.629941 and 0.630158 V). The run takes 130.6 CPU seconds
   (keeper deck, ff, PW 7, both steps).

3.15 Switch drivers with split final stages
-------------------------------------------

The switch drivers of dq_driver and the end of recpulse's output section were
reworked on the cells of entries 2.15 and 3.13, because at ss the pad floated
with neither a switch nor an output device on for about 200 ps of each
transition (entry 2.15.16). Like those cells, they are not in the product.
The figures come from schematic runs with the kit's models, of the driver
bench at tt and ss and of the quick deck of entry 2.15 (24 PRBS7 bits) at the
other corners.

3.15.1 Design
~~~~~~~~~~~~~

Each switch's final stage has its two devices on separate gates. The sensing
gate (XS1, a NAND2 of the NG sense and SWN, or XT1, a NOR2 of the PG sense
and SWPB) drives only the device that turns the switch on (XP1 or XN2). An
inverter of the pulse input (XS3 or XT3) drives the device that turns it off
(XN1 or XP2). SWN and SWPB move 120 to 170 ps before the output gate that
they wait for (quick deck, tt). The turn-off device is therefore released
well before the sensed stage turns the other device on, and at the opening
no current crosses the final stage. The
opening gap is still sensed, through three stages after the output gate's
threshold.

In recpulse the switch pulses end on winn, after XG1 and XG2, instead of on
puln and pul. The switch's turn-off path and the output devices' turn-on path
then start from the same node and differ by two stages on each side (XSN, XS3
and XN1 against XAU, XOU and the three PG stages, and XWI, XSP, XT3 and XP2
against XAD, the three DN inverters and the two NG stages). XSN and XSP were
widened, because they drive 8 to 10 um of dq_driver's inputs and their slow
edges had set the closing gap (entry 3.15.3). XWI sets the closing gap of
SP, and its width was chosen between 1 and 1.5 um for the least gap at ff.
The 16/32 um switch, the 3.7 pF store and the 2 x 200 kohm keeper are kept
(entry 3.16.2 later made the keeper 2 x 24 kohm).

The device counts are given in the table below (kit devices, without the
route capacitors).

===============================  ======  =====
Cell                             Before  After
===============================  ======  =====
dq_driver                        34      38
recpulse, from XG1 to the end    70      72
recpulse                         260     262
===============================  ======  =====

3.15.2 Results
~~~~~~~~~~~~~~

The driver bench was run at tt and ss, where the logic's rule took PW 4 and
PW 1 from the ring counts of the same run (432 to 175 at tt, 231 at code 4).
The other corners were run on the quick deck at the codes of entry 2.15.3
(PW 7 at ff and ff_rwcs, PW 6 at the fast process, 105 C and 1.14 V, and PW 1
at ss, 0 C and at ss_rbcs), once with REC high at the code and twice with
REC low, at the code and at PW 0. The figures are given in the two tables
below. Gaps are the least over the run, at the 10 % points, with the opening
gap taken from the output device's end to the switch's start and the
closing gap from the switch's end to the other output device's start. Edges
are the switch gates' 10 to 90 % times, rising and falling. On the quick deck
the conduction is the mean over the toggling preamble, and the store starts
at 0.6 V and sees only 24 PRBS7 bits.

=========================================  ===================  ===================  ===================  ===============
Figure                                     tt, PW 4 (bench)     ss, PW 1 (bench)     ff, PW 7 (quick)     Limit or aim
=========================================  ===================  ===================  ===================  ===============
Window at the gates, rise/fall             425/441 ps           417/439 ps           367/378 ps
SN/SP conduction                           335/353 ps           280/311 ps           303/320 ps           within 10 %
Conduction mismatch                        4.9 %                9.9 %                5.3 %                10 %
Least opening gap, SN/SP                   44.3/40.8 ps         65.9/56.2 ps         31.1/27.7 ps         20 ps
Least closing gap, SN/SP                   41.5/42.4 ps         67.2/62.8 ps         31.9/27.3 ps         20 ps
SN edges, rise/fall                        34/47 ps             41/60 ps             25/39 ps             40 ps
SP edges, rise/fall                        44/38 ps             59/50 ps             36/29 ps             40 ps
Store mean, PRBS7/toggling                 0.525/0.544 V        0.464/0.506 V        0.623/0.600 V        VDD/2 +-0.1 V
Near-pad high/low, REC low at PW 0         783.2/781.3 ps       783.2/779.8 ps       784.1/777.3 ps       within 10 ps
Near-pad high/low, REC low at the code     782.1/780.6 ps       780.8/782.1 ps       784.0/778.5 ps       within 10 ps
Far-pad mean, REC low at PW 0/the code     0.593/0.587 V        0.557/0.552 V        0.632/0.631 V        VDD/2 +-30 mV
=========================================  ===================  ===================  ===================  ===============

The crossed corners gave the figures in the next table (quick deck).

=========================================  ==================  ==================  ==================  ==================
Figure                                     ss, 0 C, PW 1       ff, 105 C, 1.14 V,  ss_rbcs, PW 1       ff_rwcs, PW 7
                                                               PW 6
=========================================  ==================  ==================  ==================  ==================
Window at the gates, rise/fall             415/447 ps          408/421 ps          396/424 ps          417/426 ps
SN/SP conduction                           278/310 ps          332/350 ps          261/298 ps          351/367 ps
Conduction mismatch                        10.3 %              5.1 %               12.4 %              4.4 %
Least opening gap, SN/SP                   66.5/59.3 ps        34.7/32.8 ps        65.5/59.7 ps        31.6/27.3 ps
Least closing gap, SN/SP                   69.6/70.4 ps        35.4/33.2 ps        68.1/64.3 ps        32.6/30.6 ps
SN edges, rise/fall                        38/55 ps            33/48 ps            42/62 ps            26/36 ps
SP edges, rise/fall                        52/44 ps            44/39 ps            60/49 ps            33/29 ps
Store mean, PRBS7/toggling                 0.392/0.447 V       0.576/0.566 V       0.443/0.457 V       0.617/0.593 V
Near-pad high/low, REC low at PW 0         785.1/776.3 ps      784.1/776.9 ps      782.7/779.1 ps      784.3/777.1 ps
Near-pad high/low, REC low at the code     778.1/783.5 ps      784.3/777.9 ps      780.1/781.7 ps      784.0/778.4 ps
Far-pad mean, REC low at PW 0/the code     0.555/0.544 V       0.576/0.577 V       0.558/0.554 V       0.632/0.631 V
=========================================  ==================  ==================  ==================  ==================

With REC low no switch gate left its off rail by 10 % in any quick-deck run. The
least gap is 27.3 ps, at ff and at ff_rwcs, against 25.6 ps before (entry
2.15.15). At ss the switches now conduct for 280/311 ps against 211/277 ps,
and the far-pad eye with REC high is 0.6925 UI with a vertical opening of
221 mV, against 0.650 UI and 150 mV (driver bench, ss, quiet aggressors).
The lane was not run. At tt the window at the gates is 6 to 8 ps shorter than
before (425/441 against 431/449 ps), because XWI and the wider XSN load winn.

The energy split of the three cases is given in the next table, in pJ/b
(driver bench, one PRBS7 period after the toggling preamble).

==================  ======  =========  ============  ========
Case                Load    Pre-drive  Switch drive  recpulse
==================  ======  =========  ============  ========
tt, REC high, PW 4  0.310   0.083      0.098         0.186
tt, REC low, PW 4   0.381   0.084      0.008         0.145
tt, REC low, PW 0   0.447   0.085      0.008         0.134
ss, REC high, PW 1  0.265   0.071      0.086         0.157
ss, REC low, PW 1   0.292   0.072      0.007         0.121
ss, REC low, PW 0   0.330   0.073      0.007         0.118
==================  ======  =========  ============  ========

The attempts of this rework are listed below in the form of entry 3.13.2,
with the far-pad swing with REC high, the savings at equal far-pad swing and
against REC low at the same code, and energies in pJ/b.

===  ==========  ===========================================  =======  =======  =====  =====  =================  =================  =======  =======
No.  Bench       Change                                       Window   SN/SP    Store  Swing  On                 Off                Equal    Same
                                                              (ps)     (ps)     (V)    (V)    load/pre/sw        load/pre/sw        swing    code
===  ==========  ===========================================  =======  =======  =====  =====  =================  =================  =======  =======
19   driver, tt  split final stages (SN 16/10, SP 12/20 um),  423/437  336/343  0.511  0.959  0.311/0.084/0.136  0.380/0.085/0.011  -10.4 %  -11.4 %
                 pulses ending on winn, XWI 1.5 um
20   driver, tt  as 19, SN 12/6 and SP 9/14 um, smaller       425/441  335/353  0.525  0.959  0.310/0.083/0.098  0.381/0.084/0.008  -2.2 %   -3.7 %
                 sensing gates, XWI 1.2 um
20   driver, ss  cells of attempt 20                          417/439  280/311  0.464  0.766  0.265/0.071/0.086  0.292/0.072/0.007  -13.0 %  -13.9 %
===  ==========  ===========================================  =======  =======  =====  =====  =================  =================  =======  =======

Neither attempt meets the 15 % row. Against attempt 18 (entry 3.13.2) the
switches conduct 25 and 22 ps longer at tt, and the load draws the same
0.310 pJ/b with the same far-pad swing (entry 3.15.7).

3.15.3 Switch ends set by the slow edges of SWN and SWPB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With SWN taken from puln through a 1.2 um NOR2 pull-down, SN turned
   off 124 ps before PG turned on, and at ss 212 ps, so SN conducted for
   257 ps against SP's 313 ps at tt (quick deck, tt and ss).
:Cause: SWN fell over about 100 ps (10 to 90 %) into the 10.5 um of inputs
   of the split stage, and SWPB rose over 170 ps from a 1.6 um PMOS, so the
   gates' thresholds, not the stage count, set each switch's end.
:Fix: The pulses end on winn, XSN is 1.5/4 um and XSP 3/6 um, and the
   turn-off inverters are 1 to 3 um.

3.15.4 Closing overlap with the pulses ending on winn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the pulses ending on winn and a 0.6 um XWI, SP was still on
   when NG turned on, with a least gap of -12.8 ps at tt and -8.1 ps at ss
   (quick deck, tt and ss).
:Cause: XWI's 0.6 um pull-down drove the 9 um input of XSP, so SWPB rose
   about 60 ps after SWN fell.
:Fix: XWI was widened. At 1.5 um the least gap was 41 ps at tt and 28.6 ps
   at ff, with SP closing 21 ps earlier than SN at tt, and at 1 um 34 ps at tt
   and 22.5 ps at ff with the two ends within 6 ps (quick deck, tt and ff).
   The cell takes 1.2 um.

3.15.5 Switch drive energy with large final stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With 16/10 um final devices on SN and 12/20 um on SP the switch
   drive drew 0.136 pJ/b with REC high, against 0.087 pJ/b before, and the
   saving at equal far-pad swing fell to -10.4 % (attempt 19, driver bench,
   tt).
:Cause: The final devices and the gates that drive them were sized for
   edges at ss, and each pulse charges both final gates.
:Fix: The final devices are 12/6 um (SN) and 9/14 um (SP) and the sensing
   gates were made smaller. The timing moved by less than 3 ps, and the
   switch drive fell by 27 % at tt and 33 % at ss (quick deck, tt and ss).

3.15.6 Turn-off inverter supplied from the sensed gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With XS3's PMOS supplied from XS1's output and XT3's NMOS returned
   to XT1's output, so that a switch's turn-off device could turn on only
   after its turn-on device was off, the switches stayed on 80 to 100 ps into
   the output devices' turn-on (least gap -78 ps at tt and -100 ps at ss,
   quick deck, tt and ss).
:Cause: Each final gate then charged through two devices in series, which
   delayed the switch's end by about 120 ps for a 13 % lower switch drive.
:Fix: Withdrawn. The turn-off inverters are supplied from VDDSW and VSS.

3.15.7 Load energy unchanged by the longer conduction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At tt the switches conduct for 335/353 ps against 310/331 ps, but
   the load draws 0.310 against 0.313 pJ/b with REC high and the far-pad
   swing is 0.959 against 0.961 V (driver bench, tt, attempts 18 and 20).
:Cause: Not measured. The charge that each pulse moves was not compared
   between the two cells.
:Status: Open. The longer conduction pays at the slow process, where the
   far-pad eye with REC high widened from 0.650 to 0.6925 UI (driver bench,
   ss).

3.15.8 Store low at the slow process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The store's PRBS7 mean is 0.464 V at ss, 106 mV below VDD/2
   (driver bench, ss, PW 1), and 0.392 V at ss, 0 C and 0.443 V at ss_rbcs
   (quick deck). On the cells of entry 2.15.15 it was 0.619, 0.587 and
   0.841 V.
:Cause: At the ss process SN now conducts for 261 to 280 ps against 162 to
   211 ps before, while SP conducts for 298 to 311 ps. The store settles
   where the charge that SN takes on rising edges equals the charge that SP
   brings on falling edges, and at ss that point fell by 155 mV.
:Status: Open. A 14 um NMOS switch raised the store by only 14 mV at ss,
   0 C and at ss_rbcs (quick deck). A 40 um PMOS switch raised it from
   0.443/0.457 to 0.492/0.534 V (PRBS7/toggling) at ss_rbcs and from
   0.623/0.600 to 0.647/0.618 V at ff, with a least gap of 25.6 ps at ff
   and the switch drive 2 % higher (quick deck, ss_rbcs and ff). It was not
   run through the driver bench or at the other corners, and the cell keeps
   the 32 um switch.

3.15.9 Conduction mismatch at the slow process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ss_rbcs SN conducts for 261 ps and SP for 298 ps, 12.4 % apart,
   and at ss, 0 C for 278 and 310 ps, 10.3 % apart (quick deck). At ss the
   driver bench gives 9.9 %.
:Cause: At the ss process the rising window at the gates is 22 to 32 ps
   shorter than the falling one, because NG turns off later than PG at the
   window's opening, and SN waits for NG.
:Status: Open. A faster NG turn-off would lengthen SN, which also moves the
   store further down (entry 3.15.8), so the two aims conflict at the slow
   process with this switch.

3.15.10 Switch edges over 40 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The turn-off edges are 47 ps on SN and 44 ps on SP at tt, and
   60 and 59 ps at ss (driver bench). At ss SP's turn-on edge is 50 ps, and
   at ss_rbcs the turn-off edges reach 62 and 60 ps (quick deck).
:Cause: The turn-off devices were cut to 6 um (SN) and 14 um (SP) for the
   switch drive (entry 3.15.5). At 10 and 20 um they gave 43 and 41 ps at tt
   and 55 and 58 ps at ss (quick deck).
:Status: Open. Edges of 40 ps at ss need larger turn-off devices and
   inverters, which raise the switch drive.

3.15.11 Switch drive and recpulse energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With REC high the switch drive draws 0.098 pJ/b at tt, against the
   aim of 0.038 pJ/b and 0.087 pJ/b before, and recpulse draws 0.186 pJ/b
   against 0.159 pJ/b. With REC low at PW 4 recpulse rose from 0.132 to
   0.145 pJ/b (driver bench, tt, attempts 18 and 20).
:Cause: Each pulse charges the two final gates of its switch (18 um for SN
   and 23 um for SP) besides the switch's own gate. In recpulse XWI switches
   at every window, and XSN and XSP are wider because they drive 8 and
   11.5 um of dq_driver's inputs.
:Status: Open. The switch drive was not split into the switch's gate, the
   final devices and any crossing current.

3.16 Store centred at the slow process
--------------------------------------

The driver bench judged the store over the first PRBS7 period after a start at VDD/2, while
the store was still climbing, so at ss its figure of 111.5 mV lay on a trajectory that had
not settled (driver bench, ss, commit ecf41c4). The REC-high run now toggles for 96 bits,
runs one whole PRBS7 period and is judged over the next. Its toggling store is judged over
preamble bits 72 to 96. The start-of-burst figures are printed beside the settled ones.

The table below gives the settled store on the product's cells and on the reworked
dq_driver (schematic, kit models, driver bench on commit 1e0ee9a, and the scratch REC-high
runs named in the text for the earlier cells).

======================  ==========================  ==========================
Figure                  Earlier cells               24 kohm keeper, 0.8 um XS3
======================  ==========================  ==========================
PRBS7 store, tt         0.606 V (+6 mV)             0.598 V (-2 mV)
Toggling store, tt      0.570 V (-30 mV)            0.568 V (-32 mV)
PRBS7 store, ss         0.740 V (+170 mV)           0.658 V (+88 mV)
Toggling store, ss      above 0.647 V, rising       0.603 V (+33 mV)
Store, ff               not run                     0.643/0.635 V (+13/+5 mV)
SN/SP at ss             163/215 ps                  173/214 ps
Keeper current, tt      3.1 uA                      25.1 uA
======================  ==========================  ==========================

3.16.1 Store figure taken before it settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Two driver runs at ss that agreed within 0.1 % in every other figure gave store
   offsets of 111.5 and 87.0 mV, and both stores kept climbing through the PRBS7 window.
:Cause: The store started at VDD/2 and was judged over the first PRBS7 period. At ss the
   switches restore the store with about 50 to 80 uS against 3.7 pF, so it needs tens of
   nanoseconds to settle, and the first period's mean (0.685 V) lay 55 mV under the next
   ones (0.739 and 0.740 V, scratch REC-high run, ss).
:Fix: The REC-high run settles for one PRBS7 period and 72 toggling bits before its judged
   stretches. At ss and tt the second and third PRBS7 periods agreed within 0.2 and 5.3 mV.
   The toggling store still moves by 6 mV between bits 48 to 72 and 72 to 96 at ss
   (``store_toggle_change_mv``).

3.16.2 Store high at the slow process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The settled PRBS7 store sat 170 mV above VDD/2 at ss, and the toggling store
   30 mV under it at tt.
:Cause: At ss PW 0 the switch gates reach full swing for only 40 to 60 ps of each window,
   and SN conducts 163 ps against SP's 215 ps, because SN's timed closing gap is 91 ps
   (entry 2.18.2). Each pulse moves the store by about 25 mV at ss against 80 mV at tt.
   A change of the switch widths shifts the store at every corner, and it moves tt more than
   ss: a 24 um XSWP with a 0.8 um XS3 put ss at +29 mV but tt at -145 mV.
:Fix: The keeper is 23.9 kohm to each rail instead of 196 kohm, of the same order as the
   switches' restoring conductance at ss and a third of it at tt, so it pulls the ss offset
   down far more than the tt one. XS3's PMOS is 0.8 um, which ends SN 10 ps later at tt and
   ss and 5 ps later at ff. The keeper costs 0.021 pJ/b more at 1.28 Gb/s and 26 uW more per pin
   while idle.
:Status: Met at tt, ss and ff. Scratch REC-high runs at the crossed corners put the settled store at
   +92 mV (ss_rbcs), +53/-41 mV (ss_cold), +16 mV (ff_rwcs) and +23 mV (ff_hot). The lane at
   ss on these cells alone gave an eye of 0.6975 UI and 4 errors in 127 bits, on the even
   slicer, from deser4's retiming of CLKDIV (entry 8.7). With the shorter deser4 chain the
   lane is error-free at tt, ss and ff (lane bench, commit 2638c5c, schematic).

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

4.15 Rework of strongarm
------------------------

The slicer was reworked after the first lane. Its figures come from
schematic runs of the slicer bench (benches/slicer.sp), the block testbench
(benches/blocks/strongarm.sp) and the load deck
(benches/blocks/strongarm_loads.sp), at the corner named with each. The
crossed corners were run outside CI.

4.15.1 Design
~~~~~~~~~~~~~

The cell is a two-stage comparator. A complementary input stage, an NMOS
pair with a PMOS pair folded onto its outputs dn1 and dn2, discharges dn1 and
dn2, which release a separately clocked latch stage. An SR stage holds Q and
QB through precharge. CLK comes from the clock spine on VREG, so it swings
only from 0 to VREG while the cell runs on VDD. The NMOS tail takes CLK
directly, and every clocked PMOS takes clkb or clkd, which swing to VDD. The
pair gates take INP and INN directly.

CAL closes a shunt gate from INP to INN, so the pad must be in Hi-Z while CAL
is asserted. The offset trim steers binary-weighted units of current between
dn1 and dn2. The legs have their sources on VSS and no clocked device, and
each leg is steered by a pair of switches, one 0.15 um switch unit for each
unit of leg.

4.15.2 Results
~~~~~~~~~~~~~~

The slicer bench runs the calibration that the logic runs at mid VREF, finds
the remaining threshold by bisection after a 0 and after a 1, and times
decisions of +-5 mV about each VREF's own threshold. Its runs over 30
mismatch samples are given in the table below.

==============================  ===================  ===================
Figure                          tt, 30 samples       ss, 30 samples
==============================  ===================  ===================
Offset after trim, worst        6.41 mV              7.03 mV
Threshold after trim            -6.25 to -2.50 mV    -6.88 to -0.31 mV
Hysteresis, after 0 - after 1   -0.31 to 0.31 mV     -0.63 to 0.94 mV
Resolution of +-5 mV, worst     307 to 342 ps        433 to 455 ps
Trim code found                 -12 to 17            -11 to 15
Threshold at 0.35 VDD           -23.6 to -3.4 mV     -21.4 to 1.9 mV
Threshold at 0.65 VDD           -12.4 to 14.6 mV     -10.1 to 12.4 mV
CPU time per sample             26 s                 28 s
==============================  ===================  ===================

In these two runs the threshold search at the VREF ends covered +-24 mV, and
some samples at 0.35 VDD reached that bound, so their figures there are
bounds and their resolution times are pessimistic. The search now covers
+-48 mV.

The slicer bench on the nominal devices gives the figures in the table
below. Rows marked (a) were run before the bench held the pad in Hi-Z during
the calibration, with the pad source at VREF through 300 ohm instead.

=====================================  ==========  ===========  ==========
Corner                                 Resolution  Hysteresis   Offset
=====================================  ==========  ===========  ==========
tt                                     311 ps      -0.31 mV     3.91 mV
ss (a)                                 438 ps      0 mV         0.47 mV
ff (a)                                 228 ps      -0.63 mV     1.09 mV
ss, 0 C                                485 ps      0.94 mV      0.78 mV
ff, 105 C, 1.14 V                      260 ps      0 mV         6.09 mV
ss_rbcs                                441 ps      0 mV         1.72 mV
ff_rwcs                                228 ps      -0.31 mV     7.03 mV
=====================================  ==========  ===========  ==========

At ss and 0 C a run over ten mismatch samples gave an offset after trim of at
most 7.97 mV, a hysteresis of 0.63 to 1.25 mV and a resolution time of 474 to
497 ps.

The block testbench gives the trim transfer on the nominal devices from the
threshold after a 0 at selected codes, with a bisection that resolves
0.25 mV. Its figures are given in the table below, with the ranges in mV from
code 0 to codes -32 and +31.

=============================  ============  ============  ============
Figure                         tt            ss            ff
=============================  ============  ============  ============
Average step, 0.50 VDD         1.80 mV       2.07 mV       1.40 mV
Step 0 to +1, 0.50 VDD         2.0 mV        2.25 mV       1.5 mV
Step -1 to 0, 0.50 VDD         0.25 mV       0 mV          0.25 mV
Step -1 to 0, 0.65 VDD         -0.25 mV      -0.75 mV      1.25 mV
Range, 0.50 VDD                -53.8, 59.8   -64.8, 65.8   -41.8, 46.3
Range, 0.35 VDD                -40.0, 34.8   -42.8, 37.0   -40.5, 34.5
Range, 0.65 VDD                -37.3, 35.5   -43.5, 40.0   -31.8, 28.5
Threshold at code 0, 0.50 VDD  -5.9 mV       -4.1 mV       -9.9 mV
=============================  ============  ============  ============

With CAL asserted and the pad in Hi-Z, Q followed the trim alone at codes +31
and -32.

The load deck measures what the rest of the byte sees of one slicer, with the
clock from the spine stand-in on VREG. Its figures are given in the table
below. The kickback is the charge that enters the pin during one evaluation
half period, and it returns during precharge.

====================================  ========  ========  ========  ========
Load                                  tt        ss        ff        ss, 0 C
====================================  ========  ========  ========  ========
INP capacitance, 640 MHz, CLK low     12.0 fF   11.8 fF   12.2 fF   11.9 fF
INP capacitance, CLK high             19.0 fF   17.7 fF   20.1 fF   17.4 fF
INP conductance, CLK low (uS)         0.4       0.6       0.4       0.5
INP conductance, CLK high (uS)        1.0       1.3       0.8       1.5
INN capacitance, CLK low              12.7 fF   12.6 fF   12.9 fF   12.7 fF
INN capacitance, CLK high             19.7 fF   18.5 fF   20.8 fF   18.2 fF
CLK pin, charge over VREG             20.5 fF   19.3 fF   22.3 fF   19.3 fF
Kickback into INN per decision        0.24 fC   0.31 fC   0.30 fC   0.19 fC
Kickback into INP per decision        0.28 fC   0.35 fC   0.33 fC   0.26 fC
Energy per decision, cell supply      419 fJ    369 fJ    485 fJ    359 fJ
====================================  ========  ========  ========  ========

4.15.3 Trim bias remembered the data
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the first lane the threshold after a 0 and after a 1 differed by
   1.8 mV at code 0 at tt and 17.6 mV at ss and 0 C (entry 4.9).
:Cause: The legs shared a clocked foot, which kicked the 170 kohm bias node
   through about 350 fF of leg gate at every decision.
:Fix: The legs were given sources on VSS and no clocked device, and each leg
   is steered to dn1 or dn2 by a pair of switches, so the total is the same
   at every code. dn1 and dn2 both end every evaluation at VSS, so the charge
   coupled into vb is the same in every cycle. The hysteresis is now within
   +-0.31 mV over 30 samples (slicer bench, tt).

4.15.4 Trim switches not scaled with their legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the first lane the step from code -1 to 0 was 9.1 mV against
   2.3 mV from 0 to +1 (entry 4.10).
:Cause: Every switch was 0.3 um, so the 32-unit leg lost current as dn fell.
:Fix: One 0.15 um switch unit was placed for each unit of leg, so that every
   leg and its switches are copies of one unit.

4.15.5 Step at the sign carry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The step from code -1 to 0 is 0.25 mV against 2.5 mV from 0 to +1
   at 0.5 VDD (block testbench, tt), with the wide switches folded or not.
:Cause: Not found. Every leg is a copy of one unit, so the error is not in
   the weights.
:Status: Accepted, because a small step leaves no gap in the trim and the
   calibration is not harmed.

4.15.6 Trim range too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After the pairs and the tail were enlarged, the trim covered only
   -23 to +23 mV at 0.5 VDD (block testbench, tt). With the mirror input cut
   from 16 units to 5 it covered -72 to +69 mV, and after the series
   calibration gates were removed it covers -54 to +60 mV at tt, -65 to
   +66 mV at ss and -42 to +46 mV at ff.
:Cause: The step follows the gain of the input stage, which is about 1.5
   times higher at ff than at ss, while the leg current follows a resistor.
   The step at the VREF ends is also about half of that at mid VREF.
:Status: Open. A mirror input of 4 units gave -53 to +58 mV at ff (block
   testbench, ff) with a step of about 2.25 mV expected at ss, so a fixed leg
   current cannot give +-60 mV at ff and steps of at most 3 mV at ss
   together. The leg current must track the gain of the input stage, for
   example from a replica of the tail. The offset row holds meanwhile,
   because the codes used over 30 samples stay within -12 to 17.

4.15.7 Precharge incomplete with the VREG clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The hysteresis read 39.7 mV and every resolution run lost a
   decision (slicer bench, ss, nominal devices). dn1 and dn2 reached only
   0.81 V before the next edge.
:Cause: The 0.5 um resets had to recharge dn1, dn2 and, through the pair, the
   tail, which a 0.3 um device parked at VDD. The parked tail also cost the
   first stage about 100 ps at each edge, because the pair stayed off until
   XMT had pulled it down.
:Fix: The resets were made 1.5 um and neither tail is parked. The tails now
   float during precharge to a level set by the present data.

4.15.8 Weak clock input inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The hysteresis read 27 mV and resolution failed (slicer bench, ss,
   nominal devices).
:Cause: A 0.6 um PMOS in the CLK inverter, chosen to lower its trip point
   under the 0.9 V swing, delayed the start of precharge by about 500 ps.
:Fix: XMCKP was made 2 um and XMCKN 6 um. With CLK at VREG, XMCKP is not
   fully off, and XMCKN holds clkb within a few mV of VSS.

4.15.9 Calibration gate nearly off at the slow process and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The hysteresis read 35.6 mV, the offset after trim 19.8 mV, and a
   +5 mV decision was lost (slicer bench, ss, 0 C). Before each edge the pair
   gate on the VREF side sat 25 mV above INN.
:Cause: The pair gates were fed through transmission gates (2 um NMOS and
   3 um PMOS). At mid-rail, 1.14 V and 0 C both devices sit near threshold,
   so the kickback did not settle within a cycle.
:Fix: The pair gates were made to take INP and INN directly, and CAL closes a
   shunt gate from INP to INN, which only has to settle over the
   calibration. The pad must be in Hi-Z while CAL is asserted, and the bench
   holds it so with an estimated 250 fF of pad. At ss the nominal hysteresis
   fell from 2.8 mV to 0 mV and the resolution time by 17 ps.

4.15.10 Latch stage fired before the input stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the latch devices upsized, ``on`` rose about 200 ps after the
   edge at every VREF, before dn1 or dn2 had fallen, so every decision went
   the same way.
:Cause: The 1 um hold devices could no longer hold ``op`` and ``on`` against
   the 3 um latch PMOS.
:Fix: The hold devices were made 2 um.

4.15.11 Input stage too fast at high VREF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With a 4 um NMOS tail driven from clkd, a 20 mV decision at
   0.65 VDD took 607 ps at ss against 411 ps at 0.35 VDD.
:Cause: dn1 and dn2 fell together within 10 ps, which left the latch stage
   little imbalance.
:Fix: The tail was made to take CLK directly. With its gate at 0.9 V it
   limits the current at high VREF, and it starts the pair two inverter
   delays earlier.

4.15.12 Offset between calibration and data
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the first version the threshold after trim averaged +6 mV
   over 30 samples (slicer bench, tt). With the shunt gate it lies within
   -6.25 to -2.5 mV.
:Cause: During calibration the pad is in Hi-Z, and in operation it is
   driven. The two gates meet different impedances in the two cases, so the
   kickback shifts the threshold differently.
:Status: No fix is needed for the offset row, which holds with about 5 mV of
   margin at tt.

4.15.13 Resolution time at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The nominal slicer resolves +-5 mV in 438 ps at ss and 485 ps at ss
   and 0 C, against 311 ps at tt and 228 ps at ff (slicer bench), and the
   limit is 400 ps.
:Cause: The spine's edge at 0.9 V is slow (about 150 ps from 10 to 90 %),
   clkd rises about 135 ps after CLK crosses VREG/2, the input stage needs
   about 170 ps more with both pairs near threshold at mid VREF, and the
   latch and SR stage take about 100 ps. The trim switches on dn1 and dn2
   cost about 19 ps.
:Status: Open. Larger pairs, a larger tail, a second clock inverter for the
   resets, a later latch clock and resized latch, hold and output devices
   took the figure from 545 ps to 438 ps. Precharging dn1 and dn2 to VREG
   through resets driven by CLK itself would remove the clock inverters from
   the path, but it needs a VREG port and loads the regulator.

4.15.14 Offset moves with VREF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After a trim at 0.5 VDD the threshold at 0.35 and 0.65 VDD lies
   within about -24 to 15 mV over 30 samples (slicer bench, tt).
:Cause: The NMOS pair carries most of the gain at high VREF and the PMOS pair
   at low VREF, and their offsets differ.
:Fix: The calibration must run at the VREF in use, so the logic repeats it
   after the VREF search. The resolution time is therefore taken about each
   VREF's own threshold.

4.15.15 Slicer bench run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The slicer bench took 23 to 26 s a sample, about 37 CPU minutes for
   its 90 samples in the sign-off.
:Cause: Every search step set its sources with alterparam and reset, which
   read the kit's model files again, and the first clock edge came 0.4 ns
   into each run.
:Fix: The sources are set with alter, the first clock edge comes at 0.1 ns,
   and each search starts on half its range on the same grid, falling back to
   the full range where a threshold lies outside. The same seeds give
   bit-identical trims, offsets, thresholds and resolution times at tt, ss
   and ff, in 16 to 18 s a sample. A time-step cap of 20 ps instead of 10 ps
   moved thresholds by one or two search steps and was not taken.

4.15.16 Vectors lost between transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first faster slicer deck stopped with vector qn not available.
:Cause: Vectors made after a transient belong to its plot and go with it, and
   let const.x does nothing unless x already exists.
:Fix: The vectors are made in the const plot at the start of the deck.

4.16 Resolution and trim at the ladder's taps
---------------------------------------------

With the ladder fed from the bandgap, VREF codes 0, 32 and 63 lie at 0.40,
0.613 and 0.82 V whatever VDD. The slicer bench calibrates and measures at
each of them, and the row slicer_resolution holds the worst resolution time
of the three to 400 ps at tt, ss and ff. Figures come from the slicer bench
and the block testbench on the cell of commit cf3c4a6 (schematic).

4.16.1 Resolution time at ss and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The cell of the corners lane resolved +-5 mV at codes 0, 32 and
   63 in 468, 448 and 460 ps at ss and 0 C, and in 435 to 446 ps over five
   samples at ss.
:Cause: The spine's edge on VREG takes 122 ps from VREG/2 to 0.8 V, clkb
   fell 94 ps after VREG/2, and the latch stage regenerated slowly at 1.14 V
   and 0 C. Resets driven from CLK directly made it worse (500 ps at code 0).
:Fix: The first clock inverter was given a lower trip point (XMCKN 18 um
   against a 3 um XMCKP), and the latch stage was made stronger (XMLT 24 um,
   latch PMOS 7 um). The slicer resolves in 378 ps at ss and 0 C, 360 ps at
   ss, 191 ps at ff and 253 to 262 ps over 30 samples at tt. The CLK pin
   grew from 20.5 to 42.4 fF and the energy from 419 to 576 fJ a decision.
   The resets stay on the clock buffers, so the slicer's clock input is not
   rebuffered at VDD level.

4.16.2 Decisions lost with a strong latch stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With 2 um hold devices and the 7 um latch PMOS, 3 of 30 samples at
   ss lost the -5 mV decision at code 0.
:Cause: The hold devices no longer kept the latch behind the input stage.
:Fix: Hold devices of 3 um. Five samples at ss resolved in 360 to 365 ps,
   and the cell is 21 ps faster at ss and 0 C than with 4 um.

4.16.3 Trim legs biased from a replica of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the resistor bias the trim reached only -49/+45 mV at code 63
   at ff and stepped 4.1 mV on average at code 0 at ss.
:Cause: The input stage gains least at high VREF and most at low VREF, and a
   fixed leg current does not follow it.
:Fix: A replica of the NMOS pair and its tail, gated by INN, adds leg current
   that grows with VREF beside a fixed 144 kohm part, into a ten-unit diode.
   The hysteresis is within +-0.63 mV over 30 samples at tt.
:Status: Open at code 0 (``slicer_trim``). The table below gives the reach
   of the block testbench from trim code 0 and the mean step.

======  ====================  ====================  ====================
Corner  Code 0 (mV, step)     Code 32 (mV, step)    Code 63 (mV, step)
======  ====================  ====================  ====================
tt      -46.3/+38.8, 1.35     -82.5/+79.3, 2.57     -70.5/+65.0, 2.15
ss      -46.5/+40.8, 1.38     -96.3/+78.8, 2.78     -64.5/+64.5, 2.05
ff      -55.8/+44.5, 1.59     -62.3/+69.8, 2.10     -75.5/+67.0, 2.26
======  ====================  ====================  ====================

4.16.4 Calibration with the pad in Hi-Z
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After calibration at code 0 the threshold lies 14.6 to 16.9 mV off
   over 30 samples at tt and 31 mV off at ff, and 9 mV off at code 32 at ff.
   With the pad driven at VREF through 300 ohm during calibration it lies
   within 2.2 mV at every code at tt.
:Cause: Probably the kick of the PMOS pair's source node, which reaches INP
   through the driving impedance in operation but only through the pad's
   capacitance and the shunt gate during calibration. This was not proven
   by a separate run.
:Status: Open (``slicer_vref_cal``). Dummy capacitors from the inputs to
   clkb or clkd made it worse (-19.1 and -35.6 mV at code 0, tt).

4.16.5 Crossed corners
~~~~~~~~~~~~~~~~~~~~~~

The slicer bench was run once with nominal devices at the crossed corners,
outside CI (commit 5f64605's cell, the same as cf3c4a6). The worst
resolution time was 378 ps at ss_cold, 214 ps at ff_hot, 358 ps at ss_rbcs
and 191 ps at ff_rwcs, and the offset at the VREF ends after calibration was
4.1, 19.9, 7.2 and 30.4 mV. No decision was lost.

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
devices, so it holds over process and temperature. It follows the receiving
die's VDD, while the strobe's swing follows the transmitting die's (entry
5.8.1). The divider draws about 31 uA.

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

5.7.10 Strobe bench run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The strobe bench took 23 s a sample at ss, a quarter of it in an
   8,001-point DC sweep.
:Cause: The threshold search swept the whole range at 0.05 mV.
:Fix: A 1 mV sweep finds the threshold, a 0.05 mV sweep over 4 mV about it
   on the same grid refines it, and the trim search takes a secant step after
   its first jump. Every figure is unchanged at tt, ss and ff, in 10 s a
   sample at ss.

5.8 Trim about a VMID tap
-------------------------

VMID is now a ladder tap that the logic moves to the strobe's far-pad mean,
so strobe_rx's trim is left for mismatch and must reach 60 mV on either side
of VMID at every corner. Figures come from srx_block and the strobe bench on
the cell of commit 575d7fe (schematic). The crossed corners were run outside
CI.

5.8.1 Trim short below VMID at ff, 105 C and 1.14 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Code -16 reached only -44.4 mV below VMID at ff, 105 C and
   1.14 V, -57.5 mV at ss and -58.4 mV at ff.
:Cause: The threshold step was VDD/282 (3.85 mV at ff, 105 C and 1.14 V),
   and code 0 sits 16.2 mV above VMID there because of the output stage's
   skew.
:Fix: The divider's inner resistors went from 10 to 15 squares and its outer
   ones from 62.7 to 57.7, which widens the trim rails to 0.104 VDD either
   side of VMID with the same 31 uA. The step is about VDD/188. The reach is
   given in the table below, and the row strobe_rx_trim_reach holds it to
   60 mV at tt, ss and ff.

=======  =========  ============  ============  ===========
Corner   Mean step  Code -16      Code +15      Code 0
         (mV)       (mV)          (mV)          (mV)
=======  =========  ============  ============  ===========
tt       6.32       -93.2         +102.7        +9.0
ss       5.99       -89.3         +96.5         +8.2
ff       6.48       -90.4         +110.6        +12.6
ss_cold  6.19       -95.7         +96.3         +5.4
ff_hot   5.58       -70.7         +102.3        +16.2
ss_rbcs  5.99       -89.2         +96.4         +8.2
ff_rwcs  6.48       -90.4         +110.5        +12.6
=======  =========  ============  ============  ===========

Here ss_cold is ss at 0 C and ff_hot is ff at 1.14 V and 105 C. Because the
divider runs from the receiving die's VDD, the threshold at code 0 moves by
about 0.085 of a VDD step (4.9 mV for 5 % at 1.14 V, computed from the
resistor ratios, not run), against 0.057 before.

5.8.2 Strobe bench at VMID residues
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench sets VMID from a source through 2.2 kohm of rppd, below the
far-pad mean by residues of +30, +60, -30 and -60 mV, and leaves the
transmitter stand-in at its own duty cycle. strobe_rx's divider pulls VMID
towards VDD/2, so the source is solved from two operating points. Each
search steps the code until the error changes sign and keeps the better of
the two codes, and a search that reaches code +15 or -16 first prints its
figure as failed. dcd_ps is the worst of the four residues. The results over
mismatch are given in the table below.

=======  =======  ===========  =========  =========  =========  =========
Corner   Samples  Worst error  Codes +30  Codes +60  Codes -30  Codes -60
                  (ps)
=======  =======  ===========  =========  =========  =========  =========
ss       30       6.85         0 to 6     3 to 9     -7 to -1   -10 to -4
ff       30       4.08         2 to 8     5 to 11    -4 to 2    -7 to -1
ff_hot   30       5.04         2 to 9     5 to 12    -5 to 2    -8 to -1
ss_cold  10       5.67         -2 to 3    1 to 6     -9 to -4   -12 to -7
ss_rbcs  10       6.81         1 to 5     4 to 8     -6 to -2   -10 to -5
ff_rwcs  10       3.97         4 to 7     7 to 10    -2 to 1    -5 to -2
=======  =======  ===========  =========  =========  =========  =========

The old search kept a vector of visited codes that held 0 to 31 instead of
zeros, so every code but -16 counted as visited. The new search does not
keep one.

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

6.7 Rework of delay_line, delay_ring and div4
---------------------------------------------

The strobe delay line, its ring and the divider were reworked after the first
lane to run on the regulated supply VREG. Their figures come from schematic
runs of the delay bench (benches/delay.py), which places strobe_reg,
strobe_rx, the channel and the spine pins in the path, at the corner named
with each.

6.7.1 Design
~~~~~~~~~~~~

delay_line is a chain of an input stage and sixteen loaded inverters on VREG.
Unit j, a CMOS pass gate and a 1.55 um square of cap_cmim, loads stage
j mod 16, so the thermometer lines fill the stages in turn. The logic
supplies T0..T62 and their complements TB0..TB62 at VDD levels. A skewed
buffer, the first lane's pass-gate splitter and two spine chains on VREG
drive OUT (even slicers) and OUTB (odd slicers), and the cell carries 100 fF
of spine route on each.

delay_ring is a five-stage ring of the same loaded stage at full code,
divided by 16 on VREG and shifted to VDD. div4 stays on VDD with its first
inverter skewed for a clock that swings to VREG only, and it carries its own
100 fF CLKDIV route.

6.7.2 Results
~~~~~~~~~~~~~

The delay bench gave the figures in the table below, one run at each corner
with the cells as they stood at the time.

=============================  =========  =========  =========
Figure                         tt         ss         ff
=============================  =========  =========  =========
VREG under load (V)            0.949      0.970      0.952
Largest step (ps)              26.0       32.2       18.0
Smallest step (ps)             16.7       18.3       12.8
Mean unit (ps)                 21.8       25.7       15.4
Range (UI)                     1.75       2.07       1.24
Pad to OUT at code 0 (ps)      1724       2138       1303
Pad to OUT at code 63 (ps)     3095       3758       2274
Worst duty-cycle error (ps)    11.5       -12.4      12.3
Slowest loaded edge, code 63   229 ps     309 ps     163 ps
Largest jump between edges     25.9 ps    31.9 ps    17.9 ps
Runts                          0          0          0
div4 period (strobe periods)   4.00-4.05  3.99-4.06  4.00-4.02
5 % VDD step, code 0 (UI)      0.022      0.020      0.013
5 % VDD step, code 32 (UI)     0.017      0.002      0.011
5 % VDD step, code 63 (UI)     0.036      0.093      0.021
Transient, code 0 (UI)         0.032      0.024      0.022
Transient, code 32 (UI)        0.032      -0.037     0.021
Transient, code 63 (UI)        0.042      0.096      0.026
Delay drift at end of hold     1.8 ps     28.9 ps    1.4 ps
delay_ring output (MHz)        42.1       35.5       56.2
Ring stage delay (ps)          148.5      175.5      111.2
=============================  =========  =========  =========

The static supply figure is the delay at the end of a 30 ns hold at the lower
VDD. At ss the regulator was still moving there (28.9 ps of drift over the
last 10 ns), so that column is not a settled value. The ss ring figures come
from a separate run of the ring alone at ss with four units per ring stage,
because the ss bench run still had five. The mean unit is 0.139 to 0.147 of
the ring's stage delay at every corner, which is the ratio that the logic
needs to turn its ring count into codes per UI.

The same bench was run outside CI at the four crossed corners, with the
results in the table below. Steps and duty-cycle errors are in ps and ranges
in UI.

====================  ======  =====  =====  ======  =====================================
Corner                VREG    Step   Range  Duty    Result
====================  ======  =====  =====  ======  =====================================
ss, 0 C               0.939   38.4   2.54   -19.7   bench stopped (entry 6.7.7)
ff, 105 C, 1.14 V     1.042   15.0   0.98   -23.8   range under 1.1 UI, VREG 10 % high
ss_rbcs               1.029   26.2   1.72   -28.2   duty-cycle error over 25 ps
ff_rwcs               0.936   21.4   1.49   15.9    every figure within its limit
====================  ======  =====  =====  ======  =====================================

VREG moved from 0.936 to 1.042 V over these corners, against 0.949 to 0.970 V
at tt, ss and ff. The line was sized for the low end, so the fast process on
a high VREG loses range. During the 5 % step to 1.083 V a regulator with
1.03 to 1.04 V out is in dropout, and the step then cost 0.05 to 0.10 UI. Neither was mended in the line, because
both follow from the output level of strobe_reg (entry 11.1.10).

6.7.3 Loaded stages lost the strobe on VREG
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A chain of eight loaded stages with four 6 fF units each (the first
   lane's unit on 1u/2u inverters) stopped passing edges at ss on 0.92 V, and
   at ff the unit step was 28 ps (development deck).
:Cause: On VREG the unit load is about 1.3 to 2 times slower than on VDD, so
   the first lane's unit overshot both the step and the transition budget.
:Fix: The unit was cut to a 1.55 um square of cap_cmim (3.6 fF), and the line
   was spread over twelve loaded stages of five or six units.

6.7.4 Small steps on the first loaded node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The five units on n0 gave steps of 14 to 16 ps at ss against 24 to
   30 ps elsewhere.
:Cause: The first loaded stage took the strobe_rx output directly, whose VDD
   swing overdrives its gates compared with the VREG swing that the other
   stages see.
:Fix: An unloaded stage on VREG (XI) now takes the strobe, so every loaded
   stage sees a VREG-level input and VDD stays out of the drive of the first
   loaded stage.

6.7.5 Duty-cycle error drifting with the code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The line alone, with a VDD inverter at its input and the first
   lane's splitter on the last loaded node, gave a duty-cycle error of 63 ps
   at code 0 and 46 ps at code 63 at ss, and 49 ps against 30 ps at tt.
:Cause: The splitter's pass gate and inverter answer a slow falling n11 later
   than a slow rising one, and n11 slows with the code. Changing the stage's
   N/P ratio (1.0 to 1.4 um NMOS) or the unit's PMOS width did not move the
   drift. The pass gate also hung the first spine buffer on n11.
:Fix: A buffer skewed towards its PMOS (XMPO, XMNO) was placed between n11 and
   the splitter, which held the error flat over the code (89 ps at codes 0 and
   63 at tt). The static part was taken out by skewing the OUTB chain, whose
   falling edge no slicer uses, which left 17 to 18 ps at codes 0 and 63.

6.7.6 VREG settles slowly under the line's load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the first run of the delay bench at tt, the edges that saw code 2
   differed by 13 ps, and samples of one code agreed only from about code 16.
:Cause: strobe_reg gave 1.039 V at the operating point with the line static,
   then drooped to 0.972 V over about 40 ns once the strobe ran (0.71 mA). A
   preload of the measured mean current at the operating point gave 0.986 V,
   not 0.972 V, and a static run at code 0 then read 56 ps short.
:Fix: The bench runs the strobe for 40 ns before the first code step and
   measures the supply steps inside the same run, so that the regulator
   settles once. The preload was dropped. The droop itself belongs to
   strobe_reg.

6.7.7 A unit switched in acts up to half a period late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With codes switched 1.625 strobe periods apart (delay bench, tt),
   two edges that both saw code 50 differed by 10 ps. Edges that crossed the
   switched stage up to 900 ps after the switch still carried the delay of
   the old code in about half the cases, and none did beyond 910 ps.
:Cause: Not found. VREG stayed flat to 0.1 mV across these codes, so the
   regulator is not the cause, and the unit's capacitor and hold device were
   not probed. Training moves the line once per divided strobe period, so a
   unit that takes effect one edge late only shifts the point at which the
   new code applies.
:Status: The bench counts an edge as seeing a code only when it crosses that
   code's stage more than 0.6 of a strobe period after the switch, and the
   codes were spaced 2.125 periods apart so that every code still has a clean
   rising and falling edge. At ss and 0 C (delay bench, crossed corner) edges
   1.2 to 1.6 ns after a switch still read up to 32 ps short, and the bench
   stopped because two edges of code 52 differed by 8.8 ps. With the check
   relaxed to 12 ps by hand on the same waveforms, the largest step there is
   38.4 ps and the duty-cycle error -19.7 ps.

6.7.8 Twelve stages lost the strobe at ss on 0.93 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the line on a 0.93 V source at ss and code 63 (strobe_rx,
   spine loads and div4 as in the bench), the even nodes peaked at 0.87 to
   0.92 V, n10 and n11 gave runts, and no edge reached OUT after n11. The
   same line passed on 0.985 V. VREG had meanwhile come down to 0.934 V at tt
   under the line's load.
:Cause: Five or six units per stage gave 10-to-90 % transitions of 390 to
   450 ps, and their tails had not settled when the next edge arrived, so the
   pulse shrank from stage to stage.
:Fix: The line was rebuilt as sixteen stages of four units (three on n15).
   At ss on 0.91 V the slowest loaded transition at code 63 is 336 ps and the
   strobe passes. The intrinsic delay rose by about 350 ps at tt.

6.7.9 Delay bench run time
~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The delay bench takes 9.3 CPU minutes at tt, 9.5 at ss and 10.4 at
   ff, against the 3 minutes aimed at.
:Cause: About 330 PSP devices run for 293 ns in the sweep, 40 ns of it only
   to let VREG take the load, then 63 switches 2.125 periods apart and the
   supply step. Two 80 ns supply runs and a 120 ns ring run follow. A spacing
   of 1.625 periods left codes without a clean edge once the late-acting
   units of entry 6.7.7 were allowed for.
:Status: Not met. Most of the time goes to waiting for strobe_reg, which
   needs about 40 ns to take the line's load and more than 30 ns to settle
   after a supply step at ss. A regulator that settles within a few ns would
   remove the 40 ns settle from three runs and shorten each hold. The supply
   runs and the ring now form a bench of their own, delay_supply, which the
   sign-off runs at ss only, and the delay bench itself takes 4.2 to 5.3 CPU
   minutes a corner (delay bench, tt, ss and ff).

6.7.10 Regulator drift counted as supply-step change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The supply runs at codes 0 and 32 gave 0.0539 UI at ss, while a run
   that stepped VDD and a run that held it, at the same code, gave 0.0428 UI.
   At tt a static run at code 63 gave 0.0329 UI against 0.0427 UI from the
   settled code sweep (delay bench, tt and ss).
:Cause: Each supply run started from the operating point and stepped VDD
   after 40 ns, while strobe_reg's integrating path needs about 100 ns to
   settle. A 400 ns run at code 63 with VDD held shows the delay falling from
   3150 ps at 21 ns to 3087 ps at 400 ns (tt). That drift was counted as part
   of the step, with the sign of the drift at each corner.
:Fix: Each code runs twice with the same breakpoints, once with the step and
   once with VDD held, and the change is taken edge by edge. The bench fails
   if the two runs disagree by more than 1 ps before the step. Code 63 then
   gives 0.0421 UI at tt, and the worst of the three codes is 0.0451 UI at ss
   (delay_supply bench, tt and ss).

6.7.11 Too few edges before the step at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first delay_supply run at ss failed with too few paired edges
   either side of the supply step.
:Cause: Code 63 takes 3.9 ns at ss, so only one edge left the line within the
   four periods kept before the step.
:Fix: Edges are kept from six periods before the step.

6.7.12 Time step of the delay runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay and delay_supply runs took their largest time step as 10 ps. With
20 ps the figures moved as in the table below (delay bench at tt, ss and ff,
delay_supply at ss; the 10 ps figures from the clean CI run of commit
193ba05), and the delay bench took 3.0 CPU minutes at tt, run alone, against
4.2 to 5.3 a corner. The step figures move by less than 0.8 ps and no judged figure comes
near its limit, so the runs now take 20 ps, as the lane's segments do.

==================================  ================  ================  ================
Figure                              tt                ss                ff
==================================  ================  ================  ================
Largest step (ps), 10 / 20 ps       26.09 / 26.00     34.45 / 34.60     18.04 / 18.81
Smallest step (ps), 10 / 20 ps      16.79 / 16.42     22.42 / 22.32     12.72 / 12.84
Range (UI), 10 / 20 ps              1.755 / 1.753     2.265 / 2.263     1.242 / 1.240
Duty-cycle error (ps), 10 / 20 ps   11.44 / 10.68     -10.87 / -11.64   12.17 / 11.65
Supply step (UI), 10 / 20 ps        not run           0.0451 / 0.0447   not run
==================================  ================  ================  ================

6.8 div4 reset synchronised on its own clock
--------------------------------------------

:Symptom: div_rst_n reaches div4 from the logic's word clock, and div4
   samples it on the delayed strobe, so a pulse on it could re-phase CLKDIV
   under live data. A synchroniser clocked by the divided strobe would hold
   div4 for ever, because the counter stops while it is in reset.
:Fix tried: div4 took RSTB through two flops of its own on the buffered
   input clock, which runs through reset, with the second flop's QB as the
   reset. The block testbench (benches/blocks/div4.sp) resets div4 twice,
   and CLKDIV restarted 4 CLK periods after each release at tt, ss, ff and
   the four crossed corners (row div4_restart, commits f3b7605 and 5f64605,
   schematic). The flops added 30 devices, 35 ps to the rising t_div at tt
   and 9 % to the energy per cycle.
:Failure: With that cell the lane at ss gave 39 errors in 95 compared bits,
   all on the even slicer, whose first segment aligned at a lag of 26
   against 10 to 11 for every other slicer, while tt and ff were error-free
   (lane bench, commit 9bf2a35, schematic). The same lane with the earlier
   strongarm gave exactly the same errors and lags, so the slicer is not the
   cause. The lane places div4's release by time, and with the synchroniser
   the first CLKDIV edge comes 2 CLK periods later, which at ss moves the
   words against the lane's bookkeeping. This cause was inferred from the
   two runs and the bits compared, not shown by a run of its own.
:Cause found: The errors came from deser4, not from the lane's bookkeeping.
   The synchroniser added about 45 ps to t_div at ss (567 ps in the div4
   bench), which put the retimed CLKDIV on the even deserialiser's sampling
   edge (entry 8.7).
:Fix: With deser4's shorter CLKDIV chain the synchronised div4 is back. The
   lane gave 0 errors in 127 bits at tt, ss and ff with it (lane bench, cells
   of commit c7d1e7a with this div4, schematic), and the block testbench saw
   CLKDIV restart 4 CLK periods after each of its two releases at tt, ss and
   ff, with t_div 416, 567 and 312 ps.

6.9 Block testbench ran past its window at ss, 0 C
--------------------------------------------------

:Symptom: At ss_cold the block testbench (benches/blocks/delay_line.sp) ended
   with 29 ngspice errors, the first of them 'RHS "tran1.toutf - tran1.tinf"
   invalid' (crossed run, commit 2733e23, schematic). From code 55 on, the
   measure of the second falling OUT edge found nothing, and from code 58 on
   that of the OUTB edge as well. Those codes kept the falling delay of code
   54, so the deck printed a stale smallest step of 0 ps. The runs at ff_hot,
   ss_rbcs and ff_rwcs finished.
:Cause: The testbench's window, not the cell. A copy of the deck run for 14 ns
   at codes 0, 55 and 63 at ss_cold gave one OUT edge and one OUTB edge for
   every input edge, none lost and none added. The line takes 2.16 ns at code
   0 and 4.10 ns at code 63 there, so the second falling OUT edge of code 55
   came at 7.203 ns, after the end of the 7.2 ns run. The deck paired the
   second input edge with the second OUT edge by their count and carried on
   when a measure found nothing. The same waveforms showed the line leaving
   its operating point over three edges. The second edge read 9.7 ps long at
   code 63 (4101.5 against 4091.8 ps), and from the fourth edge on the delays
   agree within 0.5 ps.
:Fix: Each code now measures the edge that the source launches at the start
   of its fourth period. The edge is followed through every second loaded
   stage (n1 to n15) and a1 to OUT, and the falling edge also through b1 to
   OUTB, each tap taking its first crossing after the tap before, so edges
   are paired by time whatever the number of periods inside the line. A
   measure left at its preset of -1, or a hop longer than half a strobe
   period, fails the code, and a failed code prints every figure as failed.
   A copy that stopped at 10.4 ns failed codes 62 and 63 in this way. The
   VREG charge is taken over the two periods that start one period after the
   measured edge, because the spine's idle dummy lets go only after the first
   OUT edge (5.65 ns at ss_cold and code 63), and the two periods must agree
   within 2 %. The earlier window of 2 to 5.125 ns held the dummy and the
   start-up, and at ss_cold it gave 1.359 pJ at code 0 and 1.409 pJ at code
   63 against 0.944 and 1.244 pJ now.
   A first version of the fix took the two periods from the measured edge
   itself, which still held the dummy's release at code 63 (1.351 pJ at
   ss_cold), and its runs were repeated. The run now lasts 12 ns and took 31
   to 38 minutes a corner on the shared machine, so the bench may take 90
   minutes. The longest hop was 442 ps (two loaded
   stages at code 63, ss_cold). The row delay_line_monotonic_crossed of the
   crossed configuration holds the smallest step at or above 0 ps at the four
   crossed corners.

The testbench gave the timing figures in the table below at the seven
corners of the crossed configuration (block testbench with VREG held at
0.95 V, deck of commit 2f28c2a, schematic; no code failed at any corner).
The energy was taken again with the deck of commit e97247b at every corner
but ff, which was not run with it, and those runs repeated the timing
figures of the table to the last digit and moved no code's charge by more
than 1 % between its two periods. The line's own duty-cycle error is that of OUTB
against OUT less the input's, which the source skews by 30 to 54 ps.

==================================  ======  ======  ======  =======  ======  =======  =======
Figure                              tt      ss      ff      ss_cold  ff_hot  ss_rbcs  ff_rwcs
==================================  ======  ======  ======  =======  ======  =======  =======
Smallest step (ps)                  17.5    22.6    13.2    24.7     11.5    20.2     14.9
Largest step (ps)                   25.4    33.4    18.1    36.2     16.8    29.7     20.5
Range (UI)                          1.744   2.289   1.255   2.474    1.145   2.018    1.433
Delay at code 0 (ps)                1587    2021    1210    2159     1172    2021     1210
Delay at code 63 (ps)               2949    3809    2191    4092     2066    3597     2330
Line's own duty-cycle error (ps)    24.7    24.6    27.8    -1.9     19.4    24.7     27.6
  to                                36.4    39.8    36.5    33.6     31.8    39.1     37.6
Longest hop (ps)                    317     411     243     442      231     385      255
Energy at code 0 (pJ)               0.962   0.937   -       0.944    0.987   0.937    0.984
Energy at code 63 (pJ)              1.252   1.242   -       1.244    1.261   1.204    1.297
==================================  ======  ======  ======  =======  ======  =======  =======

6.10 Odd slicers starved of precharge at ss
------------------------------------------

:Symptom: With the line on strobe_reg fed a strobe of even duty, the slicer
   clocked by OUTB made 36 wrong decisions in 131 at ss, all with Q stuck
   high, while the slicer on OUT made none. OUTB was high for 1031 to 1046 ps
   of the 1562.5 ps period and OUT for 875 to 892 ps, and dn1 and dn2 of the
   OUTB slicer had recharged only to 41 % of VDD when its next evaluation
   began (spine bench, ``signoff sim`` at tt, ss and ff with the delay_line
   of commit beb7f41, schematic). At tt and ff both slicers were right, with
   57.1 and 237.5 ps of reset margin. The lane at ss had passed with the same
   cells because its spine phases differ from the bench's by a few tens of
   ps. Before this entry no bench reported a spine's high time: the delay
   benches timed OUT and OUTB by their rising edges only, and the slicer
   benches clocked the slicer from a source of even duty.
:Cause: The OUTB chain brought its rising edge level with OUT's through a
   weak NMOS in b2 (0.46 um against a 3.35 um PMOS) and a weak PMOS in b3,
   on the assumption of entry 6.7.5 that no slicer uses OUTB's falling edge.
   That edge starts the slicer's precharge. The same skew delayed it by
   about 300 ps at ss, and OUT's own chain kept its falling edge about 90 ps
   late. The slicer needs about 680 ps of the low phase at ss to bring dn1
   and dn2 to 90 % of VDD (about 190 ps until clkb rises, 80 ps more until
   clkd falls, and 400 ps through XMR1 and XMR2), and XMH1 and XMH2 pull op
   and on low only once dn1 and dn2 are high. With 516 ps of low time the
   output latch therefore kept its last decision.
:Fix tried: The b2 and b3 skew was removed (XMNB2 1.7 um, XMPB3 15 um). OUTB
   was then high for 654 ps at ss, but its rising edge came 92 ps late
   (hand run of the spine bench, ss).
:Fix tried: OUT's rising edge was slowed to match (XMNA1 0.35 um) and the
   NMOS of buf4 was widened. Both spines were then high for 763 to 787 ps at
   the seven corners, with at least 114 ps of reset margin. The rising edges,
   however, moved 12 to 24 ps closer together, and the untrimmed duty-cycle
   error of the delay bench went from 10.2, -12.9 and 12.3 ps to -20.7,
   -36.4 and -11.7 ps at tt, ss and ff, which the strobe_rx trim would have
   had to take up (hand runs of the spine and delay benches).
:Fix: Only the falling paths were made faster. XMNB2 is 1.32 um, the NMOS
   of buf2 in OUT's chain 1.8 um and the NMOS of buf4 in both chains 24 um,
   which also starts each slicer's precharge earlier. Both rising edges come
   about 30 to 55 ps later and keep their spacing within 7 ps. The spine drivers
   draw 0.04 mA more from VREG, so the spine's idle dummy was matched again
   (XRDP 17.6 um). Without that, the first burst edges at ss lay 0.052 UI off
   their settled delay and VREG moved 0.335 % from the idle line.

The spine bench (``benches/delay.py --slicers``, rows spine_slicer_errors and
slicer_reset_margin) gave the figures in the table below before and after
the fix. High times are those at code 0. Before the fix the sign-off corners
come from ``signoff sim`` runs on the cells of commit beb7f41, and after it
from the clean CI run of commit 4a97567, whose delay line is this entry's.
The crossed corners after the fix come from the crossed runs of commit
a59b322, all on the schematic.

==================================  =========  =========  =========  =========  =========  =========  =========
Figure                              tt         ss         ff         ss_cold    ff_hot     ss_rbcs    ff_rwcs
==================================  =========  =========  =========  =========  =========  =========  =========
Before: OUT / OUTB high (ps)        862/997    875/1046   849/951    882/1079   845/944    876/1045   849/951
Before: wrong decisions             0          36         0          24         0          33         0
Before: reset margin (ps)           57.1       -216.6     237.5      -164.0     143.9      -212.3     239.5
After: OUT / OUTB high (ps)         766/788    756/783    772/787    755/787    769/788    756/783    771/787
After: wrong decisions              0          0          0          0          0          0          0
After: reset margin (ps)            282.5      104.3      411.5      157.0      316.1      96.9       413.6
Before: rising-edge spacing (ps)    22.5/29.6  25.5/43.7  17.3/25.9  30.5/49.5  11.5/22.0  26.5/39.1  16.9/24.9
After: rising-edge spacing (ps)     18.3/25.2  20.7/40.1  13.1/19.6  28.6/49.4  5.9/17.7   20.8/35.5  12.9/20.9
==================================  =========  =========  =========  =========  =========  =========  =========

The crossed figures before the fix come from hand runs of the same bench
with the corner headers of the crossed configuration (at ss_cold, ss_rbcs
and ff_rwcs without the nodeset that the bench now places on VBG and VREG,
because the run at ff_hot found no operating point without it). The
rising-edge spacing is OUTB's rising edge less OUT's, less one UI, at codes
0 and 63.

The delay bench gave the figures in the table below, before and after the
fix in each cell. Those before come from hand runs of the bench with the
sign-off's corner headers on the cells of commit beb7f41, and those after
from the clean CI run of commit 4a97567 (schematic). The duty-cycle error is
that of the whole untrimmed path from the pad, which the strobe_rx trim
takes up, and the burst figure is the worst of the first 16 edges in UI.

=================================  ===============  ===============  ===============
Figure                             tt               ss               ff
=================================  ===============  ===============  ===============
Largest step (ps)                  26.15/26.24      34.53/34.71      18.12/18.18
Smallest step (ps)                 17.52/17.61      21.20/22.09      12.87/12.39
Range (UI)                         1.766/1.769      2.283/2.287      1.256/1.258
Pad to OUT at code 0 (ps)          1775/1818        2239/2293        1352/1386
Worst duty-cycle error (ps)        10.2/-7.8        -12.9/-16.5      12.3/7.4
VREG from idle to loaded (%)       0.103/0.102      0.277/0.281      0.007/0.006
First burst edges (UI)             0.025/0.028      -0.045/-0.044    0.019/0.021
=================================  ===============  ===============  ===============

With this cell the line's block testbench found no operating point at codes
2, 27, 29, 43 and 52 at ss_cold ('trouble with node vdddl'), which left
delay_line_monotonic_crossed unmeasured there (crossed run, commit 41cbbf9).
The idle watchers hold their act nodes through a 0.3 uA pull-up only, and
hand runs of the failing codes found the point with KLU, and with the
earlier cell without it. The testbench now takes KLU. It then failed no code
at ss_cold (smallest step 24.7 ps, largest 36.7 ps, range 2.476 UI), and at
ff_hot, ss_rbcs and ff_rwcs it gave the smallest steps of the runs without
KLU to the last digit (11.583, 20.252 and 14.872 ps; crossed runs of the
testbench of commit 4a97567, schematic).

The even duty moved OUT's falling edge, on which the even deserialiser
samples CLKDIV, about 120 ps earlier, and the lane at ss then failed, as
entry 8.9 describes.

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

7.5 Ladder fed from the bandgap
-------------------------------

The string is held at strobe_reg's VBG by the ladder's own buffer, so its
taps no longer follow the receiving die's VDD. Tap 28 is regulated to VBG,
and tap k lies at VBG x (56.5 + k) / 84.5, which is 0.392 V + k x 6.94 mV at
tt. The span is about 1 % wider than 0.40 to 0.82 V because VBG spreads from
0.583 to 0.593 V over the corners. The buffer is an NMOS pair in weak
inversion with a 2 uA tail, driving a 160/1 um PMOS pass device that is
compensated by 15.6 pF from its gate to VDD. VMID is tap 22 + M through a
16:1 tree that keeps the main tree's split at tap 31, so it covers 0.539 to
0.653 V over the corners. The ladder has 178 devices (130 before) and draws
0.15 to 0.19 mA. Figures come from the ladder bench on the cell of commit
8eb543e (schematic). The table below gives them at every corner, the crossed
ones run outside CI.

=======  ======  =======  ===========  ===========  ======  =====  ========
Corner   Code 0  Code 63  VREF supply  VMID supply  Settle  Kick   Phase
         (V)     (V)      (mV)         (mV)         (ns)    (mV)   margin
=======  ======  =======  ===========  ===========  ======  =====  ========
tt       0.3917  0.8288   3.48         3.21         13.1    1.22   42.5 deg
ss       0.3946  0.8262   3.91         3.05         29.4    1.12   51.1 deg
ff       0.3902  0.8329   3.80         4.19         7.2     1.35   35.7 deg
ss_cold  0.3931  0.8286   3.71         2.85         92.1    1.13   46.8 deg
ff_hot   0.3907  0.8274   4.46         3.85         10.2    1.35   45.6 deg
ss_rbcs  0.3879  0.8214   4.43         3.44         22.6    1.36   49.4 deg
ff_rwcs  0.3959  0.8343   3.32         3.94         9.1     1.12   38.0 deg
=======  ======  =======  ===========  ===========  ======  =====  ========

The supply figures are the worst move for a 5 % VDD step and its return with
10 ns edges, static part included, with the code lines falling with VDD as
they do from the logic. The phase margins come from AC runs with the loop
broken at the amplifier's input, outside the bench.

7.5.1 VREF moved with a fast supply edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A 5 % step with a 10 ns edge moved VREF by 6.4 mV at tt, and after
   the first fixes by 6.27 mV (VMID) at ff and 6.15 mV at ff_hot.
:Cause: The edge couples into the tap-switch gates while the code lines fall
   with VDD, and the pass device turns the gate's small lag into about 4 mV
   on the string, faster than a loop of 1 to 2 MHz corrects.
:Fix: 15.6 pF on the string top, and 200 fF from the amplifier's mirror gate
   to ground, so that the mirror sources less current during the edge and
   the pass gate keeps up. The worst move is 4.5 mV (ff_hot and ss_rbcs).
   Ten attempts are kept in the run notes of the ladder bench.

7.5.2 Downward step at ss and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With 7.8 pF on VREF the step from code 32 to 31 did not settle
   within 114 ns at ss and 0 C.
:Cause: The NMOS path to tap 31 (0.61 V) has little gate drive at 1.14 V and
   0 C.
:Fix: VREF decoupling of 5.8 pF, which settles in 92 ns there with a kickback
   of 1.1 to 1.4 mV. The margin is 8 ns at a corner outside CI.

7.5.3 Start-up
~~~~~~~~~~~~~~

:Symptom: The compensated pass gate took microseconds to slew down from VDD,
   and VREF had not settled 6 us after a 1 us ramp of VDD at tt and ss.
:Cause: The gate slews on the amplifier's 2 uA, and VBG itself settles to
   half an LSB only 4.3 to 4.9 us after the ramp (strobe_reg, section 11.2).
:Fix: A pull-down on the gate while the string top is below 0.4 V, so VREF
   follows VBG within 0.2 us.
:Status: Open (``vref_start``) until VBG starts faster.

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

8.6 Rework of deser4
--------------------

The deserialiser was reworked after the first lane. Its figures come from
schematic runs of the block testbench and of the lane bench, at the corner
named with each.

8.6.1 Design
~~~~~~~~~~~~

Every capture latch is opened by the high half of CLK in its own state and
shut on the falling CLK edge through one identical NAND3, so the four bits
have equal setup time. All four latches are shut during the low half of every
state, and the output register loads when RB falls, about 0.1 ns after the
last latch has settled (XLD1 is long for that). The capture latches and the
flip-flops are dynamic, because the strobe runs whenever a word is read and no
node holds for more than a word. The cell went from 176 to 122 devices.

8.6.2 Results
~~~~~~~~~~~~~

The block testbench was extended with two cases in which D moves 0.13 ns
before the falling CLK edge, and it made no error in any of its eight cases
at tt, ss and ff. Its figures are given in the table below, together with the
least setup time of the capture latches over the owned bits in the lane bench
(lane.deser_setup_ps and lane.deser_setup_state00_ps).

===================================  =============  =============  =============
Figure                               tt             ss             ff
===================================  =============  =============  =============
Q still before/after CLKDIV falls    2.60/2.60 ns   2.36/2.84 ns   2.76/2.45 ns
Energy                               71.8 fJ/b
Least setup, any latch (lane)        810 ps         720 ps         879 ps
Least setup, state-00 latch (lane)   830 ps         738 ps         885 ps
===================================  =============  =============  =============

The energy was 69.5 fJ/b at tt before the rework. The ff run of the lane
first printed 380 ps, taken from a latch closing at 1.9 ns during power-up,
so only the closings within the owned bits are now counted. The ff figures
above were taken again from the same waveforms.

8.6.3 Capture latch of state 00
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The state-00 latch had less setup time than the other three.
:Cause: Three capture latches shut when the state flip-flops moved, but the
   state-00 latch shut earlier, on the falling CLK edge through the 0.15 um
   PMOS of its NAND.
:Fix: Every latch was given the same opening and closing (entry 8.6.1), which
   also removed the load race of entry 8.3.

8.7 CLKDIV sampled on the even deserialiser's edge at ss
--------------------------------------------------------

:Symptom: The lane at ss gave 3 errors in 127 compared bits, all in the first
   30 ns of each segment and all on the even slicer (lane bench, CI run of
   commit e2a46fc, schematic). A rerun of its two segment decks with the
   slicer clocks probed showed that every slicer decision was right, at
   least 244 ps from either data crossing and 167 mV from VREF, but the even
   deserialiser's state-11 latch never opened before 32 ns, while the
   state-00 latch opened twice a word.
:Cause: CLKDIV rose 554 ps after the even slicer's clock at ss in the lane,
   and the six-inverter chain put its retimed copy on the falling CLK edge
   that samples it (824 to 849 ps after the rising edge while the strobe
   path settled). RA then stayed high for one CLK period instead of two.
   The chain had been sized for a t_div of 50 to 300 ps (entry 8.2), but
   the reworked div4 gives 286 ps at ff, 381 ps at tt and 523 ps at ss (div4
   bench), and the heavier slicer clock pins of the reworked strongarm
   slowed the spine's edges further.
:Fix: The chain is two inverters, so the retimed CLKDIV falls about midway
   between the odd and the even deserialiser's sampling edges over the whole
   t_div range. The block testbench now places CLKDIV 250, 420 and 600 ps
   after OUT. The earlier cell failed its 600 ps even case at ss (54 bit
   errors), the new one made no error in any case at tt, ss and ff, and its
   energy is 67.5 fJ/b at tt against 71.7 (block testbench outside CI,
   schematic). At ss_rbcs, ff_hot and ff_rwcs it made no error either. At ss
   and 0 C the first word after power-up held one wrong bit in every case
   and words 2 to 10 were right, while the earlier cell's run there did not
   converge. The lane at ss then gave 0 errors in 127 bits, and so did tt
   and ff (lane bench, commit c7d1e7a, schematic).

8.8 First word after power-up at ss, 0 C
----------------------------------------

:Symptom: The block testbench at ss_cold counted 3 errors in every one of its
   eight cases, 24 in all, while ff_hot, ss_rbcs and ff_rwcs counted none
   (crossed run, commit 2733e23, schematic). Every error was Q0 of word 1,
   once at each of its three sample times, and words 2 to 10 were right.
:Cause: The power-up state of the state flops, which the testbench let
   through. RA and RB are dynamic flops whose master nodes have no DC path at
   the operating point. At ss_cold the operating point left both high (state
   11), and at ff_hot, ss_rbcs and ff_rwcs it left both low (state 00). The
   deck starts CLK and CLKDIV together. In a copy of the deck probed at
   ss_cold (even case, CLKDIV 420 ps after OUT), E11 opened in each of the
   first three CLK periods, so bits 0 to 2 all went to the state-11 latch,
   and E00 and E10 first opened at 7.57 and 9.14 ns, after the first load at
   7.09 ns. Word 1 was therefore loaded with C0 and C1 still at their
   power-up 0 V, which made Q0 wrong (1 sent) and left Q1 right by chance
   (0 sent). The odd case went through the same sequence half a period
   later. A second copy, in which CLK runs for four periods before CLKDIV and
   the data start, as it does in the slice while div4 is held in reset,
   walked the state to 00 and made no error in any of the ten words of any
   case at ss_cold, with the same stable window (2.585/2.505 ns). The cell's
   timing is not at fault.
:Fix: The first word never reaches a user of the slice. rx_gearbox starts
   to read only once it has seen the synchronised write pointer move on from
   a non-zero value, and it starts two entries past that pointer, so the
   first four entries written after div4's release are overwritten before
   they are read. It starts again at every reset of div4. rx_valid is raised
   only after rx_align has locked on the training word, and the lane bench
   reads words only from two words after div4's release. The testbench
   therefore leaves the bits of word 1 unchecked, says why in its comments,
   and still judges the Q timing of all ten words. The cell is unchanged, so
   the lane and the model bench need no new run. The row
   deser4_errors_crossed of the crossed configuration holds errors_total at 0
   at the four crossed corners.

The testbench gave the figures in the table below at the seven corners of the
crossed configuration (block testbench, commit 6324223, schematic). The
passives do not enter the cell, so ss_rbcs repeats ss and ff_rwcs repeats ff.

==================================  ======  ======  ======  =======  ======  =======  =======
Figure                              tt      ss      ff      ss_cold  ff_hot  ss_rbcs  ff_rwcs
==================================  ======  ======  ======  =======  ======  =======  =======
Bit errors in each of eight cases   0       0       0       0        0       0        0
Q still before CLKDIV falls (ns)    2.795   2.555   2.955   2.585    2.855   2.555    2.955
Q still after CLKDIV falls (ns)     2.295   2.535   2.145   2.505    2.245   2.535    2.145
Energy (fJ/b)                       67.53   58.31   76.97   58.15    63.61   58.31    76.97
==================================  ======  ======  ======  =======  ======  =======  =======

8.9 CLKDIV retiming after the spines took even duty
---------------------------------------------------

:Symptom: With the delay line of entry 6.10 the lane at ss compared 95 bits
   with 40 errors, all on the even slicer, whose first segment aligned at a
   lag of 26. The even deserialiser's state-11 latch did not open before
   72 ns, while its state-00 latch opened twice a word (lane bench, commit
   41cbbf9, schematic). tt and ff were error-free.
:Cause: The even deserialiser samples CLKDIV on OUT's falling edge. In the
   lane at ss CLKDIV rose 612 ps after OUT's rising edge, and OUT now fell
   740 ps after it, against about 875 ps before. The two retiming inverters
   added about 70 ps, so the retimed CLKDIV reached the flop about 60 ps
   before its sampling edge, as in entry 8.7 (probe of the lane's strobe
   deck at ss).
:Fix: CLKDIV goes to the retiming flop unbuffered. It then changes 312 ps
   (div4 bench, ff) to 612 ps (lane, ss) after OUT's rising edge, which is
   also the odd deserialiser's sampling edge, and about 130 ps before the
   even one at ss.
   The block testbench made no error in its eight cases at tt, ss and ff,
   and its energy fell from 67.5 to 64.9 fJ/b at tt (block testbench,
   schematic). The lane then compared 127 bits without error at tt, ss and
   ff (lane bench, commit a59b322, schematic).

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

9.14 Rework of the lane bench
-----------------------------

The lane bench was rebuilt for the reworked cells. Its figures come from
schematic runs of the lane bench at the corner named with each.

9.14.1 Design
~~~~~~~~~~~~~

The lane carries one PRBS7 period from the victim's serialiser through the
interposer to the far-pad slicers and deserialisers. The period is split into
two segments of 64 and 63 owned bits, which run as two ngspice processes at
once. Each segment sends the 20 bits that precede its own bits as its
preamble and 17 bits after them as its tail, and it starts its stores and the
reference at the levels that short runs of the same script measured at the
same corner. The cells that are in neither the victim's data path nor the
strobe path are replaced by stand-ins, measured by the same script at the same
corner. The stand-ins and the measurement behind each are listed in the table
below.

===========================  ===================================================  ====================================
Stand-in                     Stands for                                           Measured by
===========================  ===================================================  ====================================
Aggressor replay source      ser4, recpulse and dq_driver of each aggressor       lane_tx, the victim transmitter alone
Near-pad capacitor           the two slicer inputs at each near pad, in reset     lane_loads, slicers with CLK low
Strobe near-pad capacitor    strobe_rx input at the strobe's near pad             lane_loads, ramp on strobe_rx IN
Aggressor far-pad capacitor  two slicer inputs and an idle driver                 lane_loads, ramps on the real cells
Clock-spine capacitors       CLK pins of the other seven pins' slicers and        lane_loads, clock sources at the
                             deserialisers, and their CLKDIV pins                 spine level
Kickback capacitors          charge that the other pins' slicers put into VREF    lane_loads, VREF source charge per
                             at each clock edge                                   rising clock edge
===========================  ===================================================  ====================================

The aggressors' near pads are driven through 2 ohm by PWL sources that repeat
the victim's mean rising and falling near-pad edges. The edges are taken in
lane_tx around each bit boundary, shifted by the victim's mean near-pad delay,
and laid on the aggressors' own bits (PRBS7 shifted by 42 and 85) at the same
boundaries. The lane prints the skew between the aggressor and victim
near-pad crossings (lane.standin_aggressor_skew_ps).

The first lane held 2,353 PSP devices. With the cells of the first lane, the
stand-ins remove 390 of them (the aggressors' recpulse and dq_driver, and the
near-end slicers), and the leaner deser4 removes another 108. With the
reworked cells the lane holds 1,878 to 1,890 devices (the cells changed
between runs), where the first lane's arrangement would hold about 2,710. The
delay and transmitter runs, the stand-in loads and the two segments of one
corner take 29 to 31 CPU minutes, about 15 minutes of wall time on two free
cores.

9.14.2 Segments ran at half speed with the replayed edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first segment took 134 s for its first 10 ns and more than 20 s
   for each further nanosecond, against about 9 s/ns with the aggressor
   sources held at 0 V (development runs of the segment, tt).
:Cause: ngspice makes every PWL corner a breakpoint and cuts the next step to
   a tenth of the gap to the following corner, and each replayed edge had 64
   corners 12 ps apart.
:Fix: The edges are reduced to the corners that keep them within 10 mV
   (Douglas-Peucker, no two closer than 40 ps), about eight an edge, which
   costs about 10 % of run time against quiet aggressors.

9.14.3 Victim near-pad delay beyond one UI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The victim's near-pad crossings came 818 ps after their nominal bit
   boundaries (lane_tx, tt), more than one UI.
:Cause: A delay taken from the latest boundary before each crossing slipped
   by a whole bit, and the replayed edges would have landed one bit early on
   the wrong transitions.
:Fix: Each transition is paired with the first crossing in its own direction
   after its boundary, which is unambiguous up to two UI
   (lane.crossing_delay).

9.14.4 Reference drifting through the segments
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the first run of the segments at tt, VREF jumped from the 0.603 V
   it was started at to 0.642 V during power-up and then sank to 0.591 V over
   80 ns, so vref_ripple_mv read 32.9.
:Cause: The ladder's rail and code lines ramped up under a VREF held by an
   initial condition. The kickback stand-in was also a resistor to ground
   drawing 5.6 uA, sized from charges integrated over half a clock period
   each. Over a whole period the charge of a slicer into VREF sums to zero,
   because it puts about 0.42 fC in as its clock rises (tt) and takes it back
   as the clock falls.
:Fix: The ladder runs from its own operating point at the chosen code, with
   its rail and code lines static from time zero and every inner node started
   there. Each clock carries a capacitor to VREF that moves the measured
   charge of the other pins' slicers, so the even and odd kicks cancel at each
   strobe edge as the real ones do.

9.14.5 Delay codes measured on edges launched under the previous code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With codes stepped every 4 UI, an edge seen 2 UI after a step had
   entered the line before the step whenever the path was longer than 2 UI
   (code 56 at tt is about 2.4 UI). A later version rejected code 24 at tt
   and code 40 at ff.
:Cause: At tt the search window was longer than one strobe period and held
   two clock edges. At ff the next code step stretched one clock period past
   a window of exactly one period.
:Fix: Each code is held for 5 UI, and the clock edge taken is the last one
   launched before the next step, paired with the strobe edges by time and
   unwrapped from code 0. The last clock edge before the limit is taken as
   long as it lies within 2.5 UI of the limit and one strobe period after the
   edge before it. On the saved waveforms of every corner this measures all
   eight codes and leaves every chosen code unchanged.

9.14.6 Last delay code cut off by the end of the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the first regulated run at tt, code 56 was reported as not
   passing the strobe.
:Cause: The clock edge taken for the last code is launched just before the
   code's window ends and arrives one path delay later (1.26 ns at code 0 on
   VREG), after the run had stopped.
:Fix: The strobe run continues for 3 UI after the last window.

9.14.7 Strobe path read 2 UI short at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The regulated lane at ss printed strobe_intrinsic_ps = 246, while
   the path on VREG at ss is about 1.81 ns.
:Cause: The phase of code 0 was taken as its whole delay, which holds only
   below one strobe period (2 UI).
:Fix: The whole periods come from the first slicer-clock edge after the first
   real strobe edge of the run, with the power-up runt at 0.18 ns skipped, and
   the same data then give 1809 ps. The choice of code did not change, since
   mid-eye repeats every UI.

9.14.8 Aggressor skew taken across directions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The largest aggressor-to-victim skew read 300 ps (lane bench, ss).
:Cause: An aggressor fall was paired with a nearby victim rise. At ss the
   victim's near-pad falls come about 230 ps after its rises.
:Fix: Crossings are paired within one direction.

9.14.9 Tail too short for the last word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With a 14 UI tail at tt the last word read held exactly the last
   owned bit of segment 1, so the longer strobe path at ss would have lost
   bits and bits_compared would have fallen below 127.
:Cause: A word is loaded up to 8 UI after its last bit is decided and read
   4 UI after that.
:Fix: The tail was made 17 UI, and at tt the last word read reaches 9 bits
   past the owned ones.

9.14.10 PW windows of the reworked recpulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Codes 5 to 7 gave a 1.5 ns rising window at tt (lane_pw), and at ss
   no DN edge came at all, so every measure failed and stopped the bench.
:Cause: The first lane chose PW from windows measured at recpulse's outputs
   (DN falling to UP rising, UP falling to DN rising) with DCUR and DNXT from
   sources, and that measurement no longer matches the reworked cell.
:Status: The lane takes PW code 3 at every corner until the logic's choice
   on the model replaces it. Note that the driver bench chooses code 2 at
   tt, 6 at ff and 0 at ss (entry 3.12.2). The lane now takes every code
   from the logic trained on the model at its corner (entry 9.16).

9.15 Segments held to a 10 ps step
----------------------------------

:Symptom: With the model's block runs added, the lane took 34.5 CPU-minutes at
   tt, 26 of them in the two segments (lane bench, tt).
:Cause: The print step of each segment (10 ps) also capped ngspice's time step,
   so each segment took about 12,000 time points whether or not anything
   switched.
:Fix: The segments print at 20 ps, which takes about 7,500 time points. Segment
   1 at tt, run again from the same deck at 10 ps, gives far-pad rising edges
   within 2.5 ps and an eye of 0.875 UI against 0.8725 UI at 20 ps. The short
   runs, whose edges the aggressors replay, keep 10 ps.

9.16 Codes from the logic on the model
--------------------------------------

:Symptom: The lane printed no model eye, because it chose its own codes from
   its settle runs, with PW fixed by process.
:Cause: The logic and the model existed, but the lane did not run them.
:Fix: The lane measures the model's training set at its corner beside its own
   short runs, trains the logic on the model, settles once at the PW code that
   the logic picks, and applies the logic's delay, VREF, slicer and strobe_rx
   codes. The model's slicers get no random offset there, because the lane's
   slicers have no mismatch. The model has no term for the slicer's own
   nominal offset (-1.17 mV at trim 0 at tt), so the lane prints it beside the
   trims that it applies.

9.17 Far-pad eye closed at ss with the logic's PW code
------------------------------------------------------

:Symptom: At ss the lane made 39 errors in 96 compared bits and its far-pad
   eye at VREF was closed, while the model gave 0.883 UI (lane bench, ss,
   PW 1, delay 23, VREF 31, strobe_rx trim -16). The even slicer of the
   second segment locked onto the odd slicer's bits, so that segment compared
   only half its bits.
:Cause: The logic takes PW code 1 at ss, where no switch pulse reaches the
   gates (entry 2.13.10), so each transition leaves the pad undriven for about
   430 ps of the UI. With REC high the near pad is then high for 740 ps and low
   for 824 ps on the toggling pattern, and the far pad never settles before
   the next edge. The model takes the channel's pulse responses at that code,
   but not this duty error.
:Fix: The sequencer takes the code whose count lies nearest the target
   (entry 12.7), which is code 0 at ss, and the model's channel run accepts
   an edge without sharing (entry 13.15). At code 0 the quick deck gives
   775/789 ps (ss), and the lane makes 0 errors in 127 compared bits with an
   eye of 0.6025 UI at VREF (lane bench, ss, PW 0, delay 23, VREF 31,
   strobe_rx trim -9). The switches still do not conduct at ss, so nothing
   is recycled there (entry 2.13.10), and the pad is undriven for about
   390 ps of each UI with a transition.

9.18 Model eye wider than the lane's at ss
------------------------------------------

:Symptom: At ss the model's eye is 0.845 UI against the lane's 0.6025 UI, an
   error of 40 % (lane bench, ss, PW 0), while it is 7 % at tt (lane bench,
   tt, PW 4).
:Cause: The model sums the channel's measured step responses, which holds
   while the driver is a linear source. At ss no switch conducts, so every
   transition leaves the pad open for about 390 ps, and only where the data
   changes. A transition that follows another within a UI then finds the line
   still settling and holds it there, which a sum of isolated steps does not
   show. At tt the switch drives the pad towards the store through the
   window, so the error is smaller.
:Fix: The model adds a pair term for an edge one UI after the opposite edge
   (entry 13.16).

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

10.7 Unit tests waiting on one compiler
---------------------------------------

:Symptom: The unit tests took 83 s of wall time, 72 s of it in building the
   model's check harness before its first test.
:Cause: Verilator compiled the harness's C++ files one at a time, on a
   machine that is otherwise idle while the unit tests run in CI.
:Fix: The test fixture builds on up to four compilers, and the tests take
   49 s of wall time (unit tests, on a machine shared with other runs). The
   CPU time is that of the same compiles.

10.8 Sign-off run time
----------------------

:Symptom: The clean CI run of commit e1556a5 took 51 minutes 27 seconds and
   334 CPU-minutes on 8 cores, against the aims of 30 minutes and about 180
   CPU-minutes of *isocharge-dq architecture*, section 5.6.
:Cause: The table below gives the CPU time of each bench, from single runs
   on a machine shared with other runs, before and after the cuts of entries
   3.14.7, 3.14.8, 10.7, 13.18 and 13.19. The lane's two segments take 24.1
   CPU-minutes a corner, the model bench 17 a corner, the model's block runs
   11 a corner again in the lane, which may not share them, and the driver
   bench 14 to 19 a corner.
:Status: Open. By the sum of the table, with the faults stage (the logic
   bench once and the delay bench at three corners) and the unit tests, a
   run takes about 314 CPU-minutes before and 295 after. The same sum for
   the benches that the CI run of e1556a5 ran (its own lane figures, and the
   model bench stopping early at ss) is about 304 CPU-minutes against the
   334 that it used, so a full machine adds about 10 %. A schedule of the
   table's benches on 8 cores in signoff's order gives 41.6 minutes for the
   spec stage before and 38.6 after, where the driver bench at ss and ff
   starts last, and 34.6 after with the longest benches first. The same
   schedule gives 37.5 minutes for the run of e1556a5, which took 44.4. With
   that ratio and about 7 minutes of set-up, unit tests, build and faults, a
   run takes about 53 minutes after the cuts (56 before), or 48 with the
   longest benches first. The cuts found so far, which keep every corner,
   sample and figure, reach neither aim.

The table gives CPU-minutes a run of each bench. Figures in parentheses are
estimates, from the kept logs of the CI run of e1556a5 or from another
corner, and the others were measured.

================  =======  ========  ========  =====================================
Bench             Corner   Before    After     From
================  =======  ========  ========  =====================================
lane              tt       (42.8)    40.5      after measured, before with the
                                               build and the 70 ns pw_ring run
lane              ss, ff   (40.2,    (37.9,    CI run of e1556a5, scaled by tt
                           45.0)     42.4)
model             tt       20.2      17.3      both measured
model             ss, ff   (20.2)    (17.3)    as tt
driver            tt       15.1      (14.3)    before measured, less the ring cut
driver            ss       (16.3)    15.2      after measured, plus the ring cut
                                               scaled from tt
driver            ff       (22.1)    18.9      after measured, plus the keeper cut
                                               and the ring cut scaled from tt
delay             tt       4.2       4.2       measured, ss and ff as tt
delay_supply      ss       10.2      10.2      measured
slicer            tt       14.8      14.8      30 samples at 0.49 (2 measured)
strobe            ss       9.4       9.4       30 samples at 0.31 (2 measured)
ladder            tt       0.85      0.85      measured, ss and ff as tt
channel           tt       1.7       1.7       measured
logic             none     3.2       3.2       measured
harness build     none     0         1.8       one Verilator build
unit tests        none     1.2       1.5       measured, under different loads
================  =======  ========  ========  =====================================

11. Strobe regulator
====================

11.1 Rework of strobe_reg
-------------------------

strobe_reg is new in this release. It supplies the delay line and the clock
spine from about 0.95 V. Its figures come from schematic runs of the block
testbench (benches/blocks/strobe_reg.sp) and of development decks, at the
corner named with each. The crossed corners were run outside CI.

11.1.1 Design
~~~~~~~~~~~~~

A current-mode bandgap on two npn13G2 diodes (area ratio 8) gives a 0.60 V
reference that needs only one Vbe and the drop of one source for headroom, so
it still works with VDD at 1.083 V. The reference reaches the error amplifier
through its own RC filter.

The pass device is a PMOS of 800 um at 0.2 um, mirrored from a diode of a
32nd of its size. The fast path is an NMOS pair whose two drain currents are
subtracted into that diode, so the gate sits one Vsg below VDD and follows
it, and the loop has no high-impedance node before the output. The output
pole, set by 150 pF of cap_cmim on VREG, is dominant. A PMOS-input
integrating path, working from half of the reference and half of the
feedback, sets a sink on the gate node and reduces the offset that the fast
path alone leaves when the load changes. A capacitive divider beside the
resistive one gives the feedback node the same ratio at high frequency. EN
low turns the bandgap, the gate and the integrator off and discharges VREG
through a 10 um NMOS.

11.1.2 Results
~~~~~~~~~~~~~~

The loop was checked broken at the divider input in a development deck with
a resistive load of 1.1 and 1.4 kohm. The figures of the final loop are given
in the table below. They were run before the last trim of the reference
resistor (1.7 %) and before the 50 fF route capacitor was added.

=====================  ===========  ===========  =============  ============
Corner                 DC gain      Crossover    Phase margin   Gain margin
=====================  ===========  ===========  =============  ============
tt                     30 dB        23 MHz       74 deg         34 dB
ss, 1.083 V, 0 C       27 dB        16 MHz       80 deg         36 dB
ss, 1.083 V            15 dB        9 MHz        93 deg         42 dB
ff                     32 dB        31 MHz       70 deg         32 dB
ff, 105 C              24 dB        16 MHz       82 deg         39 dB
=====================  ===========  ===========  =============  ============

The block testbench loads the regulator with the delay line of
cells/delay_line.spice and 185 fF of spine on each phase, toggled at
640 MHz, and steps the supply by 5 % and back with 10 ns edges at code 63 and
at code 0. Changes are averages over whole strobe periods against the settled
level before the step. The worse of the two codes is given in the table
below.

==================  ======  ==========  ==========  ========  ========  ======  =======  ======
Corner              VREG    Static      Transient   S static  S step    Settle  Ripple   Iq
                    (V)     change      change                          (ns)    (mV)     (uA)
==================  ======  ==========  ==========  ========  ========  ======  =======  ======
tt                  0.948   0.17 %      0.17 %      0.032     0.032     28      1.3      380
ss                  0.956   0.37 %      0.47 %      0.073     0.091     83      1.1      362
ss, 0 C             0.940   0.23 %      0.36 %      0.044     0.069     125     1.2      281
ff                  0.953   0.13 %      0.13 %      0.025     0.024     31      1.6      482
ss, 1.083 V, 0 C    0.939   0.40 %      0.66 %      0.075     0.125     175     1.2      281
==================  ======  ==========  ==========  ========  ========  ======  =======  ======

VREG is given at code 63, where the line and spine draw 0.90 mA (0.70 mA at
code 0). The last row is the crossed corner with the slow supply itself at
1.083 V, stepped to 1.029 V. A step of the whole line from code 0 to code 63
(0.2 mA) dips VREG by 4.6 to 8.5 mV, and VREG recovers without overshoot.
Start-up with EN high reaches 99 % of VREG 125 to 190 ns after the start of a
100 ns supply ramp, and EN low brings VREG below 1 mV within 150 ns.

The crossed corners were also run with a resistive load of 1.1 kohm in a
development deck, which gave the figures in the table below.

=====================================  ======  ==========  ==========
Corner                                 VREG    Static      Transient
                                       (V)     change      change
=====================================  ======  ==========  ==========
ss, 1.083 V, 0 C, passives wcs         0.942   0.37 %      0.64 %
ff, 1.14 V, 105 C, passives bcs        1.039   0.37 %      0.75 %
tt, res, cap and hbt at bcs            0.955   0.11 %      0.11 %
tt, res, cap and hbt at wcs            0.950   0.12 %      0.16 %
=====================================  ======  ==========  ==========

11.1.3 Bandgap rested with both diodes off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A power-up with EN high left the reference at 0.20 V and VREG at
   0.10 V at tt, and at 0.15 V and 0.18 V at ff and 105 C (power-up deck).
:Cause: With both diodes off the two branches are bare resistors, so va = vb
   holds for any current and the amplifier is satisfied.
:Fix: A PMOS of a sixteenth of the branch size adds to the current of Q1,
   which unbalances the false state and leaves only a fixed ratio change in
   the true one.

11.1.4 Start-up trickle moved the reference with VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The reference moved 0.5 % for a 5 % supply step (S of 0.10 from the
   reference alone in the static sweep at tt).
:Cause: The first trickle was a long PMOS at full Vsg, about 100 nA into Q1,
   and its current followed VDD.
:Fix: The trickle was taken from the core's own mirror, which moves the
   reference by 0.12 % for the same step.

11.1.5 Current-mirror drive left a load-dependent offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the fast path alone VREG was 0.90 V at tt against 0.95 V.
:Cause: The pair must unbalance to carry the diode's current. A fixed sink on
   the gate node only moved the error around (0.95 V at ss and 0 C, 1.12 V at
   ff and 105 C).
:Fix: The integrating path was made to set that sink.

11.1.6 Integrator could not turn its sink off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: VREG stayed at 1.16 V at ff and 105 C.
:Cause: An NMOS-input integrator at the full reference could not pull its
   output below its own tail (0.43 V), where the sink still drew too much.
:Fix: The integrator was given PMOS inputs at half the reference, which lets
   its output reach ground, and a smaller sink.

11.1.7 Bandgap node kicked by the pass gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first supply steps at ss and 0 C gave a transient change of
   1.3 % and a tail of 230 ns (block testbench). A resistive-load deck showed
   the reference dropping 4 mV during the edge and recovering with the 90 ns
   time constant of its own resistor and capacitor.
:Cause: The overlap capacitance of the input pair coupled the pass gate,
   which moves with VDD, into its gate.
:Fix: The pair takes the reference through a 50 kohm and 4 pF filter, which
   leaves 0.5 mV.

11.1.8 Feedback node kicked the same way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After the fix of entry 11.1.7, VREG still rose 3.4 mV as VDD fell.
:Cause: The kick of ``mir`` reached ``fb`` through the other input device.
:Fix: Capacitors of 2.4 pF and 1.3 pF in the divider's ratio make ``fb``
   stiff at high frequency, and the transient change at ss and 0 C fell to
   0.35 % on the resistive load.

11.1.9 Block testbench too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first deck had not finished two codes in 18 minutes.
:Cause: It ran 2.6 us of transient from power-up at a 10 ps step limit.
:Fix: The deck starts from the operating point, steps the supply at 300 ns
   and 650 ns, runs the start-up and enable cases apart, and saves only the
   four vectors that it uses. It takes about 13 minutes a corner.

11.1.10 VREG high at the fast process and 105 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At ff, 105 C and 1.14 V, VREG settles at 1.039 V (resistive-load
   deck), about 9 % above the other corners, although it still rejects the
   supply step.
:Cause: First taken for the integrator at its floor with a sink that drew
   more than the diode needs. The operating point shows the opposite (entry
   11.3.1). ``slow`` sits at 205 mV and XMTF draws 5.7 uA while the diode
   needs 45 uA, so the fast pair carries the diode's current as an imbalance.
   XM1 has only 76 mV across it and runs in triode, because XMM1 needs 0.79 V
   of source-gate voltage for the 0.55 mA tail of the hot, bcs corner. The
   loop gain is then 8 dB at 1.14 V and -13 dB at 1.083 V.
:Fix: Entry 11.3. With XMM1 and XMM2 three times wider, and the rest of
   the rework, VREG is 0.964 V there under the line (delay bench, ff_hot,
   strobe_reg of commit 3fe8828).

11.2 Load, start-up and burst start
-----------------------------------

The delay bench now prints VREG from the idle line to full load
(vreg_load_pct), the start-up time to 1 % of the level at 20 us
(vreg_start_us) and the delay of each of the first 16 strobe edges after an
idle line against the settled delay, with the preamble that brings every
later edge within 0.05 UI (burst_preamble_ui). The burst run starts from the
operating point of the idle line, which stands in for an idle longer than
the loop's settling (100 to 170 ns in development decks). A simulated 1 us
idle would cost about 40 minutes a corner and was not run. Figures come from
the delay bench on the cell of commit f880201 (schematic), and the table
below gives them. The crossed corners were run outside CI.

=======  ========  ===============  ========  ========  ================
Corner   VREG      VREG idle /      Start-up  Preamble  Worst of first
         load (%)  loaded (V)       (us)      (UI)      16 edges (UI)
=======  ========  ===============  ========  ========  ================
tt       4.38      0.989 / 0.948    5.28      64        -0.43
ss       8.86      1.041 / 0.956    6.67      80        -1.01
ff       4.09      0.991 / 0.952    3.95      22        -0.27
ss_cold  3.63      0.974 / 0.940    7.17      169       -0.60
ff_hot   10.28     1.138 / 1.032    2.64      47        -0.40
ss_rbcs  14.65     1.135 / 0.990    3.17      58        -1.23
ff_rwcs  3.87      0.984 / 0.948    7.21      74        -0.28
=======  ========  ===============  ========  ========  ================

At ss_cold and ss_rbcs the code sweep stopped on edges of one code that
differed by 9.8 and 9.1 ps, so their start-up and burst figures were taken
from the finished runs with the bench's own functions. The range at ff_hot
is 0.972 UI and the duty-cycle error there -25.0 ps (``delay_crossed``).
Over 30 mismatch samples at tt, VREG is 0.986 V with a sigma of 46 mV and
VBG 0.585 V with a sigma of 27 mV, so the spread is the bandgap's and it
reaches the reference ladder too.

11.2.1 VREG rises with the line idle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: VREG moves 4.1 to 8.9 % at tt, ss and ff from the idle line to the
   line at code 63, and idles at 1.138 V at ff_hot.
:Cause: XMM1 needs about 0.8 V of source-gate voltage for the fast pair's
   tail, so ``mir`` sits at 0.32 to 0.34 V and XM1 runs in triode. The pair
   cannot steer, and the loop is proportional with a gain of 10 to 20. The
   integrator's output also sits at its floor at light load.
:Fix tried: XMM1 and XMM2 at 120 um, a cascoded integrator and a 0.8 mA
   bleeder on EN held VREG within 0.29 to 0.98 % over seven corners
   (development decks) and 0.42 % at tt in the delay bench (commit
   d764720). That loop then recovered over 100 to 150 ns after the strobe
   started, so the delay moved by 0.177 UI through the supply step at ss
   against 0.065 UI, and the cell was put back. A supply feed-forward with a
   lower-impedance reference (attempt k1) still gave 0.120 UI.
:Status: Mended by a load held across bursts in the delay line (entry
   11.2.4).

11.2.2 Strobe delay at the start of a burst
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first edge after an idle line is 0.43 UI early at tt and
   1.01 UI early at ss, and the delay settles within 0.05 UI only after 22
   to 80 UI at tt, ss and ff.
:Cause: VREG idles high, and the 0.9 mA load step then droops it until the
   loop responds. A device inside strobe_reg can hand over the load within
   10 mV only with a standing current of 3 to 4 mA.
:Status: Mended by the delay line's own dummy load, released by edge
   watchers on its input and output (entry 11.2.4).

11.2.3 Start-up after EN
~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: VREG reaches 1 % of its level at 20 us 5.28 us after the start of a
   1 us ramp of VDD and EN at tt, 6.67 us at ss and 7.17 us at ss and 0 C.
:Cause: VBG charges XCR and, through XRF, XCF from the 146 kohm of R3.
:Fix tried: XCF at 0.25 pF gave 1.63 us at tt but doubled the VREG dip of a
   10 ns supply edge (5.1 to 9.7 mV). R3 at a quarter and four times the
   current with XCF at 1 pF gave 1.57 us at ss and 0 C. A bypass of XRF
   alone does not help, because XCF then charges through R3.
:Status: Open (``strobe_reg_start``). The logic waits 3.2 us and then repeats
   the ring count until two counts agree (section 12.8).

11.2.4 Load held by the delay line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: VREG moved 4.1 to 8.9 % between the idle line and the line at code 63
   (entry 11.2.1), and the first strobe edges of a burst were up to 1.01 UI early
   (entry 11.2.2).
:Cause: The load of strobe_reg went from nothing to about 1.1 mA at the start of
   each burst. Its loop only regulates near full load, and a loop that hands
   over the step within a few nanoseconds needs a standing current of 3 to 4 mA.
:Fix: The delay line draws its own load from VREG while the strobe is idle. Two
   edge watchers, one on IN and one on OUT, release a stage dummy of 0.3 mA and
   a spine dummy of 0.73 mA (rppd resistors behind NMOS switches) at the first
   edges of their own part of the line. The spine is watched on its own because
   it starts one line delay after IN. VREG then moves 0.174 % at tt, 0.503 % at
   ss and 0.012 % at ff, and 0.16 to 0.38 % at the crossed corners. The preamble
   is 0 to 6 UI, and the worst of the first 16 edges is 0.078 UI (delay bench,
   schematic, commit 034060b at tt, 5049d7d at ss_cold, cf3da9f elsewhere). The dummy
   costs 0.94 to 1.23 mA from VREG while the strobe is idle, which is
   0.109 pJ/b at tt over nine pins at 1.28 Gb/s. The step of 5 % of VDD moves
   the delay by 0.0541 UI at ss (delay_supply bench).
:Status: Met (``vreg_load``). The dummy has one value for every code, and it
   returns about 75 ns after the last edge (development deck at tt), which no
   bench covers.

11.2.5 Regulation lost at ss, 105 C and bcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the supply stepped from 1.14 to 1.083 V at ss, 105 C and bcs
   passives, VREG rises from 0.9785 to 1.005 V and keeps rising. The strobe
   delay falls by 0.268 UI, and the held run drifts by 23 ps (delay_supply
   bench outside CI, commit cf3da9f).
:Cause: The fast pair's XM1 runs in triode at this corner (entry 11.3.1),
   with 94 mV across it at 1.14 V and 59 mV at 1.083 V, because the bcs
   resistors raise the bandgap current and with it the 0.50 mA tail. ``mir``
   follows VDD through XMM1, so XM1 loses current as VDD falls, and the loop,
   with 16 dB of gain at 1.14 V and -4 dB at 1.083 V, lets VREG rise by
   28 mV to make it up. The integrator cannot hold the level, because its
   sink XMTF draws 0.9 to 2.3 uA of the 42 to 58 uA that the diode needs, and
   its finite gain lets ``slow`` drift for hundreds of ns.
:Fix: Entry 11.3. The supply step now moves the delay by 0.0277 UI there
   (delay_supply bench, ss_rbcs, schematic, strobe_reg of commit 3fe8828).

11.3 Rework of the regulator loop
---------------------------------

The loop of entry 11.1 lost its gain at the hot corners with bcs passives, and
at ss and 0 C a supply step pulled VREG down while strobe_rx slowed. The rework
keeps the topology of entry 11.1.1 and changes the devices in the table below.

==============  ============================  ====================================
Device          Entry 11.1                    Rework
==============  ============================  ====================================
XMM1, XMM2      15 um / 0.5 um                45 um / 0.5 um
XM1, XM2        60 um / 0.4 um                120 um / 0.4 um
XMTL            96 x 2 um / 2 um on nbias     120 x 2 um / 2 um on ``nbt``
XMP5, XMNB2     none                          bias leg of ``nbt``, as XMP4, XMNB
XM3, XM4        4 um / 4 um, well on VDD      8 um / 1 um, well on ``tslow``
XMTF            4 x 2 um / 2 um               2 x 2 um / 1 um
XMD0            25 um / 0.2 um (1:32)         17.5 um / 0.2 um (1:46)
XCX             none                          216 fF of cap_cmim from VDD to ``fb``
XRA             26 um                         26.4 um
==============  ============================  ====================================

The wider mirror keeps XM1 saturated at every corner, so the fast path no
longer loses its gain at the hot corners with bcs passives (entry 11.3.1). The
integrator's inputs sit in a well of their own with 0.3 V or more of headroom
left for XMT2, so a supply edge no longer reaches ``refl`` and VBG (entry
11.3.2). XCX pulls ``fb`` down with a falling VDD, so the loop opens the pass
device before VREG sags (entries 11.3.3 and 11.3.4). The smaller sink, the
1:46 mirror and the larger fast pair let VREG settle within the first few ns
of a burst (entries 11.3.5 and 11.3.6), and the tail's own bias leg keeps its
gate off the bandgap's start-up (entry 11.3.7). XRA brings VREG back to 0.947 V at
tt, because the balanced pair no longer adds the 1 % of standing offset that
the earlier trim relied on. The cell draws 0.47 mA from VDD besides its load
at tt (0.38 mA before) and 0.71 mA at ss_rbcs (0.55 mA), most of the rise in
the fast pair's tail (development deck).

The loop was checked broken at the divider input in a development deck with
an 860 ohm load, at the nominal supply and at 95 % of it. The worst figures
over the seven corners are given in the table below.

=====================  ==========================  ========================
Figure                 Entry 11.1                  Rework
=====================  ==========================  ========================
Gain at 1 kHz          -13.3 dB (ff_hot, 95 %)     23.1 dB (ff_hot, 95 %)
Crossover              below 0 dB to 34 MHz        24 to 47 MHz
Phase margin           72 deg (ff)                 58 deg (ff)
Gain margin            34.6 dB (ff)                27.1 dB (ff)
=====================  ==========================  ========================

The figures of the rework at the seven corners are given in the table below.
They come from the schematic runs of the delay bench and, for the supply step,
of the delay_supply bench on the strobe_reg of commit 3fe8828 (runs on that
commit and on commits 10975e9 and e095cc9, whose cells are the same), at tt,
ss and ff in the sign-off configuration and at the crossed corners in the
configuration of the crossed corners. The delay bench at ss_cold stops in its
code sweep (entry 11.3.8), so its figures there were taken by hand from the
finished runs with the bench's own functions, and those of the sweep with its
spread check relaxed from 6 to 12 ps.

========  =====  =========  ========  =====  ==================  ==========  ========  ========  ===========
Corner    VREG   Supply     VREG      Range  Largest /           Duty-cycle  Start-up  Preamble  Worst of 16
          (V)    step (UI)  load (%)  (UI)   smallest step (ps)  error (ps)  (us)      (UI)      edges (UI)
========  =====  =========  ========  =====  ==================  ==========  ========  ========  ===========
tt        0.948  0.0232     0.103     1.766  26.2 / 17.5         10.20       5.00      0         0.025
ss        0.953  0.0375     0.277     2.283  34.5 / 21.2         -12.86      5.75      0         -0.045
ff        0.950  0.0174     0.007     1.256  18.1 / 12.9         12.27       3.75      0         0.019
ss_cold+  0.944  0.0378     0.150     2.526  38.9 / 24.6         -27.05      6.95      0         0.050
ff_hot    0.964  0.0207     0.043     1.108  16.6 / 10.6         -14.97      3.44      0         0.014
ss_rbcs   0.954  0.0277     0.070     2.011  30.5 / 19.0         -13.23      3.30      0         0.038
ff_rwcs   0.950  0.0201     0.218     1.431  20.5 / 13.9         12.97       6.86      0         0.024
========  =====  =========  ========  =====  ==================  ==========  ========  ========  ===========

The row marked ss_cold+ was taken by hand from the finished runs of the delay
bench, as described above.

The duty-cycle error of the strobe path was 10.83, -13.80 and 12.27 ps at tt,
ss and ff on the cell of entry 11.1 (delay bench on commit 2733e23), and the
start-up took 5.05, 5.89 and 3.80 us.

11.3.1 Loop gain lost at the hot corners with bcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: VREG sat at 1.013 V under the line at ff_hot and 0.978 V at
   ss_rbcs, and a 5 % supply step raised it by 28 mV at ss_rbcs (entries
   11.1.10 and 11.2.5).
:Cause: The operating points of the development deck (860 ohm load) are
   given in the table below. The bcs resistors raise the bandgap current, so
   the fast pair's tail draws 0.50 to 0.55 mA there against 0.32 mA at ss.
   XMM1 then needs 0.79 to 0.86 V of source-gate voltage, ``mir`` falls to
   0.28 to 0.35 V, and XM1 runs in triode with 54 to 94 mV across it. XM1's
   current then follows ``mir``, which follows VDD, so the pair cannot steer
   and the loop gain falls below 0 dB at 1.083 V. The integrating path cannot
   make up for it, because XMTF carries only 1 to 6 uA of the 42 to 76 uA that
   the diode needs.
:Fix: XMM1 and XMM2 at 45 um. With that change alone, VREG lay between 0.933
   and 0.948 V over the seven corners and moved by 0.7 to 4.7 mV for the
   5 % step (development deck).

The operating points of the cell of entry 11.1 are given in the table below
(development deck, 860 ohm load), at 1.14 V and at 1.083 V.

=========  ===============  =================  ===========  ============  ==========
Corner     VREG (mV)        XM1 drain-source   XMTF (uA)    Diode (uA)    Loop gain
                            (mV)                                          (dB)
=========  ===============  =================  ===========  ============  ==========
ss         952.3 / 951.3    166 / 119          8.4 / 6.6    40.0 / 43.1   24.9 / 19.0
ss_rbcs    977.4 / 1005.6   94 / 59            2.3 / 0.9    42.5 / 57.6   16.2 / -4.1
ff_hot     1017.8 / 1031.2  76 / 54            5.7 / 4.1    45.4 / 75.7   8.2 / -13.3
=========  ===============  =================  ===========  ============  ==========

11.3.2 Supply edge coupled into the integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: On the cell of entry 11.1 the step moved the delay at code 63 by
   0.111 UI at ss_cold, of which strobe_rx made 26 ps and the line 60 ps,
   while VREG fell by 3.2 mV and VBG by 1.8 mV (delay_supply bench, ss_cold,
   commit 2733e23). With the wider mirror alone VREG fell by 4.5 to 4.8 mV
   within 50 ns at ss and ss_cold (development deck).
:Cause: XM3 and XM4 sat in the VDD well, so their gate-to-well capacitance
   coupled the 10 ns edge into ``refl``, which fell by 12 mV during the edge.
   That charge came from VBG through XR3A, so VBG fell by 1.8 mV and recovered
   with the reference's own time constant of about 0.7 us. XMT2 also had only
   0.12 to 0.17 V across it, so the integrator's tail current, and ``slow``
   with it, followed VDD.
:Fix tried: Inputs of 16 um by 2 um in the VDD well saturate XMT2 but still
   kicked ``refl`` by 15 mV at ss_cold.
:Fix: Inputs of 8 um by 1 um in a well tied to ``tslow``. The kick on
   ``refl`` is 0.5 mV and VBG falls by 0.7 mV (development deck, ss_cold).

11.3.3 VREG sag during the supply edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After entry 11.3.2, VREG still fell by 2.6 to 2.7 mV within the
   10 ns edge at ss and ss_cold (development deck).
:Cause: The pass device works with 0.15 to 0.20 V across it, and its current
   falls by 5.7 % when that drops from 0.205 to 0.148 V (ss_cold). It is
   therefore about 60 uA short during the edge, and the output sags before a
   loop with a crossover of 17 to 19 MHz can answer. XMTF also loses about
   1 uA as its drain falls with the gate.
:Fix tried: The changes in the table below, each on the cell of entry 11.3.2
   (development deck, largest fall of VREG within 50 ns of the step). Only
   the capacitor from VDD to ``fb`` helped.
:Fix: XCX (entry 11.3.4).

=====================================================  ============  ============
Change                                                 ss_cold (mV)  ss (mV)
=====================================================  ============  ============
none (cell of entry 11.3.2)                            -2.68         -2.58
XMTF at 4 x 2 um / 0.5 um                              -4.14         -3.87
XMD0 at 12.5 um (1:64)                                 -2.68         -2.65
XMM3 and XMM4 at 8 um length                           -2.85         -2.83
XMPASS at 1600 um, XMD0 at 25 um                       -3.84         -3.70
XMPASS at 1600 um, XMD0 at 50 um                       -3.45         -3.28
XMPASS and XMD0 doubled at 0.3 um length               -3.35         -3.25
0.25 pF from VDD to the gate                           -2.75         -2.66
0.94 pF from VDD to the gate                           -2.92         -2.85
PMOS from VDD through 20.8 kohm into the gate          -2.30         -2.29
XMD0 doubled, XMTF at 8 x 2 um / 2 um                  -3.81         -3.72
XMTF at 8 x 2 um / 4 um                                -2.52         -2.48
96 fF from VDD to fb                                   -1.60         -1.60
150 fF from VDD to fb                                  -1.16         -1.19
216 fF from VDD to fb                                  -0.72         -0.78
=====================================================  ============  ============

11.3.4 Size of the supply feed-forward
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With 150 fF the step moved the delay by 0.0594 UI at ss, 0.0565 UI
   at ss_cold, 0.0477 UI at ss_rbcs and 0.0291 UI at ff_hot (delay_supply
   bench, commit 6df9634), close to the 0.065 UI that the slow corner is held
   to.
:Cause: The worst edges still see about 1.0 to 1.3 mV of sag while strobe_rx
   has slowed by 20 to 27 ps.
:Fix: 216 fF, which gave 0.0499 UI at ss, 0.0438 UI at ss_cold, 0.0395 UI at
   ss_rbcs, 0.0248 UI at ff_hot, 0.0289 UI at tt and 0.0174 UI at ff
   (delay_supply bench, commit b7178e5). After the edge VREG rises by up to
   5.5 mV above its level (development deck, ff), which offsets part of
   strobe_rx's change, and it settles to its static change once XCX has
   discharged through the divider, in about 90 ns. XCX changes no DC figure
   and no loop figure.

11.3.5 Slow settling at the start of a burst
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the cell of commit b7178e5 the preamble at ss grew to 27 UI
   against 3 UI before, and the 16th edge of a burst sat 0.049 UI late
   against the settled delay (delay bench, ss).
:Cause: At the start of a burst the line's load rises by about 70 uA, after
   a 0.4 mA peak while the dummies are released. The fast path's droop is the
   same as before, about 6 mV, but the integrator now restores 3.3 mV of it
   over 100 to 200 ns, where the earlier integrator restored only 1.7 mV, so
   edges 15 to 35 lay more than 0.05 UI from the settled delay.
:Fix tried: XMTF at 2 x 2 um / 1 um alone gave a preamble of 0 but edges up
   to 0.046 UI late. With XMD0 at 12.5 um as well, the phase margin fell to
   49 deg at ff (development decks, and the bench's burst deck at ss).
:Fix: XMTF at 2 x 2 um / 1 um, whose smaller gate lets ``slow`` move faster,
   and XMD0 at 17.5 um, which raises the pass mirror's ratio from 32 to 46.
   The preamble at ss is 0 UI and the worst of the first 16 edges 0.042 UI
   (delay bench, commit ef68456).

11.3.6 Burst start at ss and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: On the cell of commit ef68456 the burst at ss_cold needed a
   preamble of 15 UI, and edges 5 to 12 sat up to 0.057 UI late (delay bench,
   ss_cold, figures taken by hand with the bench's own functions from the
   finished burst run, because the bench stopped in its code sweep).
:Cause: The 0.4 mA peak at the dummies' release pulls VREG down by 4.1 mV
   within 10 ns, and the loop needs about 25 ns to restore it. The line at
   ss_cold moves by about 22 ps per mV at code 63, so a sag of 2.3 mV below
   the settled level is 0.05 UI. The cell of entry 11.1 idled 0.16 to 0.50 %
   above its loaded level, so the same sag left VREG near its settled value.
:Fix tried: The fast pair at 120 um alone gave 11 UI. The tail at 144 units
   alone, or with XMD0 at 15 um, gave 0 UI but raised VREG at ff_hot to 1.8 %
   above tt, where the range has little margin (bench's burst deck at
   ss_cold, development decks).
:Fix: The fast pair at 120 um and its tail at 120 units, which raise the
   crossover to 24 to 47 MHz. The preamble at ss_cold is 0 UI and
   the worst of the first 16 edges 0.050 UI (delay bench, commit
   3fe8828, by hand as above).

11.3.7 Start-up slowed by the larger tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the tail at 120 units on nbias, the start-up at ss took
   5.97 us against 5.89 us before, and VBG 5.79 us against 5.70 us (delay
   bench, ss, commit 2df2c30).
:Cause: XMTL's 480 um2 of gate hangs on nbias, which XMP4 charges with a few
   uA and which also biases the bandgap's amplifier, so the amplifier starves
   while the tail's gate charges.
:Fix tried: XMTL at 60 x 2 um / 1 um gave 5.78 us but a third less tail
   current at ss_cold (bench's start-up deck at ss, development deck).
:Fix: XMTL on a bias leg of its own (XMP5, XMNB2), as XMP4 and XMNB. The
   start-up at ss takes 5.75 us and VBG 5.58 us (delay bench,
   commit 3fe8828).

11.3.8 Code sweep stopped at ss and 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The delay bench at ss_cold stops because the two rising edges of
   code 52 differ by 8.7 to 9.2 ps against the 6 ps that the bench allows
   (delay bench, ss_cold, commits 6df9634, ef68456 and 3fe8828).
:Cause: Not strobe_reg. VREG moves by less than 0.05 mV over the edges of
   codes 50 to 53, and the same deck with an ideal 0.9434 V source in place
   of strobe_reg gives 8.9 ps, and 8.7 ps with a 10 ps time step. The two
   edges differ only in the hop from n5 to n6 (7.4 ps). The second edge makes
   that hop while line 52 switches in on n4, 0.3 ns after the edge has left
   n4, so the bench counts it as an edge that missed line 52 although the
   switch-in still disturbs it. On an ideal 0.965 V source the edges fall
   elsewhere against the switches and the worst spread is 3.8 ps.
:Status: Open (``delay_crossed``). The bench would have to treat edges still
   downstream of a switched stage as mixed, or the unit would have to switch
   in without disturbing its stage. Neither is part of strobe_reg. With the
   spread check relaxed to 12 ps by hand on the waveforms of commit 3fe8828,
   the largest step at ss_cold is 38.9 ps, the smallest
   24.6 ps, the range 2.526 UI and the duty-cycle error
   -27.05 ps.

12. Logic
=========

The design of the logic (dq_ctrl) is given in the document *isocharge-dq
logic*. The entries below come from the logic bench (benches/logic.py) on
the real-number model of the slice.

12.1 Point started in the last count clock
------------------------------------------

:Symptom: The sequencer hung in the first edge probe with the eye cut at
   code 0, and the assertion beside the point machine fired (logic bench on
   placeholder model parameters).
:Cause: A point started in the last count clock of the previous point was
   dropped.
:Fix: The point machine was made to take a start in its last count clock.

12.2 Codes per UI scaled by the wrong ring unit
-----------------------------------------------

:Symptom: The count gave 2 codes per UI, no eye width could be formed, and
   the sequencer stopped with the eye lost.
:Cause: The codes per UI were scaled as if ring_out were one unit delay.
:Fix: The scale was made the number of unit delays in one period of
   ring_out (RING_UNITS), a constant of the ring's design.

12.3 Constructs refused by Icarus
---------------------------------

:Symptom: Icarus refused two variable indexes into a two-level packed array
   and the properties written with an implication.
:Cause: Icarus does not support these constructs.
:Fix: The per-pin logic was placed in generate blocks, and the assertions
   were written as plain Boolean properties.

12.4 Edge probe walked past code 63
-----------------------------------

:Symptom: With the eye drifted past code 63, the low-edge probe at code 63
   failed, the walk inward went to code 64, and the assertion beside the probe
   fired (warming case on a copy with the planted fault).
:Cause: The walk did not stop at the end of the line.
:Fix: An edge at the far end now marks the eye lost instead of walking. The
   bench also counts every assertion that fires as a failed check, because
   Verilator stopped the run at the first one.

12.5 Trim search stopped at the first agreement
-----------------------------------------------

:Symptom: Up to a code of duty-cycle error was left, 18.6 ps at tt (logic
   bench, tt).
:Cause: The strobe_rx trim search stopped as soon as the even and odd
   slicers agreed at the probe code.
:Fix: The search centres the trim in the span where they agree, and the
   error left is 0 to 7.5 ps.

12.6 Slow Verilator build
-------------------------

:Symptom: One bring-up took 8 s, at 7.8 us of simulated time per second.
:Cause: Verilator's default -Os.
:Fix: The model is built with -O3 and -O1 for the C++ compiler, which runs it
   at 55 to 75 us/s. The whole bench fits in about 2.5 CPU minutes.

12.7 PW code one step long at ss
--------------------------------

:Symptom: At ss the sequencer took PW code 1, whose count (208) lies 22
   below the target of 230, although the count of code 0 (231) lies only 1
   above it; at tt it took code 5 where the model's count of code 4 was 231
   (model bench, tt and ss).
:Cause: The search took the shortest code whose count is at or below the
   target, so a count one above the target cost a whole code, which is 6 to
   13 % of the window.
:Fix: The search ends on that code just after it has found the code below
   it above the target, and takes whichever of the two counts lies nearer
   the target; a tie keeps the longer code. This gives code 4 at tt, code 0
   at ss and code 7 at ff. The logic bench checks the code against the one
   nearest the target on the model's ring, and the model flow's first
   channel code follows the same rule.

12.8 Control lines decoded from the state
-----------------------------------------

:Symptom: oe and rec came from an OR of the sequencer's state bits and
   div_rst_n from a comparison of them, and pw_code, srx_trim and
   slicer_trim from multiplexers. At the end of every retraining window the
   state goes from 01111 to 10000, so skew between the flops could pulse
   them.
:Fix: Every line to an analog cell leaves dq_ctrl from a flop, one word clock
   after its source. rtl/synth.ys fails when a gate drives any of the 14
   ports, and the logic bench prints the count (row
   logic_outputs_from_flops). A unit test applies a decoded oe to a copy and
   sees the script name it.

12.9 Ring count taken while VREG settled
----------------------------------------

:Symptom: The delay ring was counted once, right after the start, while VREG
   could still be settling (section 11.2.3).
:Fix: Bring-up waits SUPPLY_WAIT (3.2 us) and repeats the count until two
   counts agree within 1 %, with a time-out after eight. With a VREG that
   settles 6 us late the ring count is 136 against 136.1 settled (logic
   bench case vreg_late, model).

12.10 RING_UNITS was a typical constant
---------------------------------------

:Symptom: RING_UNITS, the unit delays per ring period, was the typical
   corner's figure and 5.4 % off at ss, and ring_units_i[15:12] was cut
   silently.
:Fix: It is measured at every sweep from same-kind edges one UI apart and
   divided by the ring count. The register stands where no full UI is
   visible, and a write above 4,095 saturates.
:Status: Open (``logic_ring_units``). The measurement lands within 8 % of the
   model's mean step, because each span is quantised to one code and covers
   only part of the line, so at ss it is no better than the constant.

12.11 Retraining windows counted from the previous window's end
----------------------------------------------------------------

:Symptom: The warming run had 22 windows in 98,304 word clocks.
:Cause: The retraining timer restarted at the end of each window.
:Fix: The timer runs through the windows, so a window starts every 4,096 word
   clocks. With two VREF probes per window the windows take 6.4 % of the
   word clocks in delay_ramp against 4.5 % before.

12.12 First-eye check from an average code count
------------------------------------------------

:Symptom: The logic bench failed insertion_12_first_eye at ss (code 29)
   on the parameter files of commit e2a46fc, after the same cases had passed
   on earlier files (logic bench, model, tt run of all cases).
:Cause: A fault of the bench's check, not of the logic. At insertion step 12
   the first eye's centre lay one code below code 0, so the sequencer
   rightly took the eye one UI later (codes 19 to 39). The check bounded the
   code by the count of codes per UI averaged over the whole line (28.25),
   but the ss delay table is steeper at high codes (25.5 ps a code from 0 to
   32, 29.9 ps from 32 to 63), so one UI spans 30.6 codes near code 0.
:Fix: The check now takes the model's own path delay: the chosen code must
   lie less than one UI plus half a local code step above code 0, so no eye
   centre one UI earlier was in reach. All 14 cases pass (logic bench, tt
   run of all cases, on commit b209943's parameter files).

13. Models
==========

The real-number models of the slice are given in the document
*isocharge-dq models*. The entries below come from the model bench
(benches/model.py) and its schematic runs of the cells.

13.1 Four full lanes in one channel run
---------------------------------------

:Symptom: The first channel run took 530 s at tt.
:Cause: ser4 (192 devices) and recpulse (260) ran on each of four lanes.
:Fix: recpulse is fed at DCUR and DNXT. The aggressors of the coupled run are
   sources that replay the victim's own near-pad edges through 2 ohm, and the
   quiet run holds them low with idle drivers. The two runs take 108 s.

13.2 Pad did not swing on the toggling preamble at PW code 4
------------------------------------------------------------

:Symptom: UP and DN stayed low through most of each UI, and the pad sat at
   the store's level.
:Cause: The window of the reworked recpulse at code 4 covers most of a UI on
   a pattern that toggles every UI.
:Fix: The first channel run uses PW code 1, and the channel is measured
   again at the code that the logic finds.

13.3 strobe_reg started too slowly for the delay runs
-----------------------------------------------------

:Symptom: VREG rose from 0 to 0.44 V over the 65 ns of the first path run.
:Cause: The reference charges behind large decoupling, in about 1 us.
:Fix: A start-up run of strobe_reg alone into the line's current gives every
   inner node, and the path and ring decks start from them with .ic.

13.4 strobe_reg start-up at ff
------------------------------

:Symptom: VREG still moved 29.6 mV in the last 400 ns of a 2 us start-up at
   ff, so the flow stopped.
:Cause: The reworked regulator starts more slowly at 0 C.
:Fix: The start-up runs 12 us (ss needs about 10 us) and is run once per
   supply, temperature and load within a bench run. Its last 20 % must stay
   within 5 mV, because the tt regulator still crept 3.3 mV at 6 us.

13.5 Assumed regulator load
---------------------------

:Symptom: VREG moved 36 mV during a path run.
:Cause: The start-up run drew 1.3 mA, and the line and spine draw 0.73 mA.
:Fix: The path run measures the line's current and repeats the start-up at
   that current when it differs by more than 10 %.

13.6 Strobe path longer than a strobe period at ss
--------------------------------------------------

:Symptom: Code 0 at ss gave 246 ps.
:Cause: The path at code 0 is 1809 ps at ss, more than one strobe period, and
   the first pairing took the next strobe edge.
:Fix: The line is quiet before the first strobe edge, so the first OUT edge
   fixes the delay of the first code.

13.7 Delay pairing after a jump from code 0 to 63
-------------------------------------------------

:Symptom: The delay at code 63 of the 95 % supply run did not settle.
:Cause: Edges in flight across the code change gave intermediate delays, so
   pairing by time took the wrong output edge.
:Fix: Every path run steps through codes 0, 32 and 63.

13.8 Verilator spent its time copying tables
--------------------------------------------

:Symptom: The model ran at 11 us of simulated time per second.
:Cause: The response tables were passed by value as queues and copied at
   every lookup.
:Fix: Fixed arrays are selected inside one function, which runs at 78 us/s.

13.9 Eye search span
--------------------

:Symptom: The eye assertion fired on the tt parameters.
:Cause: recpulse launches an edge about one UI after DCUR, so the eye lies
   beyond the two UI first searched.
:Fix: The search spans four UI, the memory of the responses.

13.10 Margin in retraining windows
----------------------------------

:Symptom: The drift margin was negative though no live bit failed.
:Cause: The retraining probes move the code to the eye edges on purpose.
:Fix: The harness takes the least margin only while rx_valid has been high
   for two word clocks.

13.11 Channel not measured again at the logic's PW code
-------------------------------------------------------

:Symptom: At tt the logic chose PW code 7, where the reworked transmitter does
   not swing the toggling strobe, so the channel could not be measured again
   and the bench failed after its first training run. At ss the toggling
   preamble and strobe did not swing the pads at PW code 1, the pads sat at
   the store's 0.71 V, and no model exists at ss (model bench, tt and ss).
:Cause: The logic's PW target (78 counts) lies below the pw_ring count at
   every code at tt. The window of the reworked recpulse is too long at ss
   (entry 2.12.7).
:Status: Open. The model bench passes at ff only.

13.12 Fixed serialiser delay in the channel runs
------------------------------------------------

:Symptom: With the second window rework the model bench stopped at ss because
   the far-pad strobe fell only to 0.88 V, while the driver bench's toggling
   run at the same PW code swung the pad from 0.08 to 1.00 V (model bench and
   quick driver deck, ss, PW 1).
:Cause: The channel runs fed recpulse's DCUR and DNXT from sources 60 ps after
   the phase edge, the delay of ser4 at tt. At ss ser4 takes about 200 ps, and
   recpulse latches the direction of each boundary against those edges.
:Fix: The channel runs drive recpulse through ser4, as the driver bench and
   the lane do.

13.13 Path hold too short at ss
-------------------------------

:Symptom: The strobe path at the other temperature (ss, 0 C) did not settle at
   code 32, and with a longer hold the two falling edges at code 63 still
   differed by 12.3 ps, against 12 ps (model bench, ss).
:Cause: Each code was held for 8 UI and its edges measured from 0.5 to 3.5 UI
   into the hold. A path of more than 3.5 UI then still carried a measured
   edge when the code lines moved for the next hold, and VREG was still
   recovering from the load step of the new code early in the hold.
:Fix: Each code is held for 13 UI and its edges are measured from 2.5 to
   5.5 UI into the hold. VREG still creeps by about 1.5 mV over a hold at
   code 63 at ss, which moves a 4.4 ns path by about 12 ps, so the edges of a
   hold may spread by 12 ps or 0.5 % of the delay, whichever is larger, and
   the model takes their mean. That is less than half of one delay unit.

13.14 delay_ring too slow for its run at ss and 0 C
---------------------------------------------------

:Symptom: The ring run at the other temperature gave one rising OUT edge in
   60 ns (model bench, ss).
:Cause: delay_ring divided by 16 runs at about 30 MHz at ss and 0 C, so its
   second rising edge falls after the run.
:Fix: The delay_ring run lasts 100 ns; the pw_ring run keeps 60 ns.

13.15 No sharing at the channel's PW code
-----------------------------------------

:Symptom: With the channel at PW code 0 at ss the model flow stopped with
   "sharing efficiency -0.000 with the store from 0.570 to 0.570 V is not
   physical" (lane bench, ss).
:Cause: At ss and code 0 no switch conducts, so the rising edge draws the
   same charge with and without REC and the store does not move. The flow
   took any efficiency of 0 or less as a failed measurement, and C_S cannot
   be seen from an edge that shares nothing.
:Fix: An edge whose store moves by less than 2 mV and whose charge differs by
   less than 2 % of C_IO x VDD from the plain edge is taken as sharing
   nothing: efficiency 0, and C_S is left out of the parameter file. The
   driver model reads C_S only where the efficiency is above 0 and keeps the
   store at its mean otherwise. Every other result outside a physical share
   still fails the run.

13.16 Model eye 40 % wide at ss
-------------------------------

:Symptom: The model's eye at ss was 0.845 UI against the lane's 0.6025 UI
   (entry 9.18), and 7.0 and 5.1 % wider than the lane's at tt and ff.
:Cause: The far pad does not follow a sum of step responses where a second
   edge comes one UI after the first, because the window leaves the pad to
   the line while the first edge still settles.
:Fix: Channel run A carries an isolated one-UI pulse of each polarity, each
   held for four UI after its second edge. The far-pad change after the
   second edge, less the two step responses (a step read past its end holds
   its last sample, as in channel_rnm), is the pair term of that polarity,
   and channel_rnm adds it to every victim edge that follows the opposite edge
   by one UI. The model's eye is now 0.884, 0.631 and 0.924 UI at tt, ss and
   ff (model bench) against 0.87, 0.6025 and 0.905 UI in the lane. The run
   grew by 18 UI, from 126 to 159 s at tt on a loaded machine.
:Consequence: The narrower eye at ss leaves a least live margin of 0.189 UI
   in the drift run there (model bench, ss), below the 0.2 UI of the
   drift_margin row, where the earlier model gave 0.325 UI. The row is open
   at ss until the transmitter drives the pad through the window at ss
   (entry 2.13.10). The margins at tt and ff are 0.358 and 0.396 UI.

13.17 pw_ring counted from a short first period
-----------------------------------------------

:Symptom: The model flow took pw_ring's frequency from the mean of every OUT
   period in a 60 ns run, and with the ring of the window path OUT of code 7
   at ss has a period of about 29 ns, so the mean could hold the divider's
   first period alone.
:Cause: The divider starts in no set state, so its first period may hold
   fewer than 16 ring periods (entry 2.13.11), and the run held too few
   periods to dilute it.
:Fix: The ring node r0 is timed over ten periods after its first four, OUT
   is taken as its sixteenth, and OUT of code 0 checks the division over two
   periods after its first edge. The run lasts 70 ns. A 40 ns run held only
   three OUT edges of code 0 at ss on the ring of the window path (lane, ss),
   and a 50 ns run only three on the released ring at ss, where OUT of code 0
   has a period of 13.8 ns, so the model bench stopped there (CI run of
   commit e1556a5). At 70 ns the released ring gives counts of 231 to 137 at
   ss and 235 to 144 at ss and 0 C (ring check, ss). At tt on the released
   cells the counts were unchanged (330, 246 and 195 at codes 0, 3 and 7),
   and a 40 ns run took 61 s against 97 s for the 60 ns run of OUT alone
   (model bench, tt), so the 70 ns run costs about as much as before.

13.18 pw_ring run past the edges that it times
----------------------------------------------

:Symptom: The pw_ring runs took 69.6 and 109.2 CPU seconds of the model
   bench's 1209 at tt (model bench, tt), and the lane runs one more.
:Cause: Every run lasted 70 ns, the length that OUT of code 0 needs on the
   released ring at ss and 0 C (entry 13.17).
:Fix: The run stops once each ring node has given the 15 rising edges and OUT
   of code 0 the 4 rising edges after the enable that the figures take (a
   .meas on each with .option autostop), and 70 ns only bounds a ring that is
   too slow, which now stops the bench on its failed .meas line, with the node
   named in the log. At tt the runs end at 28.1 ns and take 36.7 and 50.7 CPU
   seconds. The ring is now timed over fewer periods, and code 0's period
   still falls by about 0.1 % over a 70 ns run, so its OUT frequency moves
   from 134.888 to 134.816 MHz (0.053 %) and code 7's by 0.0006 %. Every code,
   the training time, the drift margin and the model's eye are unchanged
   (model bench, tt, before and after). A 20 ps step took 28.4 against 31.7
   CPU seconds but moved OUT of code 0 by 1.0 %, so the ring runs keep 10 ps
   (pw_ring run of the model flow, tt).

13.19 Logic and model built at every corner
-------------------------------------------

:Symptom: Each run of the model and lane benches built the logic and the
   model with Verilator, about 100 CPU seconds, so a sign-off run built the
   same executable six times.
:Cause: Each bench built in its own run folder, because benches share no
   results.
:Fix: ``make test`` builds the executable once, on four compilers, before
   the sign-off, and stores beside it a SHA-256 digest of Verilator's version,
   its flags, the top and every source. A bench takes that executable only
   while the digest of its own sources matches, and otherwise builds its own,
   so a planted fault in the logic or the model, which signoff applies to a
   copy of the project, is still built. Run by hand, a bench builds as
   before. The model bench then took 1039 CPU seconds at tt against 1209,
   with every figure but the pw_ring frequencies of entry 13.18 unchanged
   (model bench, tt, both entries together). Compiled at -O1 or -O0 in place
   of Verilator's -Os, the harness gave identical training and drift figures
   and built in 91 and 65 CPU seconds against 106, but at -O0 the training
   ran about 3.6 times slower. With one build a run, the flags were left as
   they were (harness builds, committed tt parameters).

13.20 Strobe-path supply coefficient with the wrong sign
--------------------------------------------------------

:Symptom: The model's strobe path got faster at the lower supply at ss (S of
   +0.067 at code 0), while the delay_supply bench gives a path 0.041 UI
   slower through the step.
:Cause: The model flow's low-supply run took VMID from the lowered supply,
   so strobe_rx's threshold fell by 28 mV and the rising crossing came early,
   and the model then counted VMID's move a second time.
:Fix: VMID is held at the corner's mid-rail in every path run, and the model
   takes code 0's measured change through a 5 % step with a 10 ns edge for
   the transient. S at code 0 is -0.150 at ss, and the model's term at the
   trained code is 0.043 UI against 0.041 to 0.043 UI in the delay_supply
   bench (model bench on commit f74e670, delay_supply bench, ss).

13.21 Supply coefficient read before strobe_reg's reference follows
-------------------------------------------------------------------

:Symptom: With strobe_reg's reference on a VDD divider (the planted fault of
   tests/faults/strobe_reg_vdd_reference.patch) the model bench at tt gave S
   of -0.26 and a drift margin of 0.398 UI, so the fault was not seen (model
   bench on a patched copy of commit f74e670, tt).
:Cause: S was read from the step run 45 ns after the step, while the
   reference filter takes far longer to follow VDD.
:Fix: S comes from a run with strobe_reg started at 95 % of VDD, and the
   model moves from the step run's last edge to each code's static change
   with strobe_reg's time constant. On the patched copy of commit bf815e9
   the strobe-path term is 0.496 UI and the margin 0.087 UI, against
   0.029 UI and 0.365 UI without the patch (model bench, tt).

13.22 Store above the driver bench's at ss
------------------------------------------

:Symptom: The model's store ends at 0.749 V at ss, against about 0.657 V in
   the driver bench.
:Cause: The falling share, taken from the store's rise over a falling edge,
   is 0.256 against a rising share of 0.148. Why the two differ so much was
   not found.
:Status: Open (``model_store_fall``). The store's shift now reaches the eye
   through a measured share response, so the ss eye in the model carries
   this error. The driver bench's 0.657 V was taken before the store had
   settled, and the same cells settle at 0.740 V (scratch run of the
   driver's deck, entry 3.16.1), so the model's store lies close to it.

13.23 Regulator start state without VBG
---------------------------------------

:Symptom: With the strobe_reg of commit 3fe8828 the model bench stopped at
   tt, ss and ff in the strobe path run, where ngspice found no initial time
   point ('Timestep too small; initial timepoint: trouble with xreg.xq1').
   The CI run of that cell failed its spec stage, and its fault stage found
   drift_strobe_step failing without the fault as well.
:Cause: The decks start strobe_reg from the node voltages of its own
   start-up run with a .ic line, and that line held VREG and every inner net
   but not VBG, which is a port. The earlier bandgap found its point from
   the others; the reworked one, whose fast pair's tail has a bias leg of
   its own, did not. Hand runs of the tt deck found an initial point with
   VBG added to the line, and with no .ic line at all, and failed with the
   line as it was and with ``tslow`` or ``fb`` left out of it.
:Fix: The start-up run records VBG, and the .ic line of the model's decks
   and of the lane's holds it beside VREG (commit 7484ad4).

13.24 Regulator start state over-held at tt, 105 C
-------------------------------------------------

:Symptom: With the delay line of entry 6.10 the model bench stopped at tt in
   the strobe path run at 105 C, where ngspice found no initial time point
   ('trouble with xreg.xq1'). ss and ff finished (model bench, commit
   a59b322, schematic).
:Cause: The .ic line held VREG, VBG and every inner net of strobe_reg at the
   values of its start-up run into a fixed current. The delay line and
   strobe_rx load it differently, and holding all of its nets at once left
   the bandgap's transistor with no consistent point. Hand runs of the deck
   found an initial point with only VREG and VBG on the line, or with KLU,
   and none with a nodeset of the same values or more gmin steps. A run with
   uic let VREG fall to 0.195 V, because the decoupling's inner nets started
   at 0 V.
:Fix: The .ic line holds VREG and VBG only, and the operating point finds
   the inner nets. All twelve strobe path decks of the three corners and the
   regulator step and ring decks found their initial points that way. At ss
   the OUT edges of the path and path-step runs moved by at most 0.05 ps
   against the full line, and VREG in the step runs by at most 10 uV. The
   ring runs keep their period but start in another phase of their divider,
   by up to 3 ns.

14. Crossed corners
===================

The specification's ranges (1.14 to 1.26 V, 0 to 105 C, the kit's process
and passive corners) allow corners that the sign-off does not run. The
configuration of the crossed corners (benches/crossed.toml, run by ``make
crossed``) runs each block's shortest bench at the four corners in the table
below, once and outside CI, beside tt, ss and ff for the rows that need
them. Its rows hold the cases mended here. The sign-off's corners are
unchanged.

=========  =======  ======  =====  ========  ========================================
Corner     Process  VDD     Temp   Passives  Crossing
=========  =======  ======  =====  ========  ========================================
ss_cold    ss       1.14 V  0 C    wcs       slow and cold
ff_hot     ff       1.14 V  105 C  bcs       fast and hot at the low supply
ss_rbcs    ss       1.14 V  105 C  bcs       slow transistors, fast passives
ff_rwcs    ff       1.26 V  0 C    wcs       fast transistors, slow passives
=========  =======  ======  =====  ========  ========================================

14.1 What failed
----------------

The first runs at the four corners (every block bench on commit 2733e23, and
the delay and delay_supply benches of entries 11.1.10 and 11.2.5, schematic)
found the failures below. Each is mended and held by a row of the crossed
configuration, or listed in signoff/pending.

- ser4_recpulse block testbench at ss_cold and ss_rbcs: missed windows, a
  fault of the testbench, which ran PW code 2 at every corner and paired
  edges by count. Mended (entry 2.19); rows ser4_recpulse_launches,
  ser4_recpulse_windows and ser4_recpulse_windows_rec0.
- strobe_reg at ff_hot, ss_rbcs and ss_cold: VREG 1.013 V and a range of 0.991
  UI at ff_hot, and a supply step that moved the delay by 0.268 UI at ss_rbcs
  and 0.111 UI at ss_cold (entries 11.1.10, 11.2.5, 11.3). Mended by the
  rework of entry 11.3; rows supply_step_crossed, vreg_level_crossed,
  vreg_load_crossed, delay_range_ff_hot, delay_step_ss_rbcs and
  delay_monotonic_crossed.
- delay_line block testbench at ss_cold: measures that found nothing, a
  fault of the testbench's window (entry 6.9). Mended; row
  delay_line_monotonic_crossed.
- deser4 block testbench at ss_cold: Q0 of the first word after power-up
  (entry 8.8), which no user of the slice reads. The testbench leaves word
  1's bits unchecked; row deser4_errors_crossed.
- delay bench at ss_cold: the code sweep stops on two edges of code 52 that
  differ by 9.2 ps against 6 ps (entry 11.3.8). Open (``delay_crossed``).
- Slicer trim and calibration at the crossed corners: listed under
  ``slicer_trim`` and ``slicer_vref_cal``.
- The reference's start-up at the crossed corners: listed under
  ``vref_start`` and ``strobe_reg_start``.
- The driver at the slow crossed corners: the switches conduct 14.7 and
  19.9 % apart at ss_cold and ss_rbcs against 10 %, and the windows lie up
  to 11.5 % short of typical's (as at ss, entry 2.18.1), listed under
  ``conduction_ss`` and ``window_ss``. The saving at equal swing is negative
  there, as at ss (``recycle_saving``).

14.2 Figures
------------

The figures of each block at the four corners are given in the table below
(schematic). The rows of blocks that neither the rework of strobe_reg nor
the spine fix of entries 6.10 and 8.9 reach come from the first run (commit
2733e23), the ser4_recpulse rows from entry 2.19, and the ladder and
strobe_reg block testbenches from runs on commit e095cc9, whose cells are
those of commit 3fe8828. The deser4, spine, delay and delay_supply rows
come from the crossed runs on commit a59b322, whose delay line is that of
commit 41cbbf9, and the delay_line row from the testbench with KLU on commit
4a97567 (entry 6.10).

=============================================  =========  =========  =========  =========
Figure                                         ss_cold    ff_hot     ss_rbcs    ff_rwcs
=============================================  =========  =========  =========  =========
Channel loss at 640 MHz (dB; 2.04 at tt)       1.70       3.08       3.07       1.70
Driver PW code                                 0          3          0          4
Driver least gap (ps; at least 20)             66.7       29.6       62.1       24.5
Driver near-pad duty error (ps; at most 10)    3.44       5.24       3.27       5.30
Driver store offset (mV; at most 100)          52.6       22.7       92.0       16.1
Driver far-pad eye, REC high (UI)              0.815      0.885      0.7225     0.9375
Driver saving at equal swing                   -9.48 %    -6.18 %    -13.92 %   +2.73 %
strongarm trim reach at VREF code 0 (mV)       -33/+31    -60/+49    -57/+50    -48/+39
Slicer resolution of 5 mV (ps; at most 400)    378        214        358        191
Slicer threshold off at the code ends (mV)     4.1        19.9       7.2        30.4
strobe_rx trim reach (mV; at least 60)         95.7       70.7       89.2       90.4
Strobe duty error after trim (ps; at most 10)  5.02       4.39       6.03       2.78
div4 restarts after two resets                 2          2          2          2
div4 t_div, rising (ps)                        562        366        567        312
deser4 errors, words 2 to 10                   0          0          0          0
Spine slicers' wrong decisions                 0          0          0          0
Spine slicers' reset margin (ps; 50)           157.0      316.1      96.9       413.6
OUT / OUTB high at code 0 (ps)                 755/787    769/788    756/783    771/787
delay_line smallest step (ps)                  24.7       11.6       20.3       14.9
Strobe delay range (UI)                        (a)        1.110      2.015      1.433
Strobe delay largest step (ps)                 (a)        16.8       30.6       21.1
VREG under the line (V)                        (a)        0.963      0.953      0.950
Supply step (UI; at most 0.065)                0.0387     0.0204     0.0274     0.0201
Burst preamble (UI)                            (a)        0          0          0
Regulator start-up (us)                        (a)        3.44       3.29       6.85
VREF at code 0 (V; at most 0.40)               0.393      0.391      0.388      0.396
VREF at code 63 (V; at least 0.82)             0.829      0.827      0.821      0.834
VREF half-step settling (ns; at most 100)      92.1       10.2       22.6       9.1
VREF kick (mV; at most 2)                      1.13       1.35       1.36       1.12
VREF move for a 5 % supply step (mV; 6)        3.70       4.41       4.35       3.32
VMID move for a 5 % supply step (mV; 6)        2.84       3.85       3.37       3.94
VREF start-up (us; 2)                          (b)        4.44       4.34       (b)
strobe_reg: VREG at the code-63 load (V)        0.945      0.966      0.955      0.952
strobe_reg: static change, 5 % step (%)        -0.084     -0.174     -0.205     -0.056
strobe_reg: peak move in the step (%)          0.458      0.485      0.492      0.604
strobe_reg: load-step dip (mV)                 4.38       4.67       4.45       4.17
strobe_reg: quiescent current (uA)             345        778        717        375
=============================================  =========  =========  =========  =========

(a) not measured: the delay bench stops in its code sweep at ss_cold, on two
edges of code 52 that differ by 9.7 ps against 6 ps (``delay_crossed``).
(b) VBG had not settled to half an LSB by the end of the 6 us run
(``vref_start``).
