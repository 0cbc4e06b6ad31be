strongarm: resolution, trim, calibration, loads, kickback and energy
* ============================================================================
* strongarm.sp          StrongARM slicer block testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus settings
* ----------------------------------------------------------------------------

.param tper  = 1.5625n
.param tck0  = 0.4n
.param tedge = 50p
.param vfrac = 0.5
.param vref  = {vfrac*vdd}

* per-cycle data offsets from VREF
.param d0 = -5m
.param d1 =  5m
.param d2 = -5m
.param d3 =  5m
.param d4 = -5m

* data changes a quarter period ahead of each rising clock edge
.param tc1 = {tck0 + 1*tper - tper/4}
.param tc2 = {tck0 + 2*tper - tper/4}
.param tc3 = {tck0 + 3*tper - tper/4}
.param tc4 = {tck0 + 4*tper - tper/4}

* trim code in two's complement, and the calibration switch
.param code  = 0
.param ucode = {code < 0 ? code + 64 : code}
.param b0    = {floor(ucode/1)  - 2*floor(ucode/2)}
.param b1    = {floor(ucode/2)  - 2*floor(ucode/4)}
.param b2    = {floor(ucode/4)  - 2*floor(ucode/8)}
.param b3    = {floor(ucode/8)  - 2*floor(ucode/16)}
.param b4    = {floor(ucode/16) - 2*floor(ucode/32)}
.param b5    = {floor(ucode/32) - 2*floor(ucode/64)}
.param cal   = 0

* ----------------------------------------------------------------------------
* Supplies and levels
* ----------------------------------------------------------------------------

VDD    vdd    0  {vdd}
VDUT   vdut   0  {vdd}
VHALF  half   0  {vdd/2}
VHIGH  high   0  {0.9*vdd}

* ----------------------------------------------------------------------------
* Clock through a 100 ohm driver
* ----------------------------------------------------------------------------

VCK    ck_s   0  PULSE(0 {vdd} {tck0} {tedge} {tedge} {tper/2 - tedge} {tper})
RCK    ck_s   ck_r  100
VKC    ck_r   clk   0

* ----------------------------------------------------------------------------
* Data pad and reference tap
* ----------------------------------------------------------------------------

* pad source resistance
VINP   inp_s  0  PWL(0 {vref+d0} {tc1} {vref+d0} {tc1+tedge} {vref+d1}
+                  {tc2} {vref+d1} {tc2+tedge} {vref+d2}
+                  {tc3} {vref+d2} {tc3+tedge} {vref+d3}
+                  {tc4} {vref+d3} {tc4+tedge} {vref+d4}) AC 1
RINP   inp_s  inp_r  300
VKP    inp_r  inp    0

* ladder tap with its decoupling
VREF   ref_s  0  {vref}
RREF   ref_s  ref_r  1k
CREF   ref_r  0      2p
VKN    ref_r  inn    0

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
* Slicer under test and its load
* ----------------------------------------------------------------------------

XDUT   inp inn clk calin trim0 trim1 trim2 trim3 trim4 trim5 q qb vdut 0 strongarm

* deserialiser D input stand-in (5 fF) and route (10 fF), on both outputs
CDQ    q   0  5f
CWQ    q   0  10f
CDQB   qb  0  5f
CWQB   qb  0  10f

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set wr_singlescale
option noinit

* ----- input capacitance, clock low -----------------------------------------
op
ac lin 1 640meg 640meg
let cin_inp_ff = abs(1e15 * imag(i(vkp) / v(inp)) / (2 * pi * 640e6))
set cin = "$&cin_inp_ff"
destroy all

