div4 testbench
* ============================================================================
* div4.sp                  divider reset, ratio and t_div bench
* ============================================================================

.param ui     = 781.25p
.param per    = {2*ui}
.param trel   = {6*per + 1.5*ui}
.param vreg   = 0.95

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

VDDA   vdda   0      {vdd}
VDDDV  vdddv  0      {vdd}
VRG    vrg    0      {vreg}

* CLK comes from the spine on VREG. RSTB is released in the middle of a low
* CLK phase, away from any rising edge.
VCK    cksrc  0      PULSE(0 {vreg} 1n 50p 50p {ui-50p} {per})
RCK    cksrc  clk    100
VRS    rssrc  0      PWL(0 0 {1n+trel} 0 {1n+trel+50p} {vdd})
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
tran 1p 30n 0 2p

* reset holds CLKDIV low
meas tran reset_max MAX v(clkdiv) FROM=4n TO=7.5n

* count the CLK rising edges from the release to the first CLKDIV edge
meas tran tfirst WHEN v(clkdiv)=$vhalf RISE=1
meas tran tck0   WHEN v(clk)=$chalf RISE=1
let per_s = 1.5625e-9
let nrel = floor((tfirst - tck0)/per_s) + 1
meas tran tckr WHEN v(clk)=$chalf RISE=$&nrel
let release = 1n + 6*per_s + 0.75*per_s
let edges_to_first = floor((tfirst - release)/per_s) + 1

* division and duty cycle
meas tran tr2 WHEN v(clkdiv)=$vhalf RISE=2
meas tran tf2 WHEN v(clkdiv)=$vhalf FALL=1 FROM=$&tr2
meas tran tr3 WHEN v(clkdiv)=$vhalf RISE=3
let div_ratio = (tr3 - tr2)/per_s
let duty_pct = 100*(tf2 - tr2)/(tr3 - tr2)

* t_div on both output edges
let nf = floor((tf2 - tck0)/per_s) + 1
meas tran tckf WHEN v(clk)=$chalf RISE=$&nf
let t_div_rise_ps = (tfirst - tckr)*1e12
let t_div_fall_ps = (tf2 - tckf)*1e12

* energy per CLK cycle over four cycles
meas tran qdv INTEG i(VDDDV) FROM=$&tr2 TO=$&tr3
let energy_pj = -qdv*v(vdda)[0]/4*1e12

let reset_low = 0
if reset_max < 0.1*v(vdda)[0]
  let reset_low = 1
end
print reset_low edges_to_first div_ratio duty_pct t_div_rise_ps t_div_fall_ps energy_pj
.endc

.end
