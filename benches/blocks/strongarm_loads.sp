strongarm_loads: input, clock pin and kickback loads of one slicer
* ============================================================================
* strongarm_loads.sp       slicer pin loads for the lane
* ============================================================================

.param tper  = 1.5625n
.param tck0  = 0.4n
.param tedge = 50p
.param vreg  = {vdd < 1.17 ? 0.9 : 0.95}
.param vref  = {0.5*vdd}
.param ckdc  = 0
.param step  = 5m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VDD    vdd    0  {vdd}
VDUT   vdut   0  {vdd}
VREG   vreg   0  {vreg}
VCKM   ckmid  0  {vreg/2}

* ----------------------------------------------------------------------------
* Clock from a spine driver on VREG
* ----------------------------------------------------------------------------
* ckdc holds the clock low (0) or high (1) for the AC runs.

VCK    ck_s   0  PULSE({ckdc*vreg} {vreg} {tck0 - 60p} {tedge} {tedge} {tper/2 - tedge} {tper})
XSP1   ck_a   ck_s  vreg  vreg  sg13_lv_pmos w=8u l=0.13u ng=4
XSN1   ck_a   ck_s  0     0     sg13_lv_nmos w=4u l=0.13u ng=2
XSP2   ck_d   ck_a  vreg  vreg  sg13_lv_pmos w=20u l=0.13u ng=10
XSN2   ck_d   ck_a  0     0     sg13_lv_nmos w=10u l=0.13u ng=5
VKC    ck_d   clk   0

* spine wire and the other slicers and deserialisers on it, estimated
CSP    ck_d   0  190f

* ----------------------------------------------------------------------------
* Data pad and reference tap
* ----------------------------------------------------------------------------
* The data alternates by step about VREF on every edge.

VINP   inp_s  0  PULSE({vref-step} {vref+step} {tck0 + tper - tper/4} {tedge} {tedge} {tper - tedge} {2*tper}) AC 1
RINP   inp_s  inp_r  300
VKP    inp_r  inp    0

VREF   ref_s  0  {vref} AC 0
RREF   ref_s  ref_r  1k
CREF   ref_r  0  2p
VKN    ref_r  inn    0

* ----------------------------------------------------------------------------
* Slicer and its deserialiser load
* ----------------------------------------------------------------------------

XDUT   inp inn clk 0 0 0 0 0 0 0 q qb vdut 0 strongarm
CLQ    q    0  15f
CLQB   qb   0  15f

.control
set noaskquit
option noinit

* ----------------------------------------------------------------------------
* Input capacitance at 640 MHz, clock low and high
* ----------------------------------------------------------------------------

foreach level 0 1
  alterparam ckdc = $level
  reset
  ac lin 1 640meg 640meg
  let cp = 1e15 * imag(i(vkp) / v(inp)) / (2 * pi * 640e6)
  let gp = 1e6 * real(i(vkp) / v(inp))
  set cps$level = "$&cp"
  set gps$level = "$&gp"
  destroy all
  alter VINP ac = 0
  alter VREF ac = 1
  ac lin 1 640meg 640meg
  let cn = 1e15 * imag(i(vkn) / v(inn)) / (2 * pi * 640e6)
  set cns$level = "$&cn"
  destroy all
  alter VINP ac = 1
  alter VREF ac = 0
end

* ----------------------------------------------------------------------------
* Clock pin charge, kickback and energy over alternating decisions
* ----------------------------------------------------------------------------

alterparam ckdc = 0
reset
tran 5p 6.8n
meas tran tr2 when v(clk)=v(ckmid) rise=2
meas tran tr4 when v(clk)=v(ckmid) rise=4
meas tran tf2 when v(clk)=v(ckmid) fall=2
let t_pre = tr2 - 0.25e-9
let t_post = tr2 + 0.3e-9
let t_fpre = tf2 - 0.25e-9
let t_fpost = tf2 + 0.3e-9
meas tran qck_rise integ i(vkc) from=$&t_pre to=$&t_post
meas tran qck_fall integ i(vkc) from=$&t_fpre to=$&t_fpost
let cclk_rise_ff = 1e15 * abs(qck_rise) / v(vreg)[0]
let cclk_fall_ff = 1e15 * abs(qck_fall) / v(vreg)[0]

* charge into each pin over the evaluation half cycle, both decisions
let t_e2 = tr2 + 0.78125e-9
let t_r3 = tr2 + 1.5625e-9
let t_e3 = t_r3 + 0.78125e-9
meas tran kn2 integ i(vkn) from=$&tr2 to=$&t_e2
meas tran kn3 integ i(vkn) from=$&t_r3 to=$&t_e3
meas tran kp2 integ i(vkp) from=$&tr2 to=$&t_e2
meas tran kp3 integ i(vkp) from=$&t_r3 to=$&t_e3
let kick_inn_fc = 1e15 * max(abs(kn2), abs(kn3))
let kick_inp_fc = 1e15 * max(abs(kp2), abs(kp3))

meas tran e_int integ i(vdut) from=$&tr2 to=$&tr4
let energy_fj = -1e15 * e_int * v(vdd)[0] / 2

let cin_inp_low_ff  = $cps0
let cin_inp_high_ff = $cps1
let gin_inp_low_us  = $gps0
let gin_inp_high_us = $gps1
let cin_inn_low_ff  = $cns0
let cin_inn_high_ff = $cns1
print cin_inp_low_ff cin_inp_high_ff gin_inp_low_us gin_inp_high_us
print cin_inn_low_ff cin_inn_high_ff
print cclk_rise_ff cclk_fall_ff kick_inn_fc kick_inp_fc energy_fj
.endc

.end
