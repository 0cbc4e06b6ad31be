* ============================================================================
* strongarm.spice          StrongARM slicer with offset trim
* ============================================================================

.subckt strongarm INP INN CLK CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 Q QB VDD VSS

* ----------------------------------------------------------------------------
* Clock and calibration inverters
* ----------------------------------------------------------------------------
* CLK swings only to VREG, where XMCKP is not fully off. XMCKN outsizes it,
* so clkb still falls to a few mV. Every clocked PMOS takes clkb or clkd at
* full VDD swing. Only the NMOS tail XMT takes CLK itself.

XMCKP  clkb  CLK   VDD   VDD    sg13_lv_pmos w=3u l=0.13u ng=2
XMCKN  clkb  CLK   VSS   VSS    sg13_lv_nmos w=18u l=0.13u ng=12      $ six times XMCKP, trips low on the slow VREG edge
XMCDP  clkd  clkb  VDD   VDD    sg13_lv_pmos w=4u l=0.13u ng=2
XMCDN  clkd  clkb  VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1
XMCLP  calb  CAL   VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMCLN  calb  CAL   VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Calibration switch
* ----------------------------------------------------------------------------
* The switch shunts INP to INN rather than sitting in series with the pair
* gates, because a series gate at mid-rail is almost off at the slow process,
* 0 C and 1.14 V. The pad must be in Hi-Z while CAL is asserted.

XMCN   INP   CAL   INN   VSS    sg13_lv_nmos w=2u l=0.13u ng=2
XMCP   INP   calb  INN   VDD    sg13_lv_pmos w=3u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Input stage, NMOS pair
* ----------------------------------------------------------------------------

* The NMOS tail is on at the VREG high, and taking CLK directly saves the
* two inverter delays at the slow corner.
XMT    tail  CLK   VSS   VSS    sg13_lv_nmos w=4u l=0.13u ng=2      $ limits the pair current at high VREF
XM1    dn1   INP   tail  VSS    sg13_lv_nmos w=5u l=0.13u ng=4
XM2    dn2   INN   tail  VSS    sg13_lv_nmos w=5u l=0.13u ng=4
XMR1   dn1   clkd  VDD   VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1
XMR2   dn2   clkd  VDD   VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Input stage, PMOS pair folded onto the NMOS outputs
* ----------------------------------------------------------------------------

XMPT   sp    clkb  VDD   VDD    sg13_lv_pmos w=12u l=0.13u ng=6       $ PMOS pair carries the gain at VREF code 0
XMP1   dpp   INP   sp    VDD    sg13_lv_pmos w=6u l=0.13u ng=4
XMP2   dpn   INN   sp    VDD    sg13_lv_pmos w=6u l=0.13u ng=4
XMDP   dpp   clkb  VSS   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDN   dpn   clkb  VSS   VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
XMX    dn1   dpn   tail  VSS    sg13_lv_nmos w=3u l=0.13u ng=2
XMY    dn2   dpp   tail  VSS    sg13_lv_nmos w=3u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* Each binary leg is steered to dn2 when its bit is set and to dn1 when it is
* clear (TRIM5 the other way round), with one fixed unit on dn1, so a code
* step moves two units and the total is the same for every code. The legs
* have their sources on VSS and no clocked device, and dn1 and dn2 both end
* every evaluation at VSS, so the charge coupled into vb is the same in every
* cycle whatever the data.

* bias
* The input stage gains most at VREF code 0 and least at code 63, so the leg
* current is split. A fixed part comes through XRB, and a replica of the NMOS
* pair and its tail, gated by INN, adds a part that grows with VREF and with
* the NMOS process.
XRB    VDD   vb    VSS   rppd   w=0.5u l=280u b=0                     $ 144 kohm, fixed part
XMBI   vb    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=10        $ ten units, more diode current for a lower vb impedance
XCB    vb    VSS   cap_cmim w=20u l=20u
XRN    rpm   INN   rnt   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1       $ NMOS pair replica
XRNT   rnt   VDD   VSS   VSS    sg13_lv_nmos w=0.15u l=2u ng=1        $ tail replica, sets the part at code 63
XRPD   rpm   rpm   VDD   VDD    sg13_lv_pmos w=0.5u l=1u ng=1
XRPM   vb    rpm   VDD   VDD    sg13_lv_pmos w=0.6u l=1u ng=1         $ 1.2 times the replica into vb

* legs
XMLF   sf    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=1
XML0   s0    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=1
XML1   s1    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=2
XML2   s2    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=4
XML3   s3    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=8
XML4   s4    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=16
XML5   s5    vb    VSS   VSS    sg13_lv_nmos w=0.15u l=4u m=32

