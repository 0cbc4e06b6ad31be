* ============================================================================
* deser4.spice             1:4 deserialiser for one slicer
* ============================================================================

* ----------------------------------------------------------------------------
* Leaf gates
* ----------------------------------------------------------------------------

.subckt deser4_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ near minimum, local loads only
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ 2x for rise/fall balance
.ends deser4_inv

.subckt deser4_nand2 A B Y VDD VSS
XMN1 Y A X VSS sg13_lv_nmos w=0.3u l=0.13u     $ stacked, minimum for a slow state line
XMN2 X B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ stacked, minimum for a slow state line
XMP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ parallel pull-up, minimum
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ parallel pull-up, minimum
.ends deser4_nand2

.subckt deser4_nand3 A B C Y VDD VSS
XMN1 Y A X1 VSS sg13_lv_nmos w=0.3u l=0.13u    $ clock input, light to save clock energy
XMN2 X1 B X2 VSS sg13_lv_nmos w=0.3u l=0.13u   $ three in series
XMN3 X2 C VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ three in series
XMP1 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ clock input, minimum
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ parallel pull-up, minimum
XMP3 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ parallel pull-up, minimum
.ends deser4_nand3

* Static latch, transparent while G is high, output inverted
.subckt deser4_latch D G GB QB VDD VSS
XMN1 D G X VSS sg13_lv_nmos w=0.3u l=0.13u      $ input gate, minimum
XMP1 D GB X VDD sg13_lv_pmos w=0.3u l=0.13u     $ input gate, minimum
XMN2 QB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ near minimum
XMP2 QB X VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ near minimum
XMP3 X1 QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMP4 X G X1 VDD sg13_lv_pmos w=0.15u l=0.13u    $ weak keeper, minimum clock load
XMN3 X GB X2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ weak keeper, minimum clock load
XMN4 X2 QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper
.ends deser4_latch

* Static master-slave flip-flop, Q follows D at the rising edge of CP (CN is
* the complement of CP)
.subckt deser4_dff D CP CN Q VDD VSS

* master
XMN1 D CN M VSS sg13_lv_nmos w=0.3u l=0.13u     $ input gate, minimum
XMP1 D CP M VDD sg13_lv_pmos w=0.3u l=0.13u     $ input gate, minimum
XMN2 MB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ near minimum
XMP2 MB M VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ near minimum
XMP3 M1 MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
XMP4 M CN M1 VDD sg13_lv_pmos w=0.15u l=0.13u   $ weak keeper, minimum clock load
XMN3 M CP M2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ weak keeper, minimum clock load
XMN4 M2 MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak keeper

* slave
XMN5 MB CP S VSS sg13_lv_nmos w=0.3u l=0.13u    $ transfer gate, minimum
XMP5 MB CN S VDD sg13_lv_pmos w=0.3u l=0.13u    $ transfer gate, minimum
XMN6 Q S VSS VSS sg13_lv_nmos w=0.4u l=0.13u    $ drives output and keeper
XMP6 Q S VDD VDD sg13_lv_pmos w=0.8u l=0.13u    $ drives output and keeper
XMP7 S1 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ weak keeper
XMP8 S CP S1 VDD sg13_lv_pmos w=0.15u l=0.13u   $ weak keeper, minimum clock load
XMN7 S CN S2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ weak keeper, minimum clock load
XMN8 S2 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ weak keeper
.ends deser4_dff

* ----------------------------------------------------------------------------
* Deserialiser
* ----------------------------------------------------------------------------

.subckt deser4 D CLK CLKDIV Q0 Q1 Q2 Q3 VDD VSS

* local clock phases
XCK1 CLK CKB VDD VSS deser4_inv
XCK2 CKB CK  VDD VSS deser4_inv
CW1  CK  VSS 3f                                 $ wire, about 15 um of clock route
CW2  CKB VSS 3f                                 $ wire, about 15 um of clock route

* CLKDIV retiming
* CLKDIV rises 50 to 300 ps after a rising edge of OUT, which is a falling
* CLK edge for the odd slicer (CLK = OUTB) and a rising one for the even
* slicer. It is delayed here by about 170 ps and then sampled on the falling
* CLK edge, which puts its edge 0.2 to 0.45 ns inside the 0.78 ns gap between
* CLK edges for both slicers. Nothing else in the cell is clocked by CLKDIV.
XDL1 CLKDIV DV1  VDD VSS deser4_inv
XDL2 DV1    DV2  VDD VSS deser4_inv
XDL3 DV2    DV3  VDD VSS deser4_inv
XDL4 DV3    DV4  VDD VSS deser4_inv
XDL5 DV4    DV5  VDD VSS deser4_inv
XDL6 DV5    DIVD VDD VSS deser4_inv
XRA  DIVD   CKB CK RA VDD VSS deser4_dff
XRB  RA     CKB CK RB VDD VSS deser4_dff
XIA  RA RAB VDD VSS deser4_inv
XIB  RB RBB VDD VSS deser4_inv

* capture enables
* RA and RB step through 10, 11, 01, 00 once a word, each state one CLK
* period long, and each state opens its own latch, which shuts a little after
* the next falling CLK edge, in mid-bit. The latch for 00 opens
* only on the high half of CLK, so that it is still shut when E01 falls and
* the output register loads.
XN10 RA  RBB E10B VDD VSS deser4_nand2
XN11 RA  RB  E11B VDD VSS deser4_nand2
XN01 RAB RB  E01B VDD VSS deser4_nand2
XN00 CK RAB RBB E00B VDD VSS deser4_nand3
XE10 E10B E10 VDD VSS deser4_inv
XE11 E11B E11 VDD VSS deser4_inv
XE01 E01B E01 VDD VSS deser4_inv
XE00 E00B E00 VDD VSS deser4_inv

* capture latches, D inverted once here and again in the latch
XDI D DB VDD VSS deser4_inv
XL00 DB E00 E00B C0 VDD VSS deser4_latch
XL10 DB E10 E10B C1 VDD VSS deser4_latch
XL11 DB E11 E11B C2 VDD VSS deser4_latch
XL01 DB E01 E01B C3 VDD VSS deser4_latch

* output register
* It loads on the falling edge of E01, as the last latch closes and while
* the other three hold. Q then moves once a word, near a CLKDIV rising edge,
* and is still for more than 2.3 ns either side of each falling edge.
XQ0 C0 E01B E01 Q0 VDD VSS deser4_dff
XQ1 C1 E01B E01 Q1 VDD VSS deser4_dff
XQ2 C2 E01B E01 Q2 VDD VSS deser4_dff
XQ3 C3 E01B E01 Q3 VDD VSS deser4_dff
.ends deser4
