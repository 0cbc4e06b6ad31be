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
.subckt pw_ring_bank N PW0 PW1 PW2 PWB0 PWB1 PWB2 VDD VSS
XN0  PWB0 N    PWB0 VSS  sg13_lv_nmos w=0.15u l=2u m=1
XP0  PW0  N    PW0  VDD  sg13_lv_pmos w=0.15u l=2u m=1
XN1  PWB1 N    PWB1 VSS  sg13_lv_nmos w=0.15u l=2u m=2
XP1  PW1  N    PW1  VDD  sg13_lv_pmos w=0.15u l=2u m=2
XN2  PWB2 N    PWB2 VSS  sg13_lv_nmos w=0.15u l=2u m=4
XP2  PW2  N    PW2  VDD  sg13_lv_pmos w=0.15u l=2u m=4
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
* The two loaded stages copy recpulse_edge (XI3, XI4 and their banks), so the
* ring period tracks the switched part of the window at every corner and code.
.subckt pw_ring EN PW0 PW1 PW2 OUT VDD VSS

* code lines
XIP0 PW0  PWB0 VDD VSS pw_ring_inv
XIP1 PW1  PWB1 VDD VSS pw_ring_inv
XIP2 PW2  PWB2 VDD VSS pw_ring_inv

* ring, held with r0 high while EN is low
XN0  r0   EN   n0   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XN1  n0   r2   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XP0  r0   EN   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP1  r0   r2   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XI1  r0   r1   VDD VSS pw_ring_inv wn=0.5u wp=1.5u
XB1  r1   PW0 PW1 PW2 PWB0 PWB1 PWB2 VDD VSS pw_ring_bank
XI2  r1   r2   VDD VSS pw_ring_inv wn=0.5u wp=1.5u
XB2  r2   PW0 PW1 PW2 PWB0 PWB1 PWB2 VDD VSS pw_ring_bank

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
