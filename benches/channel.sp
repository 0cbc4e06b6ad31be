channel: interposer loss, far-pad load and t50 by mode
* ============================================================================
* channel.sp          Interposer loss, far-pad load and t50
* ============================================================================

.include channel/interposer.spice

* ----------------------------------------------------------------------------
* Pad load
* ----------------------------------------------------------------------------
* Every pad of a bidirectional pin carries its ESD, its own receiver and a
* driver, which is in Hi-Z here. The even and odd slicers run on antiphase
* clocks, so one is held in evaluation and the other in reset. A slicer input
* loads the pad more in evaluation than in reset.
.subckt pad_load PAD VREF VDD VSS
XESD  PAD VDD VSS pad_esd
XEVEN PAD VREF VDD VSS VSS VSS VSS VSS VSS VSS QE QEB VDD VSS strongarm
XODD  PAD VREF VSS VSS VSS VSS VSS VSS VSS VSS QO QOB VDD VSS strongarm
XDRV  VSS VSS VSS VDD PAD VDD VDD VDD VSS dq_driver
.ends pad_load

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VREF vref 0 {vdd/2}
VHALF half 0 {vdd/2}

* ----------------------------------------------------------------------------
* Loss at 640 MHz
* ----------------------------------------------------------------------------
* The victim's near pad is forced, and the aggressors are held low through
* 100 ohm as a driver holding a level would.
VNEAR  l_vn 0 dc {vdd/2} ac 1
RA1L   l_a1n 0 100
RA2L   l_a2n 0 100
XLINEL l_a1n l_vn l_a2n l_a1f l_vf l_a2f interposer
XNL1   l_a1n vref vdd 0 pad_load
XNLV   l_vn  vref vdd 0 pad_load
XNL2   l_a2n vref vdd 0 pad_load
XFL1   l_a1f vref vdd 0 pad_load
XFLV   l_vf  vref vdd 0 pad_load
XFL2   l_a2f vref vdd 0 pad_load

* ----------------------------------------------------------------------------
* Far-pad admittance at mid-rail
* ----------------------------------------------------------------------------
* The slicer inputs are slightly lossy at 640 MHz, so the conductance is kept
* beside the capacitance for the rpm fit.
VCAP c_pad 0 dc {vdd/2} ac 1
XFC  c_pad vref vdd 0 pad_load

* ----------------------------------------------------------------------------
* Resistance per mm
* ----------------------------------------------------------------------------
* A 1 mA current through a strobe line gives its series resistance at the
* run's temperature.
IRPM   0 r_sn dc 1m
XLINER r_sn 0 interposer_strobe

* ----------------------------------------------------------------------------
* Step response by mode
* ----------------------------------------------------------------------------
* Every line is driven through 100 ohm with 50 ps edges. The aggressors step
* with the victim (even), stay low (quiet) or step against it (odd).
.param tlaunch=200p tedge=50p
VUP   up   0 pulse(0 {vdd} {tlaunch} {tedge} {tedge} 10n 20n)
VDOWN down 0 pulse({vdd} 0 {tlaunch} {tedge} {tedge} 10n 20n)

RVE   up   e_vn  100
RA1E  up   e_a1n 100
RA2E  up   e_a2n 100
XLINEE e_a1n e_vn e_a2n e_a1f e_vf e_a2f interposer

RVQ   up   q_vn  100
RA1Q  0    q_a1n 100
RA2Q  0    q_a2n 100
XLINEQ q_a1n q_vn q_a2n q_a1f q_vf q_a2f interposer

RVO   up   o_vn  100
RA1O  down o_a1n 100
RA2O  down o_a2n 100
XLINEO o_a1n o_vn o_a2n o_a1f o_vf o_a2f interposer

XNE1 e_a1n vref vdd 0 pad_load
XNEV e_vn  vref vdd 0 pad_load
XNE2 e_a2n vref vdd 0 pad_load
XNQ1 q_a1n vref vdd 0 pad_load
XNQV q_vn  vref vdd 0 pad_load
XNQ2 q_a2n vref vdd 0 pad_load
XNO1 o_a1n vref vdd 0 pad_load
XNOV o_vn  vref vdd 0 pad_load
XNO2 o_a2n vref vdd 0 pad_load

XFE1 e_a1f vref vdd 0 pad_load
XFEV e_vf  vref vdd 0 pad_load
XFE2 e_a2f vref vdd 0 pad_load
XFQ1 q_a1f vref vdd 0 pad_load
XFQV q_vf  vref vdd 0 pad_load
XFQ2 q_a2f vref vdd 0 pad_load
XFO1 o_a1f vref vdd 0 pad_load
XFOV o_vf  vref vdd 0 pad_load
XFO2 o_a2f vref vdd 0 pad_load

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
op
let rpm_ohm_per_mm = v(r_sn) / 1e-3 / 4
print rpm_ohm_per_mm

ac lin 1 640meg 640meg
let loss_db = -db(v(l_vf) / v(l_vn))
let far_cap_ff = 1e15 * imag(-i(vcap)) / (2 * pi * 640e6)
let far_g_us   = 1e6 * real(-i(vcap))
print loss_db far_cap_ff far_g_us

* loss curve for the datasheet figure
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 5g
wrdata channel_loss.txt v(l_vn) v(l_vf)

tran 5p 1.2n
meas tran near_even  when v(e_vn)=v(half) rise=1
meas tran far_even   when v(e_vf)=v(half) rise=1
meas tran near_quiet when v(q_vn)=v(half) rise=1
meas tran far_quiet  when v(q_vf)=v(half) rise=1
meas tran near_odd   when v(o_vn)=v(half) rise=1
meas tran far_odd    when v(o_vf)=v(half) rise=1
let t50_even_ps   = 1e12 * (far_even - near_even)
let t50_quiet_ps  = 1e12 * (far_quiet - near_quiet)
let t50_odd_ps    = 1e12 * (far_odd - near_odd)
let t50_spread_ps = t50_odd_ps - t50_even_ps
print t50_even_ps t50_quiet_ps t50_odd_ps t50_spread_ps
.endc
.end
