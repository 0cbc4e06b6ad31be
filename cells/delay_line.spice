* ============================================================================
* delay_line.spice         63-unit switched-load strobe delay on VREG
* ============================================================================

.subckt delay_line IN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34
+ T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53
+ T54 T55 T56 T57 T58 T59 T60 T61 T62 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9
+ TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24
+ TB25 TB26 TB27 TB28 TB29 TB30 TB31 TB32 TB33 TB34 TB35 TB36 TB37 TB38 TB39
+ TB40 TB41 TB42 TB43 TB44 TB45 TB46 TB47 TB48 TB49 TB50 TB51 TB52 TB53 TB54
+ TB55 TB56 TB57 TB58 TB59 TB60 TB61 TB62 OUT OUTB VDD VSS

* ----------------------------------------------------------------------------
* Loaded stages
* ----------------------------------------------------------------------------

* XI takes the VDD-level strobe, so that every loaded stage sees a VREG-level
* input and the steps on n0 match the others.
XI     IN     n_in   VDD    VSS    delay_line_stage
XS0    n_in   n0     VDD    VSS    delay_line_stage
XS1    n0     n1     VDD    VSS    delay_line_stage
XS2    n1     n2     VDD    VSS    delay_line_stage
XS3    n2     n3     VDD    VSS    delay_line_stage
XS4    n3     n4     VDD    VSS    delay_line_stage
XS5    n4     n5     VDD    VSS    delay_line_stage
XS6    n5     n6     VDD    VSS    delay_line_stage
XS7    n6     n7     VDD    VSS    delay_line_stage
XS8    n7     n8     VDD    VSS    delay_line_stage
XS9    n8     n9     VDD    VSS    delay_line_stage
XS10   n9     n10    VDD    VSS    delay_line_stage
XS11   n10    n11    VDD    VSS    delay_line_stage
XS12   n11    n12    VDD    VSS    delay_line_stage
XS13   n12    n13    VDD    VSS    delay_line_stage
XS14   n13    n14    VDD    VSS    delay_line_stage
XS15   n14    n15    VDD    VSS    delay_line_stage

* routes, estimated from the floorplan
CW0    n0     VSS    3f
CW1    n1     VSS    3f
CW2    n2     VSS    3f
CW3    n3     VSS    3f
CW4    n4     VSS    3f
CW5    n5     VSS    3f
CW6    n6     VSS    3f
CW7    n7     VSS    3f
CW8    n8     VSS    3f
CW9    n9     VSS    3f
CW10   n10    VSS    3f
CW11   n11    VSS    3f
CW12   n12    VSS    3f
CW13   n13    VSS    3f
CW14   n14    VSS    3f
CW15   n15    VSS    3f

