vref_ladder testbench: levels, supply step, start-up, settling and kickback

* ============================================================================
* vref_ladder.sp           reference ladder block testbench
* ============================================================================

.param tclk=1.5625n tedge=50p
.param qkick=8f tkick=120n

* ----------------------------------------------------------------------------
* Supply, feed and code inputs
* ----------------------------------------------------------------------------

* The receiving die's supply feeds the ladder and strobe_reg alike, so VBG
* carries its own supply error into the step and start-up runs.
VDUT vdut 0 DC {vdd} PWL(0 {vdd} 1 {vdd})
XREG vdut vreg vbg vdut 0 strobe_reg
RREG vreg 0 730

* The code steps from 31 to 32 at 1 ns. R5 moves 60 ps after the other bits,
* so the tree passes through code 0 on the way, as with bit skew in the logic.
VR0 r0s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR1 r1s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR2 r2s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR3 r3s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR4 r4s 0 DC {vdd} PWL(0 {vdd} 1n {vdd} 1.05n 0)
VR5 r5s 0 DC 0 PWL(0 0 1.06n 0 1.11n {vdd})
VM0 m0s 0 DC 0 PWL(0 0 1 0)
VM1 m1s 0 DC 0 PWL(0 0 1 0)
VM2 m2s 0 DC 0 PWL(0 0 1 0)
VM3 m3s 0 DC {vdd} PWL(0 {vdd} 1 {vdd})
RR0 r0s r0 100
RR1 r1s r1 100
RR2 r2s r2 100
RR3 r3s r3 100
RR4 r4s r4 100
RR5 r5s r5 100
RM0 m0s m0 100
RM1 m1s m1 100
RM2 m2s m2 100
RM3 m3s m3 100

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

VIL vdut vdd_ladder 0
XDUT r0 r1 r2 r3 r4 r5 m0 m1 m2 m3 vbg vref vmid vdd_ladder 0 vref_ladder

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
* Static levels
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
let supply   = 0
let vnow     = 0
let vmnow    = 0
let inow     = 0
let vbgnow   = 0
let thalf    = 0
let ripple   = 0
let vref_end = 0
let tdown    = 0

op
let const.supply = v(vdut)
setplot const
let low = 0.95 * supply

* Each case is a VREF code and a VMID code, first at VDD and then at 95%.
let vref_codes = vector(4)
let vmid_codes = vector(4)
let vref_codes[1] = 31
let vref_codes[2] = 32
let vref_codes[3] = 63
let vmid_codes[1] = 8
let vmid_codes[2] = 8
let vmid_codes[3] = 15
let vref_levels = vector(4)
let vmid_levels = vector(4)
let vref_low    = vector(4)
let vmid_low    = vector(4)
let rail = 0
while rail lt 2
  let level = supply
  if rail eq 1
    let level = low
  end
  alter VDUT dc = $&level
  let case = 0
  while case lt 4
    let code = vref_codes[case]
    let mcode = vmid_codes[case]
    let b0 = level * (code - 2*floor(code/2))
    let b1 = level * (floor(code/2) - 2*floor(code/4))
    let b2 = level * (floor(code/4) - 2*floor(code/8))
    let b3 = level * (floor(code/8) - 2*floor(code/16))
    let b4 = level * (floor(code/16) - 2*floor(code/32))
    let b5 = level * floor(code/32)
    let m0 = level * (mcode - 2*floor(mcode/2))
    let m1 = level * (floor(mcode/2) - 2*floor(mcode/4))
    let m2 = level * (floor(mcode/4) - 2*floor(mcode/8))
    let m3 = level * floor(mcode/8)
    alter VR0 dc = $&b0
    alter VR1 dc = $&b1
    alter VR2 dc = $&b2
    alter VR3 dc = $&b3
    alter VR4 dc = $&b4
    alter VR5 dc = $&b5
    alter VM0 dc = $&m0
    alter VM1 dc = $&m1
    alter VM2 dc = $&m2
    alter VM3 dc = $&m3
    op
    let const.vnow = v(vref)
    let const.vmnow = v(vmid)
    let const.inow = i(vil)
    let const.vbgnow = v(vbg)
    setplot const
    if rail eq 0
      let vref_levels[case] = vnow
      let vmid_levels[case] = vmnow
    else
      let vref_low[case] = vnow
      let vmid_low[case] = vmnow
    end
    if rail eq 0
      if case eq 3
        let current_ma = 1e3 * inow
        let vbg_level  = vbgnow
      end
    end
    let case = case + 1
  end
  let rail = rail + 1
end
alter VDUT dc = $&supply