* ----- resolution time at three VREF levels --------------------------------
* The threshold at code 0 is found first, and the data then steps +-5 mV
* about it, so that the figure holds for a calibrated slicer. Decisions
* alternate in sign, so every measured decision flips Q.
foreach frac 0.35 0.5 0.65
  alterparam vfrac = $frac
  alterparam code = 0
  alterparam d0 = -0.1
  alterparam d2 = 0.1
  set lo = -0.04
  set hi = 0.04
  repeat 7
    let x = ($lo + $hi) / 2
    set xs = "$&x"
    alterparam d1 = $xs
    alterparam d3 = $xs
    alterparam d4 = $xs
    reset
    tran 10p 6.7n
    meas tran qa find v(q) at=3.48e-9
    meas tran qb find v(q) at=6.6e-9
    let vote = (qa + qb) / v(vdd)[0]
    if vote > 1
      set hi = "$xs"
    else
      set lo = "$xs"
    end
    destroy all
  end
  let th = ($lo + $hi) / 2
  let dplus = th + 5e-3
  let dminus = th - 5e-3
  set dps = "$&dplus"
  set dms = "$&dminus"
  alterparam d0 = $dms
  alterparam d1 = $dps
  alterparam d2 = $dms
  alterparam d3 = $dps
  alterparam d4 = $dms
  reset
  tran 3p 8.2n
  let vddv = v(vdd)[0]
  let tq1 = 1
  let tb2 = 1
  let tq3 = 1
  let tb4 = 1
  meas tran tr1 when v(clk)=v(half) rise=2
  meas tran tr2 when v(clk)=v(half) rise=3
  meas tran tr3 when v(clk)=v(half) rise=4
  meas tran tr4 when v(clk)=v(half) rise=5
  meas tran tq1 when v(q)=v(high)  rise=1 td=$&tr1
  meas tran tb2 when v(qb)=v(high) rise=1 td=$&tr2
  meas tran tq3 when v(q)=v(high)  rise=1 td=$&tr3
  meas tran tb4 when v(qb)=v(high) rise=1 td=$&tr4
  let tp = 1e12 * max(tq1 - tr1, tq3 - tr3)
  let tn = 1e12 * max(tb2 - tr2, tb4 - tr4)
  let thmv = 1e3 * th
  set tps = "$&tp"
  set tns = "$&tn"
  set ths = "$&thmv"
  if $frac = 0.35
    set tres_p5_lo = "$tps"
    set tres_n5_lo = "$tns"
    set th_lo = "$ths"
  end
  if $frac = 0.65
    set tres_p5_hi = "$tps"
    set tres_n5_hi = "$tns"
    set th_hi = "$ths"
  end
  if $frac = 0.5
    set tres_p5_mid = "$tps"
    set tres_n5_mid = "$tns"
    set th_mid = "$ths"

    * energy from the cell supply over three decisions
    meas tran e_int integ i(vdut) from=$&tr1 to=$&tr4
    let energy_fj = -1e15 * e_int * vddv / 3
    set energy = "$&energy_fj"

    * clock pin charge on one rising edge, as a capacitance
    let t_pre = tr2 - 0.2e-9
    let t_post = tr2 + 0.3e-9
    meas tran ck_q integ i(vkc) from=$&t_pre to=$&t_post
    let cclk_ff = 1e15 * abs(ck_q) / vddv
    set cclk = "$&cclk_ff"

    * charge drawn from the reference pin in each evaluation half-cycle
    let t_e1 = tr1 + 0.78125e-9
    let t_e2 = tr2 + 0.78125e-9
    meas tran kn1 integ i(vkn) from=$&tr1 to=$&t_e1
    meas tran kn2 integ i(vkn) from=$&tr2 to=$&t_e2
    meas tran kp1 integ i(vkp) from=$&tr1 to=$&t_e1
    let kick_inn_fc = 1e15 * max(abs(kn1), abs(kn2))
    let kick_inp_fc = 1e15 * abs(kp1)
    set kickn = "$&kick_inn_fc"
    set kickp = "$&kick_inp_fc"
  end
  destroy all
end

