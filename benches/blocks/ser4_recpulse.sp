ser4 and recpulse block testbench
* ============================================================================
* ser4_recpulse.sp         serialiser and recycle-pulse block testbench
* ============================================================================

.param ui     = 781.25p
.param tck    = {4*ui}
.param tedge  = 50p
.param t0     = 1n
.param tshift = 0
.param code   = 2
.param rec    = 1
.param oe     = 1

.param pw0 = {code - 2*floor(code/2)}
.param pw1 = {floor(code/2) - 2*floor(code/4)}
.param pw2 = {floor(code/4) - 2*floor(code/8)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSER   vdd_ser  0  {vdd}
VREP   vdd_rep  0  {vdd}
VDRV   vdd_drv  0  {vdd}
VPRE   vdd_pre  0  {vdd}
VSW    vdd_sw   0  {vdd}

VPW0   pw0      0  {pw0*vdd}
VPW1   pw1      0  {pw1*vdd}
VPW2   pw2      0  {pw2*vdd}
VREC   rec      0  {rec*vdd}
VOE    oe       0  {oe*vdd}

* ----------------------------------------------------------------------------
* Quarter-rate phases through 100 ohm
* ----------------------------------------------------------------------------

* CK0 rises (50 % point) at t0 + k*tck, each later phase one UI after the
* previous one. CK180 and CK270 start high so that every pair is
* complementary from time zero.
VCK0   ck0_s    0  PULSE(0 {vdd} {t0-tedge/2}      {tedge} {tedge} {tck/2-tedge} {tck})
VCK90  ck90_s   0  PULSE(0 {vdd} {t0+ui-tedge/2}   {tedge} {tedge} {tck/2-tedge} {tck})
VCK180 ck180_s  0  PULSE({vdd} 0 {t0-tedge/2}      {tedge} {tedge} {tck/2-tedge} {tck})
VCK270 ck270_s  0  PULSE({vdd} 0 {t0+ui-tedge/2}   {tedge} {tedge} {tck/2-tedge} {tck})
RCK0   ck0_s    ck0    100
RCK90  ck90_s   ck90   100
RCK180 ck180_s  ck180  100
RCK270 ck270_s  ck270  100

* ----------------------------------------------------------------------------
* Data through 100 ohm
* ----------------------------------------------------------------------------

* The 32-bit PRBS5 word (1111 1000 1101 1101 0100 0010 0101 1000, with a
* zero added) is preceded by its last 8 bits, so that the checked word
* starts from a cyclic history. Each group is launched at a CK0 rising edge.
VD0    d0_s   0      PWL(0n 0  4.1n 0  4.15n {vdd}  19.725n {vdd}  19.775n 0  29.1n 0
+                     29.15n {vdd}) td={tshift}
VD1    d1_s   0      PWL(0n {vdd}  4.1n {vdd}  4.15n 0  7.225n 0  7.275n {vdd}
+                     10.35n {vdd}  10.4n 0  13.475n 0  13.525n {vdd}  22.85n {vdd}
+                     22.9n 0  25.975n 0  26.025n {vdd}  29.1n {vdd}  29.15n 0) td={tshift}
VD2    d2_s   0      PWL(0n 0  7.225n 0  7.275n {vdd}  10.35n {vdd}  10.4n 0  22.85n 0
+                     22.9n {vdd}  25.975n {vdd}  26.025n 0) td={tshift}
VD3    d3_s   0      PWL(0n {vdd}  4.1n {vdd}  4.15n 0  7.225n 0  7.275n {vdd}
+                     10.35n {vdd}  10.4n 0  13.475n 0  13.525n {vdd}  19.725n {vdd}
+                     19.775n 0  25.975n 0  26.025n {vdd}  29.1n {vdd}  29.15n 0) td={tshift}
RD0    d0_s     d0     100
RD1    d1_s     d1     100
RD2    d2_s     d2     100
RD3    d3_s     d3     100

* ----------------------------------------------------------------------------
* Devices under test and loads
* ----------------------------------------------------------------------------

XSER   d0 d1 d2 d3 ck0 ck90 ck180 ck270 dcur dnxt vdd_ser 0 ser4

XREP   dcur dnxt ck0 ck90 ck180 ck270 pw0 pw1 pw2 rec oe up dn swn swpb vdd_rep 0 recpulse

XDRV   up dn swn swpb pad vdd_drv vdd_pre vdd_sw 0 dq_driver
CPAD   pad      0  1.5p                           $ stand-in for the pad, bump and line

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

.control
set noaskquit
setplot const
let ui = 781.25e-12
let tck = 4*ui
let t0 = 1e-9
let tb = t0 + 3*tck
let slot = 2*ui
let nbits = 32
let bits = vector(32)
compose bits values 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0 0

* Every edge of a transition is looked for from its phase edge on and must
* arrive within two UI, which the next transition of the same direction
* can't reach. An edge outside that slot, out of order, or not found at all
* counts as a missed window, and each time is preset to zero so that a
* failed measure never leaves an earlier transition's value behind.

* ---- window at puln against the code ----------------------------------------
* Each code runs the first 12 bits of the word. Its window is timed at the
* transitions with no other transition within two UI (bits 0, 5 and 8),
* because at the slow process the longer codes merge the windows of
* back-to-back transitions.
let wcode = 0*vector(8)
let code_lost = 0
let k = 0
while k < 8
  alterparam code = $&k
  reset
  tran 5p 20n
  if k eq 0
    set run = $curplot
    let vtmp = v(vdd_ser)[0]
    set vddtxt = "$&vtmp"
    setplot const
    let vdd = $vddtxt
    let vh = vdd/2
    let vlo = 0.1*vdd
    let vhi = 0.9*vdd
    set vh = "$&vh"
    set vlo = "$&vlo"
    set vhi = "$&vhi"
    setplot $run
  end
  let pw_sum = 0
  let np = 0
  let n = 0
  while n < 12
    let m = n - 1
    let mm = n - 2
    if m < 0
      let m = m + nbits
    end
    if mm < 0
      let mm = mm + nbits
    end
    let ta = tb + n*ui
    if (bits[n] ne bits[m]) and (bits[m] eq bits[mm]) and (bits[n+1] eq bits[n])
      let p_open = 0
      let p_close = 0
      meas tran p_open  when v(xrep.puln)=$vh fall=1 td=$&ta
      meas tran p_close when v(xrep.puln)=$vh rise=1 td=$&p_open
      if (p_open gt ta) and (p_close gt p_open) and (p_close lt ta + slot)
        let pw_sum = pw_sum + p_close - p_open
        let np = np + 1
      else
        let code_lost = code_lost + 1
      end
    end
    let n = n + 1
  end
  if np gt 0
    let wcode[k] = pw_sum/np*1e12
  end
  let k = k + 1
end

* every code must lengthen the window
setplot const
let code_steps_short = 0
let k = 1
while k < 8
  let km = k - 1
  if wcode[k] - wcode[km] lt 10
    let code_steps_short = code_steps_short + 1
  end
  let k = k + 1
end
let w0 = wcode[0]
let w1 = wcode[1]
let w2 = wcode[2]
let w3 = wcode[3]
let w4 = wcode[4]
let w5 = wcode[5]
let w6 = wcode[6]
let w7 = wcode[7]

* The logic takes the PW code whose pw_ring count lies nearest its target,
* the count of code 2 at tt, and the ring copies the window path. The checks
* below therefore run at the code whose window at puln lies nearest tt's at
* code 2 (408 ps), a tie keeping the longer code. At the slow process code 2
* itself runs each window into the next UI.
let target_ps = 408
let pw_code = 0
let best = 1e6
let k = 0
while k < 8
  let dist = abs(wcode[k] - target_ps)
  if dist le best
    let best = dist
    let pw_code = k
  end
  let k = k + 1
end

echo "window_puln_code0_ps = $&w0"
echo "window_puln_code1_ps = $&w1"
echo "window_puln_code2_ps = $&w2"
echo "window_puln_code3_ps = $&w3"
echo "window_puln_code4_ps = $&w4"
echo "window_puln_code5_ps = $&w5"
echo "window_puln_code6_ps = $&w6"
echo "window_puln_code7_ps = $&w7"
echo "code_steps_short = $&code_steps_short"
echo "code_windows_missed = $&code_lost"
echo "pw_code = $&pw_code"

* ---- recycling on, PW at the corner's code ----------------------------------
alterparam code = $&pw_code
reset
tran 2p 36n

* serialiser, bit centres
let errors_cur = 0
let errors_nxt = 0
let n = 0
while n < nbits
  let tc = tb + n*ui + 0.6*ui
  let tn = tb + n*ui - 0.4*ui
  meas tran vcur find v(dcur) at=$&tc
  meas tran vnxt find v(dnxt) at=$&tn
  let b = bits[n]
  let errors_cur = errors_cur + ((vcur gt vh) ne b)
  let errors_nxt = errors_nxt + ((vnxt gt vh) ne b)
  let n = n + 1
end

* largest glitch on DCUR where the bit repeats
let glitch = 0
let n = 0
while n < nbits
  let m = n - 1
  if m < 0
    let m = nbits - 1
  end
  if bits[n] eq bits[m]
    let ta = tb + n*ui - 0.3*ui
    let tz = tb + n*ui + 0.5*ui
    meas tran lo min v(dcur) from=$&ta to=$&tz
    meas tran hi max v(dcur) from=$&ta to=$&tz
    if bits[n] eq 1
      let dev = vdd - lo
    else
      let dev = hi
    end
    if dev gt glitch
      let glitch = dev
    end
  end
  let n = n + 1
end

* window, switch pulse and gaps at the gates at every transition, quiet
* outputs elsewhere
* Every edge is taken at its 10 % point from the off rail, as the driver
* bench takes it. At tt a window at the gates ends about 0.92 ns after its
* phase edge and puln falls about 0.16 ns after the next one, so the quiet
* check runs from 0.8 to 1.1 UI after the edge, which leaves room for the
* later tail at ss and the earlier opening at ff. Where a transition follows
* one a UI earlier, its output device must turn off after the previous
* window has turned it on, and the time between is the drive of that bit.
let wmin = 1
let wmax = 0
let pmin = 1
let pmax = 0
let g1min = 1
let g2min = 1
let dmin = 1
let lat_sum = 0
let cq_sum = 0
let wr_sum = 0
let wf_sum = 0
let pr_sum = 0
let pf_sum = 0
let nr = 0
let nf = 0
let lost = 0
let n_prev = -2
let on_prev = 0
let spurious = 0
let n = 0
while n < nbits
  let m = n - 1
  if m < 0
    let m = nbits - 1
  end
  let ta = tb + n*ui
  let tq = ta + 0.8*ui
  let tz = ta + 1.1*ui
  if bits[n] ne bits[m]
    let e_off = 0
    let e_s1 = 0
    let e_s2 = 0
    let e_on = 0
    let e_cur = 0
    if bits[n] eq 1
      meas tran e_off when v(xdrv.ng)=$vlo fall=1 td=$&ta
      meas tran e_s1  when v(xdrv.sn)=$vlo rise=1 td=$&e_off
      meas tran e_s2  when v(xdrv.sn)=$vlo fall=1 td=$&e_s1
      meas tran e_on  when v(xdrv.pg)=$vhi fall=1 td=$&e_off
    else
      meas tran e_off when v(xdrv.pg)=$vhi rise=1 td=$&ta
      meas tran e_s1  when v(xdrv.sp)=$vhi fall=1 td=$&e_off
      meas tran e_s2  when v(xdrv.sp)=$vhi rise=1 td=$&e_s1
      meas tran e_on  when v(xdrv.ng)=$vlo rise=1 td=$&e_off
    end
    meas tran e_cur when v(dcur)=$vh cross=1 td=$&ta
    let paired = 0
    if (e_off gt ta) and (e_s1 gt e_off) and (e_s2 gt e_s1) and (e_on gt e_off) and (e_s2 lt ta + slot) and (e_on lt ta + slot)
      let paired = 1
    end
    if (n_prev eq n - 1) and (e_off le on_prev)
      let paired = 0
    end
    if (e_cur le ta) or (e_cur ge ta + ui)
      let errors_cur = errors_cur + 1
      let paired = 0
    end
    if paired eq 1
      if bits[n] eq 1
        let wr_sum = wr_sum + e_on - e_off
        let pr_sum = pr_sum + e_s2 - e_s1
        let nr = nr + 1
      else
        let wf_sum = wf_sum + e_on - e_off
        let pf_sum = pf_sum + e_s2 - e_s1
        let nf = nf + 1
      end
      let cq_sum = cq_sum + e_cur - ta
      let lat_sum = lat_sum + e_on - ta
      let w = e_on - e_off
      let p = e_s2 - e_s1
      let g1 = e_s1 - e_off
      let g2 = e_on - e_s2
      if w lt wmin
        let wmin = w
      end
      if w gt wmax
        let wmax = w
      end
      if p lt pmin
        let pmin = p
      end
      if p gt pmax
        let pmax = p
      end
      if g1 lt g1min
        let g1min = g1
      end
      if g2 lt g2min
        let g2min = g2
      end
      if n_prev eq n - 1
        let drive = e_off - on_prev
        if drive lt dmin
          let dmin = drive
        end
      end
      let n_prev = n
      let on_prev = e_on
    else
      let lost = lost + 1
      let n_prev = -2
    end
  else
    meas tran sn_hi max v(swn) from=$&tq to=$&tz
    meas tran sp_lo min v(swpb) from=$&tq to=$&tz
    if bits[n] eq 1
      meas tran on_lo min v(up) from=$&tq to=$&tz
      meas tran off_hi max v(dn) from=$&tq to=$&tz
    else
      meas tran on_lo min v(dn) from=$&tq to=$&tz
      meas tran off_hi max v(up) from=$&tq to=$&tz
    end
    if (sn_hi gt 0.1*vdd) or (sp_lo lt 0.9*vdd) or (on_lo lt 0.9*vdd) or (off_hi gt 0.1*vdd)
      let spurious = spurious + 1
    end
  end
  let n = n + 1
end
let transitions = nr + nf
if nr eq 0
  let nr = 1
end
if nf eq 0
  let nf = 1
end
let paired_all = transitions
if paired_all eq 0
  let paired_all = 1
end
let dcur_delay_ps = cq_sum/paired_all*1e12
let latency_ps = lat_sum/paired_all*1e12

* window at puln: one launch at every transition, none elsewhere
* A launch that starts later than 0.6 UI after its phase edge is counted as
* missed, because the output gates would then cut into the next bit. Where
* the bit repeats, puln must stay high from 0.3 to 0.8 UI after the edge,
* clear of the previous window's tail at ss.
let missed = 0
let launched_spurious = 0
let pw_sum = 0
let pwmin = 1
let pwmax = 0
let np = 0
let n = 0
while n < nbits
  let m = n - 1
  if m < 0
    let m = nbits - 1
  end
  let ta = tb + n*ui
  if bits[n] ne bits[m]
    let p_open = 0
    let p_close = 0
    meas tran p_open  when v(xrep.puln)=$vh fall=1 td=$&ta
    meas tran p_close when v(xrep.puln)=$vh rise=1 td=$&p_open
    if (p_open gt ta) and (p_open lt ta + 0.6*ui) and (p_close gt p_open) and (p_close lt ta + slot)
      let pw = p_close - p_open
      let pw_sum = pw_sum + pw
      let np = np + 1
      if pw lt pwmin
        let pwmin = pw
      end
      if pw gt pwmax
        let pwmax = pw
      end
    else
      let missed = missed + 1
    end
  else
    let tq = ta + 0.3*ui
    let tz = ta + 0.8*ui
    meas tran p_quiet min v(xrep.puln) from=$&tq to=$&tz
    if p_quiet lt vh
      let launched_spurious = launched_spurious + 1
    end
  end
  let n = n + 1
end
if np eq 0
  let np = 1
end
let puln_ps     = pw_sum/np*1e12
let puln_min_ps = pwmin*1e12
let puln_max_ps = pwmax*1e12

* supply energy over the 32 checked bits
let ta = tb + 0.2e-9
let tz = ta + nbits*ui
meas tran q_ser integ i(VSER) from=$&ta to=$&tz
meas tran q_rep integ i(VREP) from=$&ta to=$&tz
* A ramp source takes back on the falling edge what it gave on the rising
* one, so the phase drive is counted as a CMOS buffer would draw it, the
* charge into the phase pins times VDD.
let ick = -i(VCK0)
let qck = ick*(ick gt 0)
let ick = -i(VCK90)
let qck = qck + ick*(ick gt 0)
let ick = -i(VCK180)
let qck = qck + ick*(ick gt 0)
let ick = -i(VCK270)
let qck = qck + ick*(ick gt 0)
meas tran q_ck  integ qck     from=$&ta to=$&tz
let ser4_cell_pj  = -q_ser*vdd/nbits*1e12
let ser4_phase_pj = q_ck*vdd/nbits*1e12
let ser4_pj       = ser4_cell_pj + ser4_phase_pj
let rep_pj        = -q_rep*vdd/nbits*1e12

let w_ps      = 0.5*(wr_sum/nr + wf_sum/nf)*1e12
let p_ps      = 0.5*(pr_sum/nr + pf_sum/nf)*1e12
let wr_ps     = wr_sum/nr*1e12
let wf_ps     = wf_sum/nf*1e12
let pr_ps     = pr_sum/nr*1e12
let pf_ps     = pf_sum/nf*1e12
let wmin_ps   = wmin*1e12
let wmax_ps   = wmax*1e12
let pmin_ps   = pmin*1e12
let pmax_ps   = pmax*1e12
let g1_ps     = g1min*1e12
let g2_ps     = g2min*1e12
let drive_ps  = dmin*1e12
let glitch_mv = glitch*1000

echo "dcur_errors = $&errors_cur"
echo "dnxt_errors = $&errors_nxt"
echo "bits_checked = $&nbits"
echo "dcur_glitch_mv = $&glitch_mv"
echo "transitions = $&transitions"
echo "missed_windows = $&missed"
echo "output_windows_missed = $&lost"
echo "spurious_launches = $&launched_spurious"
echo "spurious_outputs = $&spurious"
echo "window_puln_ps = $&puln_ps"
echo "window_puln_min_ps = $&puln_min_ps"
echo "window_puln_max_ps = $&puln_max_ps"
echo "window_ps = $&w_ps"
echo "window_rise_ps = $&wr_ps"
echo "window_fall_ps = $&wf_ps"
echo "window_min_ps = $&wmin_ps"
echo "window_max_ps = $&wmax_ps"
echo "conduction_ps = $&p_ps"
echo "conduction_sn_ps = $&pr_ps"
echo "conduction_sp_ps = $&pf_ps"
echo "conduction_min_ps = $&pmin_ps"
echo "conduction_max_ps = $&pmax_ps"
echo "gap_open_min_ps = $&g1_ps"
echo "gap_close_min_ps = $&g2_ps"
echo "drive_min_ps = $&drive_ps"
echo "dcur_delay_ps = $&dcur_delay_ps"
echo "window_end_latency_ps = $&latency_ps"
echo "ser4_cell_pj_per_bit = $&ser4_cell_pj"
echo "ser4_phase_pj_per_bit = $&ser4_phase_pj"
echo "ser4_pj_per_bit = $&ser4_pj"
echo "recpulse_pj_per_bit = $&rep_pj"
set window_typ = "$&w_ps"

* ---- recycling off, same pattern --------------------------------------------
alterparam rec = 0
reset
tran 2p 24n
let wr_sum0 = 0
let wf_sum0 = 0
let nr0 = 0
let nf0 = 0
let lost0 = 0
let n_prev = -2
let on_prev = 0
let n = 0
while n < 16
  let m = n - 1
  if m < 0
    let m = nbits - 1
  end
  let ta = tb + n*ui
  if bits[n] ne bits[m]
    let e_off = 0
    let e_on = 0
    if bits[n] eq 1
      meas tran e_off when v(xdrv.ng)=$vlo fall=1 td=$&ta
      meas tran e_on  when v(xdrv.pg)=$vhi fall=1 td=$&e_off
    else
      meas tran e_off when v(xdrv.pg)=$vhi rise=1 td=$&ta
      meas tran e_on  when v(xdrv.ng)=$vlo rise=1 td=$&e_off
    end
    let paired = 0
    if (e_off gt ta) and (e_on gt e_off) and (e_on lt ta + slot)
      let paired = 1
    end
    if (n_prev eq n - 1) and (e_off le on_prev)
      let paired = 0
    end
    if paired eq 1
      if bits[n] eq 1
        let wr_sum0 = wr_sum0 + e_on - e_off
        let nr0 = nr0 + 1
      else
        let wf_sum0 = wf_sum0 + e_on - e_off
        let nf0 = nf0 + 1
      end
      let n_prev = n
      let on_prev = e_on
    else
      let lost0 = lost0 + 1
      let n_prev = -2
    end
  end
  let n = n + 1
end
if nr0 eq 0
  let nr0 = 1
end
if nf0 eq 0
  let nf0 = 1
end
let ta = tb
let tz = tb + 16*ui
meas tran rec0_swn_max  max v(xdrv.sn) from=$&ta to=$&tz
meas tran rec0_swpb_min min v(xdrv.sp) from=$&ta to=$&tz
let ta = tb + 0.2e-9
let tz = ta + 16*ui
meas tran q_rep0 integ i(VREP) from=$&ta to=$&tz
let rep0_pj = -q_rep0*vdd/16*1e12
let w0_ps = 0.5*(wr_sum0/nr0 + wf_sum0/nf0)*1e12
let rec0_shift_ps = w0_ps - $window_typ
let rec0_swn_mv = rec0_swn_max*1000
let rec0_swpb_mv = (vdd - rec0_swpb_min)*1000

echo "rec0_windows_missed = $&lost0"
echo "recpulse_rec0_pj_per_bit = $&rep0_pj"
echo "rec0_window_shift_ps = $&rec0_shift_ps"
echo "rec0_sn_mv = $&rec0_swn_mv"
echo "rec0_sp_drop_mv = $&rec0_swpb_mv"

* ---- output disabled ----------------------------------------------------------
alterparam rec = 1
alterparam oe = 0
reset
tran 2p 16n
let ta = tb
let tz = 16e-9
meas tran oe0_up  max v(up)   from=$&ta to=$&tz
meas tran oe0_dn  max v(dn)   from=$&ta to=$&tz
meas tran oe0_swn max v(swn)  from=$&ta to=$&tz
meas tran oe0_swp min v(swpb) from=$&ta to=$&tz
let oe0_worst_mv = 1000*oe0_up
if oe0_dn gt oe0_up
  let oe0_worst_mv = 1000*oe0_dn
end
if 1000*oe0_swn gt oe0_worst_mv
  let oe0_worst_mv = 1000*oe0_swn
end
if 1000*(vdd - oe0_swp) gt oe0_worst_mv
  let oe0_worst_mv = 1000*(vdd - oe0_swp)
end

echo "oe0_worst_mv = $&oe0_worst_mv"
.endc
.end
