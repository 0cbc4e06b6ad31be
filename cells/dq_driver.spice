* ============================================================================
* dq_driver.spice          recycling push-pull DQ driver with store
* ============================================================================

* ----------------------------------------------------------------------------
* Gate driver cells
* ----------------------------------------------------------------------------
* recpulse asserts its outputs with slow edges and releases them fast, and
* the input stages are sized with those edges. The first stage of each path
* sets its threshold, and so its delay on the slow edge, to place the switch
* pulse inside the output window with at least 20 ps to spare at the gates.

.subckt dq_driver_inv A Y VDD VSS wn=1u wp=2u ngn=1 ngp=1
XMN  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u ng={ngn}      $ set by the instance
XMP  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u ng={ngp}      $ set by the instance
.ends dq_driver_inv

.subckt dq_driver_delay A Y VDD VSS wd=0.3u
XMN1 mid  A    VSS  VSS  sg13_lv_nmos w={wd}   l=0.13u             $ width sets the side delay
XMP1 mid  A    VDD  VDD  sg13_lv_pmos w={2*wd} l=0.13u             $ width sets the side delay
XMN2 Y    mid  VSS  VSS  sg13_lv_nmos w={wd}   l=0.13u             $ width sets the side delay
XMP2 Y    mid  VDD  VDD  sg13_lv_pmos w={2*wd} l=0.13u             $ width sets the side delay
.ends dq_driver_delay

* output falls only when both inputs are high
.subckt dq_driver_nand A B Y VDD VSS wn=2u wp=1u
XMPA Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u               $ turn-off edge, set by the instance
XMPB Y    B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u               $ turn-off edge, set by the instance
XMNA Y    A    nab  VSS  sg13_lv_nmos w={wn} l=0.13u               $ two-stack, set by the instance
XMNB nab  B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u               $ two-stack, set by the instance
.ends dq_driver_nand

* inverter with a two-device NMOS stack, threshold raised
.subckt dq_driver_invn A Y VDD VSS wn=1u wp=1u
XMPA Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u               $ set by the instance
XMPB Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u               $ set by the instance
XMNA Y    A    nab  VSS  sg13_lv_nmos w={wn} l=0.13u               $ two-stack, set by the instance
XMNB nab  A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u               $ two-stack, set by the instance
.ends dq_driver_invn

* inverter with a two-device PMOS stack, threshold lowered
.subckt dq_driver_invp A Y VDD VSS wn=1u wp=1u
XMNA Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u               $ set by the instance
XMNB Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u               $ set by the instance
XMPA Y    A    pab  VDD  sg13_lv_pmos w={wp} l=0.13u               $ two-stack, set by the instance
XMPB pab  A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u               $ two-stack, set by the instance
.ends dq_driver_invp

.subckt dq_driver UP DN SWN SWPB PAD VDD VDDPRE VDDSW VSS

* ----------------------------------------------------------------------------
* Pull-up gate driver
* ----------------------------------------------------------------------------
* PG needs one inversion more than the other gates.
XUPI  UP    UPB         VDDPRE VSS dq_driver_inv   wn=0.5u wp=1.6u              $ high threshold, late turn-on
XUPM  UPB   UPON        VDDPRE VSS dq_driver_inv   wn=3u   wp=1.5u              $ fast turn-off, slow turn-on
XUPF  UPON  PG          VDDPRE VSS dq_driver_inv   wn=3u   wp=8u   ngn=2 ngp=4  $ 8u pulls the 36u gate off fast
CPGW  PG    VSS         4f                                                      $ wire, 20 um gate route

* ----------------------------------------------------------------------------
* Pull-down gate driver
* ----------------------------------------------------------------------------
* NG turns on last in a falling edge, after the PMOS switch. Its side delay
* covers the slow release of SWPB at the end of the pulse.
XDND  DN    DND         VDDPRE VSS dq_driver_delay wd=1u                        $ about 30 ps of turn-on delay
XDNG  DN    DND  DNOFF  VDDPRE VSS dq_driver_nand  wn=1u   wp=3u                $ fast turn-off through the PMOS
XDNF  DNOFF NG          VDDPRE VSS dq_driver_inv   wn=5u   wp=3u   ngn=2 ngp=2  $ 5u pulls the 16u gate off fast
CNGW  NG    VSS         4f                                                      $ wire, 20 um gate route

* ----------------------------------------------------------------------------
* Switch gate drivers
* ----------------------------------------------------------------------------
XSNI  SWN   SNOFF       VDDSW  VSS dq_driver_invn  wn=0.6u wp=0.8u              $ raised threshold, keeps 20 ps to NG
XSNF  SNOFF SN          VDDSW  VSS dq_driver_inv   wn=3u   wp=3u   ngn=2 ngp=2  $ drives the 16u switch gate
CSNW  SN    VSS         4f                                                      $ wire, 20 um gate route

XSPI  SWPB  SPON        VDDSW  VSS dq_driver_invp  wn=0.4u wp=4u                $ stacked, keeps 20 ps to PG
XSPF  SPON  SP          VDDSW  VSS dq_driver_inv   wn=2u   wp=6u   ngn=1 ngp=3  $ drives the 32u switch gate
CSPW  SP    VSS         4f                                                      $ wire, 20 um gate route

* ----------------------------------------------------------------------------
* Output devices
* ----------------------------------------------------------------------------
XMP   PAD   PG   VDD    VDD  sg13_lv_pmos w=36u l=0.13u ng=9                    $ about 100 ohm at mid-rail
XMN   PAD   NG   VSS    VSS  sg13_lv_nmos w=16u l=0.13u ng=4                    $ about 100 ohm at mid-rail
CPADW PAD   VSS  6f                                                             $ wire, 30 um to the bump

* ----------------------------------------------------------------------------
* Recycle switch and store
* ----------------------------------------------------------------------------
XSWN  store SN   PAD    VSS  sg13_lv_nmos w=16u l=0.13u ng=4                    $ shares charge on a rising edge
XSWP  store SP   PAD    VDD  sg13_lv_pmos w=32u l=0.13u ng=8                    $ shares charge on a falling edge
CSTW  store VSS  10f                                                            $ wire, 50 um to the store array
XCS1  store VSS  cap_cmim w=35u l=35u                                           $ half of the 3.7 pF store (n = 2.5)
XCS2  store VSS  cap_cmim w=35u l=35u                                           $ half of the 3.7 pF store (n = 2.5)

* store keeper
* The divider stays on in every state, because the store leaks while a pin
* is held static or receives.
XRKU  VDD   store VSS rppd w=0.5u l=38u b=9                                     $ 200 kohm, about 3 uA through the divider
XRKD  store VSS   VSS rppd w=0.5u l=38u b=9                                     $ 200 kohm, holds the store at mid-rail

.ends dq_driver
