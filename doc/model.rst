.. ============================================================================
.. model.rst              real-number models of the slice
.. ============================================================================

=====================
isocharge-dq models
=====================

The slice model (model/slice_rnm.sv) joins three real-number models under the
port list of the logic top dq_ctrl. It is not an event-level analog
simulation. Every bit that the logic serialises is placed on the history of
its lane at its bit boundary, and the far-pad voltage at any instant is the
sum of measured edge responses. The strobe is placed the same way, its
far-pad crossings are moved through strobe_rx, the regulated delay line and
the slicer aperture, and each slicer decides on the far-pad voltage at its
own sampling instant. div4, deser4 and the two ring oscillators are
behavioural in slice_rnm itself.

The models take every parameter from one text file, which
isocharge/model_flow.py writes at the corner being run (+params=FILE), and
their random numbers from a fixed seed (+seed=N). A missing parameter stops
the run. The model bench (benches/model.py) measures the parameters from
schematic runs of the cells and then runs the logic on the model.

1. Driver
=========

dq_driver_rnm keeps the store voltage of each of the nine lanes by charge
conservation. At a transition the pad closes a measured share eta of its gap
to the store before the output devices finish the edge, eta_r on a rising
edge and eta_f on a falling one, because the NMOS and PMOS switches do not
move equal charge. The equations are given in the table below, with V_0 the
settled pad level before the edge (0 for a rising edge, VDD for a falling
one), V_S the store voltage, C_IO the pad's load and C_S the store.

==================================  ========================================
Quantity                            Equation
==================================  ========================================
Pad at the end of the window        V_sh = V_0 + eta (V_S - V_0)
Charge from the store               Q = C_IO (V_sh - V_0)
Store after the edge                V_S' = V_S - Q / C_S
Supply energy of a rising edge      E = C_IO VDD (VDD - V_sh)
Shift of the shared level           dV_sh = eta (V_S - V_S,ch)
Physical limit of eta               C_S / (C_S + C_IO)
==================================  ========================================

REC low, and the strobe's line at any REC, set V_sh = V_0. Sharing stops
where pad and store meet, so eta can't exceed C_S / (C_S + C_IO), about 0.72
at tt. The model refuses a parameter file beyond that limit and asserts on
every edge that the pad has not passed the store. The flow refuses a share
more than 0.01 beyond it.

The store moves with the data, and V_S,ch is the store at the edge that the
channel was measured on. Each recycled edge carries its shift dV_sh into
the channel (section 2), so the store voltage reaches the eye.

The channel's responses hold for one PW code only. Once the logic turns
from its pw_ring search back to delay_ring, when it has chosen its PW code,
the model stops with an error if REC is high at another code than the
channel's. The delay_ring counts of bring-up come before the PW search and
do not arm the check. The flow
reads that error, measures the channel again at the code in use and reruns.
The drift run trains at 0 C, where pw_ring may give another code than at the
corner's own temperature, so the drift run takes its own parameter file
(model_params_drift.txt) where that happens.

2. Channel
==========

channel_rnm adds, for each of the last four UI, the victim's own rising or
falling response and the responses of its two aggressors. The aggressors
carry the victim's own stream shifted by 42 and 85 bits, as on the lane
bench. The quiet responses come from channel run A and the crosstalk
responses from channel run B (section 5). At load time the model asserts
that the measured even and odd responses equal the quiet response plus or
minus twice the crosstalk within 5 % of the swing. The tt parameters meet
this within 15 mV (even) and 10 mV (odd) of a 1.2 V swing.

A victim edge that follows the opposite edge by one UI also adds its pair
term, the far-pad change measured after the second edge of an isolated
one-UI pulse less the two step responses (channel run A). The driver's
window leaves the pad to the line while the first edge still settles, so the
far pad does not follow a sum of steps there, most of all at ss, where the
switches share least. Runs of three or more alternating bits take
the pair term of each edge from the edge before it only. At load time the
model asserts that no pair term exceeds the swing.

Each victim edge also adds its shared level's shift times the share
response, the far-pad difference between a recycled and a plain rising edge
per volt of shared level (channel run A).

The eye (eye_width_ui) is the far-pad eye at VREF over one PRBS7 period with
the same aggressor shifts, on a 1 ps grid. The slicer margin uses the eye at
the slicer's own threshold, less half the aperture. Every 128 UI the model
takes the mean shift of the data lines' recycled edges, and where it has
moved by more than 2 mV since the eye was built, it builds the eye again
with that shift on every edge.

3. Receiver
===========

