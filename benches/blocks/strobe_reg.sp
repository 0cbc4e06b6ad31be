strobe_reg: supply steps, ripple, load step and enable with the delay line as load
* ============================================================================
* strobe_reg.sp            strobe regulator block testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param per    = 1.5625n
.param tedge  = 10n
.param tdown  = 300n
.param tup    = 650n
.param tload  = 1.0u
.param vlow   = {0.95*vdd}
.param code   = 63
.param ramp   = 0
.param tramp  = 100n
.param toff   = 450n

* ----------------------------------------------------------------------------
* Supply through the package and grid
* ----------------------------------------------------------------------------

* The supply steps down by 5% and back, each with a 10 ns edge. In the
* start-up run it ramps from zero instead, with EN already high, and EN
* falls at toff.
VSUP   sup    0      PWL(0 {vdd*(1-ramp)} {tramp} {vdd} {tdown} {vdd}
+                        {tdown+tedge} {ramp ? vdd : vlow} {tup} {ramp ? vdd : vlow}
+                        {tup+tedge} {vdd})
RSUP   sup    vdd    0.5
VIN    vdd    vddr   0
VEN    en     0      PWL(0 {vdd*(1-ramp)} {tramp} {vdd} {toff} {vdd}
+                        {toff+1n} {ramp ? 0 : vdd})

XREG   en vreg vbg vddr 0 strobe_reg

* ----------------------------------------------------------------------------
* Strobe edges
* ----------------------------------------------------------------------------

* Two inverters on their own supply give the delay line the edges of the
* strobe receiver's output stage.
VDRV   vdrv   0      {vdd}
VSTB   stb    0      PULSE(0 {vdd} 0.2n 60p 60p {per/2-60p} {per})
RSTB   stb    stb1   200
XMP1   stb2   stb1   vdrv   vdrv   sg13_lv_pmos w=1.2u l=0.13u
XMN1   stb2   stb1   0      0      sg13_lv_nmos w=0.6u l=0.13u
XMP2   dlin   stb2   vdrv   vdrv   sg13_lv_pmos w=2.4u l=0.13u ng=2
XMN2   dlin   stb2   0      0      sg13_lv_nmos w=1.2u l=0.13u

* ----------------------------------------------------------------------------
* Load: delay line and clock spine
* ----------------------------------------------------------------------------

* All thermometer lines move together, so the line runs at code 63 or 0.
* At code 0 they rise to code 63 at tload, which steps the load.
VCODE  tc     0      PWL(0 {code/63*vdd} {tload} {code/63*vdd} {tload+100p} {vdd})
VCODEB tcb    0      PWL(0 {vdd-code/63*vdd} {tload} {vdd-code/63*vdd} {tload+100p} 0)
VOUT   vreg   vline  0

XDL    dlin
+ tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc
+ tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc
+ tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc tc
+ tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb
+ tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb
+ tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb tcb
+ out outb vline 0 delay_line

* spine, estimated: 8 slicer clocks at 10 fF, one deserialiser clock at
* 5 fF and 100 fF of wire on each phase
CSPA   out    0      185f
CSPB   outb   0      185f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(vreg) v(vddr) i(VIN) i(VOUT)

