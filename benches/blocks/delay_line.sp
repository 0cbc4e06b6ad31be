delay_line testbench
* ============================================================================
* delay_line.sp            delay code sweep through the receiver
* ============================================================================

.param ui     = 781.25p
.param swing  = 0.7
.param code   = 0
.param vreg   = 0.95

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VDDA   vdda   0      {vdd}
VDDRX  vddrx  0      {vdd}
* VREG stand-in, the regulator's output resistance and decoupling
VREG   vregs  0      {vreg}
RREG   vregs  vdddl  2
CREG   vdddl  0      200p
VDDDV  vdddv  0      {vdd}
VEN    en     0      {vdd}
VRSTB  rstb   0      PWL(0 0 3n 0 3.05n {vdd})

* ----------------------------------------------------------------------------
* Strobe source, channel stand-in and receiver
* ----------------------------------------------------------------------------

* The source levels are set so that the far end settles to the given swing
* about mid-rail after the 300 ohm, 1 pF stand-in.
.param vsrc = {swing/tanh(ui/(2*300*1p))}
VSRC   src    0      PULSE({vdd/2-vsrc/2} {vdd/2+vsrc/2} 0.5n 50p 50p {ui-50p} {2*ui})
RCH    src    pad    300
CCH    pad    0      1p

VMT    mtap   0      {vdd/2}
RMT    mtap   vmid   3k
CMT    vmid   0      2p

XRX    pad vmid en 0 0 0 0 0 dlin vddrx 0 strobe_rx

* ----------------------------------------------------------------------------
* Thermometer code
* ----------------------------------------------------------------------------

VT0    t0    0  {code > 0 ? vdd : 0}
VT1    t1    0  {code > 1 ? vdd : 0}
VT2    t2    0  {code > 2 ? vdd : 0}
VT3    t3    0  {code > 3 ? vdd : 0}
VT4    t4    0  {code > 4 ? vdd : 0}
VT5    t5    0  {code > 5 ? vdd : 0}
VT6    t6    0  {code > 6 ? vdd : 0}
VT7    t7    0  {code > 7 ? vdd : 0}
VT8    t8    0  {code > 8 ? vdd : 0}
VT9    t9    0  {code > 9 ? vdd : 0}
VT10   t10   0  {code > 10 ? vdd : 0}
VT11   t11   0  {code > 11 ? vdd : 0}
VT12   t12   0  {code > 12 ? vdd : 0}
VT13   t13   0  {code > 13 ? vdd : 0}
VT14   t14   0  {code > 14 ? vdd : 0}
VT15   t15   0  {code > 15 ? vdd : 0}
VT16   t16   0  {code > 16 ? vdd : 0}
VT17   t17   0  {code > 17 ? vdd : 0}
VT18   t18   0  {code > 18 ? vdd : 0}
VT19   t19   0  {code > 19 ? vdd : 0}
VT20   t20   0  {code > 20 ? vdd : 0}
VT21   t21   0  {code > 21 ? vdd : 0}
VT22   t22   0  {code > 22 ? vdd : 0}
VT23   t23   0  {code > 23 ? vdd : 0}
VT24   t24   0  {code > 24 ? vdd : 0}
VT25   t25   0  {code > 25 ? vdd : 0}
VT26   t26   0  {code > 26 ? vdd : 0}
VT27   t27   0  {code > 27 ? vdd : 0}
VT28   t28   0  {code > 28 ? vdd : 0}
VT29   t29   0  {code > 29 ? vdd : 0}
VT30   t30   0  {code > 30 ? vdd : 0}
VT31   t31   0  {code > 31 ? vdd : 0}
VT32   t32   0  {code > 32 ? vdd : 0}
VT33   t33   0  {code > 33 ? vdd : 0}
VT34   t34   0  {code > 34 ? vdd : 0}
VT35   t35   0  {code > 35 ? vdd : 0}
VT36   t36   0  {code > 36 ? vdd : 0}
VT37   t37   0  {code > 37 ? vdd : 0}
VT38   t38   0  {code > 38 ? vdd : 0}
VT39   t39   0  {code > 39 ? vdd : 0}
VT40   t40   0  {code > 40 ? vdd : 0}
VT41   t41   0  {code > 41 ? vdd : 0}
VT42   t42   0  {code > 42 ? vdd : 0}
VT43   t43   0  {code > 43 ? vdd : 0}
VT44   t44   0  {code > 44 ? vdd : 0}
VT45   t45   0  {code > 45 ? vdd : 0}
VT46   t46   0  {code > 46 ? vdd : 0}
VT47   t47   0  {code > 47 ? vdd : 0}
VT48   t48   0  {code > 48 ? vdd : 0}
VT49   t49   0  {code > 49 ? vdd : 0}
VT50   t50   0  {code > 50 ? vdd : 0}
VT51   t51   0  {code > 51 ? vdd : 0}
VT52   t52   0  {code > 52 ? vdd : 0}
VT53   t53   0  {code > 53 ? vdd : 0}
VT54   t54   0  {code > 54 ? vdd : 0}
VT55   t55   0  {code > 55 ? vdd : 0}
VT56   t56   0  {code > 56 ? vdd : 0}
VT57   t57   0  {code > 57 ? vdd : 0}
VT58   t58   0  {code > 58 ? vdd : 0}
VT59   t59   0  {code > 59 ? vdd : 0}
VT60   t60   0  {code > 60 ? vdd : 0}
VT61   t61   0  {code > 61 ? vdd : 0}
VT62   t62   0  {code > 62 ? vdd : 0}

