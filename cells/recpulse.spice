* ============================================================================
* recpulse.spice           recycle window and switch pulse generator
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt recpulse_inv A Y VDD VSS wn=0.15u wp=0.3u
XMP  Y  A  VDD  VDD  sg13_lv_pmos w={wp} l=0.13u  $ set by the instance
XMN  Y  A  VSS  VSS  sg13_lv_nmos w={wn} l=0.13u  $ set by the instance
.ends recpulse_inv

.subckt recpulse_nand2 A B Y VDD VSS wn=0.3u wp=0.6u
XMPA Y   A    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u  $ release edge, set by the instance
XMPB Y   B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u  $ release edge, set by the instance
XMNA Y   A    na   VSS  sg13_lv_nmos w={wn} l=0.13u  $ assert edge, set by the instance
XMNB na  B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u  $ assert edge, set by the instance
.ends recpulse_nand2

.subckt recpulse_nor2 A B Y VDD VSS wn=0.3u wp=0.6u
XMPB pb  B    VDD  VDD  sg13_lv_pmos w={wp} l=0.13u  $ assert edge, set by the instance
XMPA Y   A    pb   VDD  sg13_lv_pmos w={wp} l=0.13u  $ assert edge, set by the instance
XMNA Y   A    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u  $ release edge, set by the instance
XMNB Y   B    VSS  VSS  sg13_lv_nmos w={wn} l=0.13u  $ release edge, set by the instance
.ends recpulse_nor2

* ----------------------------------------------------------------------------
* Switched load
* ----------------------------------------------------------------------------
* The load is MOS gates on the node with their channels tied to the code
* lines, so no switch junction sits on the node. An enabled unit (NMOS
* channel at 0 V, PMOS channel at VDD) adds about 2.6 fF and a disabled one
* about 0.7 fF.
.subckt recpulse_bank N PW0 PW1 PW2 PWB0 PWB1 PWB2 VDD VSS wu=0.15u lu=1u
XN0  PWB0 N  PWB0 VSS  sg13_lv_nmos w={wu} l={lu} m=1  $ weight 1, 2.6 fF with its PMOS
XP0  PW0  N  PW0  VDD  sg13_lv_pmos w={wu} l={lu} m=1  $ weight 1
XN1  PWB1 N  PWB1 VSS  sg13_lv_nmos w={wu} l={lu} m=2  $ weight 2
XP1  PW1  N  PW1  VDD  sg13_lv_pmos w={wu} l={lu} m=2  $ weight 2
XN2  PWB2 N  PWB2 VSS  sg13_lv_nmos w={wu} l={lu} m=4  $ weight 4
XP2  PW2  N  PW2  VDD  sg13_lv_pmos w={wu} l={lu} m=4  $ weight 4
.ends recpulse_bank

* ----------------------------------------------------------------------------
* Pulse generator
* ----------------------------------------------------------------------------
* The window is launched by the DCUR edge itself, which the serialiser drives
* from the phase edge of the new bit. The delay line therefore moves only when
* the bit changes, and the new level of DCUR gives the direction. CK0..CK270
* and DNXT are not used by this scheme and are left unconnected.
*
* Every output gate releases fast and asserts about 30 ps late, which places
* the switch pulse inside the window with a gap at each end. The gaps follow
* the corner but not the PW code.
.subckt recpulse DCUR DNXT CK0 CK90 CK180 CK270 PW0 PW1 PW2 REC OE UP DN SWN SWPB VDD VSS

* static controls
XIP0  PW0      PWB0      VDD VSS recpulse_inv                    $ static, minimum
XIP1  PW1      PWB1      VDD VSS recpulse_inv                    $ static, minimum
XIP2  PW2      PWB2      VDD VSS recpulse_inv                    $ static, minimum
XIOE  OE       OEB       VDD VSS recpulse_inv                    $ static, minimum
XAEN  REC      OE        ENB     VDD VSS recpulse_nand2          $ static
XIEN  ENB      EN        VDD VSS recpulse_inv                    $ static, minimum

* window open, both polarities at the same time
XIS1  DCUR     dcur_n    VDD VSS recpulse_inv wn=0.3u  wp=0.6u   $ drives the 3x stage
XIS2  dcur_n   open_t    VDD VSS recpulse_inv wn=0.45u wp=0.9u   $ three gate inputs
XIS3  DCUR     open_c    VDD VSS recpulse_inv                    $ one gate and the line
XMS3  VSS      open_c    VSS VSS sg13_lv_nmos w=0.5u l=0.4u      $ aligns open_c with open_t

* delay line
XID1  open_c   slow1     VDD VSS recpulse_inv wn=0.55u wp=0.8u   $ 300 ps window at code 3, balanced edges
XBD1  slow1    PW0 PW1 PW2 PWB0 PWB1 PWB2 VDD VSS recpulse_bank
XID2  slow1    slow2     VDD VSS recpulse_inv wn=0.5u  wp=0.9u   $ 300 ps window at code 3, balanced edges
XBD2  slow2    PW0 PW1 PW2 PWB0 PWB1 PWB2 VDD VSS recpulse_bank

* window close, both polarities at the same time
XIC1  slow2    close_n   VDD VSS recpulse_inv wn=0.3u  wp=0.6u   $ drives the 3x stage
XIC2  close_n  close_c   VDD VSS recpulse_inv wn=0.45u wp=0.9u   $ three gate inputs
XIC3  slow2    close_t   VDD VSS recpulse_inv                    $ one gate input
XMC3  VSS      close_t   VSS VSS sg13_lv_nmos w=0.6u l=0.5u      $ aligns close_t with close_c

* output gates, widths set for a 30 ps assert delay into the dq_driver inputs
XAUP  open_t   close_t   up_n    VDD VSS recpulse_nand2 wn=0.6u  wp=0.6u
XADN  open_c   close_c   dn_n    VDD VSS recpulse_nand2 wn=0.47u wp=0.6u
XASN  open_t   close_c   swn_n   VDD VSS recpulse_nand2 wn=0.22u wp=0.6u
XASP  open_t   close_c   swp     VDD VSS recpulse_nor2  wn=0.45u wp=0.65u
XOUP  up_n     OEB       UP      VDD VSS recpulse_nor2  wn=0.45u wp=2.3u
XODN  dn_n     OEB       DN      VDD VSS recpulse_nor2  wn=0.45u wp=1.54u
XOSN  swn_n    ENB       SWN     VDD VSS recpulse_nor2  wn=0.6u  wp=0.87u
XOSP  swp      EN        SWPB    VDD VSS recpulse_nand2 wn=0.65u wp=1.2u
.ends recpulse
