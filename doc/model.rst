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

The channel's responses hold for one PW code only. From the first delay_ring
count of bring-up on, when the logic has chosen its PW code, the model stops
with an error if REC is high at another code than the channel's. The flow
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
Supply shift of the path            k (h_0(t) + (S d(code) - S_0 d(0)) D (1 - e^(-t/tau_reg)))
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
the step. The other codes add their static difference from code 0 with
strobe_reg's time constant. The measured step had its own 10 ns ramp, so
the scale k divides the present departure by the share of that ramp done.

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
no edit in the flow. A cell that holds no kit device is reported as not
measured and fails the bench. The runs are listed in the table below with
their wall time in one ngspice process in the model bench at tt, on a
machine loaded with other runs. T2 is the far end of the 0 to 105 C
range from the corner's temperature.

==================================  =========================================  ==========
Run                                 Gives                                      tt (s)
==================================  =========================================  ==========
Pad loads (AC, 640 MHz)             near, far and strobe receive loads         1.6
strobe_reg start-up and step        VREG, tau_reg                              10.0
VREF (17 operating points)          ratio(code), VMID/VDD                      7.3
strobe_rx (DC at 3 trims)           V_os, s_srx                                1.2
Channel A, aggressors held low      quiet and pair responses, strobe, C_IO,     159
                                    C_S, eta
Channel B, aggressors replayed      even, odd and crosstalk responses          86
Strobe path at VDD, 95 % VDD, T2    d, S, K_T at codes 0, 32 and 63            45, 54, 46
Slicer (bisection)                  s_trim, t_sample, aperture                 31
delay_ring at T and T2              ring frequency and its coefficient         39, 42
pw_ring at T and T2                 ring frequency at PW codes 0, 3 and 7      53, 53
==================================  =========================================  ==========

Channel run A took 126 s at tt before it carried the two pulses, which add
18 UI to it. The pw_ring run now lasts 60 ns and the delay_ring run 100 ns. pw_ring runs
first, and the channel runs start at the PW code that the sequencer should
take from its counts (the rounded count over 256 word clocks nearest the
target), so that the channel is measured once wherever the logic agrees.
With one ngspice process the block runs took 9.5 to 10.3 minutes a corner on
the present cells (model bench at tt, ss and ff), and 11.5 to 11.9 minutes
on a machine loaded with other runs.

6. Results
==========

The results of the model bench are given in the table below, from the model
bench at each corner on the present cells (schematic block runs, training and
drift on the model). The lane bench runs the same training at its corner and
prints the model's eye beside its own.

=======================================  ================  ================  ================
Figure                                   tt                ss                ff
=======================================  ================  ================  ================
PW code of the channel runs              2                 0                 5
Training (word clocks)                   4573              4721              4396
Least live margin in the drift run       0.358 UI          0.277 UI          0.401 UI
Model eye width at VREF                  0.878 UI          0.736 UI          0.922 UI
Codes found: PW, delay, VREF, srx_trim   2, 13, 31, -1     0, 20, 31, -8     5, 0, 31, -1
C_IO                                     1.456 pF          1.445 pF          1.459 pF
C_S (from the store step)                3.770 pF          4.029 pF          3.391 pF
Sharing efficiency eta                   0.430             0.148             0.497
Far-pad strobe rising / falling          1004 / 999 ps     1359 / 1349 ps    765 / 766 ps
Strobe path, code 0 / 63                 1721 / 3091 ps    2164 / 3906 ps    1300 / 2273 ps
Path unit (mean over 63 codes)           21.75 ps          27.65 ps          15.44 ps
Path S, code 0 / 63                      -0.074 / -0.064   +0.067 / +0.117   +0.030 / +0.009
Path K_T                                 -1091 ppm/C       -1252 ppm/C       -1032 ppm/C
VREG / tau_reg                           0.953 V / 36 ns   0.963 V / 57 ns   0.957 V / 48 ns
VREF, code 0 / 63                        0.420 / 0.780 V   0.401 / 0.739 V   0.439 / 0.821 V
Slicer trim step                         1.74 mV           2.04 mV           1.26 mV
Slicer sampling instant / aperture       76.2 / 8.8 ps     89.8 / 14.6 ps    61.0 / 2.0 ps
strobe_rx trim step / offset             4.27 / 8.98 mV    4.03 / 8.25 mV    4.43 / 12.6 mV
pw_ring OUT, code 0 / 7                  133.8 / 45.2 MHz  90.9 / 28.5 MHz   188.8 / 69.7 MHz
delay_ring OUT                           42.5 MHz          35.2 MHz          57.1 MHz
=======================================  ================  ================  ================

The transmitter recycles at every corner at the code the logic takes, PW 0
included (design notes 2.17 and 2.18), so the driver model shares on every
edge of a data line with REC high. The strobe's transmitter has REC and PW
tied low in the slice, so the strobe's line never shares, and the far-pad
strobe edges above come from a strobe at REC low. At ss the sharing
efficiency is only 0.148, because the switches conduct for 163 and 215 ps
there (design notes 2.18.2). The model's eye at ss is 0.736 UI against
0.695 UI in the lane, and the least live margin in the drift run there is
0.277 UI, above the 0.2 UI of the drift_margin row. The files come from the
model bench at each corner on commit 37abe76 (schematic block runs) and are
committed as tests/cases/model_params_tt.txt, model_params_ss.txt and
model_params_ff.txt for the logic bench.

7. Fault check
==============

tests/faults/strobe_reg_vdd_reference.patch takes the reference of strobe_reg
from a divider of VDD. On a patched copy the model bench at tt gave a supply
coefficient S of -2.24 at code 0 and -2.74 at code 63 (against -0.04 on the
present cell), VREG at 1.040 V, and a least live margin of 0.173 UI in the
drift run, below the 0.2 UI of the drift_margin row, so the fault is caught
at tt. It is not entered as a [[fault]] of the sign-off configuration yet,
because it would rerun the model bench at three corners, about 30
CPU-minutes.

8. Limitations
==============

The model takes the channel's pulse responses at one PW code and one store
level, so a transmitter whose duty cycle or store moves with the pattern
(as at ss, where the store moves by up to 260 mV over PRBS7) is modelled only as far
as its responses and pair terms at that code show it. The pair term is taken
from an isolated pulse, so runs of three or more alternating bits are
modelled from pairs only. The slicer's own nominal offset is
measured but not written to the parameter file, so the trims that the logic
finds for slicers without mismatch lie one or two steps from zero. The noise
(1 mV rms) and jitter (3 ps rms) are assumptions, and every error-rate
estimate from the model is an estimate with those figures.

