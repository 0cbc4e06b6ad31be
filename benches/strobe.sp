strobe receiver duty cycle after trim, far-pad strobe through the interposer
* ============================================================================
* strobe.sp                strobe receiver trim over the mismatch run
* ============================================================================

.include channel/interposer.spice

.param ui     = 781.25p
.param tedge  = 50p

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

VDDRX  vddrx  0      {vdd}
VREG   vreg   0      0.95
VEN    ens    0      {vdd}
REN    ens    en     100

VT0    t0s    0      0
VT1    t1s    0      0
VT2    t2s    0      0
VT3    t3s    0      0
VT4    t4s    0      0
RT0    t0s    t0     100
RT1    t1s    t1     100
RT2    t2s    t2     100
RT3    t3s    t3     100
RT4    t4s    t4     100

* ----------------------------------------------------------------------------
* Strobe transmitter and channel
* ----------------------------------------------------------------------------

* The inverter stands in for the transmitter's output stage, sized for the
* far-pad swing of the first lane at typical. The control block stretches its
* low input until the far-pad mean sits residue above VDD/2, the most that
* the transmitter may leave.
VSTB   stbs   0      PULSE({vdd} 0 0.2n {tedge} {tedge} {ui-tedge} {2*ui})
RSTB   stbs   stbg   100
XMDP   near   stbg   vddrx  vddrx sg13_lv_pmos w=12u l=0.13u ng=3
XMDN   near   stbg   0      0     sg13_lv_nmos w=5u l=0.13u ng=2
XPN    near   vddrx  0      pad_esd
XCH    near   far    interposer_strobe
XPF    far    vddrx  0      pad_esd

* driver drains in Hi-Z and the near receiver, estimated
CNEAR  near   0      150f
CFAR   far    0      100f

* mid tap of the reference ladder, its Thevenin source and decoupling
XRMU   vddrx  vmid   0      rppd w=2u l=33.7u b=0
XRMD   vmid   0      0      rppd w=2u l=33.7u b=0
XCMID  vmid   0      cap_cmim w=36u l=36u

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

XRX    far vmid en t0 t1 t2 t3 t4 rxout vddrx 0 strobe_rx

* delay line input stage on the regulated supply, with its next stage
XMPL   rxl    rxout  vreg   vreg  sg13_lv_pmos w=2u l=0.13u
XMNL   rxl    rxout  0      0     sg13_lv_nmos w=1u l=0.13u
XMPL2  rxl2   rxl    vreg   vreg  sg13_lv_pmos w=2u l=0.13u
XMNL2  rxl2   rxl    0      0     sg13_lv_nmos w=1u l=0.13u
CWL    rxl    0      10f
CWL2   rxl2   0      10f

.control
set noaskquit
option klu
setplot new
set home = $curplot

* ----------------------------------------------------------------------------
* Static offset at code 0
* ----------------------------------------------------------------------------

op
let supply = v(vddrx)
let vh = v(vddrx)/2
let vr = v(vreg)/2
set vhalf = "$&vh"
set vrhalf = "$&vr"
set run = $curplot
setplot $home
let supply = {$run}.supply

* far-pad residue of the transmitter, and the source timing above
let residue = 0.030
let ui = 781.25e-12
let tedge = 50e-12

* A 1 mV sweep finds the trip point, and only the 4 mV about it is swept on
* the 0.05 mV grid, because that grid over the whole range took a quarter of
* the run.
dc VSTB 0.40 0.80 1m
meas dc vcoarse WHEN v(rxout)=$vhalf CROSS=1
let from = 0.40 + 0.05e-3 * floor((vcoarse - 0.40) / 0.05e-3 - 40)
let to = from + 4e-3
set vfrom = "$&from"
set vto = "$&to"
set run = $curplot
setplot $home
destroy $run

dc VSTB $vfrom $vto 0.05m
meas dc vtrip FIND v(far) WHEN v(rxout)=$vhalf CROSS=1
let vm = v(vmid)[0]
set run = $curplot
setplot $home
let offset_mv = ({$run}.vtrip - {$run}.vm)*1000
destroy $run

* ----------------------------------------------------------------------------
* Transmitter residue
* ----------------------------------------------------------------------------

tran 4p 6.6n
meas tran mean0 AVG v(far) FROM=3.4n TO=4.9625n
let m0 = mean0 - v(vddrx)[0]/2
set run = $curplot
setplot $home
let mean0 = {$run}.m0
let mean0_mv = 1000*mean0
let skew = (residue - mean0)*2*ui/supply
let width = ui - tedge + skew
let period = 2*ui
destroy $run
alter @VSTB[pulse] = [ $&supply 0 0.2n $&tedge $&tedge $&width $&period ]

* the mean moves faster than the source's own duty cycle, so a second run
* corrects the stretch by the measured slope
tran 4p 6.6n
meas tran mean1 AVG v(far) FROM=3.4n TO=4.9625n
let m1 = mean1 - v(vddrx)[0]/2
set run = $curplot
setplot $home
if abs(skew) gt 1e-12
  let slope = ({$run}.m1 - mean0)/skew
  let skew = skew + (residue - {$run}.m1)/slope
end
let width = ui - tedge + skew
destroy $run
alter @VSTB[pulse] = [ $&supply 0 0.2n $&tedge $&tedge $&width $&period ]

