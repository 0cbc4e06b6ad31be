* ============================================================================
* pw_ring.spice            recpulse delay replica ring with divide by 16
* ============================================================================

.subckt pw_ring_inv A Y VDD VSS wn=0.15u wp=0.3u l=0.13u
XN0  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l={l}
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l={l}
.ends pw_ring_inv

* ----------------------------------------------------------------------------
* Gates and switched load, as in recpulse
* ----------------------------------------------------------------------------
.subckt pw_ring_nand2 A B Y VDD VSS wn=0.3u wp=0.3u
XN0  Y    A    n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  n0   B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  Y    B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends pw_ring_nand2

.subckt pw_ring_bank N PW0 PW1 PW2 VSS
XS0  x0   PW0  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u m=1
XS1  x1   PW1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u m=2
XS2  x2   PW2  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u m=4
XC0  x0   N    cap_cmim w=1.14u l=1.54u
XC1  x1   N    cap_cmim w=1.14u l=3.08u
XC2  x2   N    cap_cmim w=1.14u l=6.16u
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
* The ring copies the stages that set recpulse's window: the launch gate,
* the loaded pair with its banks, the sharpening pair and the closing gap,
* each with the load it drives in recpulse. The merge and output gates enter
* the window only as the difference of their two edges, so they are left
* out. Every stage passes both edges, and the period is close to two windows
* at every code and corner.
.subckt pw_ring EN PW0 PW1 PW2 OUT VDD VSS

* launch, held with r0 high while EN is low
XL   EN   c4   r0   VDD VSS pw_ring_nand2

* switched-load delay
XI1  r0   c1   VDD VSS pw_ring_inv
XB1  c1   PW0 PW1 PW2 VSS pw_ring_bank
XI2  c1   c2   VDD VSS pw_ring_inv
XB2  c2   PW0 PW1 PW2 VSS pw_ring_bank

* sharpen
XI3  c2   c3   VDD VSS pw_ring_inv wn=0.3u wp=0.6u
XI4  c3   c4   VDD VSS pw_ring_inv wn=0.3u wp=0.6u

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
