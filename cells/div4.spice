* ============================================================================
* div4.spice               strobe divide-by-four with synchronised reset
* ============================================================================

.subckt div4 CLK RSTB CLKDIV VDD VSS

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* CLK swings only to VREG while div4 runs on VDD, so the first inverter is
* skewed down to bring its trip point near VREG/2 and to keep the PMOS, which
* stays slightly on at a high CLK, from lifting ckb.
XMPC1  ckb    CLK    VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u       $ skewed for a 0 to VREG clock
XMNC1  ckb    CLK    VSS    VSS    sg13_lv_nmos w=1u l=0.13u         $ skewed for a 0 to VREG clock
XMPC2  ck     ckb    VDD    VDD    sg13_lv_pmos w=1u l=0.13u         $ drives sixteen pass-gate gates
XMNC2  ck     ckb    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u       $ half of XMPC2

* RSTB is synchronised on CLK, which keeps running while div4 is held. A
* synchroniser on CLKDIV would stop with the counter and never release it.
XS1    RSTB   ck     ckb    rs1    rs1b   VDD  VSS  div4_dff
XS2    rs1    ck     ckb    rs2    rst    VDD  VSS  div4_dff

* ----------------------------------------------------------------------------
* Two-stage Johnson counter
* ----------------------------------------------------------------------------

* d1 = RSTB and not q2, d2 = RSTB and q1
XG1    rst    q2     d1     VDD  VSS  div4_nor
XG2    rst    q1b    d2     VDD  VSS  div4_nor

XF1    d1     ck     ckb    q1     q1b    VDD  VSS  div4_dff
XF2    d2     ck     ckb    q2     q2b    VDD  VSS  div4_dff

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------

XMPO1  ob     q2     VDD    VDD    sg13_lv_pmos w=1.2u l=0.13u       $ FO4 into XMPO2 and XMNO2
XMNO1  ob     q2     VSS    VSS    sg13_lv_nmos w=0.6u l=0.13u       $ half of XMPO1
XMPO2  CLKDIV ob     VDD    VDD    sg13_lv_pmos w=5u l=0.13u ng=4    $ 100 fF of route and 16 deserialiser pins
XMNO2  CLKDIV ob     VSS    VSS    sg13_lv_nmos w=2.5u l=0.13u ng=2  $ half of XMPO2

* route to 16 deserialisers, estimated from the floorplan
CWO    CLKDIV VSS    100f

.ends div4

* ----------------------------------------------------------------------------
* Private cells
* ----------------------------------------------------------------------------

* Positive-edge master-slave flip-flop with pass gates. Q and QB are both
* driven by inverters, so the storage nodes carry no outside load.
.subckt div4_dff D CK CKB Q QB VDD VSS
XMP1   m      CK     D      VDD    sg13_lv_pmos w=0.6u l=0.13u       $ master input, open while CK low
XMN1   m      CKB    D      VSS    sg13_lv_nmos w=0.3u l=0.13u       $ master input, open while CK low
XMP2   mb     m      VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u       $ drives the slave input
XMN2   mb     m      VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u       $ half of XMP2
XMP3   mf     mb     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u       $ keeper, weak
XMN3   mf     mb     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u      $ keeper, weak
XMP4   m      CKB    mf     VDD    sg13_lv_pmos w=0.3u l=0.13u       $ keeper gate, closed while CK low
XMN4   m      CK     mf     VSS    sg13_lv_nmos w=0.15u l=0.13u      $ keeper gate, closed while CK low

XMP5   s      CKB    mb     VDD    sg13_lv_pmos w=0.6u l=0.13u       $ slave input, open while CK high
XMN5   s      CK     mb     VSS    sg13_lv_nmos w=0.3u l=0.13u       $ slave input, open while CK high
XMP6   Q      s      VDD    VDD    sg13_lv_pmos w=1u l=0.13u         $ drives the output and a gate
XMN6   Q      s      VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u       $ half of XMP6
XMP7   QB     Q      VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u       $ keeper that also gives QB
XMN7   QB     Q      VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u       $ half of XMP7
XMP8   s      CK     QB     VDD    sg13_lv_pmos w=0.3u l=0.13u       $ keeper gate, closed while CK high
XMN8   s      CKB    QB     VSS    sg13_lv_nmos w=0.15u l=0.13u      $ keeper gate, closed while CK high
.ends div4_dff

.subckt div4_nor A B Y VDD VSS
XMP1   x      A      VDD    VDD    sg13_lv_pmos w=1.2u l=0.13u       $ series pair, twice the inverter
XMP2   Y      B      x      VDD    sg13_lv_pmos w=1.2u l=0.13u       $ series pair, twice the inverter
XMN1   Y      A      VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u       $ one master input
XMN2   Y      B      VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u       $ one master input
.ends div4_nor
