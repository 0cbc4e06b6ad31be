* ============================================================================
* strobe_reg.spice         regulated supply of the strobe path
* ============================================================================

.subckt strobe_reg EN VREG VBG VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XMPE   enb    EN     VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u
XMNE   enb    EN     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMPO1  pbg    EN     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMPO2  gate   EN     VDD    VDD    sg13_lv_pmos w=1u l=0.13u
XMPO3  mir    EN     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMNO1  VREG   enb    VSS    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMNO2  VBG    enb    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMNO3  slow   enb    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Bandgap reference
* ----------------------------------------------------------------------------

* A current-mode bandgap is used rather than a threshold reference, because
* it needs only one Vbe and a source's drop, so it still works with VDD at
* 1.083 V, and it holds VREG over process as well as supply.
XMP1   va     pbg    VDD    VDD    sg13_lv_pmos w=4u l=2u
XMP2   vb     pbg    VDD    VDD    sg13_lv_pmos w=4u l=2u
XMP3   VBG    pbg    VDD    VDD    sg13_lv_pmos w=4u l=2u
XMP4   nbias  pbg    VDD    VDD    sg13_lv_pmos w=4u l=2u
XQ1    va     va     VSS    VSS    npn13G2 Nx=1
XQ2    vq     vq     VSS    VSS    npn13G2 Nx=8
XR1    vb     vq     VSS    rhigh  w=1u l=27u
XR2A   va     VSS    VSS    rhigh  w=1u l=200u
XR2B   vb     VSS    VSS    rhigh  w=1u l=200u
XR3A   VBG    refl   VSS    rhigh  w=1u l=53.6u
XR3B   refl   VSS    VSS    rhigh  w=1u l=53.6u
XCR    VBG    VSS    cap_cmim w=20u l=20u
XCB    pbg    VDD    cap_cmim w=40u l=40u

* reference filter
* The pass gate swings with VDD and kicks the input pair's gate through its
* overlap, so the pair takes the reference through its own RC.
XRF    VBG    reff   VSS    rhigh  w=1u l=37u
XCF    reff   VSS    cap_cmim w=52u l=52u

* core amplifier
XMA    pbg    va     tbg    VSS    sg13_lv_nmos w=2u l=1u
XMB    mbg    vb     tbg    VSS    sg13_lv_nmos w=2u l=1u
XMC    mbg    mbg    VDD    VDD    sg13_lv_pmos w=2u l=1u
XMD    pbg    mbg    VDD    VDD    sg13_lv_pmos w=2u l=1u
XMT    tbg    nbias  VSS    VSS    sg13_lv_nmos w=2u l=2u
XMNB   nbias  nbias  VSS    VSS    sg13_lv_nmos w=2u l=2u

* start-up
* XMS5 adds a sixteenth of the core current to Q1, because with both
* diodes off the two branches are bare resistors and the amplifier would
* otherwise rest at va = vb.
XMS1   sx     enb    VDD    VDD    sg13_lv_pmos w=0.15u l=10u
XMS2   sx     va     VSS    VSS    sg13_lv_nmos w=1u l=0.13u
XMS3   sx     enb    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMS4   pbg    sx     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMS5   va     pbg    VDD    VDD    sg13_lv_pmos w=1u l=8u

* ----------------------------------------------------------------------------
* Error amplifier and pass device
* ----------------------------------------------------------------------------

* The tail's 480 um2 of gate hangs on a bias leg of its own, because on
* nbias it slowed the bandgap's start-up.
XMP5   nbt    pbg    VDD    VDD    sg13_lv_pmos w=4u l=2u
XMNB2  nbt    nbt    VSS    VSS    sg13_lv_nmos w=2u l=2u
XMTL   tail   nbt    VSS    VSS    sg13_lv_nmos w=2u l=2u m=120             $ fast-path gain to recover from a burst start within 8 UI at ss, 0 C
XM1    mir    fb     tail   VSS    sg13_lv_nmos w=120u l=0.4u ng=24       $ weak inversion, sets the loop's crossover
XM2    gate   reff   tail   VSS    sg13_lv_nmos w=120u l=0.4u ng=24
XMM1   mir    mir    VDD    VDD    sg13_lv_pmos w=45u l=0.5u ng=9         $ keeps XM1 saturated at 0.6 mA of tail (ss, bcs, 105 C)
XMM2   gate   mir    VDD    VDD    sg13_lv_pmos w=45u l=0.5u ng=9
XMTF   gate   slow   VSS    VSS    sg13_lv_nmos w=2u l=1u m=2             $ small gate, so slow settles within a burst's first 30 ns
XMD0   gate   gate   VDD    VDD    sg13_lv_pmos w=17.5u l=0.2u ng=5       $ 1:46 to the pass device, for fast-path gain
XMPASS VREG   gate   VDD    VDD    sg13_lv_pmos w=25u l=0.2u ng=5 m=32     $ 0.2 um for output resistance at 133 mV of headroom

* integrating path
XMT2   tslow  pbg    VDD    VDD    sg13_lv_pmos w=4u l=2u m=2
XM3    slow   fbl    tslow  tslow  sg13_lv_pmos w=8u l=1u              $ low Vsg leaves XMT2 saturated at 1.083 V
XM4    mslow  refl   tslow  tslow  sg13_lv_pmos w=8u l=1u
XMM3   mslow  mslow  VSS    VSS    sg13_lv_nmos w=2u l=4u
XMM4   slow   mslow  VSS    VSS    sg13_lv_nmos w=2u l=4u

* feedback divider
XRA    VREG   fb     VSS    rhigh  w=1u l=26.4u                          $ VREG at 0.947 V at tt
XRB1   fb     fbl    VSS    rhigh  w=1u l=22u
XRB2   fbl    VSS    VSS    rhigh  w=1u l=22u

* The caps repeat the divider's ratio, so that the kick of mir through the
* input pair's overlap lands on a stiff node and fb follows VREG at speed.
XCFA   VREG   fb     cap_cmim w=40u l=40u
XCFB   fb     VSS    cap_cmim w=29u l=29u

* supply feed-forward
* A 10 ns supply step leaves the pass device about 5 % short of current
* before the loop can answer, so a falling VDD pulls fb down through XCX and
* the loop opens the pass device in step with it.
XCX    VDD    fb     cap_cmim w=12u l=12u

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

XCO    VREG   VSS    cap_cmim w=30u l=30u m=150                            $ 150 pF, the dominant pole

* route, estimated from the floorplan
CRT    VREG   VSS    50f

.ends strobe_reg
