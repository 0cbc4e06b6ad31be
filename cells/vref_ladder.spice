* ============================================================================
* vref_ladder.spice        reference ladder with 64:1 coarse/fine tap tree
* ============================================================================

* ----------------------------------------------------------------------------
* Decoder gates
* ----------------------------------------------------------------------------

.subckt vref_ladder_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ code inputs, static
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u       $ code inputs, static
.ends vref_ladder_inv

.subckt vref_ladder_drv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  $ drives eight switch gates, ns edge is fine
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ drives eight switch gates, ns edge is fine
.ends vref_ladder_drv

.subckt vref_ladder_nor3 A B C Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ parallel pull-down
XMN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ parallel pull-down
XMN3 Y C VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ parallel pull-down
XMP1 Y A X1 VDD sg13_lv_pmos w=1.5u l=0.13u     $ three in series
XMP2 X1 B X2 VDD sg13_lv_pmos w=1.5u l=0.13u    $ three in series
XMP3 X2 C VDD VDD sg13_lv_pmos w=1.5u l=0.13u   $ three in series
.ends vref_ladder_nor3

* 3-to-8 one-hot decoder, S high and SB low on the selected line
.subckt vref_ladder_dec A0 A1 A2 S0 S1 S2 S3 S4 S5 S6 S7
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDD VSS
XI0 A0 N0 VDD VSS vref_ladder_inv
XI1 A1 N1 VDD VSS vref_ladder_inv
XI2 A2 N2 VDD VSS vref_ladder_inv
XT0 N0 P0 VDD VSS vref_ladder_inv
XT1 N1 P1 VDD VSS vref_ladder_inv
XT2 N2 P2 VDD VSS vref_ladder_inv

XG0 P0 P1 P2 Y0 VDD VSS vref_ladder_nor3
XG1 N0 P1 P2 Y1 VDD VSS vref_ladder_nor3
XG2 P0 N1 P2 Y2 VDD VSS vref_ladder_nor3
XG3 N0 N1 P2 Y3 VDD VSS vref_ladder_nor3
XG4 P0 P1 N2 Y4 VDD VSS vref_ladder_nor3
XG5 N0 P1 N2 Y5 VDD VSS vref_ladder_nor3
XG6 P0 N1 N2 Y6 VDD VSS vref_ladder_nor3
XG7 N0 N1 N2 Y7 VDD VSS vref_ladder_nor3

XB0 Y0 SB0 VDD VSS vref_ladder_drv
XB1 Y1 SB1 VDD VSS vref_ladder_drv
XB2 Y2 SB2 VDD VSS vref_ladder_drv
XB3 Y3 SB3 VDD VSS vref_ladder_drv
XB4 Y4 SB4 VDD VSS vref_ladder_drv
XB5 Y5 SB5 VDD VSS vref_ladder_drv
XB6 Y6 SB6 VDD VSS vref_ladder_drv
XB7 Y7 SB7 VDD VSS vref_ladder_drv
XD0 SB0 S0 VDD VSS vref_ladder_drv
XD1 SB1 S1 VDD VSS vref_ladder_drv
XD2 SB2 S2 VDD VSS vref_ladder_drv
XD3 SB3 S3 VDD VSS vref_ladder_drv
XD4 SB4 S4 VDD VSS vref_ladder_drv
XD5 SB5 S5 VDD VSS vref_ladder_drv
XD6 SB6 S6 VDD VSS vref_ladder_drv
XD7 SB7 S7 VDD VSS vref_ladder_drv
.ends vref_ladder_dec

* ----------------------------------------------------------------------------
* Tap switches
* ----------------------------------------------------------------------------

.subckt vref_ladder_fine A B S SB VDD VSS
XMN A S B VSS sg13_lv_nmos w=16u l=0.13u ng=4   $ about 600 ohm with the PMOS at mid-rail, ss
XMP A SB B VDD sg13_lv_pmos w=24u l=0.13u ng=6  $ 1.5x, the PMOS is the weaker side above mid-rail
.ends vref_ladder_fine