* Unit j loads n(j mod 16), so a code step moves to the next stage and the
* stages fill in turn. Sixteen stages of four units keep every loaded
* transition near 40% of the strobe half period at ss on the lowest VREG.
XU0    n0     T0     TB0    VDD    VSS    delay_line_unit
XU1    n1     T1     TB1    VDD    VSS    delay_line_unit
XU2    n2     T2     TB2    VDD    VSS    delay_line_unit
XU3    n3     T3     TB3    VDD    VSS    delay_line_unit
XU4    n4     T4     TB4    VDD    VSS    delay_line_unit
XU5    n5     T5     TB5    VDD    VSS    delay_line_unit
XU6    n6     T6     TB6    VDD    VSS    delay_line_unit
XU7    n7     T7     TB7    VDD    VSS    delay_line_unit
XU8    n8     T8     TB8    VDD    VSS    delay_line_unit
XU9    n9     T9     TB9    VDD    VSS    delay_line_unit
XU10   n10    T10    TB10   VDD    VSS    delay_line_unit
XU11   n11    T11    TB11   VDD    VSS    delay_line_unit
XU12   n12    T12    TB12   VDD    VSS    delay_line_unit
XU13   n13    T13    TB13   VDD    VSS    delay_line_unit
XU14   n14    T14    TB14   VDD    VSS    delay_line_unit
XU15   n15    T15    TB15   VDD    VSS    delay_line_unit
XU16   n0     T16    TB16   VDD    VSS    delay_line_unit
XU17   n1     T17    TB17   VDD    VSS    delay_line_unit
XU18   n2     T18    TB18   VDD    VSS    delay_line_unit
XU19   n3     T19    TB19   VDD    VSS    delay_line_unit
XU20   n4     T20    TB20   VDD    VSS    delay_line_unit
XU21   n5     T21    TB21   VDD    VSS    delay_line_unit
XU22   n6     T22    TB22   VDD    VSS    delay_line_unit
XU23   n7     T23    TB23   VDD    VSS    delay_line_unit
XU24   n8     T24    TB24   VDD    VSS    delay_line_unit
XU25   n9     T25    TB25   VDD    VSS    delay_line_unit
XU26   n10    T26    TB26   VDD    VSS    delay_line_unit
XU27   n11    T27    TB27   VDD    VSS    delay_line_unit
XU28   n12    T28    TB28   VDD    VSS    delay_line_unit
XU29   n13    T29    TB29   VDD    VSS    delay_line_unit
XU30   n14    T30    TB30   VDD    VSS    delay_line_unit
XU31   n15    T31    TB31   VDD    VSS    delay_line_unit
XU32   n0     T32    TB32   VDD    VSS    delay_line_unit
XU33   n1     T33    TB33   VDD    VSS    delay_line_unit
XU34   n2     T34    TB34   VDD    VSS    delay_line_unit
XU35   n3     T35    TB35   VDD    VSS    delay_line_unit
XU36   n4     T36    TB36   VDD    VSS    delay_line_unit
XU37   n5     T37    TB37   VDD    VSS    delay_line_unit
XU38   n6     T38    TB38   VDD    VSS    delay_line_unit
XU39   n7     T39    TB39   VDD    VSS    delay_line_unit
XU40   n8     T40    TB40   VDD    VSS    delay_line_unit
XU41   n9     T41    TB41   VDD    VSS    delay_line_unit
XU42   n10    T42    TB42   VDD    VSS    delay_line_unit
XU43   n11    T43    TB43   VDD    VSS    delay_line_unit
XU44   n12    T44    TB44   VDD    VSS    delay_line_unit
XU45   n13    T45    TB45   VDD    VSS    delay_line_unit
XU46   n14    T46    TB46   VDD    VSS    delay_line_unit
XU47   n15    T47    TB47   VDD    VSS    delay_line_unit
XU48   n0     T48    TB48   VDD    VSS    delay_line_unit
XU49   n1     T49    TB49   VDD    VSS    delay_line_unit
XU50   n2     T50    TB50   VDD    VSS    delay_line_unit
XU51   n3     T51    TB51   VDD    VSS    delay_line_unit
XU52   n4     T52    TB52   VDD    VSS    delay_line_unit
XU53   n5     T53    TB53   VDD    VSS    delay_line_unit
XU54   n6     T54    TB54   VDD    VSS    delay_line_unit
XU55   n7     T55    TB55   VDD    VSS    delay_line_unit
XU56   n8     T56    TB56   VDD    VSS    delay_line_unit
XU57   n9     T57    TB57   VDD    VSS    delay_line_unit
XU58   n10    T58    TB58   VDD    VSS    delay_line_unit
XU59   n11    T59    TB59   VDD    VSS    delay_line_unit
XU60   n12    T60    TB60   VDD    VSS    delay_line_unit
XU61   n13    T61    TB61   VDD    VSS    delay_line_unit
XU62   n14    T62    TB62   VDD    VSS    delay_line_unit

* ----------------------------------------------------------------------------
* Phase splitter
* ----------------------------------------------------------------------------

* The last loaded edge slows with the code, and the splitter delays a slow
* falling n15 more than a slow rising one. The skewed buffer cancels that
* drift of the duty cycle.
XMPO   nb     n15    VDD    VDD    sg13_lv_pmos w=3.5u l=0.13u        $ skewed, see above
XMNO   nb     n15    VSS    VSS    sg13_lv_nmos w=0.7u l=0.13u

* The pass gate stands in for one inverter, and the weak cross-coupled pair
* pulls a1 and b1 into complementary crossings.
XMPA1  a1     nb     VDD    VDD    sg13_lv_pmos w=1.6u l=0.13u
XMNA1  a1     nb     VSS    VSS    sg13_lv_nmos w=0.55u l=0.13u       $ slows OUT rising to match OUTB
XMPB1  b1     VSS    nb     VDD    sg13_lv_pmos w=1u l=0.13u
XMNB1  b1     VDD    nb     VSS    sg13_lv_nmos w=0.5u l=0.13u
XMPX1  a1     b1     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMNX1  a1     b1     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XMPX2  b1     a1     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMNX2  b1     a1     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Spine drivers
* ----------------------------------------------------------------------------

* A slicer evaluates on its clock's rising edge and precharges while the
* clock is low, and at ss it needs about 680 ps of the 781 ps half period to
* recharge. The OUTB chain is skewed to bring its rising edge level with the
* one on OUT, and its falling edge is kept fast, so both spines stay within
* 2 % of even duty.
XA2    a1     a2     VDD    VSS    delay_line_buf2
XA3    a2     a3     VDD    VSS    delay_line_buf3
XA4    a3     OUT    VDD    VSS    delay_line_buf4

XMPB2  b2     b1     VDD    VDD    sg13_lv_pmos w=3.35u l=0.13u       $ fast rising b2 for OUTB's rising edge
XMNB2  b2     b1     VSS    VSS    sg13_lv_nmos w=1.32u l=0.13u       $ OUTB high within 20 ps of half a period
XMPB3  b3     b2     VDD    VDD    sg13_lv_pmos w=4.4u l=0.13u ng=4
XMNB3  b3     b2     VSS    VSS    sg13_lv_nmos w=7.6u l=0.13u ng=4   $ fast falling b3 for OUTB's rising edge
XB4    b3     OUTB   VDD    VSS    delay_line_buf4