let vref_code0       = vref_levels[0]
let vref_code31      = vref_levels[1]
let vref_code32      = vref_levels[2]
let vref_code63      = vref_levels[3]
let vmid_code0       = vmid_levels[0]
let vmid_code8       = vmid_levels[1]
let vmid_code15      = vmid_levels[3]
let vref_code0_low   = vref_low[0]
let vref_code31_low  = vref_low[1]
let vref_code63_low  = vref_low[3]
let vmid_code0_low   = vmid_low[0]
let vmid_code8_low   = vmid_low[1]
let vmid_code15_low  = vmid_low[3]
let lsb_mv     = 1e3 * (vref_code63 - vref_code0) / 63
let span_mv    = 1e3 * (vref_code63 - vref_code0)
let vmid_lsb_mv = 1e3 * (vmid_code15 - vmid_code0) / 15
let level_half = (vref_code31 + vref_code32) / 2
set half = $&level_half

* ----------------------------------------------------------------------------
* Code step and kickback
* ----------------------------------------------------------------------------

* code 31 to 32 at 1 ns, VMID at code 8, then kickback from 120 ns
alter VR0 dc = $&supply
alter VR1 dc = $&supply
alter VR2 dc = $&supply
alter VR3 dc = $&supply
alter VR4 dc = $&supply
alter VR5 dc = 0
alter @VM3[pwl] = [ 0 $&supply 1 $&supply ]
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
let residue_mv = 1e3 * (vref_end - vref_code32)

* code 32 to 31 at 1 ns, R5 again 60 ps late, so the tree passes through
* code 63 on the way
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

* ----------------------------------------------------------------------------
* Supply step and start-up
* ----------------------------------------------------------------------------

* The top codes (VREF 63, VMID 15) sit furthest from the held tap and move
* most. The code lines come from logic on the same supply and follow the
* step. The slicers' kicks are held off so that they stay out of the step.
let t1   = 50n
let t2   = t1 + 10n
let t3   = t2 + 400n
let t4   = t3 + 10n
let tend = t4 + 400n
alter @VR0[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VR1[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VR2[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VR3[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VR4[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VR5[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VM0[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VM1[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VM2[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VM3[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
alter @VKEVEN[pulse] = [ $&supply $&supply 0 1n 1n 10u 20u ]
alter @VKODD[pulse]  = [ $&supply $&supply 0 1n 1n 10u 20u ]
alter @VDUT[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&low $&t3 $&low $&t4 $&supply ]
tran 1n $&tend
wrdata vref_ladder_step.txt v(vdut) v(vref) v(vmid)

* VDD, strobe_reg's EN and the code lines ramp together from zero in 1 us
let tr    = 1u
let tstop = 6u
alter @VR0[pwl] = [ 0 0 $&tr $&supply ]
alter @VR1[pwl] = [ 0 0 $&tr $&supply ]
alter @VR2[pwl] = [ 0 0 $&tr $&supply ]
alter @VR3[pwl] = [ 0 0 $&tr $&supply ]
alter @VR4[pwl] = [ 0 0 $&tr $&supply ]
alter @VR5[pwl] = [ 0 0 $&tr $&supply ]
alter @VM0[pwl] = [ 0 0 $&tr $&supply ]
alter @VM1[pwl] = [ 0 0 $&tr $&supply ]
alter @VM2[pwl] = [ 0 0 $&tr $&supply ]
alter @VM3[pwl] = [ 0 0 $&tr $&supply ]
alter @VKEVEN[pulse] = [ 0 0 0 1n 1n 10u 20u ]
alter @VKODD[pulse]  = [ 0 0 0 1n 1n 10u 20u ]
alter @VDUT[pwl] = [ 0 0 $&tr $&supply ]
tran 5n $&tstop
wrdata vref_ladder_start.txt v(vdut) v(vref) v(vmid) v(vbg)

echo "vref_code0_v = $&vref_code0"
echo "vref_code31_v = $&vref_code31"
echo "vref_code32_v = $&vref_code32"
echo "vref_code63_v = $&vref_code63"
echo "vmid_code0_v = $&vmid_code0"
echo "vmid_code8_v = $&vmid_code8"
echo "vmid_code15_v = $&vmid_code15"
echo "vref_code0_low_v = $&vref_code0_low"
echo "vref_code31_low_v = $&vref_code31_low"
echo "vref_code63_low_v = $&vref_code63_low"
echo "vmid_code0_low_v = $&vmid_code0_low"
echo "vmid_code8_low_v = $&vmid_code8_low"
echo "vmid_code15_low_v = $&vmid_code15_low"
echo "span_mv = $&span_mv"
echo "lsb_mv = $&lsb_mv"
echo "vmid_lsb_mv = $&vmid_lsb_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_half_step_ns = $&settle_ns"
echo "residue_at_100ns_mv = $&residue_mv"
echo "kick_ripple_mv = $&ripple_mv"
echo "vbg_v = $&vbg_level"
echo "static_current_ma = $&current_ma"
.endc

.end