.subckt vref_ladder_coarse A B S SB VDD VSS
XMN A S B VSS sg13_lv_nmos w=40u l=0.13u ng=10  $ about 240 ohm with the PMOS at mid-rail, ss
XMP A SB B VDD sg13_lv_pmos w=60u l=0.13u ng=15 $ 1.5x, the PMOS is the weaker side above mid-rail
.ends vref_ladder_coarse

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------

.subckt vref_ladder R0 R1 R2 R3 R4 R5 VREF VMID VDD VSS

* Decoupling alone can't hold both the kickback and the settling time, so
* the source impedance is lowered as well. The ladder runs at 0.45 mA and the
* tap tree is two 8:1 levels of wide transmission gates, so that about 60 pF
* of decoupling keeps the kickback under 2 mV and still settles a code step
* with a time constant near 60 ns.

* code decode, R2..R0 fine and R5..R3 coarse
XDF R0 R1 R2 FS0 FS1 FS2 FS3 FS4 FS5 FS6 FS7
+ FSB0 FSB1 FSB2 FSB3 FSB4 FSB5 FSB6 FSB7 VDD VSS vref_ladder_dec
XDC R3 R4 R5 CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7
+ CSB0 CSB1 CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 VDD VSS vref_ladder_dec

* fine select lines run past all eight groups
CWS0 FS0 VSS 40f                                $ wire, about 200 um
CWS1 FS1 VSS 40f                                $ wire, about 200 um
CWS2 FS2 VSS 40f                                $ wire, about 200 um
CWS3 FS3 VSS 40f                                $ wire, about 200 um
CWS4 FS4 VSS 40f                                $ wire, about 200 um
CWS5 FS5 VSS 40f                                $ wire, about 200 um
CWS6 FS6 VSS 40f                                $ wire, about 200 um
CWS7 FS7 VSS 40f                                $ wire, about 200 um
CWB0 FSB0 VSS 40f                               $ wire, about 200 um
CWB1 FSB1 VSS 40f                               $ wire, about 200 um
CWB2 FSB2 VSS 40f                               $ wire, about 200 um
CWB3 FSB3 VSS 40f                               $ wire, about 200 um
CWB4 FSB4 VSS 40f                               $ wire, about 200 um
CWB5 FSB5 VSS 40f                               $ wire, about 200 um
CWB6 FSB6 VSS 40f                               $ wire, about 200 um
CWB7 FSB7 VSS 40f                               $ wire, about 200 um

* ladder, 73.5 units at each end and 63 units of 12.7 ohm between taps
XRB VSS T0 VSS rppd w=4u l=14.1u b=0            $ 73.5 units, 0.35 VDD at T0
XR0 T0 T1 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR1 T1 T2 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR2 T2 T3 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR3 T3 T4 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR4 T4 T5 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR5 T5 T6 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR6 T6 T7 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR7 T7 T8 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR8 T8 T9 VSS rppd w=26u l=1u b=0               $ one unit, 0.45 mA over 210 units
XR9 T9 T10 VSS rppd w=26u l=1u b=0              $ one unit, 0.45 mA over 210 units
XR10 T10 T11 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR11 T11 T12 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR12 T12 T13 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR13 T13 T14 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR14 T14 T15 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR15 T15 T16 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR16 T16 T17 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR17 T17 T18 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR18 T18 T19 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR19 T19 T20 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR20 T20 T21 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR21 T21 T22 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR22 T22 T23 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR23 T23 T24 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR24 T24 T25 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR25 T25 T26 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR26 T26 T27 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR27 T27 T28 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR28 T28 T29 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR29 T29 T30 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR30 T30 T31 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XRM1 T31 VMID VSS rppd w=52u l=1u b=0           $ half unit, mid tap at 0.5 VDD
XRM2 VMID T32 VSS rppd w=52u l=1u b=0           $ half unit, mid tap at 0.5 VDD
XR32 T32 T33 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR33 T33 T34 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR34 T34 T35 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR35 T35 T36 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR36 T36 T37 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR37 T37 T38 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR38 T38 T39 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR39 T39 T40 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR40 T40 T41 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR41 T41 T42 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR42 T42 T43 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR43 T43 T44 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR44 T44 T45 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR45 T45 T46 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR46 T46 T47 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR47 T47 T48 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR48 T48 T49 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR49 T49 T50 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR50 T50 T51 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR51 T51 T52 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR52 T52 T53 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR53 T53 T54 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR54 T54 T55 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR55 T55 T56 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR56 T56 T57 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR57 T57 T58 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR58 T58 T59 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR59 T59 T60 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR60 T60 T61 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR61 T61 T62 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XR62 T62 T63 VSS rppd w=26u l=1u b=0            $ one unit, 0.45 mA over 210 units
XRT T63 VDD VSS rppd w=4u l=14.1u b=0           $ 73.5 units, 0.65 VDD at T63