receiver_rnm holds the equations in the table below. d, S and K_T are linear
between the measured codes 0, 32 and 63, and c_ref between codes 0, 32 and
63 of the ladder. The odd slicers use the path delay of the falling strobe.
The slicer offsets V_os,k are drawn once per seed. dV/V is the receiving
die's departure from the corner's supply, t the time since it left it, and
D = -5 % the supply step of the measurement.

==================================  ==================================================
Quantity                            Equation
==================================  ==================================================
VREF                                V_ref(code) (1 + c_ref dV/V)
VMID                                V_mid(vmid_code) (1 + c_mid dV/V)
strobe_rx threshold                 VMID + V_os + trim s_srx
Crossing of that threshold          t_far +- (threshold - V_mean) / slope
Path delay                          d(code) (1 + K_T (T - T_ref)) + shift
Supply shift of the path            k (h_0(t) + (S d(code) D - h_0(end)) (1 - e^(-t/tau_reg)))
Step scale k                        (dV/V) / D / min(t / 10 ns, 1)
Slicer threshold                    VREF + V_os,k + trim_k s_trim
Sampling instant                    clock edge + t_sample + jitter
Decision                            V_in + noise > threshold
==================================  ==================================================

V_mean is the far-pad strobe's own mean, at which its crossings are
measured, so the strobe's duty error follows V_mean - VMID - V_os - trim
s_srx. VMID is the ladder tap that vmid_code selects, from dq_ctrl's
vmid_code output.

h_0(t) is the measured change of code 0's path delay, edge by edge, through a
5 % supply step with a 10 ns edge. It carries the transient that a static
coefficient misses, because strobe_rx sits on VDD and VREG overshoots after
the step. h_0 ends about 26 ns after the step, before strobe_reg's reference
filter has followed, so every code moves on from h_0's last value to its own
static change S d(code) D with strobe_reg's time constant. S comes from a run
with strobe_reg started at 95 % of VDD. The measured step had its own 10 ns
ramp, so the scale k divides the present departure by the share of that
ramp done.

The drift run prints the margin terms of the receiving die's supply in the
table below, each the largest from the step to the end of the ramp at the
codes in use, beside half the eye at the start of the ramp and the least
live margin.

==================================  ==================================================
Figure                              Term
==================================  ==================================================
drift_half_eye_ui                   half the eye at VREF at the start of the ramp
drift_strobe_step_ui                path delay shift, worst of the two edges
drift_vref_step_ui                  VREF's move times the eye edges' slope at VREF
drift_vmid_step_ui                  VMID's move over the slower strobe slope
drift_margin_ui                     least live margin over the ramp
==================================  ==================================================

The eye edges' slope comes from the eye at VREF plus and minus 5 mV.

4. Noise and jitter
===================

The kit's devices are silent in an ngspice transient, so no run of this flow
measures noise or jitter. The model assumes the values in the table below.
Every error rate that it prints (ber_estimate_log10, the Gaussian tail of the
drift margin over the random jitter alone) is an estimate under these
assumptions and not a measured figure.

===================================  ============  ================================
Assumption                           Value         Used for
===================================  ============  ================================
Slicer input-referred noise          1.0 mV rms    every decision
Random jitter of a sampling instant  3.0 ps rms    every decision, the estimate
Slicer offset before trim            10 mV sigma   one draw per slicer and seed
===================================  ============  ================================

5. Block measurements
=====================

Every run includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and every cell is
instantiated by the port names read from its netlist, so a port change needs
no edit in the flow. vref_ladder takes a net for every port of the ladder
with its own VMID select (M0 to M3) and VBG, and a port that the cell in use
lacks is left out. Where the ladder has a VBG port, strobe_reg drives it. A
cell that holds no kit device is reported as not measured and fails the
bench. The runs are listed in the table below with their wall time in one
ngspice process in the model bench at tt, on a machine loaded with other
runs. T2 is the far end of the 0 to 105 C range from the corner's
temperature.

==================================  =========================================  ==========
Run                                 Gives                                      tt (s)
==================================  =========================================  ==========
Pad loads (AC, 640 MHz)             near, far and strobe receive loads         2.4
strobe_reg start-up and step        VREG, tau_reg                              13.7
VREF and VMID (operating points)    V_ref(code), V_mid(code), c_ref, c_mid     13.8
strobe_rx (DC at 3 trims)           V_os, s_srx                                2.6
Channel A, aggressors held low      quiet, pair and share responses, strobe    318
                                    V_mean, C_IO, C_S, eta_r, eta_f
Channel B, aggressors replayed      even, odd and crosstalk responses          121
Strobe path at VDD, 95 % VDD, T2    d, S, K_T at codes 0, 32 and 63            71, 70, 109
Strobe path through a 5 % step      h_0 at code 0                              about 100
Slicer (bisection)                  s_trim, t_sample, aperture                 48
delay_ring at T and T2              ring frequency and its coefficient         76, 68
pw_ring at T and T2                 ring frequency at PW codes 0, 3 and 7      47, 41
==================================  =========================================  ==========

