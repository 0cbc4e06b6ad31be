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
* far-pad swing of the first lane at typical.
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

* VMID tap of the reference ladder, its source impedance and decoupling. The
* source is set below the far-pad mean by each residue in turn.
VMS    vms    0      {vdd/2}
XRMS   vms    vmid   0      rppd w=2u l=16.9u b=0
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

* A 1 mV sweep finds the trip point, and only the 4 mV about it is swept on
* the 0.05 mV grid, because that grid over the whole range took a quarter of
* the run.

* A failed measure keeps the value it had, so every measure below starts
* from -1 and a value left there fails its figures.
dc VSTB 0.40 0.80 1m
let vcoarse = -1
meas dc vcoarse WHEN v(rxout)=$vhalf CROSS=1
let static_good = 1
if vcoarse lt 0
  let static_good = 0
  let vcoarse = 0.6
end
let coarse = vcoarse
set run = $curplot
setplot $home
let static_good = {$run}.static_good
let vcoarse = {$run}.coarse
destroy $run
let from = 0.40 + 0.05e-3 * floor((vcoarse - 0.40) / 0.05e-3 - 40)
let to = from + 4e-3
set vfrom = "$&from"
set vto = "$&to"

dc VSTB $vfrom $vto 0.05m
let vtrip = -1
meas dc vtrip FIND v(far) WHEN v(rxout)=$vhalf CROSS=1
let vm = v(vmid)[0]
set run = $curplot
setplot $home
let trip = {$run}.vtrip
if trip lt 0
  let static_good = 0
end
let offset_mv = (trip - {$run}.vm)*1000
destroy $run

* ----------------------------------------------------------------------------
* Far-pad mean and the error at code 0
* ----------------------------------------------------------------------------

op
let vpin = v(vmid)
set run = $curplot
setplot $home
let vmid_op = {$run}.vpin
destroy $run

tran 4p 6.1n
let tr1 = -1
let tf1 = -1
let tr2 = -1
let far_mean = -1
let vmid_mean = -1
meas tran tr1 WHEN v(rxout)=$vrhalf RISE=1 FROM=3.4n
meas tran tf1 WHEN v(rxout)=$vrhalf FALL=1 FROM=$&tr1
meas tran tr2 WHEN v(rxout)=$vrhalf RISE=1 FROM=$&tf1
meas tran far_mean AVG v(far) FROM=3.4n TO=4.9625n
meas tran far_low  MIN v(far) FROM=3.4n TO=4.9625n
meas tran far_high MAX v(far) FROM=3.4n TO=4.9625n
meas tran vmid_mean AVG v(vmid) FROM=3.4n TO=4.9625n
let stamps = vector(5)
let stamps[0] = tr1
let stamps[1] = tf1
let stamps[2] = tr2
let stamps[3] = far_mean
let stamps[4] = vmid_mean
let good = 1
if vecmin(stamps) lt 0
  let good = 0
end
let now = (tf1 - tr1 - (tr2 - tr1)/2)*1e12
let low = far_low
let high = far_high
set run = $curplot
setplot $home
let mean = {$run}.far_mean
let far_mean_mv = (mean - supply/2)*1000
let far_low_v = {$run}.low
let far_high_v = {$run}.high
let residue0_mv = (mean - {$run}.vmid_mean)*1000
let dcd0_ps = {$run}.now
let vmid_shift = {$run}.vmid_mean - vmid_op
let anchor_good = {$run}.good
destroy $run
if anchor_good lt 1
  let dcd0_ps = 0
  let vmid_shift = 0
end

* ----------------------------------------------------------------------------
* Trim search at each residue
* ----------------------------------------------------------------------------