* fine level, tap 8g+f to group node G<g>
XF0 T0 G0 FS0 FSB0 VDD VSS vref_ladder_fine
XF1 T1 G0 FS1 FSB1 VDD VSS vref_ladder_fine
XF2 T2 G0 FS2 FSB2 VDD VSS vref_ladder_fine
XF3 T3 G0 FS3 FSB3 VDD VSS vref_ladder_fine
XF4 T4 G0 FS4 FSB4 VDD VSS vref_ladder_fine
XF5 T5 G0 FS5 FSB5 VDD VSS vref_ladder_fine
XF6 T6 G0 FS6 FSB6 VDD VSS vref_ladder_fine
XF7 T7 G0 FS7 FSB7 VDD VSS vref_ladder_fine
XF8 T8 G1 FS0 FSB0 VDD VSS vref_ladder_fine
XF9 T9 G1 FS1 FSB1 VDD VSS vref_ladder_fine
XF10 T10 G1 FS2 FSB2 VDD VSS vref_ladder_fine
XF11 T11 G1 FS3 FSB3 VDD VSS vref_ladder_fine
XF12 T12 G1 FS4 FSB4 VDD VSS vref_ladder_fine
XF13 T13 G1 FS5 FSB5 VDD VSS vref_ladder_fine
XF14 T14 G1 FS6 FSB6 VDD VSS vref_ladder_fine
XF15 T15 G1 FS7 FSB7 VDD VSS vref_ladder_fine
XF16 T16 G2 FS0 FSB0 VDD VSS vref_ladder_fine
XF17 T17 G2 FS1 FSB1 VDD VSS vref_ladder_fine
XF18 T18 G2 FS2 FSB2 VDD VSS vref_ladder_fine
XF19 T19 G2 FS3 FSB3 VDD VSS vref_ladder_fine
XF20 T20 G2 FS4 FSB4 VDD VSS vref_ladder_fine
XF21 T21 G2 FS5 FSB5 VDD VSS vref_ladder_fine
XF22 T22 G2 FS6 FSB6 VDD VSS vref_ladder_fine
XF23 T23 G2 FS7 FSB7 VDD VSS vref_ladder_fine
XF24 T24 G3 FS0 FSB0 VDD VSS vref_ladder_fine
XF25 T25 G3 FS1 FSB1 VDD VSS vref_ladder_fine
XF26 T26 G3 FS2 FSB2 VDD VSS vref_ladder_fine
XF27 T27 G3 FS3 FSB3 VDD VSS vref_ladder_fine
XF28 T28 G3 FS4 FSB4 VDD VSS vref_ladder_fine
XF29 T29 G3 FS5 FSB5 VDD VSS vref_ladder_fine
XF30 T30 G3 FS6 FSB6 VDD VSS vref_ladder_fine
XF31 T31 G3 FS7 FSB7 VDD VSS vref_ladder_fine
XF32 T32 G4 FS0 FSB0 VDD VSS vref_ladder_fine
XF33 T33 G4 FS1 FSB1 VDD VSS vref_ladder_fine
XF34 T34 G4 FS2 FSB2 VDD VSS vref_ladder_fine
XF35 T35 G4 FS3 FSB3 VDD VSS vref_ladder_fine
XF36 T36 G4 FS4 FSB4 VDD VSS vref_ladder_fine
XF37 T37 G4 FS5 FSB5 VDD VSS vref_ladder_fine
XF38 T38 G4 FS6 FSB6 VDD VSS vref_ladder_fine
XF39 T39 G4 FS7 FSB7 VDD VSS vref_ladder_fine
XF40 T40 G5 FS0 FSB0 VDD VSS vref_ladder_fine
XF41 T41 G5 FS1 FSB1 VDD VSS vref_ladder_fine
XF42 T42 G5 FS2 FSB2 VDD VSS vref_ladder_fine
XF43 T43 G5 FS3 FSB3 VDD VSS vref_ladder_fine
XF44 T44 G5 FS4 FSB4 VDD VSS vref_ladder_fine
XF45 T45 G5 FS5 FSB5 VDD VSS vref_ladder_fine
XF46 T46 G5 FS6 FSB6 VDD VSS vref_ladder_fine
XF47 T47 G5 FS7 FSB7 VDD VSS vref_ladder_fine
XF48 T48 G6 FS0 FSB0 VDD VSS vref_ladder_fine
XF49 T49 G6 FS1 FSB1 VDD VSS vref_ladder_fine
XF50 T50 G6 FS2 FSB2 VDD VSS vref_ladder_fine
XF51 T51 G6 FS3 FSB3 VDD VSS vref_ladder_fine
XF52 T52 G6 FS4 FSB4 VDD VSS vref_ladder_fine
XF53 T53 G6 FS5 FSB5 VDD VSS vref_ladder_fine
XF54 T54 G6 FS6 FSB6 VDD VSS vref_ladder_fine
XF55 T55 G6 FS7 FSB7 VDD VSS vref_ladder_fine
XF56 T56 G7 FS0 FSB0 VDD VSS vref_ladder_fine
XF57 T57 G7 FS1 FSB1 VDD VSS vref_ladder_fine
XF58 T58 G7 FS2 FSB2 VDD VSS vref_ladder_fine
XF59 T59 G7 FS3 FSB3 VDD VSS vref_ladder_fine
XF60 T60 G7 FS4 FSB4 VDD VSS vref_ladder_fine
XF61 T61 G7 FS5 FSB5 VDD VSS vref_ladder_fine
XF62 T62 G7 FS6 FSB6 VDD VSS vref_ladder_fine
XF63 T63 G7 FS7 FSB7 VDD VSS vref_ladder_fine

