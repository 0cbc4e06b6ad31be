slicer: offset after trim, resolution time and hysteresis
* ============================================================================
* slicer.sp                slicer calibration and offset bench
* ============================================================================

.param tper   = 1.5625n
* every run starts settled from its operating point, so the first edge comes early
.param tck0   = 0.1n
.param tedge  = 50p
.param vreg   = {vdd < 1.17 ? 0.9 : 0.95}
.param vref   = {vdd/2}

* each data level settles from a quarter period ahead of its edge
.param tc2 = {tck0 + 1*tper - tper/4}
.param tc3 = {tck0 + 2*tper - tper/4}
.param tc4 = {tck0 + 3*tper - tper/4}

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

* data about VREF at each of four clock edges
VINP   inp_s  0  PWL(0 {vref} {tc2} {vref} {tc2+tedge} {vref}
+                  {tc3} {vref} {tc3+tedge} {vref}
+                  {tc4} {vref} {tc4+tedge} {vref})
RINP   inp_s  inp  300
CPAD   inp    0    1f

VREF   ref_s  0  {vref}
RREF   ref_s  inn  1k
CREF   inn    0  2p

* ----------------------------------------------------------------------------
* Trim and calibration controls
* ----------------------------------------------------------------------------

VT0    trim0  0  0
VT1    trim1  0  0
VT2    trim2  0  0
VT3    trim3  0  0
VT4    trim4  0  0
VT5    trim5  0  0
VCAL   calin  0  0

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

* Every run sets the sources with alter, because alterparam needs a reset,
* which reads the kit's model files again each time. What a run measures is
* copied to vectors made here, in the const plot, before the run is
* destroyed.
let supply = @VDD[dc]
let wave   = @VINP[pwl]
let tc2  = wave[2]
let tc2e = wave[4]
let tc3  = wave[6]
let tc3e = wave[8]
let tc4  = wave[10]
let tc4e = wave[12]
let vfrac = 0.5
let d1 = 0
let d2 = 0
let d3 = 0
let d4 = 0
let qn   = 0
let qna  = 0
let qnb  = 0
let qne  = 0
let late = 0

* ----------------------------------------------------------------------------
* Trim search with CAL high
* ----------------------------------------------------------------------------
* The logic steps the code from 0 towards the side that Q asks for until Q
* toggles. On a monotonic trim a bisection lands on the same code. Q is read
* on the second decision at each code.

* The pad is left in Hi-Z with its own capacitance while CAL is asserted.
alter VCAL dc = $&supply
alter @RINP[resistance] = 1e9
alter @CPAD[capacitance] = 250f

let code = 0
let lo = 0
let hi = 0
let runs = 0
while runs lt 6
  let ucode = code
  if code lt 0
    let ucode = code + 64
  end
  let b0 = supply * (ucode % 2)
  let b1 = supply * (floor(ucode/2) % 2)
  let b2 = supply * (floor(ucode/4) % 2)
  let b3 = supply * (floor(ucode/8) % 2)
  let b4 = supply * (floor(ucode/16) % 2)
  let b5 = supply * (floor(ucode/32) % 2)
  alter VT0 dc = $&b0
  alter VT1 dc = $&b1
  alter VT2 dc = $&b2
  alter VT3 dc = $&b3
  alter VT4 dc = $&b4
  alter VT5 dc = $&b5
  tran 10p 2.45n
  meas tran qcal find v(q) at=2.44n
  let const.qn = qcal / v(vdd)[0]
  destroy all

  * code 0 picks the half, then five halvings
  if runs eq 0
    let first = qn
    if first > 0.5
      let hi = 31
    else
      let lo = -32
    end
  else
    if qn > 0.5
      let lo = code
    else
      let hi = code
    end
  end
  let code = floor((lo + hi) / 2)
  let runs = runs + 1
end
let trim = lo
if first > 0.5
  let trim = hi
end

alter VCAL dc = 0
alter @RINP[resistance] = 300
alter @CPAD[capacitance] = 1f
let ucode = trim
if trim lt 0
  let ucode = trim + 64
