* ============================================================================
* pw_ring.spice            recpulse delay replica ring with divide by 16
* ============================================================================

.subckt pw_ring_inv A Y VDD VSS wn=0.15u wp=0.3u
XN0  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends pw_ring_inv

* ----------------------------------------------------------------------------
* Switched load, as in recpulse
* ----------------------------------------------------------------------------
.subckt pw_ring_bank N PW0 PW1 PW2 VSS
XS0  N    PW0  x0   VSS  sg13_lv_nmos w=0.6u l=0.13u m=1
XC0  VSS  x0   VSS  VSS  sg13_lv_nmos w=1u   l=2u    m=1
XS1  N    PW1  x1   VSS  sg13_lv_nmos w=0.6u l=0.13u m=2
XC1  VSS  x1   VSS  VSS  sg13_lv_nmos w=1u   l=2u    m=2
XS2  N    PW2  x2   VSS  sg13_lv_nmos w=0.6u l=0.13u m=4
XC2  VSS  x2   VSS  VSS  sg13_lv_nmos w=1u   l=2u    m=4
.ends pw_ring_bank

* ----------------------------------------------------------------------------
* Toggle flip-flop, Q changes on every rising edge of CK
* ----------------------------------------------------------------------------
.subckt pw_ring_tff CK Q VDD VSS
XIC  CK   ckb  VDD VSS pw_ring_inv
XIQ  Q    qb   VDD VSS pw_ring_inv

* master, transparent while CK is low
XNM0 qb   ckb  m    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XPM0 qb   CK   m    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XIM  m    mb   VDD VSS pw_ring_inv
XIMK mb   mk   VDD VSS pw_ring_inv
XNM1 mk   CK   m    VSS  sg13_lv_nmos w=0.15u l=0.13u
XPM1 mk   ckb  m    VDD  sg13_lv_pmos w=0.15u l=0.13u

* slave, transparent while CK is high
XNS0 mb   CK   s    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XPS0 mb   ckb  s    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XIS  s    Q    VDD VSS pw_ring_inv wn=0.3u wp=0.6u
XISK Q    sk   VDD VSS pw_ring_inv
XNS1 sk   ckb  s    VSS  sg13_lv_nmos w=0.15u l=0.13u
XPS1 sk   CK   s    VDD  sg13_lv_pmos w=0.15u l=0.13u
.ends pw_ring_tff

* ----------------------------------------------------------------------------
* Ring and divider
* ----------------------------------------------------------------------------
* XI1 to XI5 copy recpulse_edge's XI3 to XI7, so the ring period tracks the
* switched part of the window at every corner and code. XI6 only makes the
* loop odd. A shorter loop left the loaded nodes short of a full swing, and
* the ring stalled or took several cycles to settle at long codes.
.subckt pw_ring EN PW0 PW1 PW2 OUT VDD VSS

* ring, held with r0 high while EN is low
XN0  r0   EN   n0   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XN1  n0   r6   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XP0  r0   EN   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP1  r0   r6   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XI1  r0   r1   VDD VSS pw_ring_inv wn=1u   wp=1u
XB1  r1   PW0 PW1 PW2 VSS pw_ring_bank
XI2  r1   r2   VDD VSS pw_ring_inv wn=0.5u wp=1.5u
XB2  r2   PW0 PW1 PW2 VSS pw_ring_bank
XI3  r2   r3   VDD VSS pw_ring_inv wn=0.8u wp=0.7u
XI4  r3   r4   VDD VSS pw_ring_inv wn=0.4u wp=0.8u
XI5  r4   r5   VDD VSS pw_ring_inv wn=0.4u wp=0.8u
XI6  r5   r6   VDD VSS pw_ring_inv wn=0.4u wp=0.8u

* divide by 16
XIB  r0   ck0  VDD VSS pw_ring_inv wn=0.3u wp=0.6u
XT0  ck0  q0   VDD VSS pw_ring_tff
XT1  q0   q1   VDD VSS pw_ring_tff
XT2  q1   q2   VDD VSS pw_ring_tff
XT3  q2   q3   VDD VSS pw_ring_tff
XIO  q3   OUT  VDD VSS pw_ring_inv wn=0.6u wp=1.2u

* route to the logic, estimated from the floorplan
COUT OUT  VSS  10f
.ends pw_ring