* The residue is the far-pad mean less VMID at the pin. The trim divider
* pulls VMID towards VDD/2 through the tap's 2.2 kohm, by about 6 mV at a
* 30 mV residue and 0.4 mV more a code, so the source is solved from two
* operating points at the first code of each search and moved by the
* difference between the transient and the operating point at code 0.
* Each search jumps to the code that a straight line through the earlier
* roots predicts, then steps one code at a time as the logic does until the
* error changes sign, and keeps the better of the two codes. A search that
* reaches either end of the trim without a sign change prints its figures
* as failed.
let count = 4
let residues = vector(count)
let residues[0] = 0.030
let residues[1] = 0.060
let residues[2] = -0.030
let residues[3] = -0.060
let res_dcd = 0*vector(count)
let res_stage = 0*vector(count)
let res_code = 0*vector(count)
let res_mv = 0*vector(count)
let res_runs = 0*vector(count)
let res_ok = 0*vector(count)

* Start from the nominal threshold step and about 2.2 ps of error a mV of
* threshold. A code covers about 1.5 steps of residue, because the divider
* moves code 0 towards the far-pad mean as VMID leaves VDD/2.
let step_v = supply/188
let slope_ps = 2.2e3*step_v
let known_r = residue0_mv/1000
let known_x = dcd0_ps/slope_ps
let gain = 0.66/step_v
let have_two = 0
let prior_r = 0
let prior_x = 0

let k = 0
while k lt count
  let target = residues[k]

  let guess = floor(known_x + gain*(target - known_r) + 0.5)
  if guess gt 15
    let guess = 15
  end
  if guess lt -16
    let guess = -16
  end
  let code = guess
  let last = code
  let dcd = 0*vector(32)
  let stage = 0*vector(32)
  let resid = 0*vector(32)
  let visits = 0
  let walking = 1
  let outcome = 0

  while walking gt 0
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

    * VMID source through a secant of two operating points
    if visits eq 0
      let want = mean - target - vmid_shift
      let vset = want
      alter VMS dc = $&vset
      op
      let vpin = v(vmid)
      set run = $curplot
      setplot $home
      let pin1 = {$run}.vpin
      destroy $run
      let vset1 = vset
      let vset = vset + (want - pin1)
      alter VMS dc = $&vset
      op
      let vpin = v(vmid)
      set run = $curplot
      setplot $home
      let pin2 = {$run}.vpin
      destroy $run
      let vset = vset + (want - pin2)*(vset - vset1)/(pin2 - pin1)
      alter VMS dc = $&vset
    end

    tran 4p 6.1n
    let tr1 = -1
    let tf1 = -1
    let tr2 = -1
    let sf1 = -1
    let sr1 = -1
    let sf2 = -1
    let pad_mean = -1
    let pin_mean = -1
    meas tran tr1 WHEN v(rxout)=$vrhalf RISE=1 FROM=3.4n
    meas tran tf1 WHEN v(rxout)=$vrhalf FALL=1 FROM=$&tr1
    meas tran tr2 WHEN v(rxout)=$vrhalf RISE=1 FROM=$&tf1
    meas tran sf1 WHEN v(rxl)=$vrhalf FALL=1 FROM=3.4n
    meas tran sr1 WHEN v(rxl)=$vrhalf RISE=1 FROM=$&sf1
    meas tran sf2 WHEN v(rxl)=$vrhalf FALL=1 FROM=$&sr1
    meas tran pad_mean AVG v(far) FROM=3.4n TO=4.9625n
    meas tran pin_mean AVG v(vmid) FROM=3.4n TO=4.9625n
    let stamps = vector(8)
    let stamps[0] = tr1
    let stamps[1] = tf1
    let stamps[2] = tr2
    let stamps[3] = sf1
    let stamps[4] = sr1
    let stamps[5] = sf2
    let stamps[6] = pad_mean
    let stamps[7] = pin_mean
    let good = 1
    if vecmin(stamps) lt 0
      let good = 0
    end
    let now = (tf1 - tr1 - (tr2 - tr1)/2)*1e12
    let now_stage = (sr1 - sf1 - (sf2 - sf1)/2)*1e12
    let now_mv = (pad_mean - pin_mean)*1000
    set run = $curplot
    setplot $home
    let index = code + 16
    let dcd[index] = {$run}.now
    let stage[index] = {$run}.now_stage
    let resid[index] = {$run}.now_mv
    let good = {$run}.good
    destroy $run
    let visits = visits + 1
    let d = dcd[index]
    let pd = dcd[last + 16]
    echo residue $&target code $&code dcd_ps $&d

    * a sign change against the code before ends the search
    if visits gt 1
      if d*pd le 0
        let outcome = 1
        let walking = 0
      end
    end
    if good lt 1
      let outcome = 4
      let walking = 0
    end

    if walking gt 0
      let next = code + 1
      if d lt 0
        let next = code - 1
      end
      if next gt 15
        let outcome = 2
        let walking = 0
      end
      if next lt -16
        let outcome = 2
        let walking = 0
      end
      if walking gt 0
        let last = code
        let code = next
      end
    end

    if walking gt 0
      if visits ge 10
        let outcome = 3
        let walking = 0
      end
    end
  end

  * the better of the last two codes, and the root between them
  let best = code
  if outcome eq 1
    let pd = dcd[last + 16]
    if abs(pd) lt abs(d)
      let best = last
    end
    let root = code + (last - code)*d/(d - pd)
    if have_two gt 0
      if abs(target - prior_r) gt 0.01
        let slope = (root - prior_x)/(target - prior_r)
        if slope gt 0
          let gain = slope
        end
      end
    end
    let prior_r = target
    let prior_x = root
    let have_two = 1
    let known_r = target
    let known_x = root
    let res_ok[k] = 1
  end
  let res_dcd[k] = abs(dcd[best + 16])
  let res_stage[k] = abs(stage[best + 16])
  let res_code[k] = best
  let res_mv[k] = resid[best + 16]
  let res_runs[k] = visits
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if anchor_good lt 1
  let res_ok = 0*res_ok
