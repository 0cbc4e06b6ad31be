* ============================================================================
* delay_ring.spice         delay_line stage replica ring, divided by 16
* ============================================================================

.subckt delay_ring EN OUT VREG VDD VSS

* ----------------------------------------------------------------------------
* Ring of loaded stages
* ----------------------------------------------------------------------------

* Each stage carries four enabled units, the load of a delay_line stage at
* full code, so the ring period tracks the line's step on VREG.
XG0    EN     r4     r0     VREG   VSS    delay_ring_nand
XS1    r0     r1     VREG   VSS    delay_ring_stage
XS2    r1     r2     VREG   VSS    delay_ring_stage
XS3    r2     r3     VREG   VSS    delay_ring_stage
XS4    r3     r4     VREG   VSS    delay_ring_stage

XL0    r0     VDD    VSS    VREG   VSS    delay_ring_load
XL1    r1     VDD    VSS    VREG   VSS    delay_ring_load
XL2    r2     VDD    VSS    VREG   VSS    delay_ring_load
XL3    r3     VDD    VSS    VREG   VSS    delay_ring_load
XL4    r4     VDD    VSS    VREG   VSS    delay_ring_load

* routes, estimated from the floorplan
CW0    r0     VSS    3f
CW1    r1     VSS    3f
CW2    r2     VSS    3f
CW3    r3     VSS    3f
CW4    r4     VSS    3f

* ----------------------------------------------------------------------------
* Divide by 16
* ----------------------------------------------------------------------------

XMPB   rb     r4     VREG   VREG   sg13_lv_pmos w=0.6u l=0.13u
XMNB   rb     r4     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u

XT0    rb     c1     c1b    VREG   VSS    delay_ring_toggle
XT1    c1     c2     c2b    VREG   VSS    delay_ring_toggle
XT2    c2     c3     c3b    VREG   VSS    delay_ring_toggle
XT3    c3     c4     c4b    VREG   VSS    delay_ring_toggle

* ----------------------------------------------------------------------------
* Level shifter to VDD
* ----------------------------------------------------------------------------

XMN1   x1     c4     VSS    VSS    sg13_lv_nmos w=1u l=0.13u
XMN2   x2     c4b    VSS    VSS    sg13_lv_nmos w=1u l=0.13u
XMP1   x1     x2     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMP2   x2     x1     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMPO   OUT    x1     VDD    VDD    sg13_lv_pmos w=1u l=0.13u
XMNO   OUT    x1     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u

* route to the logic, estimated from the floorplan
CWO    OUT    VSS    10f

.ends delay_ring

* ----------------------------------------------------------------------------
* Private cells
* ----------------------------------------------------------------------------

* replica of the delay_line stage and unit
.subckt delay_ring_stage A Y VDD VSS
XMP    Y      A      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
XMN    Y      A      VSS    VSS    sg13_lv_nmos w=1.25u l=0.13u
.ends delay_ring_stage

.subckt delay_ring_unit N T TB VDD VSS
XMNS   N      T      c      VSS    sg13_lv_nmos w=0.4u l=0.13u
XMPS   N      TB     c      VDD    sg13_lv_pmos w=0.4u l=0.13u
XMT    c      TB     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XC     c      VSS    cap_cmim w=1.55u l=1.55u
.ends delay_ring_unit

* Both NMOS are twice the stage's, so the stack pulls down as one stage does.
.subckt delay_ring_nand A B Y VDD VSS
XMP1   Y      A      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
XMP2   Y      B      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
XMN1   Y      B      x      VSS    sg13_lv_nmos w=2.5u l=0.13u
XMN2   x      A      VSS    VSS    sg13_lv_nmos w=2.5u l=0.13u
.ends delay_ring_nand

.subckt delay_ring_load N T TB VDD VSS
XU0    N      T      TB     VDD    VSS    delay_ring_unit
XU1    N      T      TB     VDD    VSS    delay_ring_unit
XU2    N      T      TB     VDD    VSS    delay_ring_unit
XU3    N      T      TB     VDD    VSS    delay_ring_unit
.ends delay_ring_load

* Master-slave toggle stage on the falling edge of CK, with its own clock
* inverter. Q drives the next stage's clock.
.subckt delay_ring_toggle CK Q QB VDD VSS
XMPC   ckb    CK     VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u
XMNC   ckb    CK     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u

XMP1   m      ckb    QB     VDD    sg13_lv_pmos w=0.6u l=0.13u
XMN1   m      CK     QB     VSS    sg13_lv_nmos w=0.3u l=0.13u
XMP2   mb     m      VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u
XMN2   mb     m      VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMP3   mf     mb     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMN3   mf     mb     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XMP4   m      CK     mf     VDD    sg13_lv_pmos w=0.3u l=0.13u
XMN4   m      ckb    mf     VSS    sg13_lv_nmos w=0.15u l=0.13u

XMP5   s      CK     mb     VDD    sg13_lv_pmos w=0.6u l=0.13u
XMN5   s      ckb    mb     VSS    sg13_lv_nmos w=0.3u l=0.13u
XMP6   Q      s      VDD    VDD    sg13_lv_pmos w=1u l=0.13u
XMN6   Q      s      VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u
XMP7   QB     Q      VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u
XMN7   QB     Q      VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMP8   s      ckb    QB     VDD    sg13_lv_pmos w=0.3u l=0.13u
XMN8   s      CK     QB     VSS    sg13_lv_nmos w=0.15u l=0.13u
.ends delay_ring_toggle
