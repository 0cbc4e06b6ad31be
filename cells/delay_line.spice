* ============================================================================
* delay_line.spice         63-unit switched-load strobe delay
* ============================================================================

.subckt delay_line IN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34
+ T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53
+ T54 T55 T56 T57 T58 T59 T60 T61 T62 OUT OUTB VDD VSS

* ----------------------------------------------------------------------------
* Loaded stages
* ----------------------------------------------------------------------------

* Unit j hangs on node n(j mod 8). Every stage then carries the same number
* of units to within one, and as the stages alternate in polarity the rise
* and fall delays stay matched at every code.
XS0     IN    n0    VDD  VSS  delay_line_stage
XS1     n0    n1    VDD  VSS  delay_line_stage
XS2     n1    n2    VDD  VSS  delay_line_stage
XS3     n2    n3    VDD  VSS  delay_line_stage
XS4     n3    n4    VDD  VSS  delay_line_stage
XS5     n4    n5    VDD  VSS  delay_line_stage
XS6     n5    n6    VDD  VSS  delay_line_stage
XS7     n6    n7    VDD  VSS  delay_line_stage

CW0    n0    VSS   5f                                            $ wire, about 25 um along the units
CW1    n1    VSS   5f                                            $ wire, about 25 um along the units
CW2    n2    VSS   5f                                            $ wire, about 25 um along the units
CW3    n3    VSS   5f                                            $ wire, about 25 um along the units
CW4    n4    VSS   5f                                            $ wire, about 25 um along the units
CW5    n5    VSS   5f                                            $ wire, about 25 um along the units
CW6    n6    VSS   5f                                            $ wire, about 25 um along the units
CW7    n7    VSS   5f                                            $ wire, about 25 um along the units

XU0     n0    T0    VDD  VSS  delay_line_unit
XU1     n1    T1    VDD  VSS  delay_line_unit
XU2     n2    T2    VDD  VSS  delay_line_unit
XU3     n3    T3    VDD  VSS  delay_line_unit
XU4     n4    T4    VDD  VSS  delay_line_unit
XU5     n5    T5    VDD  VSS  delay_line_unit
XU6     n6    T6    VDD  VSS  delay_line_unit
XU7     n7    T7    VDD  VSS  delay_line_unit
XU8     n0    T8    VDD  VSS  delay_line_unit
XU9     n1    T9    VDD  VSS  delay_line_unit
XU10    n2    T10   VDD  VSS  delay_line_unit
XU11    n3    T11   VDD  VSS  delay_line_unit
XU12    n4    T12   VDD  VSS  delay_line_unit
XU13    n5    T13   VDD  VSS  delay_line_unit
XU14    n6    T14   VDD  VSS  delay_line_unit
XU15    n7    T15   VDD  VSS  delay_line_unit
XU16    n0    T16   VDD  VSS  delay_line_unit
XU17    n1    T17   VDD  VSS  delay_line_unit
XU18    n2    T18   VDD  VSS  delay_line_unit
XU19    n3    T19   VDD  VSS  delay_line_unit
XU20    n4    T20   VDD  VSS  delay_line_unit
XU21    n5    T21   VDD  VSS  delay_line_unit
XU22    n6    T22   VDD  VSS  delay_line_unit
XU23    n7    T23   VDD  VSS  delay_line_unit
XU24    n0    T24   VDD  VSS  delay_line_unit
XU25    n1    T25   VDD  VSS  delay_line_unit
XU26    n2    T26   VDD  VSS  delay_line_unit
XU27    n3    T27   VDD  VSS  delay_line_unit
XU28    n4    T28   VDD  VSS  delay_line_unit
XU29    n5    T29   VDD  VSS  delay_line_unit
XU30    n6    T30   VDD  VSS  delay_line_unit
XU31    n7    T31   VDD  VSS  delay_line_unit
XU32    n0    T32   VDD  VSS  delay_line_unit
XU33    n1    T33   VDD  VSS  delay_line_unit
XU34    n2    T34   VDD  VSS  delay_line_unit
XU35    n3    T35   VDD  VSS  delay_line_unit
XU36    n4    T36   VDD  VSS  delay_line_unit
XU37    n5    T37   VDD  VSS  delay_line_unit
XU38    n6    T38   VDD  VSS  delay_line_unit
XU39    n7    T39   VDD  VSS  delay_line_unit
XU40    n0    T40   VDD  VSS  delay_line_unit
XU41    n1    T41   VDD  VSS  delay_line_unit
XU42    n2    T42   VDD  VSS  delay_line_unit
XU43    n3    T43   VDD  VSS  delay_line_unit
XU44    n4    T44   VDD  VSS  delay_line_unit
XU45    n5    T45   VDD  VSS  delay_line_unit
XU46    n6    T46   VDD  VSS  delay_line_unit
XU47    n7    T47   VDD  VSS  delay_line_unit
XU48    n0    T48   VDD  VSS  delay_line_unit
XU49    n1    T49   VDD  VSS  delay_line_unit
XU50    n2    T50   VDD  VSS  delay_line_unit
XU51    n3    T51   VDD  VSS  delay_line_unit
XU52    n4    T52   VDD  VSS  delay_line_unit
XU53    n5    T53   VDD  VSS  delay_line_unit
XU54    n6    T54   VDD  VSS  delay_line_unit
XU55    n7    T55   VDD  VSS  delay_line_unit
XU56    n0    T56   VDD  VSS  delay_line_unit
XU57    n1    T57   VDD  VSS  delay_line_unit
XU58    n2    T58   VDD  VSS  delay_line_unit
XU59    n3    T59   VDD  VSS  delay_line_unit
XU60    n4    T60   VDD  VSS  delay_line_unit
XU61    n5    T61   VDD  VSS  delay_line_unit
XU62    n6    T62   VDD  VSS  delay_line_unit