* group nodes run along the ladder
CWG0 G0 VSS 20f                                 $ wire, about 100 um
CWG1 G1 VSS 20f                                 $ wire, about 100 um
CWG2 G2 VSS 20f                                 $ wire, about 100 um
CWG3 G3 VSS 20f                                 $ wire, about 100 um
CWG4 G4 VSS 20f                                 $ wire, about 100 um
CWG5 G5 VSS 20f                                 $ wire, about 100 um
CWG6 G6 VSS 20f                                 $ wire, about 100 um
CWG7 G7 VSS 20f                                 $ wire, about 100 um

* coarse level
XC0 G0 VREF CS0 CSB0 VDD VSS vref_ladder_coarse
XC1 G1 VREF CS1 CSB1 VDD VSS vref_ladder_coarse
XC2 G2 VREF CS2 CSB2 VDD VSS vref_ladder_coarse
XC3 G3 VREF CS3 CSB3 VDD VSS vref_ladder_coarse
XC4 G4 VREF CS4 CSB4 VDD VSS vref_ladder_coarse
XC5 G5 VREF CS5 CSB5 VDD VSS vref_ladder_coarse
XC6 G6 VREF CS6 CSB6 VDD VSS vref_ladder_coarse
XC7 G7 VREF CS7 CSB7 VDD VSS vref_ladder_coarse

* decoupling
XCR0 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCR1 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCR2 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCR3 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCR4 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCR5 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCR6 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCR7 VREF VSS cap_cmim w=70u l=70u              $ 7.4 pF, eight hold the kickback
XCM VMID VSS cap_cmim w=36u l=36u               $ 2 pF, quiets the strobe receiver input
.ends vref_ladder
