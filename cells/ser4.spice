* ============================================================================
* ser4.spice               quarter-rate 4:1 serialiser, current and next bit
* ============================================================================

* ----------------------------------------------------------------------------
* Static flip-flop on a complementary phase pair (captures on CK rising)
* ----------------------------------------------------------------------------
.subckt ser4_dff D Q CK CKB VDD VSS

* master, transparent while CK is low
XMP1  mp1  D    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, internal node
XMP2  M    CK   mp1  VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, internal node
XMN2  M    CKB  mn1  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, internal node
XMN1  mn1  D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, internal node

* master keeper
XMP3  MB   M    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ minimum
XMN3  MB   M    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XMP4  mp4  MB   VDD  VDD  sg13_lv_pmos w=0.15u l=0.3u  $ weak, overridden by the input stage
XMP5  M    CKB  mp4  VDD  sg13_lv_pmos w=0.15u l=0.13u  $ minimum
XMN5  M    CK   mn4  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XMN4  mn4  MB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.3u  $ weak, overridden by the input stage

* slave, transparent while CK is high
XMP6  sp6  M    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, internal node
XMP7  Q    CKB  sp6  VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, internal node
XMN7  Q    CK   sn6  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, internal node
XMN6  sn6  M    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, internal node

* slave keeper
XMP8  QB   Q    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ minimum
XMN8  QB   Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XMP9  sp9  QB   VDD  VDD  sg13_lv_pmos w=0.15u l=0.3u  $ weak, overridden by the slave stage
XMP10 Q    CK   sp9  VDD  sg13_lv_pmos w=0.15u l=0.13u  $ minimum
XMN10 Q    CKB  sn9  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XMN9  sn9  QB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.3u  $ weak, overridden by the slave stage
.ends ser4_dff

* ----------------------------------------------------------------------------
* Mux branch, drives X to the inverse of D while CKA and CKB are high
* ----------------------------------------------------------------------------
* CKA and CKB are the two phases whose overlap is the selected UI, and CKAN
* and CKBN are their complements. One branch drives the shared node X in each
* UI, and X only floats for the few picoseconds of a phase edge, so a repeated
* bit leaves no glitch.
.subckt ser4_branch D X CKA CKB CKAN CKBN VDD VSS
XMP1  bp1  D    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u  $ 3-stack, balances the NMOS stack
XMP2  bp2  CKBN bp1  VDD  sg13_lv_pmos w=0.45u l=0.13u  $ 3-stack, balances the NMOS stack
XMP3  X    CKAN bp2  VDD  sg13_lv_pmos w=0.45u l=0.13u  $ 3-stack, balances the NMOS stack
XMN3  X    CKA  bn2  VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ 3-stack, about 60 ps into X
XMN2  bn2  CKB  bn1  VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ 3-stack, about 60 ps into X
XMN1  bn1  D    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ 3-stack, about 60 ps into X
.ends ser4_branch

* ----------------------------------------------------------------------------
* Serialiser
* ----------------------------------------------------------------------------
.subckt ser4 D0 D1 D2 D3 CK0 CK90 CK180 CK270 DCUR DNXT VDD VSS

* capture rank, all four bits on CK180 rising
XF0  D0  Q0  CK180 CK0   VDD VSS ser4_dff
XF1  D1  R1  CK180 CK0   VDD VSS ser4_dff
XF2  D2  R2  CK180 CK0   VDD VSS ser4_dff
XF3  D3  R3  CK180 CK0   VDD VSS ser4_dff

* Bit i is retimed on the edge two UI before its own UI, so that it holds
* from the start of its DNXT UI to the end of its DCUR UI with most of a UI
* to spare at both ends. Bit 0 needs no second flip-flop because the capture
* rank already sits at that edge.
XG1  R1  Q1  CK270 CK90  VDD VSS ser4_dff
XG2  R2  Q2  CK0   CK180 VDD VSS ser4_dff
XG3  R3  Q3  CK90  CK270 VDD VSS ser4_dff

* wire, 10 um from each flip-flop to its two mux branches
CW0  Q0  VSS 2f
CW1  Q1  VSS 2f
CW2  Q2  VSS 2f
CW3  Q3  VSS 2f

* current bit, UI i selected by CKi and CK(i+270)
XC0  Q0  XCUR CK0   CK270 CK180 CK90  VDD VSS ser4_branch
XC1  Q1  XCUR CK90  CK0   CK270 CK180 VDD VSS ser4_branch
XC2  Q2  XCUR CK180 CK90  CK0   CK270 VDD VSS ser4_branch
XC3  Q3  XCUR CK270 CK180 CK90  CK0   VDD VSS ser4_branch

* next bit, same select with the data rotated by one
XN0  Q1  XNXT CK0   CK270 CK180 CK90  VDD VSS ser4_branch
XN1  Q2  XNXT CK90  CK0   CK270 CK180 VDD VSS ser4_branch
XN2  Q3  XNXT CK180 CK90  CK0   CK270 VDD VSS ser4_branch
XN3  Q0  XNXT CK270 CK180 CK90  CK0   VDD VSS ser4_branch

* output buffers
XMPC DCUR XCUR VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ drives recpulse input and route
XMNC DCUR XCUR VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ drives recpulse input and route
XMPN DNXT XNXT VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ drives recpulse input and route
XMNN DNXT XNXT VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ drives recpulse input and route

* routes to recpulse, estimated from the floorplan
CDCUR DCUR VSS 4f
CDNXT DNXT VSS 4f
.ends ser4
