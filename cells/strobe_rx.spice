* ============================================================================
* strobe_rx.spice          strobe receiver with resistive threshold trim
* ============================================================================

.subckt strobe_rx IN VMID EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XMPEB  enb    EN     VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u
XMNEB  enb    EN     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u
XMNS   sn     EN     VSS    VSS    sg13_lv_nmos w=6u l=0.13u ng=4     $ 20 mV drop at full current
XMPS   sp     enb    VDD    VDD    sg13_lv_pmos w=12u l=0.13u ng=8    $ 20 mV drop at full current
XMPH   outa   EN     VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Complementary current comparator
* ----------------------------------------------------------------------------

* The ref devices set an NMOS and a PMOS current that the mirrors return to
* outa, where they meet the currents of the IN devices.
XMN1   outa   IN     sn     VSS    sg13_lv_nmos w=2u l=0.13u ng=2
XMN2   mn     ref    sn     VSS    sg13_lv_nmos w=2u l=0.13u ng=2
XMP3   mn     mn     sp     VDD    sg13_lv_pmos w=2u l=0.13u ng=2
XMP4   outa   mn     sp     VDD    sg13_lv_pmos w=2u l=0.13u ng=2

XMP1   outa   IN     sp     VDD    sg13_lv_pmos w=6u l=0.13u ng=2     $ three times XMN1 for equal gm
XMP2   mp     ref    sp     VDD    sg13_lv_pmos w=6u l=0.13u ng=2
XMN3   mp     mp     sn     VSS    sg13_lv_nmos w=1.5u l=0.13u ng=2
XMN4   outa   mp     sn     VSS    sg13_lv_nmos w=1.5u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* A shorted inverter loads outa, so that its swing stays small and centred
* near the trip point of the output inverter.
XMPL   outa   outa   sp     VDD    sg13_lv_pmos w=1.2u l=0.13u
XMNL   outa   outa   sn     VSS    sg13_lv_nmos w=0.6u l=0.13u
XMPO   OUT    outa   VDD    VDD    sg13_lv_pmos w=2.4u l=0.13u ng=2
XMNO   OUT    outa   VSS    VSS    sg13_lv_nmos w=1.8u l=0.13u ng=2   $ falls faster, so both edges cross the delay line's trip point alike

* route to the delay line, estimated from the floorplan
COUT   OUT    VSS    10f

* ----------------------------------------------------------------------------
* Threshold trim
* ----------------------------------------------------------------------------

* The divider puts trim rails 0.104 VDD either side of VMID, and a 5-bit
* R-2R ladder between them moves ref by VDD/154 a code. The comparator passes
* 0.82 of a ref step to its threshold, so the threshold step is VDD/188,
* set by resistor ratios over process and temperature. The divider midpoint
* is tied to VMID, so the trim stays centred on the ladder's own mid tap.
* The divider also sinks or sources (VDD - 2 VMID)/18.9 kohm at VMID, and
* ref at code 0 sits 0.104 (VDD - 2 VMID) above it, which the tap chosen at
* bring-up takes up.
XMPD   dt     enb    VDD    VDD    sg13_lv_pmos w=8u l=0.13u ng=2
XRT    dt     vhi    VSS    rppd   w=1u l=57.7u b=0                  $ 3.8 times XRMH with the switch
XRMH   vhi    VMID   VSS    rppd   w=1u l=15u b=0
XRML   VMID   vlo    VSS    rppd   w=1u l=15u b=0
XRB    vlo    db     VSS    rppd   w=1u l=57.7u b=0                  $ 3.8 times XRML with the switch
XMND   db     EN     VSS    VSS    sg13_lv_nmos w=4u l=0.13u ng=2

* bit drivers, TRIM4 inverted for two's complement
XMTB0P tb0    TRIM0  VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMTB0N tb0    TRIM0  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XMTB1P tb1    TRIM1  VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMTB1N tb1    TRIM1  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XMTB2P tb2    TRIM2  VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMTB2N tb2    TRIM2  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XMTB3P tb3    TRIM3  VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u
XMTB3N tb3    TRIM3  VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u

* leg switches, about 1 kohm against the 200 kohm legs at the slow corner
XMLP0  l0     tb0    vhi    VDD    sg13_lv_pmos w=8u l=0.13u ng=2
XMLN0  l0     tb0    vlo    VSS    sg13_lv_nmos w=4u l=0.13u ng=2
XMLP1  l1     tb1    vhi    VDD    sg13_lv_pmos w=8u l=0.13u ng=2
XMLN1  l1     tb1    vlo    VSS    sg13_lv_nmos w=4u l=0.13u ng=2
XMLP2  l2     tb2    vhi    VDD    sg13_lv_pmos w=8u l=0.13u ng=2
XMLN2  l2     tb2    vlo    VSS    sg13_lv_nmos w=4u l=0.13u ng=2
XMLP3  l3     tb3    vhi    VDD    sg13_lv_pmos w=8u l=0.13u ng=2
XMLN3  l3     tb3    vlo    VSS    sg13_lv_nmos w=4u l=0.13u ng=2
XMLP4  l4     TRIM4  vhi    VDD    sg13_lv_pmos w=8u l=0.13u ng=2
XMLN4  l4     TRIM4  vlo    VSS    sg13_lv_nmos w=4u l=0.13u ng=2

* R-2R ladder, every 2R two units in series, terminated at vlo
XRE0   vlo    e0     VSS    rppd   w=0.5u l=194u b=0
XRE1   e0     a0     VSS    rppd   w=0.5u l=194u b=0
XR00   l0     m0     VSS    rppd   w=0.5u l=194u b=0
XR01   m0     a0     VSS    rppd   w=0.5u l=194u b=0
XRS0   a0     a1     VSS    rppd   w=0.5u l=194u b=0
XR10   l1     m1     VSS    rppd   w=0.5u l=194u b=0
XR11   m1     a1     VSS    rppd   w=0.5u l=194u b=0
XRS1   a1     a2     VSS    rppd   w=0.5u l=194u b=0
XR20   l2     m2     VSS    rppd   w=0.5u l=194u b=0
XR21   m2     a2     VSS    rppd   w=0.5u l=194u b=0
XRS2   a2     a3     VSS    rppd   w=0.5u l=194u b=0
XR30   l3     m3     VSS    rppd   w=0.5u l=194u b=0
XR31   m3     a3     VSS    rppd   w=0.5u l=194u b=0
XRS3   a3     ref    VSS    rppd   w=0.5u l=194u b=0
XR40   l4     m4     VSS    rppd   w=0.5u l=194u b=0
XR41   m4     ref    VSS    rppd   w=0.5u l=194u b=0

XCREF  ref    VSS    cap_cmim w=14u l=14u                              $ 0.3 pF, holds ref against the comparator's gate kick

.ends strobe_rx