end
let b0 = supply * (ucode % 2)
let b1 = supply * (floor(ucode/2) % 2)
let b2 = supply * (floor(ucode/4) % 2)
let b3 = supply * (floor(ucode/8) % 2)
let b4 = supply * (floor(ucode/16) % 2)
let b5 = supply * (floor(ucode/32) % 2)
alter VT0 dc = $&b0
alter VT1 dc = $&b1
alter VT2 dc = $&b2
alter VT3 dc = $&b3
alter VT4 dc = $&b4
alter VT5 dc = $&b5

* ----------------------------------------------------------------------------
* Threshold at mid VREF, after a 0 and after a 1
* ----------------------------------------------------------------------------
* Two bisections share each transient: the second edge decides after a 0
* forced at the first, and the fourth after a 1 forced at the third.
*
* They start on -15 to 5 mV, half of the +-20 mV range on the same
* 0.3125 mV grid, which saves a run, because the thresholds after trim have
* lain between -10 and 0 mV at tt, ss and ff. A result in an end cell is
* checked at that edge, and if a threshold lies beyond it both searches run
* again on +-20 mV, so the figures are those of the full search.

let d1 = -0.2
let d3 = 0.2
let low = -0.015
let high = 0.005
let loa = low
let hia = high
let lob = low
let hib = high
let left = 6
let check = 0
let searching = 1
while searching gt 0
  if check eq 0
    let d2 = (loa + hia) / 2
    let d4 = (lob + hib) / 2
  end
  let vr = vfrac * supply
  let l1 = vr + d1
  let l2 = vr + d2
  let l3 = vr + d3
  let l4 = vr + d4
  alter VREF dc = $&vr
  alter @VINP[pwl] = [ 0 $&l1 $&tc2 $&l1 $&tc2e $&l2 $&tc3 $&l2 $&tc3e $&l3 $&tc4 $&l3 $&tc4e $&l4 ]
  tran 10p 5.55n
  meas tran qa find v(q) at=3.17n
  meas tran qb find v(q) at=5.54n
  let const.qna = qa / v(vdd)[0]
  let const.qnb = qb / v(vdd)[0]
  destroy all

  if check eq 1
    * a 1 at the lower edge or a 0 at the upper one puts the threshold beyond
    let beyond = 0
    if d2 eq low
      if qna > 0.5
        let beyond = 1
      end
    end
    if d2 eq high
      if qna lt 0.5
        let beyond = 1
      end
    end
    if d4 eq low
      if qnb > 0.5
        let beyond = 1
      end
    end
    if d4 eq high
      if qnb lt 0.5
        let beyond = 1
      end
    end
    let check = 0
    let searching = 0
    if beyond eq 1
      let low = -0.02
      let high = 0.02
      let loa = low
      let hia = high
      let lob = low
      let hib = high
      let left = 7
      let searching = 1
    end
  else
    if qna > 0.5
      let hia = d2
    else
      let loa = d2
    end
    if qnb > 0.5
      let hib = d4
    else
      let lob = d4
    end
    let left = left - 1
    if left eq 0
      let searching = 0
      if high - low lt 0.03
        if loa eq low
          let d2 = low
          let check = 1
        end
        if hia eq high
          let d2 = high
          let check = 1
        end
        if lob eq low
          let d4 = low
          let check = 1
        end
        if hib eq high
          let d4 = high
          let check = 1
        end
        let searching = check
      end
    end
  end
end
let th_after0 = (loa + hia) / 2
let th_after1 = (lob + hib) / 2
let th_mid = (th_after0 + th_after1) / 2
let hys = 1e3 * (th_after0 - th_after1)
let off = 1e3 * max(abs(th_after0), abs(th_after1))

* ----------------------------------------------------------------------------
* Threshold at the ends of the VREF range, after a 0
* ----------------------------------------------------------------------------

* Each end starts on half of the +-48 mV range, on the same 0.75 mV grid,
* placed about where that end's threshold has lain at tt, ss and ff (-39 to
* -9 mV at 0.35 VDD, -14 to 15 mV at 0.65 VDD), and is checked and searched
* again in full as above.