* ----------------------------------------------------------------------------
* Duty cycle at one code
* ----------------------------------------------------------------------------

* The search below steps the code as the logic does, one code at a time
* until the duty-cycle error changes sign. It starts from the code that a
* nominal 5.5 ps a code predicts from code 0, and where that jump crosses
* zero it takes the secant through the two codes before it walks. Both land
* on the same code as a walk from 0 because the error falls monotonically
* with the code.
let dcd = vector(32)
let dcd_stage = vector(32)
let done = vector(32)
let slope_ps = 5.5
let code = 0
let visits = 0
let first = 1
let last = 0
let searching = 1
let capped = 0

while searching gt 0
  let bits = (code + 32) % 32
  let b0 = supply * (bits % 2)
  let b1 = supply * (floor(bits/2) % 2)
  let b2 = supply * (floor(bits/4) % 2)
  let b3 = supply * (floor(bits/8) % 2)
  let b4 = supply * (floor(bits/16) % 2)
  alter VT0 dc = $&b0
  alter VT1 dc = $&b1
  alter VT2 dc = $&b2
  alter VT3 dc = $&b3
  alter VT4 dc = $&b4

  tran 4p 6.6n
  meas tran tr1 WHEN v(rxout)=$vrhalf RISE=1 FROM=3.4n
  meas tran tf1 WHEN v(rxout)=$vrhalf FALL=1 FROM=$&tr1
  meas tran tr2 WHEN v(rxout)=$vrhalf RISE=1 FROM=$&tf1
  meas tran sf1 WHEN v(rxl)=$vrhalf FALL=1 FROM=3.4n
  meas tran sr1 WHEN v(rxl)=$vrhalf RISE=1 FROM=$&sf1
  meas tran sf2 WHEN v(rxl)=$vrhalf FALL=1 FROM=$&sr1
  meas tran far_mean AVG v(far) FROM=3.4n TO=4.9625n
  meas tran far_low  MIN v(far) FROM=3.4n TO=4.9625n
  meas tran far_high MAX v(far) FROM=3.4n TO=4.9625n
  let now = (tf1 - tr1 - (tr2 - tr1)/2)*1e12
  let stage = (sr1 - sf1 - (sf2 - sf1)/2)*1e12
  let mean_mv = (far_mean - v(vddrx)[0]/2)*1000
  let low = far_low
  let high = far_high
  set run = $curplot
  setplot $home
  let index = code + 16
  let dcd[index] = {$run}.now
  let done[index] = 1
  let visits = visits + 1
  if visits eq 1
    let dcd0_ps = {$run}.now
    let far_mean_mv = {$run}.mean_mv
    let far_low_v = {$run}.low
    let far_high_v = {$run}.high
  end
  let dcd_stage[index] = {$run}.stage
  destroy $run
  let d = dcd[index]
  echo code $&code dcd_ps $&d

  * first step jumps to the predicted code, later steps walk one code
  if first eq 1
    let first = 0
    let guess = floor(d/slope_ps + 0.5)
    if guess gt 15
      let guess = 15
    end
    if guess lt -16
      let guess = -16
    end
    let last = code
    let code = guess
    if code eq last
      if d gt 0
        let code = code + 1
      else
        let code = code - 1
      end
    end
  else
    let pd = dcd[last + 16]
    let flipped = 0
    if done[last + 16] gt 0
      if d*pd le 0
        if abs(code - last) eq 1
          let flipped = 1
        end
      end
    end
    let jumped = 0
    if flipped eq 0
      if visits eq 2
        if d*pd lt 0
          let target = floor(code - d*(code - last)/(d - pd) + 0.5)
          if target eq last
            let target = last + (code - last)/abs(code - last)
          end
          if target ne code
            let last = code
            let code = target
            let jumped = 1
          end
        end
      end
    end
    if flipped eq 1
      let searching = 0
    end
    if searching gt 0
      if jumped eq 0
        let step = 1
        if d lt 0
          let step = -1
        end
        let next = code + step
        if next gt 15
          let searching = 0
        end
        if next lt -16
          let searching = 0
        end
        if searching gt 0
          let last = code
          let code = next
        end
      end
    end
  end
  if visits gt 12
    let searching = 0
    let capped = 1
  end
end

* a search that never settles must fail the run, not report its last code
if capped gt 0
  echo "trim_search = failed"
end

* the better of the last two codes
let best = code
let here = dcd[code + 16]
if done[last + 16] gt 0
  let there = dcd[last + 16]
  if abs(there) lt abs(here)
    let best = last
  end
end
let trim_code = best
let dcd_ps = abs(dcd[best + 16])
let dcd_stage_ps = abs(dcd_stage[best + 16])
let trim_steps = visits

echo "offset_mv = $&offset_mv"
echo "dcd0_ps = $&dcd0_ps"
echo "transmitter_mean_mv = $&mean0_mv"
echo "trim_code = $&trim_code"
echo "dcd_ps = $&dcd_ps"
echo "dcd_stage_ps = $&dcd_stage_ps"
echo "trim_runs = $&trim_steps"
echo "far_mean_mv = $&far_mean_mv"
echo "far_low_v = $&far_low_v"
echo "far_high_v = $&far_high_v"
.endc

.end
