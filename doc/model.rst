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
to the store before the output devices finish the edge. The equations are
given in the table below, with V_0 the settled pad level before the edge (0
for a rising edge, VDD for a falling one), V_S the store voltage, C_IO the
pad's load and C_S the store.

==================================  ========================================
Quantity                            Equation
==================================  ========================================
Pad at the end of the window        V_sh = V_0 + eta (V_S - V_0)
Charge from the store               Q = C_IO (V_sh - V_0)
Store after the edge                V_S' = V_S - Q / C_S
Supply energy of a rising edge      E = C_IO VDD (VDD - V_sh)
==================================  ========================================

REC low or PW code 0 sets V_sh = V_0. The store voltage does not feed back
into the edge shape, which is the shape measured with the store settled.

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

The eye (eye_width_ui) is the far-pad eye at VREF over one PRBS7 period with
the same aggressor shifts, on a 1 ps grid. The slicer margin uses the eye at
the slicer's own threshold, less half the aperture.

3. Receiver
===========

receiver_rnm holds the equations in the table below. d, S and K_T are linear
between the measured codes 0, 32 and 63. The odd slicers use the path delay
of the falling strobe. The slicer offsets V_os,k are drawn once per seed.

==================================  ==============================================
Quantity                            Equation
==================================  ==============================================
VREF                                ratio(code) VDD_rx
strobe_rx threshold                 r_mid VDD_rx + V_os + trim s_srx
Crossing of that threshold          t_far +- (threshold - VDD/2) / slope
Path delay                          d(code) (1 + S dV/V) (1 + K_T (T - T_ref))
Path supply behind strobe_reg       first-order lag of VDD_rx, tau_reg
Slicer threshold                    VREF + V_os,k + trim_k s_trim
Sampling instant                    clock edge + t_sample + jitter
Decision                            V_in + noise > threshold
==================================  ==============================================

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
their CPU time in the model bench at tt. T2 is the far end of the 0 to 105 C
range from the corner's temperature.

==================================  =========================================  ==========
Run                                 Gives                                      tt (s)
==================================  =========================================  ==========
Pad loads (AC, 640 MHz)             near, far and strobe receive loads         2.4
strobe_reg start-up and step        VREG, tau_reg                              11.2
VREF (17 operating points)          ratio(code), VMID/VDD                      8.0
strobe_rx (DC at 3 trims)           V_os, s_srx                                1.7
Channel A, aggressors held low      quiet responses, strobe, C_IO, C_S, eta    70
Channel B, aggressors replayed      even, odd and crosstalk responses          54
Strobe path at VDD, 95 % VDD, T2    d, S, K_T at codes 0, 32 and 63            47, 60, 51
Slicer (bisection)                  s_trim, t_sample, aperture                 31
delay_ring at T and T2              ring frequency and its coefficient         51, 64
pw_ring at T and T2                 ring frequency at PW codes 0, 3 and 7      109, 98
==================================  =========================================  ==========

The ring runs were 100 ns long in that run and are now 60 ns. With one ngspice
process the block runs took 10.9 minutes at tt and 9.1 minutes at ff. The
bench's --jobs option runs independent decks at once, but it was not used
above 1.

6. Results
==========

The results of the model bench are given in the table below. The parameters
come from schematic runs of the cells, and the training and drift figures
from the logic run on the model. The cells were being reworked while these
runs were made, and earlier runs of the same corner gave other figures (for
example S of -0.19 to -0.25 at tt with an earlier strobe_reg).

=======================================  ================  ================  ================
Figure                                   tt                ff                ss
=======================================  ================  ================  ================
Bench result                             fail              pass              fail
PW code of the channel run               1                 3                 1 (failed)
Training (word clocks)                   4812 (PW 1 run)   4934              not run
Least live margin in the drift run       0.347 UI (1)      0.382 UI          not run
Model eye width at VREF                  0.909 UI (PW 1)   0.922 UI          not run
Codes found: PW, delay, VREF, srx_trim   7, 13, 31, 9      3, 40, 31, 8      not run
C_IO                                     1.476 pF          1.445 pF          not run
C_S (from the store step)                3.713 pF          3.352 pF          not run
Sharing efficiency eta (PW code 1)       0.350             0.352             not run
Far-pad strobe rising / falling          905.7 / 943.6 ps  679.1 / 702.3 ps  not run
Strobe path, code 0 / 63                 1749 / 3114 ps    1304 / 2272 ps    not run
Path unit (mean over 63 codes)           21.66 ps          15.37 ps          not run
Path S, code 0 / 63                      -0.028 / -0.032   +0.049 / +0.022   not run
Path K_T                                 -1124 ppm/C       -1038 ppm/C       not run
VREG / tau_reg                           0.951 V / 26 ns   0.956 V / 46 ns   0.963 V / 57 ns
VREF, code 0 / 63                        0.420 / 0.780 V   0.439 / 0.821 V   0.401 / 0.739 V
Slicer trim step                         2.34 mV           1.26 mV           2.04 mV
Slicer sampling instant / aperture       32.2 / 6.8 ps     61.0 / 2.0 ps     89.8 / 14.6 ps
strobe_rx trim step / offset             4.27 / 8.98 mV    4.43 / 12.6 mV    4.03 / 8.25 mV
pw_ring OUT, code 0 / 7                  132.3 / 57.7 MHz  not printed       not run
delay_ring OUT                           42.4 MHz          not printed       35.0 MHz
=======================================  ================  ================  ================

(1) The drift run of the model on tests/cases/model_params_tt.txt, whose
channel was measured at PW code 1 while the logic chose code 7.

At tt the logic chose PW code 7, where the reworked transmitter does not
swing the toggling strobe. The channel could not be measured again at that
code, and the bench failed after its first training run. At ss the toggling
preamble and strobe did not swing the pads at PW code 1, because the output
devices stayed off through each UI and the pads sat at the store's 0.71 V.
The channel run failed, and no model exists at ss. The ss column holds the
block runs that finished before the failure.

7. Fault check
==============

tests/faults/strobe_reg_vdd_reference.patch takes the reference of strobe_reg
from a divider of VDD. On a patched copy at tt, VREG moved from 1.029 V to
0.979 V for a 5 % supply step (4.9 %, against 0.6 % without the patch). The
path delay rose from 1285 to 1426 ps at code 0 and from 2386 to 2703 ps at
code 63, so S is -2.2 to -2.7 against -0.19 to -0.25. A drift run at tt with
these path figures gave a least live margin of 0.133 UI against 0.354 UI with
the figures of the unpatched cell. Both drift runs used placeholder pw_ring
frequencies and an earlier strobe_reg, so neither margin is a result.

8. Limitations
==============

The model bench passes at ff only. At tt the logic's PW target (78 counts)
lies below the pw_ring count at every code, so the logic takes code 7, where
the reworked recpulse does not toggle the strobe and the channel cannot be
measured again. At ss the channel run fails at PW code 1 for the same reason
on the toggling pattern. In an earlier run at ss the strobe path at code 63
gave falling delays 33 ps apart within one hold.