* ----------------------------------------------------------------------------
* Phase splitter
* ----------------------------------------------------------------------------

* The pass gate stands in for one inverter, and the weak cross-coupled pair
* pulls a1 and b1 into complementary crossings.
XMPA1  a1    n7    VDD   VDD   sg13_lv_pmos w=1u l=0.13u         $ light load on the last stage
XMNA1  a1    n7    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u       $ half of XMPA1
XMPB1  b1    VSS   n7    VDD   sg13_lv_pmos w=1u l=0.13u         $ pass gate, as strong as XMPA1
XMNB1  b1    VDD   n7    VSS   sg13_lv_nmos w=0.5u l=0.13u       $ pass gate, as strong as XMNA1
XMPX1  a1    b1    VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u       $ a third of XMPA1
XMNX1  a1    b1    VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u      $ a third of XMNA1
XMPX2  b1    a1    VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u       $ a third of XMPA1
XMNX2  b1    a1    VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u      $ a third of XMNA1

* ----------------------------------------------------------------------------
* Spine drivers
* ----------------------------------------------------------------------------

XA2    a1     a2    VDD  VSS  delay_line_buf2
XA3    a2     a3    VDD  VSS  delay_line_buf3
XA4    a3     OUT   VDD  VSS  delay_line_buf4
XB2    b1     b2    VDD  VSS  delay_line_buf2
XB3    b2     b3    VDD  VSS  delay_line_buf3
XB4    b3     OUTB  VDD  VSS  delay_line_buf4

.ends delay_line

* ----------------------------------------------------------------------------
* Private cells
* ----------------------------------------------------------------------------

.subckt delay_line_stage A Y VDD VSS
XMP    Y     A     VDD   VDD   sg13_lv_pmos w=2u l=0.13u         $ twice XMN for equal edges
XMN    Y     A     VSS   VSS   sg13_lv_nmos w=1u l=0.13u         $ sets the step with the unit cap
.ends delay_line_stage

* The cap is tied low while its unit is off, so that no node floats.
.subckt delay_line_unit N T VDD VSS
XMPI   tb    T     VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u       $ static, two gates
XMNI   tb    T     VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u      $ static, two gates
XMNS   N     T     c     VSS   sg13_lv_nmos w=0.4u l=0.13u       $ pass gate, full swing on c
XMPS   N     tb    c     VDD   sg13_lv_pmos w=0.4u l=0.13u       $ pass gate, full swing on c
XMT    c     tb    VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u      $ holds the idle cap low
XC     c     VSS   cap_cmim w=2.0u l=2.0u                        $ 6 fF, one 19 ps step with the stage
.ends delay_line_unit

.subckt delay_line_buf2 A Y VDD VSS
XMP    Y     A     VDD   VDD   sg13_lv_pmos w=3u l=0.13u ng=2    $ fanout 3
XMN    Y     A     VSS   VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1  $ half of XMP
.ends delay_line_buf2

.subckt delay_line_buf3 A Y VDD VSS
XMP    Y     A     VDD   VDD   sg13_lv_pmos w=8u l=0.13u ng=4    $ fanout 3
XMN    Y     A     VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=2    $ half of XMP
.ends delay_line_buf3

.subckt delay_line_buf4 A Y VDD VSS
XMP    Y     A     VDD   VDD   sg13_lv_pmos w=20u l=0.13u ng=10  $ 205 fF of spine, fanout 3.5
XMN    Y     A     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5   $ half of XMP
.ends delay_line_buf4
