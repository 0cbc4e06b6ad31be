* ============================================================================
* strobe_standin.sp        kit-free stand-in for the strobe bench
* ============================================================================

* The far pad is a triangle about mean, and the receiver a tanh comparator
* whose threshold sits offset plus step times the trim code above VMID, so
* the duty-cycle error at every code has a closed form. The stand-in reads
* VSTB in the DC sweeps and the triangle in the transients. The select source
* is needed because ngspice hands a DC sweep's value to B sources as time.

VDDRX  vddrx  0      {vdd}
VREG   vreg   0      0.95

VT0    t0     0      0
VT1    t1     0      0
VT2    t2     0      0
VT3    t3     0      0
VT4    t4     0      0

VSTB   stbs   0      PULSE({vdd} 0 0.2n 50p 50p 731.25p 1562.5p)
VTRI   tri    0      PWL(0 {mean-amp} 781.25p {mean+amp} 1562.5p {mean-amp}) r=0
VSEL   sel    0      PWL(0 0 1p 1)
BFAR   far    0      V = v(sel) > 0.5 ? v(tri) : v(stbs)

* VMID through the tap resistance, with a load that pulls it towards VDD/2
VMS    vms    0      {vdd/2}
RMS    vms    vmid   2.2k
CMID   vmid   0      1.9p
VHALF  half   0      {vdd/2}
RLOAD  vmid   half   9.45k

BTH    th     0      V = v(vmid) + offset + step*(v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) - 16*v(t4))/{vdd}
BRX    rxout  0      V = live*{vdd}*0.5*(1 + tanh((v(far) - v(th))/width))
BRXL   rxl    0      V = 0.95 - 0.95*v(rxout)/{vdd}
