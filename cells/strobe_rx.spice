* ============================================================================
* strobe_rx.spice          strobe receiver with offset trim
* ============================================================================

.subckt strobe_rx IN VMID EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XMPEB  enb    EN     VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u        $ drives the supply switch
XMNEB  enb    EN     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u        $ drives the supply switch
XMNS   sn     EN     VSS    VSS    sg13_lv_nmos w=6u l=0.13u ng=4     $ 20 mV drop at full current
XMPS   sp     enb    VDD    VDD    sg13_lv_pmos w=12u l=0.13u ng=8    $ 20 mV drop at full current
XMP10  outa   EN     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u        $ holds OUT low while off

* ----------------------------------------------------------------------------
* Complementary current comparator
* ----------------------------------------------------------------------------

* The VMID devices set two reference currents that the mirrors return to
* outa, where they meet the currents of the IN devices.
XMN1   outa   IN     sn     VSS    sg13_lv_nmos w=2u l=0.13u ng=2     $ gm for a short crossing delay
XMN2   mn     VMID   sn     VSS    sg13_lv_nmos w=2u l=0.13u ng=2     $ matches XMN1
XMP3   mn     mn     sp     VDD    sg13_lv_pmos w=2u l=0.13u ng=2     $ mirror diode
XMP4   outa   mn     sp     VDD    sg13_lv_pmos w=2u l=0.13u ng=2     $ matches XMP3

XMP1   outa   IN     sp     VDD    sg13_lv_pmos w=6u l=0.13u ng=2     $ three times XMN1 for equal gm
XMP2   mp     VMID   sp     VDD    sg13_lv_pmos w=6u l=0.13u ng=2     $ matches XMP1
XMN3   mp     mp     sn     VSS    sg13_lv_nmos w=1.5u l=0.13u ng=2   $ mirror diode
XMN4   outa   mp     sn     VSS    sg13_lv_nmos w=1.5u l=0.13u ng=2   $ matches XMN3

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------

* Each weight of current is steered either into outa or into the mirror
* diode, never switched off, so the steps stay even through code 0. TRIM4
* steers the other way, which gives the two's complement value, and a fixed
* unit on the mirror side cancels the half step left at code 00000.
XIB0   TRIM0  tb0   VDD  VSS  strobe_rx_inv
XIB1   TRIM1  tb1   VDD  VSS  strobe_rx_inv
XIB2   TRIM2  tb2   VDD  VSS  strobe_rx_inv
XIB3   TRIM3  tb3   VDD  VSS  strobe_rx_inv
XIB4   TRIM4  tb4   VDD  VSS  strobe_rx_inv

XMC0   c0     VMID   sn     VSS    sg13_lv_nmos w=0.15u l=3.2u m=1    $ one unit, tracks XMN2
XMSA0  outa   TRIM0  c0     VSS    sg13_lv_nmos w=0.15u l=0.13u m=1   $ carries its weight at the same drop
XMSB0  mn     tb0    c0     VSS    sg13_lv_nmos w=0.15u l=0.13u m=1   $ matches XMSA0
XMC1   c1     VMID   sn     VSS    sg13_lv_nmos w=0.15u l=3.2u m=2    $ two units, tracks XMN2
XMSA1  outa   TRIM1  c1     VSS    sg13_lv_nmos w=0.15u l=0.13u m=2   $ carries its weight at the same drop
XMSB1  mn     tb1    c1     VSS    sg13_lv_nmos w=0.15u l=0.13u m=2   $ matches XMSA1
XMC2   c2     VMID   sn     VSS    sg13_lv_nmos w=0.15u l=3.2u m=4    $ four units, tracks XMN2
XMSA2  outa   TRIM2  c2     VSS    sg13_lv_nmos w=0.15u l=0.13u m=4   $ carries its weight at the same drop
XMSB2  mn     tb2    c2     VSS    sg13_lv_nmos w=0.15u l=0.13u m=4   $ matches XMSA2
XMC3   c3     VMID   sn     VSS    sg13_lv_nmos w=0.15u l=3.2u m=8    $ eight units, tracks XMN2
XMSA3  outa   TRIM3  c3     VSS    sg13_lv_nmos w=0.15u l=0.13u m=8   $ carries its weight at the same drop
XMSB3  mn     tb3    c3     VSS    sg13_lv_nmos w=0.15u l=0.13u m=8   $ matches XMSA3
XMC4   c4     VMID   sn     VSS    sg13_lv_nmos w=0.15u l=3.2u m=16   $ sixteen units, tracks XMN2
XMSA4  outa   tb4    c4     VSS    sg13_lv_nmos w=0.15u l=0.13u m=16  $ carries its weight at the same drop
XMSB4  mn     TRIM4  c4     VSS    sg13_lv_nmos w=0.15u l=0.13u m=16  $ matches XMSA4
XMCH   ch     VMID   sn     VSS    sg13_lv_nmos w=0.15u l=3.2u m=1    $ one unit, always to the mirror
XMSH   mn     VDD    ch     VSS    sg13_lv_nmos w=0.15u l=0.13u       $ matches the other switches

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* A shorted inverter loads outa, so that its swing stays small and centred
* on the trip point of the output inverter, which has the same ratio.
XMPL   outa   outa   sp     VDD    sg13_lv_pmos w=1.2u l=0.13u        $ load, sets the outa swing
XMNL   outa   outa   sn     VSS    sg13_lv_nmos w=0.6u l=0.13u        $ half of XMPL
XMPO   OUT    outa   VDD    VDD    sg13_lv_pmos w=2.4u l=0.13u ng=2   $ drives the delay line input
XMNO   OUT    outa   VSS    VSS    sg13_lv_nmos w=1.2u l=0.13u        $ same ratio as the load

.ends strobe_rx

.subckt strobe_rx_inv A Y VDD VSS
XMP    Y      A      VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u        $ static trim bit
XMN    Y      A      VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u       $ static trim bit
.ends strobe_rx_inv
