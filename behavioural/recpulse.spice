* ============================================================================
* recpulse.spice           behavioural stand-in, window and switch pulse
* ============================================================================
.subckt recpulse DCUR DNXT CK0 CK90 CK180 CK270 PW0 PW1 PW2 REC OE UP DN SWN SWPB VDD VSS
BA   a    VSS V = (v(DCUR,VSS) > 0.5 * v(VDD,VSS))
RA25  a    a25r  36
CA25  a25r VSS   1p
BA25  a25  VSS V = (v(a25r) > 0.5)
RA275 a    a275r 398
CA275 a275r VSS  1p
BA275 a275 VSS V = (v(a275r) > 0.5)
RA300 a    a300r 435
CA300 a300r VSS  1p
BA300 a300 VSS V = (v(a300r) > 0.5)
BW   w    VSS V = abs((v(a) > 0.5) - (v(a300) > 0.5))
BS   s    VSS V = abs((v(a25) > 0.5) - (v(a275) > 0.5))
BUP  up   VSS V = v(VDD,VSS) * (v(OE,VSS) > 0.6) * (v(a) > 0.5) * (v(w) < 0.5)
BDN  dn   VSS V = v(VDD,VSS) * (v(OE,VSS) > 0.6) * (v(a) < 0.5) * (v(w) < 0.5)
BSN  swn  VSS V = v(VDD,VSS) * (v(OE,VSS) > 0.6) * (v(REC,VSS) > 0.6) * (v(a) > 0.5) * (v(s) > 0.5)
BSP  swpb VSS V = v(VDD,VSS) * (1 - (v(OE,VSS) > 0.6) * (v(REC,VSS) > 0.6) * (v(a) < 0.5) * (v(s) > 0.5))
RUP  up   UP   1k
CUP  UP   VSS  15f
RDN  dn   DN   1k
CDN  DN   VSS  15f
RSN  swn  SWN  1k
CSN  SWN  VSS  15f
RSP  swpb SWPB 1k
CSP  SWPB VSS  15f
.ends recpulse
