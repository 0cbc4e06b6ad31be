strobe_rx testbench
* ============================================================================
* strobe_rx.sp             strobe receiver trim, duty and enable bench
* ============================================================================

.param ui     = 781.25p
.param swing  = 0.7
.param en     = 1
.param t0     = 0
.param t1     = 0
.param t2     = 0
.param t3     = 0
.param t4     = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VREG   vreg   0      0.95
VDDRX  vddrx  0      {vdd}
VEN    en     0      {en*vdd}

* ----------------------------------------------------------------------------
* Strobe source and channel stand-in
* ----------------------------------------------------------------------------

* The source levels are set so that the far end settles to the given swing
* about mid-rail after the 300 ohm, 1 pF stand-in.
.param vsrc = {swing/tanh(ui/(2*300*1p))}
VSRC   src    0      PULSE({vdd/2-vsrc/2} {vdd/2+vsrc/2} 0.5n 50p 50p {ui-50p} {2*ui})
RCH    src    in     300
CCH    in     0      1p

* mid tap stand-in, a few kohm with decoupling
VMT    mtap   0      {vdd/2}
RMT    mtap   vmid   3k
CMT    vmid   0      2p

* trim bits
VT0    tr0    0      {t0*vdd}
VT1    tr1    0      {t1*vdd}
VT2    tr2    0      {t2*vdd}
VT3    tr3    0      {t3*vdd}
VT4    tr4    0      {t4*vdd}

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

XRX    in vmid en tr0 tr1 tr2 tr3 tr4 rxout vddrx 0 strobe_rx

* delay line input stage on the regulated supply, with its next stage
XMPL   rxl    rxout  vreg   vreg  sg13_lv_pmos w=2u l=0.13u
XMNL   rxl    rxout  0      0     sg13_lv_nmos w=1u l=0.13u
XMPL2  rxl2   rxl    vreg   vreg  sg13_lv_pmos w=2u l=0.13u
XMNL2  rxl2   rxl    0      0     sg13_lv_nmos w=1u l=0.13u
CWL    rxl    0      10f
CWL2   rxl2   0      10f

.control
set noaskquit
op
let vh = v(vddrx)/2
set vhalf = "$&vh"
let vr = v(vreg)/2
set vrhalf = "$&vr"
setplot new
set home = $curplot

* ----------------------------------------------------------------------------
* Offset against trim code
* ----------------------------------------------------------------------------

* The trip point is found by a DC sweep of IN, code by code in two's
* complement order from -16 to +15. Code -16 is swept over the whole input
* range at 1 mV and then on a 0.1 mV grid about its trip point, and each
* later code only from 2 mV below to 20 mV above the code before, because
* the full 0.2 mV sweep at all 32 codes took most of the run.
let offs = vector(32)
let trips = vector(32)
let n = 0
while n < 32
  let val = n - 16
  let bits = (n + 16) % 32
  let b0 = bits % 2
  let b1 = floor(bits/2) % 2
  let b2 = floor(bits/4) % 2
  let b3 = floor(bits/8) % 2
  let b4 = floor(bits/16) % 2
  alterparam t0 = $&b0
  alterparam t1 = $&b1
  alterparam t2 = $&b2
  alterparam t3 = $&b3
  alterparam t4 = $&b4
  reset
  if n eq 0
    dc VSRC 0.35 0.85 0.001
    meas dc vcoarse WHEN v(rxout)=$vhalf CROSS=1
    let from = vcoarse - 3e-3
    set run = $curplot
    setplot $home
    let from = {$run}.from
    destroy $run
  else
    let from = trips[n - 1] - 2e-3
  end
  let to = from + 22e-3
  set vfrom = "$&from"
  set vto = "$&to"
  dc VSRC $vfrom $vto 0.0001
  meas dc vtrip WHEN v(rxout)=$vhalf CROSS=1
  let vm = v(vmid)[0]
  set run = $curplot
  setplot $home
  let trips[n] = {$run}.vtrip
  let offs[n] = ({$run}.vtrip - {$run}.vm)*1000
  let o = offs[n]
  echo trim $&val offset_mv $&o
  destroy $run
  let n = n + 1
end
let trim_steps = offs[1,31] - offs[0,30]
let trim_step_mv = (offs[31] - offs[0])/31
let trim_step_min_mv = vecmin(trim_steps)
let trim_step_max_mv = vecmax(trim_steps)
let trim_low_mv = offs[0]
let trim_high_mv = offs[31]
let offset_c0_mv = offs[16]
let trim_reach_mv = -trim_low_mv
if trim_high_mv lt trim_reach_mv
  let trim_reach_mv = trim_high_mv
end
print trim_step_mv trim_step_min_mv trim_step_max_mv trim_low_mv trim_high_mv offset_c0_mv trim_reach_mv

* ----------------------------------------------------------------------------
* Strobe at trim 0
* ----------------------------------------------------------------------------

alterparam t0 = 0
alterparam t1 = 0
alterparam t2 = 0
alterparam t3 = 0
alterparam t4 = 0
reset
tran 1p 12n 0 2p
meas tran thigh TRIG v(rxout) VAL=$vrhalf RISE=5 TARG v(rxout) VAL=$vrhalf FALL=5
meas tran tper  TRIG v(rxout) VAL=$vrhalf RISE=5 TARG v(rxout) VAL=$vrhalf RISE=6
meas tran tstf  WHEN v(rxl)=$vrhalf FALL=5
meas tran tstr  WHEN v(rxl)=$vrhalf RISE=1 FROM=$&tstf
meas tran tinr  WHEN v(in)=v(vmid) RISE=5
meas tran tinf  WHEN v(in)=v(vmid) FALL=5
meas tran toutr WHEN v(rxout)=$vrhalf RISE=1 FROM=$&tinr
meas tran toutf WHEN v(rxout)=$vrhalf FALL=1 FROM=$&tinf
meas tran in_low  MIN v(in) FROM=6n TO=12n
meas tran in_high MAX v(in) FROM=6n TO=12n
let tend = tinr + 4*781.25e-12
meas tran qrx INTEG i(VDDRX) FROM=$&tinr TO=$&tend
let dcd_ps = (thigh - tper/2)*1e12
let dcd_stage_ps = (tstr - tstf - tper/2)*1e12
let delay_rise_ps = (toutr - tinr)*1e12
let delay_fall_ps = (toutf - tinf)*1e12
let energy_pj = -qrx*v(vddrx)[0]/2*1e12
let power_uw = energy_pj*640
print dcd_ps dcd_stage_ps delay_rise_ps delay_fall_ps in_low in_high energy_pj power_uw

* ----------------------------------------------------------------------------
* Disabled
* ----------------------------------------------------------------------------

alterparam en = 0
reset
op
let off_current_na = -i(VDDRX)*1e9
let off_out_v = v(rxout)
print off_current_na off_out_v
.endc

.end