VMID is measured at select codes 0, 4, 8, 12 and 15 and taken linear in
between. The present ladder has no select inputs, so its one VMID stands for
all 16 codes. The supply coefficients come from the ladder at 95 % of VDD.

The step run holds code 0 for 6 UI, steps VDD by -5 % with a 10 ns edge and
holds code 0 for 40 UI more. Code 0's delay before the step must repeat the
nominal run within 12 ps, because both start strobe_reg from the same state. VMID is
held at the corner's mid-rail in every path run, because the model moves
strobe_rx's threshold with VMID's own coefficient. Before commit 6a8964b
the low-supply run took VMID from the lowered supply, which counted VMID's
move in S as well and gave the path the wrong sign at ss (S of +0.067 at
code 0, a faster path at the lower supply, where the delay_supply bench
gives a slower one). S at code 0 is now -0.150 at ss.

The share response is the far-pad difference between the recycled rising
edge and the plain one of channel run A, over the level that sharing gave
the recycled one. eta_f comes from the store's rise over the falling edge
with the C_S of the rising edge.

pw_ring runs first, and the channel runs start at the PW code that the
sequencer should take from its counts (the rounded count over 256 word
clocks nearest the target), so that the channel is measured once wherever
the logic agrees. With one ngspice process the block runs took about 17
minutes a corner (model bench at tt and ss), on a machine loaded with other
runs.

6. Results
==========

The results of the model bench are given in the table below, from the model
bench at each corner on commit f74e670 (schematic block runs, training and
drift on the model). The drift terms are those of section 3. That commit
took S from the step run about 45 ns after the step. From commit bf815e9 on,
S comes from the static run again, and at tt the model bench on bf815e9 gives a
least live margin of 0.365 UI with a strobe step term of 0.029 UI (S of -0.186
and -0.128 at codes 0 and 63). The lane bench runs the same training at its corner and
prints the model's eye beside its own.

============================================  ====================  ====================  ====================
Figure                                        tt                    ss                    ff
============================================  ====================  ====================  ====================
PW code of the channel runs                   2                     0                     5
Training (word clocks)                        4966                  4748                  4293
Half the eye at the ramp's start              0.440 UI              0.370 UI              0.470 UI
Strobe path through the step                  0.031 UI              0.043 UI              0.018 UI
VREF through the step                         0.015 UI              0.022 UI              0.016 UI
VMID through the step                         0.014 UI              0.019 UI              0.012 UI
Least live margin in the drift run            0.365 UI              0.291 UI              0.368 UI
Model eye width at VREF                       0.879 UI              0.740 UI              0.940 UI
Codes found: PW, delay, VREF, VMID, srx_trim  2, 14, 31, 8, -1      0, 20, 31, 8, -9      5, 1, 31, 8, 0
C_IO                                          1.456 pF              1.445 pF              1.459 pF
C_S (from the store step)                     3.770 pF              4.029 pF              3.391 pF
Sharing efficiency eta_r / eta_f              0.430 / 0.420         0.148 / 0.256         0.497 / 0.517
Far-pad strobe mean                           0.593 V               0.559 V               0.631 V
Far-pad strobe rising / falling               1002 / 1002 ps        1353 / 1354 ps        765 / 766 ps
Strobe path, code 0 / 63                      1721 / 3091 ps        2164 / 3906 ps        1300 / 2273 ps
Path S, code 0 / 63                           -0.222 / -0.137       -0.150 / +0.080       -0.125 / -0.083
VREG / tau_reg                                0.953 V / 36 ns       0.963 V / 57 ns       0.957 V / 48 ns
============================================  ====================  ====================  ====================

The terms do not add up to the margin, because retraining re-centres the
delay code after the step and the ramp moves the eye. VREF and VMID follow
the receiving die's supply on the present ladder (c_ref and c_mid of 1.0),
which costs 0.015 and 0.014 UI at tt and 0.022 and 0.019 UI at ss. The
model's strobe step term at ss agrees with the delay_supply bench at ss,
0.041 UI at code 0 and 0.043 UI at code 32.

The model's store ends the drift run at 0.539 V at tt, 0.749 V at ss and
0.721 V at ff (after a rising edge), against a store 4 mV, 87 mV and 20 mV
above VDD/2 in the driver bench. At ss the measured eta_f (0.256 against an
eta_r of 0.148) therefore overstates the falling share, and the store that
reaches the eye there lies about 90 mV above the driver bench's.