* steering switches, one 0.15 um unit for each unit of leg
XMSF   dn1   VDD   sf    VSS    sg13_lv_nmos w=0.15u l=0.13u m=1
XMSS0  dn2   TRIM0 s0    VSS    sg13_lv_nmos w=0.15u l=0.13u m=1
XMSC0  dn1   tb0   s0    VSS    sg13_lv_nmos w=0.15u l=0.13u m=1
XMSS1  dn2   TRIM1 s1    VSS    sg13_lv_nmos w=0.15u l=0.13u m=2
XMSC1  dn1   tb1   s1    VSS    sg13_lv_nmos w=0.15u l=0.13u m=2
XMSS2  dn2   TRIM2 s2    VSS    sg13_lv_nmos w=0.15u l=0.13u m=4
XMSC2  dn1   tb2   s2    VSS    sg13_lv_nmos w=0.15u l=0.13u m=4
XMSS3  dn2   TRIM3 s3    VSS    sg13_lv_nmos w=0.15u l=0.13u m=8
XMSC3  dn1   tb3   s3    VSS    sg13_lv_nmos w=0.15u l=0.13u m=8
XMSS4  dn2   TRIM4 s4    VSS    sg13_lv_nmos w=0.15u l=0.13u m=16
XMSC4  dn1   tb4   s4    VSS    sg13_lv_nmos w=0.15u l=0.13u m=16
XMSS5  dn1   TRIM5 s5    VSS    sg13_lv_nmos w=0.15u l=0.13u m=32
XMSC5  dn2   tb5   s5    VSS    sg13_lv_nmos w=0.15u l=0.13u m=32

* trim bit inverters
XMTP0  tb0   TRIM0 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTN0  tb0   TRIM0 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTP1  tb1   TRIM1 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTN1  tb1   TRIM1 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTP2  tb2   TRIM2 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTN2  tb2   TRIM2 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTP3  tb3   TRIM3 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTN3  tb3   TRIM3 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTP4  tb4   TRIM4 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTN4  tb4   TRIM4 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTP5  tb5   TRIM5 VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTN5  tb5   TRIM5 VSS   VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch stage
* ----------------------------------------------------------------------------

XMLT   sq    clkb  VDD   VDD    sg13_lv_pmos w=24u l=0.13u ng=12      $ regeneration sets the time at ss and 0 C
XML1P  op    on    sq    VDD    sg13_lv_pmos w=7u l=0.13u ng=4
XML2P  on    op    sq    VDD    sg13_lv_pmos w=7u l=0.13u ng=4
XML1N  op    on    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1
XML2N  on    op    VSS   VSS    sg13_lv_nmos w=1u l=0.13u ng=1
XMH1   op    dn1   VSS   VSS    sg13_lv_nmos w=3u l=0.13u ng=2       $ outweighs the 7 um XML1P until dn1 falls
XMH2   on    dn2   VSS   VSS    sg13_lv_nmos w=3u l=0.13u ng=2       $ outweighs the 7 um XML2P until dn2 falls

* ----------------------------------------------------------------------------
* Output SR latch
* ----------------------------------------------------------------------------
* Each output is driven by its own side through an inverter and pulled down
* by the other side directly, so both sides are loaded equally before a
* decision. A weak keeper holds Q and QB through precharge.

XMIAP  opb   op    VDD   VDD    sg13_lv_pmos w=1u l=0.13u ng=1
XMIAN  opb   op    VSS   VSS    sg13_lv_nmos w=3u l=0.13u ng=2        $ low trip point, fires early
XMIBP  onb   on    VDD   VDD    sg13_lv_pmos w=1u l=0.13u ng=1
XMIBN  onb   on    VSS   VSS    sg13_lv_nmos w=3u l=0.13u ng=2        $ low trip point, fires early

XMQU   Q     opb   VDD   VDD    sg13_lv_pmos w=6u l=0.13u ng=4
XMQD   Q     on    VSS   VSS    sg13_lv_nmos w=2u l=0.13u ng=2
XMBU   QB    onb   VDD   VDD    sg13_lv_pmos w=6u l=0.13u ng=4
XMBD   QB    op    VSS   VSS    sg13_lv_nmos w=2u l=0.13u ng=2

XMKQP  Q     QB    VDD   VDD    sg13_lv_pmos w=0.15u l=0.26u ng=1
XMKQN  Q     QB    VSS   VSS    sg13_lv_nmos w=0.15u l=0.26u ng=1
XMKBP  QB    Q     VDD   VDD    sg13_lv_pmos w=0.15u l=0.26u ng=1
XMKBN  QB    Q     VSS   VSS    sg13_lv_nmos w=0.15u l=0.26u ng=1

.ends strongarm
