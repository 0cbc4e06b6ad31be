strongarm: trim transfer and calibration switch
* ============================================================================
* strongarm.sp             slicer trim and calibration testbench
* ============================================================================

.param tper   = 1.5625n
.param tck0   = 0.4n
.param tedge  = 50p
.param vreg   = {vdd < 1.17 ? 0.9 : 0.95}
* ladder tap k sits at 0.40 V + k x 0.42 V / 63 at every supply
.param vref   = {0.40 + 32*0.42/63}
.param cal    = 0
.param rpad   = 300
.param cpad   = 1f

* data about VREF at each of four clock edges
.param d1 = 0
.param d2 = 0
.param d3 = 0
.param d4 = 0

* each data level settles from a quarter period ahead of its edge
.param tc2 = {tck0 + 1*tper - tper/4}
.param tc3 = {tck0 + 2*tper - tper/4}
.param tc4 = {tck0 + 3*tper - tper/4}

* trim code in two's complement
.param code  = 0
.param ucode = {code < 0 ? code + 64 : code}
.param b0    = {floor(ucode/1)  - 2*floor(ucode/2)}
.param b1    = {floor(ucode/2)  - 2*floor(ucode/4)}
.param b2    = {floor(ucode/4)  - 2*floor(ucode/8)}
.param b3    = {floor(ucode/8)  - 2*floor(ucode/16)}
.param b4    = {floor(ucode/16) - 2*floor(ucode/32)}
.param b5    = {floor(ucode/32) - 2*floor(ucode/64)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VDD    vdd    0  {vdd}
VDUT   vdut   0  {vdd}
VREG   vreg   0  {vreg}
VHIGH  high   0  {0.9*vdd}
VCKM   ckmid  0  {vreg/2}

* ----------------------------------------------------------------------------
* Clock from a spine driver on VREG
* ----------------------------------------------------------------------------

VCK    ck_s   0  PULSE(0 {vreg} {tck0 - 60p} {tedge} {tedge} {tper/2 - tedge} {tper})
XSP1   ck_a   ck_s  vreg  vreg  sg13_lv_pmos w=8u l=0.13u ng=4
XSN1   ck_a   ck_s  0     0     sg13_lv_nmos w=4u l=0.13u ng=2
XSP2   clk    ck_a  vreg  vreg  sg13_lv_pmos w=20u l=0.13u ng=10
XSN2   clk    ck_a  0     0     sg13_lv_nmos w=10u l=0.13u ng=5

* spine wire and the other slicers and deserialisers on it, estimated
CSP    clk    0  190f

* ----------------------------------------------------------------------------
* Data pad and reference tap
* ----------------------------------------------------------------------------

VINP   inp_s  0  PWL(0 {vref+d1} {tc2} {vref+d1} {tc2+tedge} {vref+d2}
+                  {tc3} {vref+d2} {tc3+tedge} {vref+d3}
+                  {tc4} {vref+d3} {tc4+tedge} {vref+d4})
* The pad is left in Hi-Z with its own capacitance while CAL is asserted.
RINP   inp_s  inp  {rpad}
CPAD   inp    0    {cpad}

VREF   ref_s  0  {vref}
RREF   ref_s  inn  1k
CREF   inn    0  2p

* ----------------------------------------------------------------------------
* Trim and calibration controls
* ----------------------------------------------------------------------------

VT0    trim0  0  {b0*vdd}
VT1    trim1  0  {b1*vdd}
VT2    trim2  0  {b2*vdd}
VT3    trim3  0  {b3*vdd}
VT4    trim4  0  {b4*vdd}
VT5    trim5  0  {b5*vdd}
VCAL   calin  0  {cal*vdd}

* ----------------------------------------------------------------------------
* Slicer and its deserialiser load
* ----------------------------------------------------------------------------

XDUT   inp inn clk calin trim0 trim1 trim2 trim3 trim4 trim5 q qb vdut 0 strongarm

* deserialiser input and route
CLQ    q    0  15f
CLQB   qb   0  15f

.control
set noaskquit
option noinit

* ----------------------------------------------------------------------------
* Threshold against trim code, after a 0
* ----------------------------------------------------------------------------
* Each threshold is a bisection of ten steps over +-128 mV at VREF codes 0,
* 32 and 63. The codes cover the range, the sign carry and the two largest
* carries of the magnitude.

alterparam d1 = -0.3
alterparam d3 = 0
alterparam d4 = 0
set k = 0
foreach tap 0.40 0.613333 0.82
  alterparam vref = $tap
  if $tap = 0.613333
    set codes = ( -32 -17 -16 -1 0 1 15 16 31 )
  else
    set codes = ( -32 -1 0 1 31 )
  end
  foreach cs $codes
    alterparam code = $cs
    set lo = -0.128
    set hi = 0.128
    repeat 10
      let x = ($lo + $hi) / 2
      set xs = "$&x"
      alterparam d2 = $xs
      reset
      tran 10p 2.75n
      meas tran qe find v(q) at=2.74n
      let qne = qe / v(vdd)[0]
      if qne > 0.5
        set hi = "$xs"
      else
        set lo = "$xs"
      end
      destroy all
    end
    let th = 1e3 * ($lo + $hi) / 2
    set th$k = "$&th"
    let kn = $k + 1
    set k = "$&kn"
  end
end

* ----------------------------------------------------------------------------
* Calibration switch
* ----------------------------------------------------------------------------
* With CAL high and the pad in Hi-Z, the trim alone sets the decision,
* whichever way the pad source sits.

alterparam vref = 0.613333
alterparam cal = 1
alterparam rpad = 1e9
alterparam cpad = 250f
alterparam code = 31
alterparam d1 = 0.3
alterparam d2 = 0.3
reset
tran 10p 2.75n
meas tran qcal_hi find v(q) at=2.74n
let cal_q_pad_high = qcal_hi / v(vdd)[0]
set calhi = "$&cal_q_pad_high"
destroy all
alterparam code = -32
alterparam d1 = -0.3
alterparam d2 = -0.3
reset
tran 10p 2.75n
meas tran qcal_lo find v(q) at=2.74n
let cal_q_pad_low = qcal_lo / v(vdd)[0]
set callo = "$&cal_q_pad_low"
destroy all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let mid_m32 = $th5
let mid_m17 = $th6
let mid_m16 = $th7
let mid_m1  = $th8
let mid_0   = $th9
let mid_p1  = $th10
let mid_p15 = $th11
let mid_p16 = $th12
let mid_p31 = $th13
let step_mid_mv       = (mid_p31 - mid_m32) / 63
let step_sign_mid_mv  = mid_0 - mid_m1
let step_lsb_mid_mv   = mid_p1 - mid_0
let step_neg16_mid_mv = mid_m16 - mid_m17
let step_pos16_mid_mv = mid_p16 - mid_p15
let range_neg_mid_mv  = mid_m32 - mid_0
let range_pos_mid_mv  = mid_p31 - mid_0
let offset_code0_mid_mv = mid_0
print step_mid_mv step_sign_mid_mv step_lsb_mid_mv step_neg16_mid_mv step_pos16_mid_mv
print range_neg_mid_mv range_pos_mid_mv offset_code0_mid_mv

let lo_m32 = $th0
let lo_m1  = $th1
let lo_0   = $th2
let lo_p1  = $th3
let lo_p31 = $th4
let step_lo_mv      = (lo_p31 - lo_m32) / 63
let step_sign_lo_mv = lo_0 - lo_m1
let step_lsb_lo_mv  = lo_p1 - lo_0
let range_neg_lo_mv = lo_m32 - lo_0
let range_pos_lo_mv = lo_p31 - lo_0
let offset_code0_lo_mv = lo_0
print step_lo_mv step_sign_lo_mv step_lsb_lo_mv range_neg_lo_mv range_pos_lo_mv offset_code0_lo_mv

let hi_m32 = $th14
let hi_m1  = $th15
let hi_0   = $th16
let hi_p1  = $th17
let hi_p31 = $th18
let step_hi_mv      = (hi_p31 - hi_m32) / 63
let step_sign_hi_mv = hi_0 - hi_m1
let step_lsb_hi_mv  = hi_p1 - hi_0
let range_neg_hi_mv = hi_m32 - hi_0
let range_pos_hi_mv = hi_p31 - hi_0
let offset_code0_hi_mv = hi_0
print step_hi_mv step_sign_hi_mv step_lsb_hi_mv range_neg_hi_mv range_pos_hi_mv offset_code0_hi_mv

let cal_q_pad_high = $calhi
let cal_q_pad_low  = $callo
print cal_q_pad_high cal_q_pad_low
.endc

.end
