* ============================================================================
* strongarm.spice          StrongARM slicer with offset trim
* ============================================================================

.subckt strongarm INP INN CLK CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 Q QB VDD VSS

* ----------------------------------------------------------------------------
* Local clock and calibration inverters
* ----------------------------------------------------------------------------

XMCKP  clkb  CLK   VDD   VDD    sg13_lv_pmos w=2u l=0.13u ng=1        $ two PMOS tails, three resets, clkd
XMCKN  clkb  CLK   VSS   VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1      $ fast fall, arms the latch stage
XMCDP  clkd  clkb  VDD   VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1      $ drives the two NMOS tails
XMCDN  clkd  clkb  VSS   VSS    sg13_lv_nmos w=0.6u l=0.13u ng=1      $ drives the two NMOS tails
XMCLP  calb  CAL   VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ static control, minimum size
XMCLN  calb  CAL   VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1     $ static control, minimum size

* ----------------------------------------------------------------------------
* Calibration switch
* ----------------------------------------------------------------------------
* The VREF side passes through a matched, always-on gate, so that both pair
* gates see the same series resistance and the kickback stays balanced.

XMSPN  INP   calb  inpi  VSS    sg13_lv_nmos w=2u l=0.13u ng=2        $ about 1 kohm at mid-rail with XMSPP
XMSPP  INP   CAL   inpi  VDD    sg13_lv_pmos w=3u l=0.13u ng=2        $ covers the upper data levels
XMSRN  INN   CAL   inpi  VSS    sg13_lv_nmos w=2u l=0.13u ng=2        $ ties the data gates to VREF
XMSRP  INN   calb  inpi  VDD    sg13_lv_pmos w=3u l=0.13u ng=2        $ matches XMSPP
XMSNN  INN   VDD   inni  VSS    sg13_lv_nmos w=2u l=0.13u ng=2        $ matches XMSPN, always on
XMSNP  INN   VSS   inni  VDD    sg13_lv_pmos w=3u l=0.13u ng=2        $ matches XMSPP, always on
XMSDN  INN   VSS   inni  VSS    sg13_lv_nmos w=2u l=0.13u ng=2        $ off, matches XMSRN junctions
XMSDP  INN   VDD   inni  VDD    sg13_lv_pmos w=3u l=0.13u ng=2        $ off, matches XMSRP junctions

* ----------------------------------------------------------------------------
* Input stage, NMOS pair
* ----------------------------------------------------------------------------

XMT    tail  clkd  VSS   VSS    sg13_lv_nmos w=1.5u l=0.13u ng=2      $ limits the pair current at high VREF
XM1    dn1   inpi  tail  VSS    sg13_lv_nmos w=3u l=0.2u ng=3         $ 0.6 um2, 8 mV pair sigma
XM2    dn2   inni  tail  VSS    sg13_lv_nmos w=3u l=0.2u ng=3         $ matches XM1
XMR1   dn1   CLK   VDD   VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1      $ precharge within half a cycle
XMR2   dn2   CLK   VDD   VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1      $ precharge within half a cycle

* The tail would otherwise float during precharge and remember the last data
* level, so it is parked at VDD, where the pair is off.
XMRT   tail  CLK   VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ parks the tail, slow is fine

* ----------------------------------------------------------------------------
* Input stage, PMOS pair folded onto the NMOS outputs
* ----------------------------------------------------------------------------

XMPT   sp    clkb  VDD   VDD    sg13_lv_pmos w=4u l=0.13u ng=4        $ tail switch for the PMOS pair
XMP1   dpp   inpi  sp    VDD    sg13_lv_pmos w=2u l=0.2u ng=2         $ 0.4 um2, carries low VREF
XMP2   dpn   inni  sp    VDD    sg13_lv_pmos w=2u l=0.2u ng=2         $ matches XMP1
XMDP   dpp   clkb  VSS   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ reset to VSS in precharge
XMDN   dpn   clkb  VSS   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ reset to VSS in precharge
XMDS   sp    clkb  VSS   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ parks the PMOS tail off
XMX    dn1   dpn   tail  VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ folds the PMOS pair onto dn1
XMY    dn2   dpp   tail  VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ matches XMX

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* Binary current legs, biased from a local mirror, pull on the first-stage
* outputs during evaluation. Every bit steers its weight to dn2 when set or to
* dn1 when clear (TRIM5 the other way round), so the total leg current and the
* stage gain are the same for every code. A set bit raises the threshold. One
* fixed unit on dn1 centres code 0, and a code step is two units.

* The legs are switched on the drain side, where the switch resistance does
* not degenerate the near-threshold legs. The clocked foot kicks the bias node
* through the leg gates every cycle, so the bias is decoupled to slow its
* drift with the data history.

* bias, about 4 uA from VDD
XRB    VDD   vb    VSS   rppd   w=0.5u l=330u b=0                     $ 170 kohm, sets about 4 uA
XMBI   vb    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=2u m=16        $ mirror input, sixteen units
XCB    vb    VSS   cap_cmim w=20u l=20u                                 $ 600 fF against the foot kick

