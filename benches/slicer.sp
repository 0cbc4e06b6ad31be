slicer: offset after trim, resolution time and hysteresis
* ============================================================================
* slicer.sp                slicer calibration and offset bench
* ============================================================================

.param tper   = 1.5625n
.param tck0   = 0.4n
.param tedge  = 50p
.param vreg   = {vdd < 1.17 ? 0.9 : 0.95}
.param vfrac  = 0.5
.param vref   = {vfrac*vdd}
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
* Trim search with CAL high
* ----------------------------------------------------------------------------
* The logic steps the code from 0 towards the side that Q asks for until Q
* toggles. On a monotonic trim a bisection lands on the same code. Q is read
* on the second decision at each code.

alterparam cal = 1
alterparam rpad = 1e9
alterparam cpad = 250f
alterparam code = 0
reset
tran 10p 2.75n
meas tran qcal0 find v(q) at=2.74n
let first = qcal0 / v(vdd)[0]
set qfirst = "$&first"
destroy all

if $qfirst > 0.5
  set lo = 0
  set hi = 31
else
  set lo = -32
  set hi = 0
end
repeat 5
  let mid = floor(($lo + $hi) / 2)
  set mids = "$&mid"
  alterparam code = $mids
  reset
  tran 10p 2.75n
  meas tran qcal find v(q) at=2.74n
  let qn = qcal / v(vdd)[0]
  if qn > 0.5
    set lo = "$mids"
  else
    set hi = "$mids"
  end
  destroy all
end
if $qfirst > 0.5
  set trim = "$hi"
else
  set trim = "$lo"
end
alterparam cal = 0
alterparam rpad = 300
alterparam cpad = 1f
alterparam code = $trim

* ----------------------------------------------------------------------------
* Threshold at mid VREF, after a 0 and after a 1
* ----------------------------------------------------------------------------
* Two bisections share each transient: the second edge decides after a 0
* forced at the first, and the fourth after a 1 forced at the third.

alterparam d1 = -0.2
alterparam d3 = 0.2
set loa = -0.02
set hia = 0.02
set lob = -0.02
set hib = 0.02
repeat 7
  let xa = ($loa + $hia) / 2
  let xb = ($lob + $hib) / 2
  set xas = "$&xa"
  set xbs = "$&xb"
  alterparam d2 = $xas
  alterparam d4 = $xbs
  reset
  tran 10p 5.85n
  meas tran qa find v(q) at=3.47n
  meas tran qb find v(q) at=5.84n
  let qna = qa / v(vdd)[0]
  let qnb = qb / v(vdd)[0]
  if qna > 0.5
    set hia = "$xas"
  else
    set loa = "$xas"
  end
  if qnb > 0.5
    set hib = "$xbs"
  else
    set lob = "$xbs"
  end
  destroy all
end
let th_after0 = ($loa + $hia) / 2
let th_after1 = ($lob + $hib) / 2
let th_mid = (th_after0 + th_after1) / 2
set thmid = "$&th_mid"
let hys = 1e3 * (th_after0 - th_after1)
let off = 1e3 * max(abs(th_after0), abs(th_after1))
set hyss = "$&hys"
set offs = "$&off"

* ----------------------------------------------------------------------------
* Threshold at the ends of the VREF range, after a 0
* ----------------------------------------------------------------------------

alterparam d1 = -0.2
alterparam d3 = 0
alterparam d4 = 0
foreach frac 0.35 0.65
  alterparam vfrac = $frac
  set lo = -0.048
  set hi = 0.048
  repeat 7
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
  let th = ($lo + $hi) / 2
  if $frac = 0.35
    set thlo = "$&th"
  else
    set thhi = "$&th"
  end
end

* ----------------------------------------------------------------------------
* Resolution time of +-5 mV about each threshold
* ----------------------------------------------------------------------------
* A decision that never reaches 90% of VDD reads as the whole evaluation
* half period.

set worst = 0
foreach frac 0.35 0.5 0.65
  alterparam vfrac = $frac
  if $frac = 0.35
    set th = "$thlo"
  end
  if $frac = 0.5
    set th = "$thmid"
  end
  if $frac = 0.65
    set th = "$thhi"
  end
  let dp = $th + 5e-3
  let dm = $th - 5e-3
  set dps = "$&dp"
  set dms = "$&dm"
  alterparam d1 = $dps
  alterparam d2 = $dms
  alterparam d3 = $dps
  reset
  tran 10p 4.35n
  meas tran te2 when v(clk)=v(ckmid) rise=2
  meas tran te3 when v(clk)=v(ckmid) rise=3
  let tqb = te2 + 781.25e-12
  let tq = te3 + 781.25e-12
  meas tran tqb when v(qb)=v(high) rise=1 td=$&te2
  meas tran tq when v(q)=v(high) rise=1 td=$&te3
  let late = 1e12 * max(min(tqb - te2, 781.25e-12), min(tq - te3, 781.25e-12))
  let w = max(late, $worst)
  set worst = "$&w"
  destroy all
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let trim_code     = $trim
let offset_mv     = $offs
let hysteresis_mv = $hyss
let threshold_lo_mv  = 1e3 * $thlo
let threshold_mid_mv = 1e3 * $thmid
let threshold_hi_mv  = 1e3 * $thhi
let resolve_ps    = $worst
print trim_code offset_mv hysteresis_mv
print threshold_lo_mv threshold_mid_mv threshold_hi_mv
print resolve_ps
.endc

.end
