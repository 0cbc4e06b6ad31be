vref_ladder testbench: code sweep, one-step settling, kickback and current

* ============================================================================
* vref_ladder.sp           reference ladder block testbench
* ============================================================================

.param tclk=1.5625n t0=1n tedge=50p
.param qkick=8f tkick=120n

* ----------------------------------------------------------------------------
* Supply and code inputs
* ----------------------------------------------------------------------------

VDUT vdut 0 {vdd}

* The code steps from 31 to 32 at 1 ns. R5 moves 60 ps after the other bits,
* so the tree passes through code 0 on the way, as with bit skew in the logic.
VR0 r0s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR1 r1s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR2 r2s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR3 r3s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR4 r4s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR5 r5s 0 DC 0 PWL(0 0 1.06n 0 1.11n {vdd})
RR0 r0s r0 100
RR1 r1s r1 100
RR2 r2s r2 100
RR3 r3s r3 100
RR4 r4s r4 100
RR5 r5s r5 100

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

XDUT r0 r1 r2 r3 r4 r5 vref vmid vdut 0 vref_ladder

* 16 slicer input gates, stand-in; the cell carries the route
CSLICE vref 0 80f

* strobe receiver input gate, stand-in
CSTROBE vmid 0 5f

* Kickback stand-in for the 16 slicers, eight on each strobe edge. Each group
* is a charge-injection capacitor that draws 8 x 1 fC in a 50 ps edge when
* its slicers evaluate and gives it back as a slow ramp through the reset
* phase, so the two groups never cancel on a shared edge. The kicks start at
* 120 ns, after the code step has settled.
CKEVEN vref kicke {qkick/vdd}
CKODD  vref kicko {qkick/vdd}
VKEVEN kickes 0 PULSE({vdd} 0 {tkick - tedge/2} {tedge} 700p {tclk/2 - tedge} {tclk})
VKODD  kickos 0 PULSE({vdd} 0 {tkick - tedge/2 + tclk/2} {tedge} 700p {tclk/2 - tedge} {tclk})
RKEVEN kickes kicke 100
RKODD  kickos kicko 100

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
* vectors filled from the op and tran plots
let supply   = 0
let vnow     = 0
let vmnow    = 0
let inow     = 0
let thalf    = 0
let ripple   = 0
let vref_end = 0

op
let const.supply = v(vdut)
setplot const

* static code sweep
let vcode = vector(64)
let code = 0
while code lt 64
  let b0 = supply * (code - 2*floor(code/2))
  let b1 = supply * (floor(code/2) - 2*floor(code/4))
  let b2 = supply * (floor(code/4) - 2*floor(code/8))
  let b3 = supply * (floor(code/8) - 2*floor(code/16))
  let b4 = supply * (floor(code/16) - 2*floor(code/32))
  let b5 = supply * floor(code/32)
  alter VR0 dc = $&b0
  alter VR1 dc = $&b1
  alter VR2 dc = $&b2
  alter VR3 dc = $&b3
  alter VR4 dc = $&b4
  alter VR5 dc = $&b5
  op
  let const.vnow = v(vref)
  let const.vmnow = v(vmid)
  let const.inow = i(vdut)
  setplot const
  let vcode[code] = vnow
  if code eq 0
    let vmid_code0 = vmnow
  end
  if code eq 63
    let vmid_code63 = vmnow
    let current_ma  = -1e3 * inow
  end
  let code = code + 1
end

let steps         = vcode[1,63] - vcode[0,62]
let lsb_mv        = 1e3 * (vcode[63] - vcode[0]) / 63
let step_error_mv = vecmax(abs(1e3 * steps - lsb_mv))
let step_min_mv   = 1e3 * vecmin(steps)
let vref_code0  = vcode[0]
let vref_code1  = vcode[1]
let vref_code31 = vcode[31]
let vref_code32 = vcode[32]
let vref_code62 = vcode[62]
let vref_code63 = vcode[63]
let code0_error_mv  = 1e3 * (vcode[0] - 0.35 * supply)
let code63_error_mv = 1e3 * (vcode[63] - 0.65 * supply)
let vmid_error_mv   = 1e3 * (vmid_code0 - 0.5 * supply)
let vmid_shift_mv   = 1e3 * (vmid_code63 - vmid_code0)
let level_half      = (vcode[31] + vcode[32]) / 2
set half = $&level_half

* code 31 to 32 at 1 ns, then kickback from 120 ns
alter VR0 dc = $&supply
alter VR1 dc = $&supply
alter VR2 dc = $&supply
alter VR3 dc = $&supply
alter VR4 dc = $&supply
alter VR5 dc = 0
tran 100p 170n
meas tran thalf when v(vref)=$half cross=last from=1n to=115n
meas tran ripple_lo min v(vref) from=160n to=163.125n
meas tran ripple_hi max v(vref) from=160n to=163.125n
meas tran vref_end avg v(vref) from=105n to=115n
let const.thalf    = thalf
let const.ripple   = ripple_hi - ripple_lo
let const.vref_end = vref_end
setplot const
let settle_up_ns = 1e9 * (thalf - 1n)
let ripple_mv  = 1e3 * ripple
let residue_mv = 1e3 * (vref_end - vcode[32])

* code 32 to 31 at 1 ns, R5 again 60 ps late, so the tree passes through
* code 63 on the way
let tdown = 0
alter @VR0[pwl] = [ 0 0 1n 0 1.05n $&supply ]
alter @VR1[pwl] = [ 0 0 1n 0 1.05n $&supply ]
alter @VR2[pwl] = [ 0 0 1n 0 1.05n $&supply ]
alter @VR3[pwl] = [ 0 0 1n 0 1.05n $&supply ]
alter @VR4[pwl] = [ 0 0 1n 0 1.05n $&supply ]
alter @VR5[pwl] = [ 0 $&supply 1.06n $&supply 1.11n 0 ]
tran 100p 115n
meas tran tfall when v(vref)=$half cross=last from=1n to=115n
let const.tdown = tfall
setplot const
let settle_down_ns = 1e9 * (tdown - 1n)
let settle_ns = settle_up_ns
if settle_down_ns gt settle_up_ns
  let settle_ns = settle_down_ns
end

echo "vref_code0_v = $&vref_code0"
echo "vref_code1_v = $&vref_code1"
echo "vref_code31_v = $&vref_code31"
echo "vref_code32_v = $&vref_code32"
echo "vref_code62_v = $&vref_code62"
echo "vref_code63_v = $&vref_code63"
echo "code0_error_mv = $&code0_error_mv"
echo "code63_error_mv = $&code63_error_mv"
echo "lsb_mv = $&lsb_mv"
echo "step_error_mv = $&step_error_mv"
echo "step_min_mv = $&step_min_mv"
echo "vmid_v = $&vmid_code0"
echo "vmid_error_mv = $&vmid_error_mv"
echo "vmid_shift_mv = $&vmid_shift_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_half_step_ns = $&settle_ns"
echo "residue_at_100ns_mv = $&residue_mv"
echo "kick_ripple_mv = $&ripple_mv"
echo "static_current_ma = $&current_ma"
.endc

.end