* ----- offset against trim code at mid VREF ---------------------------------
* Two bisections run side by side in every transient, one deciding after a 0
* and one after a 1. Their mean is the offset and their difference the
* hysteresis.
alterparam vfrac = 0.5
alterparam d0 = -0.2
alterparam d2 = 0.2
set k = 0
foreach cs -32 -1 0 1 31
  alterparam code = $cs
  set loa = -0.15
  set hia = 0.15
  set lob = -0.15
  set hib = 0.15
  repeat 9
    let xa = ($loa + $hia) / 2
    let xb = ($lob + $hib) / 2
    set xas = "$&xa"
    set xbs = "$&xb"
    alterparam d1 = $xas
    alterparam d3 = $xbs
    alterparam d4 = $xbs
    reset
    tran 10p 6.7n
    meas tran qa find v(q) at=3.48e-9
    meas tran qb find v(q) at=6.6e-9
    if qa > v(half)[0]
      set hia = "$xas"
    else
      set loa = "$xas"
    end
    if qb > v(half)[0]
      set hib = "$xbs"
    else
      set lob = "$xbs"
    end
    destroy all
  end
  let tha = 1e3 * ($loa + $hia) / 2
  let thb = 1e3 * ($lob + $hib) / 2
  let thm = (tha + thb) / 2
  let hys = thb - tha
  set th$k = "$&thm"
  set hy$k = "$&hys"
  let kn = $k + 1
  set k = "$&kn"
end

* ----- calibration switch ----------------------------------------------------
* With CAL high the pad is ignored, so the trim alone sets the decision.
alterparam cal = 1
alterparam code = 31
alterparam d0 = 0.3
alterparam d1 = 0.3
alterparam d2 = 0.3
alterparam d3 = 0.3
alterparam d4 = 0.3
reset
tran 10p 6.7n
meas tran qcal_hi find v(q) at=6.6e-9
let cal_q_pad_high = qcal_hi / v(vdd)[0]
set calhi = "$&cal_q_pad_high"
destroy all
alterparam code = -32
alterparam d0 = -0.3
alterparam d1 = -0.3
alterparam d2 = -0.3
alterparam d3 = -0.3
alterparam d4 = -0.3
reset
tran 10p 6.7n
meas tran qcal_lo find v(q) at=6.6e-9
let cal_q_pad_low = qcal_lo / v(vdd)[0]
set callo = "$&cal_q_pad_low"
destroy all

* ----- figures -----------------------------------------------------------------
let tres_p5_lo_ps  = $tres_p5_lo
let tres_n5_lo_ps  = $tres_n5_lo
let tres_p5_mid_ps = $tres_p5_mid
let tres_n5_mid_ps = $tres_n5_mid
let tres_p5_hi_ps  = $tres_p5_hi
let tres_n5_hi_ps  = $tres_n5_hi
let tres_max_ps = max(max(max(tres_p5_lo_ps, tres_n5_lo_ps), max(tres_p5_mid_ps, tres_n5_mid_ps)), max(tres_p5_hi_ps, tres_n5_hi_ps))
let offset_code0_lo_mv  = $th_lo
let offset_code0_mid_mv = $th_mid
let offset_code0_hi_mv  = $th_hi
print tres_p5_lo_ps tres_n5_lo_ps tres_p5_mid_ps tres_n5_mid_ps tres_p5_hi_ps tres_n5_hi_ps tres_max_ps
print offset_code0_lo_mv offset_code0_mid_mv offset_code0_hi_mv

let offset_m32_mv = $th0
let offset_m1_mv  = $th1
let offset_0_mv   = $th2
let offset_p1_mv  = $th3
let offset_p31_mv = $th4
let hyst_m32_mv   = $hy0
let hyst_0_mv     = $hy2
let hyst_p31_mv   = $hy4
let trim_step_mv    = (offset_p31_mv - offset_m32_mv) / 63
let trim_step_m1_mv = offset_0_mv - offset_m1_mv
let trim_step_p1_mv = offset_p1_mv - offset_0_mv
let trim_range_neg_mv = offset_m32_mv - offset_0_mv
let trim_range_pos_mv = offset_p31_mv - offset_0_mv
print offset_m32_mv offset_m1_mv offset_0_mv offset_p1_mv offset_p31_mv
print hyst_m32_mv hyst_0_mv hyst_p31_mv
print trim_step_mv trim_step_m1_mv trim_step_p1_mv trim_range_neg_mv trim_range_pos_mv

let cal_q_pad_high = $calhi
let cal_q_pad_low  = $callo
print cal_q_pad_high cal_q_pad_low

let cin_inp_ff  = $cin
let cclk_ff     = $cclk
let kick_inn_fc = $kickn
let kick_inp_fc = $kickp
let energy_fj   = $energy
print cin_inp_ff cclk_ff kick_inn_fc kick_inp_fc energy_fj
.endc

.end
