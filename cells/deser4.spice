* ============================================================================
* deser4.spice             1:4 deserialiser for one slicer
* ============================================================================

* ----------------------------------------------------------------------------
* Leaf gates
* ----------------------------------------------------------------------------

.subckt deser4_inv A Y VDD VSS
XN0  Y  A  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP0  Y  A  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends deser4_inv

.subckt deser4_nand3 A B C Y VDD VSS
XN0  Y  A  X1  VSS sg13_lv_nmos w=0.45u l=0.13u
XN1  X1 B  X2  VSS sg13_lv_nmos w=0.45u l=0.13u
XN2  X2 C  VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP0  Y  A  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP1  Y  B  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2  Y  C  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends deser4_nand3

* Dynamic latch, transparent while G is high, output inverted. The strobe
* runs whenever words are read, so no node holds for more than a word.
.subckt deser4_latch D G GB QB VDD VSS
XN0  D  G  X   VSS sg13_lv_nmos w=0.3u l=0.13u
XP0  D  GB X   VDD sg13_lv_pmos w=0.3u l=0.13u
XN1  QB X  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1  QB X  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends deser4_latch

* Dynamic master-slave flip-flop, Q takes D at the rising edge of CP
.subckt deser4_dff D CP CN Q VDD VSS
XN0  D  CN M   VSS sg13_lv_nmos w=0.3u l=0.13u
XP0  D  CP M   VDD sg13_lv_pmos w=0.3u l=0.13u
XN1  MB M  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1  MB M  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN2  MB CP S   VSS sg13_lv_nmos w=0.3u l=0.13u
XP2  MB CN S   VDD sg13_lv_pmos w=0.3u l=0.13u
XN3  Q  S  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XP3  Q  S  VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends deser4_dff

* ----------------------------------------------------------------------------
* Deserialiser
* ----------------------------------------------------------------------------

.subckt deser4 D CLK CLKDIV Q0 Q1 Q2 Q3 VDD VSS

* local clock
XCK1 CLK CKB VDD VSS deser4_inv
XCK2 CKB CK  VDD VSS deser4_inv

* routes, estimated from the floorplan
CW1  CK  VSS 3f
CW2  CKB VSS 3f
CW3  LD  VSS 2f

* CLKDIV retiming
* CLKDIV rises 310 to 610 ps after a rising edge of OUT (ff to ss), which is
* a falling CLK edge for the odd deserialiser. The even one samples on OUT's
* falling edge half a period later, so CLKDIV goes to the retiming flop
* unbuffered, and any added delay moves it towards that edge at ss.
XRA  CLKDIV CKB CK RA VDD VSS deser4_dff
XRB  RA     CKB CK RB VDD VSS deser4_dff
XIA  RA RAB VDD VSS deser4_inv
XIB  RB RBB VDD VSS deser4_inv

* capture enables
* RA and RB step through 10, 11, 01, 00 on falling CLK edges. Every latch
* opens on the high half of CLK in its own state and shuts on the falling CLK
* edge through the same gate, so all four bits have the same setup time and
* all four latches are shut for the low half of every state.
XN10 CK RA  RBB E10B VDD VSS deser4_nand3
XN11 CK RA  RB  E11B VDD VSS deser4_nand3
XN01 CK RAB RB  E01B VDD VSS deser4_nand3
XN00 CK RAB RBB E00B VDD VSS deser4_nand3
XE10 E10B E10 VDD VSS deser4_inv
XE11 E11B E11 VDD VSS deser4_inv
XE01 E01B E01 VDD VSS deser4_inv
XE00 E00B E00 VDD VSS deser4_inv

* capture latches
XDI  D  DB VDD VSS deser4_inv
XL00 DB E00 E00B C0 VDD VSS deser4_latch
XL10 DB E10 E10B C1 VDD VSS deser4_latch
XL11 DB E11 E11B C2 VDD VSS deser4_latch
XL01 DB E01 E01B C3 VDD VSS deser4_latch

* output register
* It loads when RB falls at the start of state 00, while every latch is shut.
* XLD1 is long so that the load comes about 0.1 ns after the last latch
* has settled and long before the state-00 latch opens.
XLD1 RBB LDB VDD VSS deser4_inv_slow
XLD2 LDB LD  VDD VSS deser4_inv
XQ0  C0 LD LDB Q0 VDD VSS deser4_dff
XQ1  C1 LD LDB Q1 VDD VSS deser4_dff
XQ2  C2 LD LDB Q2 VDD VSS deser4_dff
XQ3  C3 LD LDB Q3 VDD VSS deser4_dff
.ends deser4

.subckt deser4_inv_slow A Y VDD VSS
XN0  Y  A  VSS VSS sg13_lv_nmos w=0.3u l=0.39u
XP0  Y  A  VDD VDD sg13_lv_pmos w=0.6u l=0.39u
.ends deser4_inv_slow
