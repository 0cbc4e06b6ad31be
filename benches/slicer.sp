slicer: offset after trim at three VREF codes, resolution time and hysteresis
* ============================================================================
* slicer.sp                slicer calibration and offset bench
* ============================================================================

.param tper   = 1.5625n
* every run starts settled from its operating point, so the first edge comes early
.param tck0   = 0.1n
.param tedge  = 50p
.param vreg   = {vdd < 1.17 ? 0.9 : 0.95}
* ladder tap k sits at 0.40 V + k x 0.42 V / 63 at every supply
.param vref   = {0.40 + 32*0.42/63}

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
let d1 = 0
let d2 = 0
let d3 = 0
let d4 = 0
let qn   = 0
let qna  = 0
let qnb  = 0
let late = 0

* VREF codes 0, 32 and 63
let vrefs = vector(3)
let vrefs[0] = 0.40
let vrefs[1] = 0.40 + 32 * 0.42 / 63
let vrefs[2] = 0.82
let trims      = vector(3)
let thresholds = vector(3)
let resolves   = vector(3)
let hys = 0
let off = 0
let offend = 0

let point = 0
while point lt 3
  let vr = vrefs[point]
  alter VREF dc = $&vr

* ----------------------------------------------------------------------------
* Trim search with CAL high at this VREF
* ----------------------------------------------------------------------------
* The logic steps the code from 0 towards the side that Q asks for until Q
* toggles. On a monotonic trim a bisection lands on the same code. Q is read
* on the second decision at each code.

  * The pad is left in Hi-Z with its own capacitance while CAL is asserted.
  alter @VINP[pwl] = [ 0 $&vr 1 $&vr ]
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
  let trims[point] = trim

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
* Threshold after trim, after a 0 and after a 1
* ----------------------------------------------------------------------------
* At code 32 two bisections share each transient: the second edge decides
* after a 0 forced at the first, and the fourth after a 1 forced at the
* third. At codes 0 and 63 only the decision after a 0 is searched.
*
* The searches start on +-10 mV in five halvings, because a calibrated
* threshold lies within a few mV. A result in an end cell is checked at that
* edge, and if a threshold lies beyond it the search runs again on +-48 mV,
* so the figure is that of the full search.

  let paired = 0
  let stop = 2.45e-9
  if point eq 1
    let paired = 1
    let stop = 5.55e-9
  end
  let d1 = -0.2
  let d3 = 0.2
  let d4 = 0
  let low = -0.01
  let high = 0.01
  let loa = low
  let hia = high
  let lob = low
  let hib = high
  let left = 5
  let check = 0
  let searching = 1
  while searching gt 0
    if check eq 0
      let d2 = (loa + hia) / 2
      if paired eq 1
        let d4 = (lob + hib) / 2
      end
    end
    let l1 = vr + d1
    let l2 = vr + d2
    let l3 = vr + d3
    let l4 = vr + d4
    alter @VINP[pwl] = [ 0 $&l1 $&tc2 $&l1 $&tc2e $&l2 $&tc3 $&l2 $&tc3e $&l3 $&tc4 $&l3 $&tc4e $&l4 ]
    tran 10p $&stop
    meas tran qa find v(q) at=2.44n
    let const.qna = qa / v(vdd)[0]
    if paired eq 1
      meas tran qb find v(q) at=5.54n
      let const.qnb = qb / v(vdd)[0]
    end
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
      if paired eq 1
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
      end
      let check = 0
      let searching = 0
      if beyond eq 1
        let low = -0.048
        let high = 0.048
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
      if paired eq 1
        if qnb > 0.5
          let hib = d4
        else
          let lob = d4
        end
      end
      let left = left - 1
      if left eq 0
        let searching = 0
        if high - low lt 0.05
          if loa eq low
            let d2 = low
            let check = 1
          end
          if hia eq high
            let d2 = high
            let check = 1
          end
          if paired eq 1
            if lob eq low
              let d4 = low
              let check = 1
            end
            if hib eq high
              let d4 = high
              let check = 1
            end
          end
          let searching = check
        end
      end
    end
  end
  let th_after0 = (loa + hia) / 2
  let th = th_after0
  if paired eq 1
    let th_after1 = (lob + hib) / 2
    let th = (th_after0 + th_after1) / 2
    let hys = 1e3 * (th_after0 - th_after1)
    let off = max(abs(th_after0), abs(th_after1))
  else
    if abs(th_after0) > offend
      let offend = abs(th_after0)
    end
  end
  let thresholds[point] = th

* ----------------------------------------------------------------------------
* Resolution time of +-5 mV about the threshold
* ----------------------------------------------------------------------------
* A decision that never reaches 90% of VDD reads as the whole evaluation
* half period.

  let d1 = th + 5e-3
  let d2 = th - 5e-3
  let d3 = th + 5e-3
  let d4 = th + 5e-3
  let l1 = vr + d1
  let l2 = vr + d2
  let l3 = vr + d3
  let l4 = vr + d4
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
  let resolves[point] = late

  let point = point + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let trim_code_lo     = trims[0]
let trim_code        = trims[1]
let trim_code_hi     = trims[2]
let offset_mv        = 1e3 * off
let offset_ends_mv   = 1e3 * offend
let hysteresis_mv    = hys
let threshold_lo_mv  = 1e3 * thresholds[0]
let threshold_mid_mv = 1e3 * thresholds[1]
let threshold_hi_mv  = 1e3 * thresholds[2]
let resolve_lo_ps    = resolves[0]
let resolve_mid_ps   = resolves[1]
let resolve_hi_ps    = resolves[2]
let resolve_ps       = vecmax(resolves)
print trim_code_lo trim_code trim_code_hi offset_mv offset_ends_mv hysteresis_mv
print threshold_lo_mv threshold_mid_mv threshold_hi_mv
print resolve_lo_ps resolve_mid_ps resolve_hi_ps resolve_ps
.endc

.end
