div4 testbench
* ============================================================================
* div4.sp                  divider restart, ratio and t_div bench
* ============================================================================

.param ui     = 781.25p
.param per    = {2*ui}
.param vreg   = 0.95

* two resets, each released in the middle of a low CLK phase
.param trel1  = {1n + 6*per + 1.5*ui}
.param tset2  = {1n + 14*per + 1.5*ui}
.param trel2  = {1n + 20*per + 1.5*ui}

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

VDDA   vdda   0      {vdd}
VDDDV  vdddv  0      {vdd}
VRG    vrg    0      {vreg}

* CLK comes from the spine on VREG and runs through both resets
VCK    cksrc  0      PULSE(0 {vreg} 1n 50p 50p {ui-50p} {per})
RCK    cksrc  clk    100
VRS    rssrc  0      PWL(0 0 {trel1} 0 {trel1+50p} {vdd} {tset2} {vdd} {tset2+50p} 0
+                        {trel2} 0 {trel2+50p} {vdd})
RRS    rssrc  rstb   100

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

XDIV   clk rstb clkdiv vdddv 0 div4

* 16 deserialiser clock pins at 5 fF
CDIV   clkdiv 0      80f

.control
set noaskquit
op
let vh = v(vdda)/2
set vhalf = "$&vh"
let ch = v(vrg)/2
set chalf = "$&ch"
tran 1p 56n 0 2p

let per_s = 1.5625e-9
let rel1  = 1n + 6.75*per_s
let set2  = 1n + 14.75*per_s
let rel2  = 1n + 20.75*per_s

* ----------------------------------------------------------------------------
* Held low through each reset, once the synchroniser has passed it on
* ----------------------------------------------------------------------------

meas tran reset1_max MAX v(clkdiv) FROM=5n TO=$&rel1
let hold2 = set2 + 4*per_s
meas tran reset2_max MAX v(clkdiv) FROM=$&hold2 TO=$&rel2

* ----------------------------------------------------------------------------
* Restart after each release
* ----------------------------------------------------------------------------

meas tran tfirst1 WHEN v(clkdiv)=$vhalf RISE=1 FROM=$&rel1
meas tran tfirst2 WHEN v(clkdiv)=$vhalf RISE=1 FROM=$&rel2
let edges_to_first1 = floor((tfirst1 - rel1)/per_s) + 1
let edges_to_first2 = floor((tfirst2 - rel2)/per_s) + 1

* division and duty cycle after the second release
meas tran tr2 WHEN v(clkdiv)=$vhalf RISE=2 FROM=$&rel2
meas tran tf2 WHEN v(clkdiv)=$vhalf FALL=1 FROM=$&tr2
meas tran tr3 WHEN v(clkdiv)=$vhalf RISE=3 FROM=$&rel2
let div_ratio = (tr3 - tr2)/per_s
let duty_pct = 100*(tf2 - tr2)/(tr3 - tr2)

* t_div on both output edges, from the CLK edge just before each
meas tran tck0 WHEN v(clk)=$chalf RISE=1
let nr = floor((tr2 - tck0)/per_s) + 1
meas tran tckr WHEN v(clk)=$chalf RISE=$&nr
let nf = floor((tf2 - tck0)/per_s) + 1
meas tran tckf WHEN v(clk)=$chalf RISE=$&nf
let t_div_rise_ps = (tr2 - tckr)*1e12
let t_div_fall_ps = (tf2 - tckf)*1e12

* energy per CLK cycle over four cycles
meas tran qdv INTEG i(VDDDV) FROM=$&tr2 TO=$&tr3
let energy_pj = -qdv*v(vdda)[0]/4*1e12

* A reset counts as released when CLKDIV was low through it and rose within
* eight CLK periods of the release
let restarts = 0
if reset1_max < 0.1*v(vdda)[0]
  if edges_to_first1 <= 8
    let restarts = restarts + 1
  end
end
if reset2_max < 0.1*v(vdda)[0]
  if edges_to_first2 <= 8
    let restarts = restarts + 1
  end
end
print restarts edges_to_first1 edges_to_first2 div_ratio duty_pct t_div_rise_ps t_div_fall_ps energy_pj
.endc

.end