let d1 = -0.2
let d3 = 0
let d4 = 0
let ends = vector(2)
let fracs = vector(2)
let centres = vector(2)
let fracs[0] = 0.35
let fracs[1] = 0.65
let centres[0] = -0.018
let centres[1] = 0.006
let side = 0
while side lt 2
  let vfrac = fracs[side]
  let low = centres[side] - 0.024
  let high = centres[side] + 0.024
  let lo = low
  let hi = high
  let left = 6
  let check = 0
  let searching = 1
  while searching gt 0
    if check eq 0
      let d2 = (lo + hi) / 2
    end
    let vr = vfrac * supply
    let l1 = vr + d1
    let l2 = vr + d2
    let l3 = vr + d3
    let l4 = vr + d4
    alter VREF dc = $&vr
    alter @VINP[pwl] = [ 0 $&l1 $&tc2 $&l1 $&tc2e $&l2 $&tc3 $&l2 $&tc3e $&l3 $&tc4 $&l3 $&tc4e $&l4 ]
    tran 10p 2.45n
    meas tran qe find v(q) at=2.44n
    let const.qne = qe / v(vdd)[0]
    destroy all

    if check eq 1
      let beyond = 0
      if d2 eq low
        if qne > 0.5
          let beyond = 1
        end
      end
      if d2 eq high
        if qne lt 0.5
          let beyond = 1
        end
      end
      let check = 0
      let searching = 0
      if beyond eq 1
        let low = -0.048
        let high = 0.048
        let lo = low
        let hi = high
        let left = 7
        let searching = 1
      end
    else
      if qne > 0.5
        let hi = d2
      else
        let lo = d2
      end
      let left = left - 1
      if left eq 0
        let searching = 0
        if high - low lt 0.09
          if lo eq low
            let d2 = low
            let check = 1
          end
          if hi eq high
            let d2 = high
            let check = 1
          end
          let searching = check
        end
      end
    end
  end
  let ends[side] = (lo + hi) / 2
  let side = side + 1
end
let thlo = ends[0]
let thhi = ends[1]

* ----------------------------------------------------------------------------
* Resolution time of +-5 mV about each threshold
* ----------------------------------------------------------------------------
* A decision that never reaches 90% of VDD reads as the whole evaluation
* half period.

let worst = 0
let points = vector(3)
let thresholds = vector(3)
let points[0] = 0.35
let points[1] = 0.5
let points[2] = 0.65
let thresholds[0] = thlo
let thresholds[1] = th_mid
let thresholds[2] = thhi
let point = 0
while point lt 3
  let vfrac = points[point]
  let th = thresholds[point]
  let d1 = th + 5e-3
  let d2 = th - 5e-3
  let d3 = th + 5e-3
  let vr = vfrac * supply
  let l1 = vr + d1
  let l2 = vr + d2
  let l3 = vr + d3
  let l4 = vr + d4
  alter VREF dc = $&vr
  alter @VINP[pwl] = [ 0 $&l1 $&tc2 $&l1 $&tc2e $&l2 $&tc3 $&l2 $&tc3e $&l3 $&tc4 $&l3 $&tc4e $&l4 ]
  tran 10p 4.05n
  meas tran te2 when v(clk)=v(ckmid) rise=2
  meas tran te3 when v(clk)=v(ckmid) rise=3
  let tqb = te2 + 781.25e-12
  let tq = te3 + 781.25e-12
  meas tran tqb when v(qb)=v(high) rise=1 td=$&te2
  meas tran tq when v(q)=v(high) rise=1 td=$&te3
  let const.late = 1e12 * max(min(tqb - te2, 781.25e-12), min(tq - te3, 781.25e-12))
  destroy all
  if late > worst
    let worst = late
  end
  let point = point + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let trim_code        = trim
let offset_mv        = off
let hysteresis_mv    = hys
let threshold_lo_mv  = 1e3 * thlo
let threshold_mid_mv = 1e3 * th_mid
let threshold_hi_mv  = 1e3 * thhi
let resolve_ps       = worst
print trim_code offset_mv hysteresis_mv
print threshold_lo_mv threshold_mid_mv threshold_hi_mv
print resolve_ps
.endc

.end
