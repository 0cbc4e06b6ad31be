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

.subckt recpulse_nor2 A B Y VDD VSS wn=0.15u wp=0.6u
XN0  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  Y    B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    p0   VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  p0   B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends recpulse_nor2

* Y = not ((A1 or A2) and (B1 or B2) or C)
.subckt recpulse_aoi A1 A2 B1 B2 C Y VDD VSS wn=0.3u wp=0.9u
XN0  Y    A1   n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  Y    A2   n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN2  n0   B1   VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XN3  n0   B2   VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XN4  Y    C    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  p0   A1   p1   VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  p1   A2   VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP2  p0   B1   p2   VDD  sg13_lv_pmos w={wp} l=0.13u
XP3  p2   B2   VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP4  Y    C    p0   VDD  sg13_lv_pmos w={wp} l=0.13u
.ends recpulse_aoi

* Y = not (A1 or A2) and B
.subckt recpulse_oai A1 A2 B Y VDD VSS wn=0.3u wp=0.6u
XN0  Y    A1   n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  Y    A2   n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN2  n0   B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A1   p0   VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  p0   A2   VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP2  Y    B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends recpulse_oai

* Level latch, transparent while G is high. Y is the inverse of A.
.subckt recpulse_latch A G GB Y YB VDD VSS
XN0  n0   A    VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u
XN1  Y    G    n0   VSS  sg13_lv_nmos w=1.2u  l=0.13u
XP0  p0   A    VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XP1  Y    GB   p0   VDD  sg13_lv_pmos w=2.4u  l=0.13u
XN2  YB   Y    VSS  VSS  sg13_lv_nmos w=0.4u  l=0.13u
XP2  YB   Y    VDD  VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN3  n1   YB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XN4  Y    GB   n1   VSS  sg13_lv_nmos w=0.15u l=0.13u
XP3  p1   YB   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u
XP4  Y    G    p1   VDD  sg13_lv_pmos w=0.15u l=0.13u
.ends recpulse_latch

* ----------------------------------------------------------------------------
* Switched load
* ----------------------------------------------------------------------------
* Each unit is a MOS gate capacitor behind an NMOS switch, so a disabled
* unit leaves only the switch's drain on the node. Gates with their channels
* tied to the code lines kept much of their load when disabled, which made
* code 0 too long for the slow corner.
.subckt recpulse_bank N PW0 PW1 PW2 VSS
XS0  N    PW0  x0   VSS  sg13_lv_nmos w=0.6u l=0.13u m=1
XC0  VSS  x0   VSS  VSS  sg13_lv_nmos w=1u   l=2u    m=1
XS1  N    PW1  x1   VSS  sg13_lv_nmos w=0.6u l=0.13u m=2
XC1  VSS  x1   VSS  VSS  sg13_lv_nmos w=1u   l=2u    m=2
XS2  N    PW2  x2   VSS  sg13_lv_nmos w=0.6u l=0.13u m=4
XC2  VSS  x2   VSS  VSS  sg13_lv_nmos w=1u   l=2u    m=4
.ends recpulse_bank

* ----------------------------------------------------------------------------
* Edge chain of one phase
* ----------------------------------------------------------------------------
* Each phase launches the window of its own bit boundary on its rising edge,
* so every boundary passes the same kind of edge through the same kind of
* chain and the two data directions get equal windows.
.subckt recpulse_edge CK PW0 PW1 PW2 WINB PULB VDD VSS

* opening gap
XI1  CK   c1   VDD VSS recpulse_inv
XI2  c1   c2   VDD VSS recpulse_inv

* switched-load delay
* Only the edge launched by a rising CK is timed, so XI3 and XI5 favour
* their pull-downs. The reset edges still settle within CK low at ss, code 7.
XI3  c2   c3   VDD VSS recpulse_inv wn=1u   wp=1u
XB3  c3   PW0 PW1 PW2 VSS recpulse_bank
XI4  c3   c4   VDD VSS recpulse_inv wn=0.5u wp=1.5u
XB4  c4   PW0 PW1 PW2 VSS recpulse_bank
XI5  c4   c5   VDD VSS recpulse_inv wn=0.8u wp=0.7u

* closing gap
XI6  c5   c6   VDD VSS recpulse_inv wn=0.4u wp=0.8u
XI7  c6   c7   VDD VSS recpulse_inv wn=0.4u wp=0.8u