VTB0   tb0    0  {code > 0 ? 0 : vdd}
VTB1   tb1    0  {code > 1 ? 0 : vdd}
VTB2   tb2    0  {code > 2 ? 0 : vdd}
VTB3   tb3    0  {code > 3 ? 0 : vdd}
VTB4   tb4    0  {code > 4 ? 0 : vdd}
VTB5   tb5    0  {code > 5 ? 0 : vdd}
VTB6   tb6    0  {code > 6 ? 0 : vdd}
VTB7   tb7    0  {code > 7 ? 0 : vdd}
VTB8   tb8    0  {code > 8 ? 0 : vdd}
VTB9   tb9    0  {code > 9 ? 0 : vdd}
VTB10  tb10   0  {code > 10 ? 0 : vdd}
VTB11  tb11   0  {code > 11 ? 0 : vdd}
VTB12  tb12   0  {code > 12 ? 0 : vdd}
VTB13  tb13   0  {code > 13 ? 0 : vdd}
VTB14  tb14   0  {code > 14 ? 0 : vdd}
VTB15  tb15   0  {code > 15 ? 0 : vdd}
VTB16  tb16   0  {code > 16 ? 0 : vdd}
VTB17  tb17   0  {code > 17 ? 0 : vdd}
VTB18  tb18   0  {code > 18 ? 0 : vdd}
VTB19  tb19   0  {code > 19 ? 0 : vdd}
VTB20  tb20   0  {code > 20 ? 0 : vdd}
VTB21  tb21   0  {code > 21 ? 0 : vdd}
VTB22  tb22   0  {code > 22 ? 0 : vdd}
VTB23  tb23   0  {code > 23 ? 0 : vdd}
VTB24  tb24   0  {code > 24 ? 0 : vdd}
VTB25  tb25   0  {code > 25 ? 0 : vdd}
VTB26  tb26   0  {code > 26 ? 0 : vdd}
VTB27  tb27   0  {code > 27 ? 0 : vdd}
VTB28  tb28   0  {code > 28 ? 0 : vdd}
VTB29  tb29   0  {code > 29 ? 0 : vdd}
VTB30  tb30   0  {code > 30 ? 0 : vdd}
VTB31  tb31   0  {code > 31 ? 0 : vdd}
VTB32  tb32   0  {code > 32 ? 0 : vdd}
VTB33  tb33   0  {code > 33 ? 0 : vdd}
VTB34  tb34   0  {code > 34 ? 0 : vdd}
VTB35  tb35   0  {code > 35 ? 0 : vdd}
VTB36  tb36   0  {code > 36 ? 0 : vdd}
VTB37  tb37   0  {code > 37 ? 0 : vdd}
VTB38  tb38   0  {code > 38 ? 0 : vdd}
VTB39  tb39   0  {code > 39 ? 0 : vdd}
VTB40  tb40   0  {code > 40 ? 0 : vdd}
VTB41  tb41   0  {code > 41 ? 0 : vdd}
VTB42  tb42   0  {code > 42 ? 0 : vdd}
VTB43  tb43   0  {code > 43 ? 0 : vdd}
VTB44  tb44   0  {code > 44 ? 0 : vdd}
VTB45  tb45   0  {code > 45 ? 0 : vdd}
VTB46  tb46   0  {code > 46 ? 0 : vdd}
VTB47  tb47   0  {code > 47 ? 0 : vdd}
VTB48  tb48   0  {code > 48 ? 0 : vdd}
VTB49  tb49   0  {code > 49 ? 0 : vdd}
VTB50  tb50   0  {code > 50 ? 0 : vdd}
VTB51  tb51   0  {code > 51 ? 0 : vdd}
VTB52  tb52   0  {code > 52 ? 0 : vdd}
VTB53  tb53   0  {code > 53 ? 0 : vdd}
VTB54  tb54   0  {code > 54 ? 0 : vdd}
VTB55  tb55   0  {code > 55 ? 0 : vdd}
VTB56  tb56   0  {code > 56 ? 0 : vdd}
VTB57  tb57   0  {code > 57 ? 0 : vdd}
VTB58  tb58   0  {code > 58 ? 0 : vdd}
VTB59  tb59   0  {code > 59 ? 0 : vdd}
VTB60  tb60   0  {code > 60 ? 0 : vdd}
VTB61  tb61   0  {code > 61 ? 0 : vdd}
VTB62  tb62   0  {code > 62 ? 0 : vdd}