* legs and their switches
XMTW   foot  clkd  VSS   VSS    sg13_lv_nmos w=2u l=0.13u ng=2        $ sinks 65 units, evaluation only
XMLF   sf    vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=1         $ centres code 0
XMSF   dn1   VDD   sf    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ always on, matches the switches
XMLP0  sp0   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=1         $ 1 unit, set
XMSP0  dn2   TRIM0 sp0   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLN0  sn0   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=1         $ 1 unit, clear
XMSN0  dn1   tb0   sn0   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLP1  sp1   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=2         $ 2 units, set
XMSP1  dn2   TRIM1 sp1   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLN1  sn1   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=2         $ 2 units, clear
XMSN1  dn1   tb1   sn1   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLP2  sp2   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=4         $ 4 units, set
XMSP2  dn2   TRIM2 sp2   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLN2  sn2   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=4         $ 4 units, clear
XMSN2  dn1   tb2   sn2   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLP3  sp3   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=8         $ 8 units, set
XMSP3  dn2   TRIM3 sp3   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLN3  sn3   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=8         $ 8 units, clear
XMSN3  dn1   tb3   sn3   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLP4  sp4   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=16        $ 16 units, set
XMSP4  dn2   TRIM4 sp4   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLN4  sn4   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=16        $ 16 units, clear
XMSN4  dn1   tb4   sn4   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLP5  sp5   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=32        $ sign, 32 units, set
XMSP5  dn1   TRIM5 sp5   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch
XMLN5  sn5   vb    foot  VSS    sg13_lv_nmos w=0.15u l=2u m=32        $ sign, 32 units, clear
XMSN5  dn2   tb5   sn5   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch

* trim bit inverters
XMTP0  tb0   TRIM0 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ static, minimum size
XMTN0  tb0   TRIM0 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1     $ static, minimum size
XMTP1  tb1   TRIM1 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ static, minimum size
XMTN1  tb1   TRIM1 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1     $ static, minimum size
XMTP2  tb2   TRIM2 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ static, minimum size
XMTN2  tb2   TRIM2 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1     $ static, minimum size
XMTP3  tb3   TRIM3 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ static, minimum size
XMTN3  tb3   TRIM3 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1     $ static, minimum size
XMTP4  tb4   TRIM4 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ static, minimum size
XMTN4  tb4   TRIM4 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1     $ static, minimum size
XMTP5  tb5   TRIM5 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1      $ static, minimum size
XMTN5  tb5   TRIM5 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1     $ static, minimum size

* ----------------------------------------------------------------------------
* Latch stage
* ----------------------------------------------------------------------------

XMLT   sq    clkb  VDD   VDD    sg13_lv_pmos w=4u l=0.13u ng=2        $ latch supply switch
XML1P  op    on    sq    VDD    sg13_lv_pmos w=2u l=0.13u ng=1        $ regenerates from the low reset
XML2P  on    op    sq    VDD    sg13_lv_pmos w=2u l=0.13u ng=1        $ matches XML1P
XML1N  op    on    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ latch gain
XML2N  on    op    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ matches XML1N
XMH1   op    dn1   VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ holds op low until dn1 falls
XMH2   on    dn2   VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ matches XMH1

* ----------------------------------------------------------------------------
* Output SR latch
* ----------------------------------------------------------------------------
* Each output is driven by its own side through an inverter and pulled down
* by the other side directly. A weak keeper holds Q and QB through precharge.

XMIAP  opb   op    VDD   VDD    sg13_lv_pmos w=1u l=0.13u ng=1        $ drives the Q pull-up
XMIAN  opb   op    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ low trip point, fires early
XMIBP  onb   on    VDD   VDD    sg13_lv_pmos w=1u l=0.13u ng=1        $ matches XMIAP
XMIBN  onb   on    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ matches XMIAN

XMQU   Q     opb   VDD   VDD    sg13_lv_pmos w=2u l=0.13u ng=1        $ 15 fF of deserialiser and wire
XMQD   Q     on    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ 15 fF of deserialiser and wire
XMBU   QB    onb   VDD   VDD    sg13_lv_pmos w=2u l=0.13u ng=1        $ same load as Q
XMBD   QB    op    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1        $ same load as Q

* keeper
XMKQP  Q     QB    VDD   VDD    sg13_lv_pmos w=0.15u l=0.26u ng=1     $ weak, overridden by the drivers
XMKQN  Q     QB    VSS   VSS    sg13_lv_nmos w=0.15u l=0.26u ng=1     $ weak, overridden by the drivers
XMKBP  QB    Q     VDD   VDD    sg13_lv_pmos w=0.15u l=0.26u ng=1     $ matches XMKQP
XMKBN  QB    Q     VSS   VSS    sg13_lv_nmos w=0.15u l=0.26u ng=1     $ matches XMKQN

.ends strongarm