XAW  CK   c7   WINB VDD VSS recpulse_nand2 wn=1u wp=1u
XAP  c2   c5   PULB VDD VSS recpulse_nand2 wn=0.6u wp=0.3u   $ slow release holds the pulse into the closing gap
.ends recpulse_edge

* ----------------------------------------------------------------------------
* Pulse generator
* ----------------------------------------------------------------------------
.subckt recpulse DCUR DNXT CK0 CK90 CK180 CK270 PW0 PW1 PW2 REC OE UP DN SWN SWPB VDD VSS

* static controls
XAEN REC  OE   ENB  VDD VSS recpulse_nand2
XIEN ENB  EN   VDD VSS recpulse_inv

* one chain per phase
XE0  CK0   PW0 PW1 PW2 winb0   pulb0   VDD VSS recpulse_edge
XE1  CK90  PW0 PW1 PW2 winb90  pulb90  VDD VSS recpulse_edge
XE2  CK180 PW0 PW1 PW2 winb180 pulb180 VDD VSS recpulse_edge
XE3  CK270 PW0 PW1 PW2 winb270 pulb270 VDD VSS recpulse_edge

* Merge the four boundaries. A rising and a falling boundary of the toggling
* pattern share each stack position, so the stack adds no duty error.
XMW0 winb0   winb90  wina  VDD VSS recpulse_nand2 wn=1.2u wp=1.2u
XMW1 winb270 winb180 winc  VDD VSS recpulse_nand2 wn=1.2u wp=1.2u
XMW2 wina    winc    winn  VDD VSS recpulse_nor2  wn=0.6u wp=2.4u
XMP0 pulb0   pulb90  pula  VDD VSS recpulse_nand2 wn=1.2u wp=1.2u
XMP1 pulb270 pulb180 pulc  VDD VSS recpulse_nand2 wn=1.2u wp=1.2u
XMP2 pula    pulc    puln  VDD VSS recpulse_nor2  wn=0.3u wp=1.2u

* direction of the next boundary, held through the window
* The serialiser can change DCUR and DNXT as early as the window opens, so
* the latch inputs are delayed to keep them clear of the closing latch.
XIC  DCUR  dcurb VDD VSS recpulse_inv
XIC1 dcurb dcur1 VDD VSS recpulse_inv wn=0.15u wp=0.3u l=0.3u   $ delay, see above
XIC2 dcur1 dcur2 VDD VSS recpulse_inv
XIN  DNXT  dnxt0 VDD VSS recpulse_inv
XIN1 dnxt0 dnxt1 VDD VSS recpulse_inv wn=0.15u wp=0.3u l=0.3u   $ delay, see above
XIN2 dnxt1 dnxt2 VDD VSS recpulse_inv
XAR  dcur2 dnxt1 riseb VDD VSS recpulse_nand2
XAF  dcur1 dnxt2 fallb VDD VSS recpulse_nand2
XIG  winn  gb    VDD VSS recpulse_inv wn=0.6u wp=1.2u
XLR  riseb winn gb rise riseh VDD VSS recpulse_latch
XLF  fallb winn gb fall fallh VDD VSS recpulse_latch

* output devices off through a window with a transition
XAU  DCUR  OE    upb   VDD VSS recpulse_nand2
XAD  dcurb OE    dnb   VDD VSS recpulse_nand2
XOU  wina  winc  rise fall upb UP VDD VSS recpulse_aoi wn=1u wp=2u
XOD  wina  winc  rise fall dnb DN VDD VSS recpulse_aoi wn=0.55u wp=1.4u   $ slower than XOU by the PG path's extra stage

* switch of the transition's direction
* The latch outputs feed the gates directly, because an extra gate after a
* boundary without a transition left the flag late for the next window.
XER  rise  EN    riseo VDD VSS recpulse_nand2 wn=0.6u wp=1.2u
XEF  fallh ENB   falle VDD VSS recpulse_nor2 wn=0.3u wp=1.2u
XSN  puln  riseo SWN   VDD VSS recpulse_nor2 wn=0.8u wp=3u
XSP  pula  pulc  falle SWPB VDD VSS recpulse_oai wn=0.6u wp=1.2u

* routes, estimated from the floorplan
CUP   UP   VSS 4f
CDN   DN   VSS 4f
CSWN  SWN  VSS 4f
CSWPB SWPB VSS 4f
.ends recpulse