* ----------------------------------------------------------------------------
* Delay line and its loads
* ----------------------------------------------------------------------------

XDL    dlin
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17
+ tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33
+ tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49
+ tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62
+ out outb vdddl 0 delay_line

* Clock pins on each phase: 8 slicers at 10 fF and 8 deserialisers at 5 fF.
* OUT also drives div4, whose output carries 16 deserialiser pins.
CSPA   out    0      120f
CSPB   outb   0      120f
XDIV   out rstb clkdiv vdddv 0 div4
CDIV   clkdiv 0      80f

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* Each code measures the strobe edge that the source launches at the start
* of its fourth period, because the line leaves its operating point over the
* first three edges (the second edge read 10 ps long at ss, 0 C and code 63).
* The edge is followed through every second loaded stage and the splitter,
* each tap taking its first crossing after the tap before, and a hop longer
* than half a strobe period fails the code. Edges are therefore paired by
* time however many periods the line holds. A measure that finds nothing
* fails the code, and a failed code fails every figure.
*
* KLU finds the operating point at every code at ss, 0 C, where the default
* solver failed at five codes on the line's high-impedance idle watchers.
.options klu
.control
set noaskquit
op
let vh = v(vdda)/2
set vhalf = "$&vh"
let vs = v(vdddl)
set vsup = "$&vs"
let vq = v(vdddl)/2
set qhalf = "$&vq"
set launch = 5.1875e-9
set halfper = 781.25e-12
setplot new
set home = $curplot
let per = 2*781.25e-12
let rise = vector(64)
let fall = vector(64)
let dcd = vector(64)
let energy = vector(64)
let failed_codes = 0
let hop_max_ps = 0
let code = 0
while code < 64
  alterparam code = $&code
  set codenum = "$&code"
  reset
  tran 5p 12n
  let bad = 0

  * launched edges
  let tpad = -1
  let tin = -1
  let tinf = -1
  meas tran tpad WHEN v(pad)=$vhalf RISE=1 FROM=$launch
  meas tran tin  WHEN v(dlin)=$vhalf RISE=1 FROM=$launch
  meas tran tinf WHEN v(dlin)=$vhalf FALL=1 FROM=$&tin
  if min(tpad, min(tin, tinf)) < 0
    let bad = bad + 1
  end

  * A tap that finds nothing stays at -1 and shows as a negative hop.
  let hop_most = 0
  let hop_least = 1

  * rising input edge to OUT
  let tap = tin
  foreach node xdl.n1 xdl.n3 xdl.n5 xdl.n7 xdl.n9 xdl.n11 xdl.n13 xdl.n15 xdl.a1
    let from = tap
    let tap = -1
    meas tran tap WHEN v($node)=$qhalf FALL=1 FROM=$&from
    let hop_most = max(hop_most, tap - from)
    let hop_least = min(hop_least, tap - from)
  end
  let tout = -1
  meas tran tout WHEN v(out)=$qhalf RISE=1 FROM=$&tap
  let hop_most = max(hop_most, tout - tap)
  let hop_least = min(hop_least, tout - tap)

  * falling input edge to OUT, and through b1 to OUTB
  let tap = tinf
  foreach node xdl.n1 xdl.n3 xdl.n5 xdl.n7 xdl.n9 xdl.n11 xdl.n13 xdl.n15
    let from = tap
    let tap = -1
    meas tran tap WHEN v($node)=$qhalf RISE=1 FROM=$&from
    let hop_most = max(hop_most, tap - from)
    let hop_least = min(hop_least, tap - from)
  end
  let n15 = tap
  let ta1 = -1
  let tb1 = -1
  let toutf = -1
  let tbr = -1
  meas tran ta1   WHEN v(xdl.a1)=$qhalf RISE=1 FROM=$&n15
  meas tran tb1   WHEN v(xdl.b1)=$qhalf FALL=1 FROM=$&n15
  meas tran toutf WHEN v(out)=$qhalf FALL=1 FROM=$&ta1
  meas tran tbr   WHEN v(outb)=$qhalf RISE=1 FROM=$&tb1
  let hops = vector(4)
  let hops[0] = ta1 - n15
  let hops[1] = tb1 - n15
  let hops[2] = toutf - ta1
  let hops[3] = tbr - tb1
  let hop_most = max(hop_most, vecmax(hops))
  let hop_least = min(hop_least, vecmin(hops))
  if hop_least < 0
    let bad = bad + 1
  end
  if hop_most > $halfper
    let bad = bad + 1
  end

  * The spine's idle dummy lets go only after the first OUT edge (5.65 ns at
  * ss, 0 C and code 63), so the charge is taken from one period after the
  * measured edge, and the two periods must agree within 2 %.
  let tq0 = tin + 1.5625e-9
  let tq1 = tin + 2*1.5625e-9
  let tq2 = tin + 3*1.5625e-9
  let qa = 1
  let qb = 1
  meas tran qa INTEG i(VREG) FROM=$&tq0 TO=$&tq1
  meas tran qb INTEG i(VREG) FROM=$&tq1 TO=$&tq2
  let qdl = qa + qb
  if max(qa, qb) > 0
    let bad = bad + 1
  end
  if abs(qa - qb) > 0.01*abs(qdl)
    let bad = bad + 1
    echo code $codenum: VREG charge still moving between periods
  end

  set codebad = "$&bad"
  let hop_ps = hop_most*1e12
  set hop = "$&hop_ps"
  set run = $curplot
  setplot $home
  let r = {$run}.tout - {$run}.tin
  let f = {$run}.toutf - {$run}.tinf
  let rise[code] = r
  let fall[code] = f
  let dcd[code] = {$run}.tbr - {$run}.tout - per/2
  let energy[code] = -{$run}.qdl*$vsup/2
  let hop_max_ps = max(hop_max_ps, {$run}.hop_ps)
  if code = 0
    let pad2out = r + {$run}.tin - {$run}.tpad
  end
  if $codebad > 0
    let failed_codes = failed_codes + 1
    echo code $&code failed with its longest hop at $hop ps
  else
    let rps = r*1e12
    let fps = f*1e12
    let dps = dcd[code]*1e12
    echo code $&code rise_ps $&rps fall_ps $&fps dcd_ps $&dps hop_ps $hop
  end
  destroy $run
  let code = code + 1