end
let worst = vecmax(res_dcd)
let worst_stage = vecmax(res_stage)
let runs = vecmax(res_runs)
let passed = vecmin(res_ok)

if static_good gt 0
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv = failed"
end
if anchor_good gt 0
  echo "dcd0_ps = $&dcd0_ps"
else
  echo "dcd0_ps = failed"
end
echo "residue0_mv = $&residue0_mv"
echo "far_mean_mv = $&far_mean_mv"
echo "far_low_v = $&far_low_v"
echo "far_high_v = $&far_high_v"

let v = res_mv[0]
echo "residue_p30_mv = $&v"
let v = res_code[0]
echo "trim_code_p30 = $&v"
let v = res_runs[0]
echo "trim_runs_p30 = $&v"
if res_ok[0] gt 0
  let v = res_dcd[0]
  echo "dcd_p30_ps = $&v"
else
  echo "dcd_p30_ps = failed"
end

let v = res_mv[1]
echo "residue_p60_mv = $&v"
let v = res_code[1]
echo "trim_code_p60 = $&v"
let v = res_runs[1]
echo "trim_runs_p60 = $&v"
if res_ok[1] gt 0
  let v = res_dcd[1]
  echo "dcd_p60_ps = $&v"
else
  echo "dcd_p60_ps = failed"
end

let v = res_mv[2]
echo "residue_m30_mv = $&v"
let v = res_code[2]
echo "trim_code_m30 = $&v"
let v = res_runs[2]
echo "trim_runs_m30 = $&v"
if res_ok[2] gt 0
  let v = res_dcd[2]
  echo "dcd_m30_ps = $&v"
else
  echo "dcd_m30_ps = failed"
end

let v = res_mv[3]
echo "residue_m60_mv = $&v"
let v = res_code[3]
echo "trim_code_m60 = $&v"
let v = res_runs[3]
echo "trim_runs_m60 = $&v"
if res_ok[3] gt 0
  let v = res_dcd[3]
  echo "dcd_m60_ps = $&v"
else
  echo "dcd_m60_ps = failed"
end

if passed gt 0
  echo "dcd_ps = $&worst"
else
  echo "dcd_ps = failed"
end
if passed gt 0
  echo "dcd_stage_ps = $&worst_stage"
else
  echo "dcd_stage_ps = failed"
end
echo "trim_runs = $&runs"
.endc

.end
