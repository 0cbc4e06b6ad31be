* ============================================================================
* recpulse.spice           recycle window and switch pulse generator
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt recpulse_inv A Y VDD VSS wn=0.15u wp=0.3u l=0.13u
XN0  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l={l}
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l={l}
.ends recpulse_inv

.subckt recpulse_nand2 A B Y VDD VSS wn=0.3u wp=0.3u
XN0  Y    A    n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  n0   B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  Y    B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends recpulse_nand2

.subckt recpulse_nand3 A B C Y VDD VSS wn=0.45u wp=0.3u
XN0  Y    A    n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  n0   B    n1   VSS  sg13_lv_nmos w={wn} l=0.13u
XN2  n1   C    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  Y    B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP2  Y    C    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends recpulse_nand3

.subckt recpulse_nor2 A B Y VDD VSS wn=0.15u wp=0.6u
XN0  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  Y    B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    p0   VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  p0   B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends recpulse_nor2

* Level latch, transparent while G is high. Y is the inverse of A.
.subckt recpulse_latch A G GB Y YB VDD VSS wn=0.3u wp=0.6u
XN0  n0   A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  Y    G    n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  p0   A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  Y    GB   p0   VDD  sg13_lv_pmos w={wp} l=0.13u
XN2  YB   Y    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XP2  YB   Y    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XN3  n1   YB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XN4  Y    GB   n1   VSS  sg13_lv_nmos w=0.15u l=0.13u
XP3  p1   YB   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u
XP4  Y    G    p1   VDD  sg13_lv_pmos w=0.15u l=0.13u
.ends recpulse_latch

* ----------------------------------------------------------------------------
* Switched load
* ----------------------------------------------------------------------------
* Each unit is a cap_cmim of the kit's least width whose plate an NMOS switch
* grounds. A disabled unit leaves the cap in series with the switch's drain on
* the node. The switched plate is the upper (PLUS) one, because with the lower
* plate there the operating point fails at ss and 0 C.
.subckt recpulse_bank N PW0 PW1 PW2 VSS
XS0  x0   PW0  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u m=1
XS1  x1   PW1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u m=2
XS2  x2   PW2  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u m=4
XC0  x0   N    cap_cmim w=1.14u l=1.54u
XC1  x1   N    cap_cmim w=1.14u l=3.08u
XC2  x2   N    cap_cmim w=1.14u l=6.16u
.ends recpulse_bank

* ----------------------------------------------------------------------------
* Edge chain of one phase
* ----------------------------------------------------------------------------
* The phase's rising edge launches the chain only when the sampled flag ST
* marks a transition at this boundary. ST is sampled by a clocked inverter
* while the delayed phase CKD is low and floats while it is high, for two UI
* at most. The flag can settle as late as the phase edge at ss, so the sample
* closes two long-channel inverters after it, and a late ST delays the launch
* instead of being left between the rails.
.subckt recpulse_edge CK CKD CKBD TB PW0 PW1 PW2 PULB VDD VSS

* transition flag, sampled while CKD is low
XN0  n0   TB   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XN1  st   CKBD n0   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XP0  p0   TB   VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XP1  st   CKD  p0   VDD  sg13_lv_pmos w=0.6u  l=0.13u

* launch
XL   CK   st   lb   VDD VSS recpulse_nand2

* switched-load delay
XI1  lb   c1   VDD VSS recpulse_inv
XB1  c1   PW0 PW1 PW2 VSS recpulse_bank
XI2  c1   c2   VDD VSS recpulse_inv
XB2  c2   PW0 PW1 PW2 VSS recpulse_bank

* sharpen
XI3  c2   c3   VDD VSS recpulse_inv wn=0.3u wp=0.6u
XI4  c3   c4   VDD VSS recpulse_inv wn=0.3u wp=0.6u

XP   CK   st   c4   PULB VDD VSS recpulse_nand3 wn=0.8u wp=0.4u
.ends recpulse_edge

* ----------------------------------------------------------------------------
* Pulse generator
* ----------------------------------------------------------------------------
.subckt recpulse DCUR DNXT CK0 CK90 CK180 CK270 PW0 PW1 PW2 REC OE UP DN SWN SWPB VDD VSS

* static controls
XAEN REC  OE   ENB  VDD VSS recpulse_nand2
XIEN ENB  EN   VDD VSS recpulse_inv

* transition at the coming boundary
XIC  DCUR  dcurb VDD VSS recpulse_inv wn=0.3u wp=0.6u
XIN  DNXT  dnxtb VDD VSS recpulse_inv wn=0.3u wp=0.6u
XAR  dcurb DNXT  riseb VDD VSS recpulse_nand2 wn=0.45u wp=0.45u
XAF  DCUR  dnxtb fallb VDD VSS recpulse_nand2 wn=0.45u wp=0.45u
XAT  riseb fallb edge  VDD VSS recpulse_nand2 wn=0.6u  wp=0.6u
XIT  edge  tb    VDD VSS recpulse_inv wn=0.6u wp=1.2u