With the reworked strobe_reg (design notes 11.3) and the delay line of even
spine duty (design notes 6.10), the model bench in the clean CI run of
commit 4a97567 gave the figures in the table below, and a model bench run on
the same cells gave the committed parameter files. The regulator's time
constant is about 200 ns, because the feed-forward capacitor XCX lifts VREG
by up to 5 mV after a falling supply edge and that lift decays through the
divider. The model's strobe step term at ss, 0.052 UI, lies above the
delay_supply bench's 0.0376 UI on the same cells.

============================================  ===============  ===============  ===============
Figure                                        tt               ss               ff
============================================  ===============  ===============  ===============
Training (word clocks)                        5672             5766             4924
Half the eye at the ramp's start              0.434 UI         0.371 UI         0.466 UI
Strobe path through the step                  0.0246 UI        0.0522 UI        0.0121 UI
VREF through the step                         0.0006 UI        0.0014 UI        0.0004 UI
VMID through the step                         0.0004 UI        0.0012 UI        0.0003 UI
Least live margin in the drift run            0.351 UI         0.251 UI         0.413 UI
Model eye width at VREF                       0.868 UI         0.741 UI         0.932 UI
Codes found: PW, delay, VREF, VMID, srx_trim  2, 12, 31, 6, 0  0, 16, 26, 8,    5, 45, 31, 11, 0
                                                               -11
Strobe path, code 0 / 63                      1786 / 3162 ps   2274 / 4040 ps   1355 / 2337 ps
VREG / tau_reg                                0.951 V / 204    0.958 V / 200    0.953 V / 165
                                              ns               ns               ns
============================================  ===============  ===============  ===============

7. Committed parameters
=======================

The logic bench trains dq_ctrl on tests/cases/model_params_tt.txt,
model_params_ss.txt and model_params_ff.txt. The model bench compares its
fresh file with the corner's committed one and prints the number of
parameters that differ by more than one unit in their seventh significant
digit, or that one file lacks (params_stale). The row model_params_current
holds it at 0 at every corner, and the bench lists the names that differ.
After a cell change the files are regenerated from a model bench run at the
three corners with one command:

.. code-block:: sh

   python3 benches/model.py --store-params build/signoff/isocharge_dq/spec/model

The folder is the one that holds the tt, ss and ff folders of the model
bench's run.

8. Fault check
==============

tests/faults/strobe_reg_vdd_reference.patch feeds strobe_reg's reference
node VBG from a rhigh divider of VDD in place of the bandgap's mirrored
current, so VREG follows VDD. The [[fault]] entry is aimed at the row
drift_strobe_step (model bench, tt only, at most 0.065 UI), so it reruns
the model bench at one corner, about 17 CPU-minutes, where the drift_margin
row would rerun it at three. The slow corner's supply step is held on the
schematic by the delay_supply_step row.

The attempts are listed in the table below (model bench on a patched copy).

====================  =========  ===================================================
Commit                Corner     Result
====================  =========  ===================================================
f74e670               ss         the bench stops: the strobe path loses its edges at
                                 code 63 at 0 C, where the patched VREG is 0.917 V
f74e670               tt         not caught: strobe step 0.042 UI, margin 0.398 UI,
                                 S of -0.258 and -0.249, because the step run read
                                 S before the reference filter had followed
bf815e9               tt         caught: strobe step 0.496 UI against 0.065 UI,
                                 margin 0.087 UI, S of -2.71 and -3.08
7484ad4               tt         caught on the reworked strobe_reg: strobe step
                                 0.572 UI against 0.0245 UI without the patch,
                                 margin 0.050 UI against 0.351 UI
4a97567               tt         caught with the delay line of even spine duty:
                                 strobe step 0.569 UI against 0.0246 UI without
                                 the patch, margin 0.064 UI against 0.351 UI
====================  =========  ===================================================

The bench without the patch on commit bf815e9 at tt is given in section 6.

9. Limitations
==============

The model takes the channel's pulse responses at one PW code and moves them
with the store only through the share response of the rising edge, so a
transmitter whose duty cycle moves with the pattern is modelled only as far
as its responses and pair terms at that code show it. The pair term is taken
from an isolated pulse, so runs of three or more alternating bits are
modelled from pairs only. The step response h_0 ends 26 ns after the step,
and the model's approach from there to the static change follows a single
time constant, which the delay_supply bench (40 ns after the step) does not
test. The slicer's own nominal offset is measured
but not written to the parameter file, so the trims that the logic finds for
slicers without mismatch lie one or two steps from zero. The noise (1 mV
rms) and jitter (3 ps rms) are assumptions, and every error-rate estimate
from the model is an estimate with those figures.