* Figures come from averages over whole strobe periods, so the ripple does
* not enter the static and transient changes. The supply steps run at code 63
* and at code 0, and the second run steps the load to code 63 at tload. A
* third run powers up with EN high and then takes EN low.
.control
set noaskquit
let p = 1.5625e-9
let n = 20
let t1 = 300e-9
let t2 = 650e-9
let t3 = 1.0e-6
let t4 = 1.25e-6
let m = floor((t2 - t1)/p)
set codes = ( 63 0 )
foreach code $codes
  alterparam code = $code
  reset
  if $code = 0
    tran 50p 1.25u
  else
    tran 50p 1.0u
  end
  let w1 = t1 - n*p
  let w2 = t2 - n*p
  let w3 = t3 - n*p

  * settled levels
  meas tran vreg_a avg v(vreg)  from=$&w1 to=$&t1
  meas tran vreg_b avg v(vreg)  from=$&w2 to=$&t2
  meas tran vreg_c avg v(vreg)  from=$&w3 to=$&t3
  meas tran vdd_a  avg v(vddr)  from=$&w1 to=$&t1
  meas tran vdd_b  avg v(vddr)  from=$&w2 to=$&t2
  meas tran vdd_c  avg v(vddr)  from=$&w3 to=$&t3
  meas tran iin_a  avg i(VIN)   from=$&w1 to=$&t1
  meas tran iout_a avg i(VOUT)  from=$&w1 to=$&t1
  meas tran ripple pp v(vreg)   from=$&w1 to=$&t1

  * per-period averages through each step
  let avg_down = vector(m)
  let avg_up = vector(m)
  let k = 0
  while k < m
    let ta = t1 + k*p
    let tb = ta + p
    meas tran ak avg v(vreg) from=$&ta to=$&tb
    let avg_down[k] = ak
    let ta = t2 + k*p
    let tb = ta + p
    meas tran ak avg v(vreg) from=$&ta to=$&tb
    let avg_up[k] = ak
    let k = k + 1
  end

  * last period outside 0.1% of the settled level
  let kd = 0
  let ku = 0
  let k = 0
  while k < m
    if abs(avg_down[k] - vreg_b) > 1e-3*vreg_b
      let kd = k + 1
    end
    if abs(avg_up[k] - vreg_c) > 1e-3*vreg_c
      let ku = k + 1
    end
    let k = k + 1
  end

  let dvdd_down = (vdd_b - vdd_a)/vdd_a
  let dvdd_up = (vdd_c - vdd_b)/vdd_b
  let static_down = (vreg_b - vreg_a)/vreg_a
  let static_up = (vreg_c - vreg_b)/vreg_b
  let peak_down = max(abs(vecmax(avg_down) - vreg_a), abs(vecmin(avg_down) - vreg_a))/vreg_a
  let peak_up = max(abs(vecmax(avg_up) - vreg_b), abs(vecmin(avg_up) - vreg_b))/vreg_b

  * load step from code 0 to code 63
  if $code = 0
    let w4 = t4 - n*p
    meas tran vreg_d avg v(vreg) from=$&w4 to=$&t4
    let q = floor((t4 - t3)/p) - n
    let avg_load = vector(q)
    let k = 0
    while k < q
      let ta = t3 + k*p
      let tb = ta + p
      meas tran ak avg v(vreg) from=$&ta to=$&tb
      let avg_load[k] = ak
      let k = k + 1
    end
    let kmin = 0
    let k = 0
    while k < q
      if avg_load[k] < avg_load[kmin]
        let kmin = k
      end
      let k = k + 1
    end
    let dip = vreg_c - avg_load[kmin]
    let rebound = vecmax(avg_load[kmin,q-1]) - vreg_d
    let load_dip_mv = dip*1e3
    let load_shift_mv = (vreg_d - vreg_c)*1e3
    let load_rebound_pct = rebound/(vreg_d - avg_load[kmin])*100
    echo "load_dip_mv = $&load_dip_mv"
    echo "load_shift_mv = $&load_shift_mv"
    echo "load_rebound_pct = $&load_rebound_pct"
  end

  let static_down_pct = static_down*100
  let static_up_pct = static_up*100
  let step_down_pct = peak_down*100
  let step_up_pct = peak_up*100
  let sreg_static = max(abs(static_down/dvdd_down), abs(static_up/dvdd_up))
  let sreg_step = max(peak_down/abs(dvdd_down), peak_up/abs(dvdd_up))
  let settle_down = kd*p*1e9
  let settle_up = ku*p*1e9
  let ripple_mv = ripple*1e3
  let iload_ma = iout_a*1e3
  let iq_ua = (iin_a - iout_a)*1e6
  echo "vreg_c$code = $&vreg_a"
  echo "vreg_low_c$code = $&vreg_b"
  echo "dvreg_static_down_pct_c$code = $&static_down_pct"
  echo "dvreg_static_up_pct_c$code = $&static_up_pct"
  echo "dvreg_step_down_pct_c$code = $&step_down_pct"
  echo "dvreg_step_up_pct_c$code = $&step_up_pct"
  echo "sreg_static_c$code = $&sreg_static"
  echo "sreg_step_c$code = $&sreg_step"
  echo "settle_down_ns_c$code = $&settle_down"
  echo "settle_up_ns_c$code = $&settle_up"
  echo "ripple_mv_c$code = $&ripple_mv"
  echo "iload_ma_c$code = $&iload_ma"
  echo "iq_ua_c$code = $&iq_ua"
  destroy all
end

* start-up and enable
alterparam code = 63
alterparam ramp = 1
reset
tran 50p 600n
meas tran vreg_on avg v(vreg) from=400n to=450n
let v99 = 0.99*vreg_on
meas tran t_start when v(vreg)=$&v99 rise=1
meas tran vreg_off find v(vreg) at=600n
let start_ns = t_start*1e9
let vreg_off_mv = vreg_off*1e3
echo "start_ns = $&start_ns"
echo "vreg_off_mv = $&vreg_off_mv"
.endc

.end