* spine routes to 16 slicers, 16 deserialisers and div4, estimated from the floorplan
CSA    OUT    VSS    100f
CSB    OUTB   VSS    100f

* ----------------------------------------------------------------------------
* Idle load
* ----------------------------------------------------------------------------

* The line draws its own load from VREG while the strobe is idle, so
* strobe_reg sees one load across bursts. The stages start to load VREG
* when IN toggles, the spine only one line delay (1.2 to 4.5 ns) later, so
* each part of the dummy is released by the edges of its own part.
XWIN   IN     idle_in   VDD    VSS    delay_line_watch
XWOUT  OUT    idle_out  VDD    VSS    delay_line_watch

* matched at code 63 and 640 MHz, tt (0.3 and 0.77 mA at 0.945 V)
XMDS   dstage idle_in   VSS    VSS    sg13_lv_nmos w=6u l=0.13u ng=2
XRDS   VDD    dstage    VSS    rppd   w=2u l=22u
XMDP   dspine idle_out  VSS    VSS    sg13_lv_nmos w=16u l=0.13u ng=8
XRDP   VDD    dspine    VSS    rppd   w=4u l=17.6u

.ends delay_line

* ----------------------------------------------------------------------------
* Private cells
* ----------------------------------------------------------------------------

.subckt delay_line_stage A Y VDD VSS
XMP    Y      A      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
XMN    Y      A      VSS    VSS    sg13_lv_nmos w=1.25u l=0.13u
.ends delay_line_stage

* The idle cap is held low, because a cap behind an open pass gate leaves a
* node with no DC path and the operating point fails.
.subckt delay_line_unit N T TB VDD VSS
XMNS   N      T      c      VSS    sg13_lv_nmos w=0.4u l=0.13u
XMPS   N      TB     c      VDD    sg13_lv_pmos w=0.4u l=0.13u
XMT    c      TB     VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XC     c      VSS    cap_cmim w=1.55u l=1.55u                          $ 3.6 fF, range 1.24 UI at ff
.ends delay_line_unit

.subckt delay_line_buf2 A Y VDD VSS
XMP    Y      A      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
XMN    Y      A      VSS    VSS    sg13_lv_nmos w=1.8u l=0.13u        $ OUT's falling edge early, for an even duty
.ends delay_line_buf2

.subckt delay_line_buf3 A Y VDD VSS
XMP    Y      A      VDD    VDD    sg13_lv_pmos w=8u l=0.13u ng=4
XMN    Y      A      VSS    VSS    sg13_lv_nmos w=4u l=0.13u ng=2
.ends delay_line_buf3

.subckt delay_line_buf4 A Y VDD VSS
XMP    Y      A      VDD    VDD    sg13_lv_pmos w=28u l=0.13u ng=14
XMN    Y      A      VSS    VSS    sg13_lv_nmos w=24u l=0.13u ng=12   $ fast spine fall starts the slicers' precharge early
.ends delay_line_buf4

* Every edge on A opens one of the two stacks for three inverter delays and
* pulls act low, and the pull-up brings act back about 75 ns after the last
* edge (tt), so IDLE is high only while A is still.
.subckt delay_line_watch A IDLE VDD VSS
XMD1P  d1     A      VDD    VDD    sg13_lv_pmos w=0.3u l=0.5u
XMD1N  d1     A      VSS    VSS    sg13_lv_nmos w=0.15u l=0.5u
XMD2P  d2     d1     VDD    VDD    sg13_lv_pmos w=0.3u l=0.5u
XMD2N  d2     d1     VSS    VSS    sg13_lv_nmos w=0.15u l=0.5u
XMD3P  d3     d2     VDD    VDD    sg13_lv_pmos w=0.3u l=0.5u
XMD3N  d3     d2     VSS    VSS    sg13_lv_nmos w=0.15u l=0.5u
XMD4P  d4     d3     VDD    VDD    sg13_lv_pmos w=0.3u l=0.5u
XMD4N  d4     d3     VSS    VSS    sg13_lv_nmos w=0.15u l=0.5u

* edge stacks
XMRA   act    A      sr     VSS    sg13_lv_nmos w=2u l=0.13u
XMRB   sr     d3     VSS    VSS    sg13_lv_nmos w=2u l=0.13u
XMFA   act    d1     sf     VSS    sg13_lv_nmos w=2u l=0.13u
XMFB   sf     d4     VSS    VSS    sg13_lv_nmos w=2u l=0.13u

XMUP   act    VSS    VDD    VDD    sg13_lv_pmos w=0.15u l=8u           $ about 0.3 uA, sets the release
XCACT  act    VSS    cap_cmim w=5u l=5u                                  $ 37 fF, holds act low between edges

XMI1P  actb   act    VDD    VDD    sg13_lv_pmos w=1u l=0.13u
XMI1N  actb   act    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMI2P  IDLE   actb   VDD    VDD    sg13_lv_pmos w=1u l=0.13u
XMI2N  IDLE   actb   VSS    VSS    sg13_lv_nmos w=2u l=0.13u           $ releases the dummy within one edge
.ends delay_line_watch