end

* steps over both edges
let steps_r = rise[1,63] - rise[0,62]
let steps_f = fall[1,63] - fall[0,62]
let step_min_ps = min(vecmin(steps_r), vecmin(steps_f))*1e12
let step_max_ps = max(vecmax(steps_r), vecmax(steps_f))*1e12
let range_ps = (rise[63] - rise[0])*1e12
let range_ui = range_ps/781.25
let intrinsic_ps = (rise[0] + fall[0])/2*1e12
let path_ps = pad2out*1e12
let delay_c0_ps = rise[0]*1e12
let delay_c1_ps = rise[1]*1e12
let delay_c31_ps = rise[31]*1e12
let delay_c32_ps = rise[32]*1e12
let delay_c62_ps = rise[62]*1e12
let delay_c63_ps = rise[63]*1e12
let dcd_c0_ps = dcd[0]*1e12
let dcd_c31_ps = dcd[31]*1e12
let dcd_c63_ps = dcd[63]*1e12
let dcd_max_ps = max(abs(vecmax(dcd)), abs(vecmin(dcd)))*1e12
let energy_c0_pj = energy[0]*1e12
let energy_c63_pj = energy[63]*1e12
echo "failed_codes = $&failed_codes"
if failed_codes > 0
  foreach figure step_min_ps step_max_ps range_ps range_ui intrinsic_ps path_ps delay_c0_ps delay_c1_ps delay_c31_ps delay_c32_ps delay_c62_ps delay_c63_ps dcd_c0_ps dcd_c31_ps dcd_c63_ps dcd_max_ps energy_c0_pj energy_c63_pj hop_max_ps
    echo "$figure = failed"
  end
else
  print step_min_ps step_max_ps range_ps range_ui intrinsic_ps path_ps
  print delay_c0_ps delay_c1_ps delay_c31_ps delay_c32_ps delay_c62_ps delay_c63_ps
  print dcd_c0_ps dcd_c31_ps dcd_c63_ps dcd_max_ps energy_c0_pj energy_c63_pj
  print hop_max_ps
end
.endc

.end
