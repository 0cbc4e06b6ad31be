* ============================================================================
* dq_driver.spice          recycling push-pull DQ driver with store
* ============================================================================

.subckt dq_driver_inv A Y VDD VSS wn=1u wp=2u ngn=1 ngp=1
XN0  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends dq_driver_inv

.subckt dq_driver_nand2 A B Y VDD VSS wn=1u wp=1u
XN0  Y    A    n0   VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  n0   B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  Y    B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends dq_driver_nand2

.subckt dq_driver_nor2 A B Y VDD VSS wn=1u wp=2u
XN0  Y    A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XN1  Y    B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XP0  Y    A    p0   VDD  sg13_lv_pmos w={wp} l=0.13u
XP1  p0   B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u
.ends dq_driver_nor2

.subckt dq_driver UP DN SWN SWPB PAD VDD VDDPRE VDDSW VSS wpu=39u wpd=16u wsn=16u wsp=48u sdrive=1

* ----------------------------------------------------------------------------
* Output device gate drivers
* ----------------------------------------------------------------------------
XU1  UP    u1    VDDPRE VSS dq_driver_inv wn=1.5u wp=3.5u
XU2  u1    u2    VDDPRE VSS dq_driver_inv wn=2u   wp=4u
XU3  u2    PG    VDDPRE VSS dq_driver_inv wn=6u   wp=16u  ngn=2 ngp=4

XD1  DN    d1    VDDPRE VSS dq_driver_inv wn=2u   wp=3.5u
XD2  d1    NG    VDDPRE VSS dq_driver_inv wn=4u   wp=8u   ngn=2 ngp=2

* ----------------------------------------------------------------------------
* Switch gate drivers
* ----------------------------------------------------------------------------
* Each switch turns on only once its own output device's gate is off, which
* makes the opening gap sensed rather than timed. The final devices have
* separate gates. The pulse input releases the turn-off device long before
* the sensed gate turns the other device on, and no current crosses the
* final stage.
XS0  NG    ngoff VDDSW  VSS dq_driver_inv   wn=0.5u wp=3u
XS1  ngoff SWN   s1     VDDSW  VSS dq_driver_nand2 wn=4u wp=2u
XS3  SWN   snoff VDDSW  VSS dq_driver_inv   wn=1u   wp=0.8u  $ slow rise ends SN nearer PG at ss
XP1  SN    s1    VDDSW  VDDSW sg13_lv_pmos w={12e-6*sdrive} l=0.13u ng=2
XN1  SN    snoff VSS    VSS   sg13_lv_nmos w={6e-6*sdrive}  l=0.13u ng=2

XT0  PG    pgon  VDDSW  VSS dq_driver_inv   wn=2.5u wp=0.5u
XT1  pgon  SWPB  t1     VDDSW  VSS dq_driver_nor2 wn=1.5u wp=6u
XT3  SWPB  spoff VDDSW  VSS dq_driver_inv   wn=3u   wp=1u
XN2  SP    t1    VSS    VSS   sg13_lv_nmos w={9e-6*sdrive}  l=0.13u ng=2
XP2  SP    spoff VDDSW  VDDSW sg13_lv_pmos w={14e-6*sdrive} l=0.13u ng=2

* routes, estimated from the floorplan
CPG  PG    VSS   4f
CNG  NG    VSS   4f
CSN  SN    VSS   4f
CSP  SP    VSS   4f
CPAD PAD   VSS   6f
CST  store VSS   10f

* ----------------------------------------------------------------------------
* Output devices
* ----------------------------------------------------------------------------
XMP  PAD   PG    VDD    VDD  sg13_lv_pmos w={wpu} l=0.13u ng=8  $ 39 um sets the far-pad mean with REC low
XMN  PAD   NG    VSS    VSS  sg13_lv_nmos w={wpd} l=0.13u ng=4  $ about 100 ohm at mid-rail

* ----------------------------------------------------------------------------
* Recycle switch and store
* ----------------------------------------------------------------------------
XSWN store SN    PAD    VSS  sg13_lv_nmos w={wsn} l=0.13u ng=4  $ about 170 ohm on its sharing ramp
XSWP store SP    PAD    VDD  sg13_lv_pmos w={wsp} l=0.13u ng=12 $ 48 um, because the PMOS share weakens as the pad nears the store
XCS1 store VSS   cap_cmim w=35u l=35u                          $ two halves of 3.7 pF, n = 2.5
XCS2 store VSS   cap_cmim w=35u l=35u

* The keeper stays on in every state, because the store leaks while a pin
* is held static or receives. At ss the switches pull the store back with
* only about 80 uS, so the keeper is made of the same order, for 25 uA.
XRKU VDD   store VSS rppd w=0.5u l=23u b=1                     $ 24 kohm to each rail
XRKD store VSS   VSS rppd w=0.5u l=23u b=1
.ends dq_driver