* phases for the flag samples, delayed
XK0A CK0   k0     VDD VSS recpulse_inv l=0.3u
XK0B k0    ck0d   VDD VSS recpulse_inv l=0.3u
XK1A CK90  k90    VDD VSS recpulse_inv l=0.3u
XK1B k90   ck90d  VDD VSS recpulse_inv l=0.3u
XK2A CK180 k180   VDD VSS recpulse_inv l=0.3u
XK2B k180  ck180d VDD VSS recpulse_inv l=0.3u
XK3A CK270 k270   VDD VSS recpulse_inv l=0.3u
XK3B k270  ck270d VDD VSS recpulse_inv l=0.3u

* one chain per phase, each sampled against its complement
XE0  CK0   ck0d   ck180d tb PW0 PW1 PW2 pulb0   VDD VSS recpulse_edge
XE1  CK90  ck90d  ck270d tb PW0 PW1 PW2 pulb90  VDD VSS recpulse_edge
XE2  CK180 ck180d ck0d   tb PW0 PW1 PW2 pulb180 VDD VSS recpulse_edge
XE3  CK270 ck270d ck90d  tb PW0 PW1 PW2 pulb270 VDD VSS recpulse_edge

* merge
XM0  pulb0   pulb90  pula  VDD VSS recpulse_nand2 wn=0.6u wp=0.8u
XM1  pulb180 pulb270 pulc  VDD VSS recpulse_nand2 wn=0.6u wp=0.8u
XM2  pula    pulc    puln  VDD VSS recpulse_nor2  wn=1u   wp=3u

XPI  puln  pul   VDD VSS recpulse_inv wn=0.6u wp=1.2u

* closing gap, on the window's closing edge only
XG1  puln  g1    VDD VSS recpulse_inv wn=0.7u wp=1u   $ weak pull-down sets the closing gap
XG2  g1    winn  VDD VSS recpulse_inv wn=0.6u wp=1.2u

* output devices off through the window
* The output gates take DCUR from a latch that is open only during the pulse,
* so both pad edges follow the window's closing edge. DCUR itself leaves ser4
* with its high bits about 120 ps longer than its low bits at tt.
XLD  DCUR  pul  puln dlat  dlatb VDD VSS recpulse_latch wn=0.6u wp=1.2u
XBH  dlat  dcurh VDD VSS recpulse_inv wn=0.6u wp=1.2u
XBL  dcurh dcurl VDD VSS recpulse_inv wn=0.6u wp=1.2u
XAU  winn  dcurh OE   upb   VDD VSS recpulse_nand3 wn=1.2u wp=0.8u
XAD  winn  dcurl OE   dnb   VDD VSS recpulse_nand3 wn=1.2u wp=0.8u
XOU  upb   UP    VDD VSS recpulse_inv wn=1.5u wp=1.6u

* The PG path has one stage more than the NG path in dq_driver, so DN passes
* two more inverters, which follow that stage over the corners where sizing
* alone did not.
XOD1 dnb   dn1   VDD VSS recpulse_inv wn=0.6u wp=1.2u
XOD2 dn1   dn2   VDD VSS recpulse_inv wn=0.6u wp=1.2u
XOD  dn2   DN    VDD VSS recpulse_inv wn=1.5u wp=1.6u

* new bit, held from the pulse's start to its end
* DNXT moves as early as 190 ps after the phase edge at tt, so the latch takes
* it through long-channel delays, clear of the window's opening.
XDN1 dnxtb dnxt1 VDD VSS recpulse_inv wn=0.15u wp=0.3u l=0.3u   $ delay, see above
XDN2 dnxt1 dnxt2 VDD VSS recpulse_inv wn=0.15u wp=0.3u l=0.3u   $ delay, see above
XLN  dnxt2 puln pul nb nbb VDD VSS recpulse_latch

* switch of the transition's direction
XSA  nb    EN    selnb VDD VSS recpulse_nand2
XSB  nbb   EN    selpb VDD VSS recpulse_nand2
XSI  selpb selp  VDD VSS recpulse_inv

* The pulses end on winn, after the closing gap's stages, and the switch's
* turn-off then starts from the same node as the output devices' turn-on.
XWI  winn  win   VDD VSS recpulse_inv wn=1.2u wp=1.2u   $ sets the closing gap of SP
XSN  winn  selnb SWN   VDD VSS recpulse_nor2  wn=1.5u wp=4u
XSP  win   selp  SWPB  VDD VSS recpulse_nand2 wn=3u   wp=6u

* routes, estimated from the floorplan
CUP   UP   VSS 4f
CDN   DN   VSS 4f
CSWN  SWN  VSS 4f
CSWPB SWPB VSS 4f
.ends recpulse
