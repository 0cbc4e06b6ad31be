* ============================================================================
* vref_ladder.spice        reference ladder with a 64:1 single-type tap tree
* ============================================================================

* ----------------------------------------------------------------------------
* Code gates
* ----------------------------------------------------------------------------

.subckt vref_ladder_inv A Y VDD VSS
XMN    Y      A      VSS    VSS    sg13_lv_nmos w=1u l=0.13u
XMP    Y      A      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
.ends vref_ladder_inv

.subckt vref_ladder_nand A B Y VDD VSS
XMN1   Y      A      x      VSS    sg13_lv_nmos w=2u l=0.13u
XMN2   x      B      VSS    VSS    sg13_lv_nmos w=2u l=0.13u
XMP1   Y      A      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
XMP2   Y      B      VDD    VDD    sg13_lv_pmos w=2u l=0.13u
.ends vref_ladder_nand

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------

.subckt vref_ladder R0 R1 R2 R3 R4 R5 M0 M1 M2 M3 VBG VREF VMID VDD VSS

* Taps 0 to 31 (0.40 to 0.61 V) pass through NMOS switches only and taps 32
* to 63 through PMOS switches only, so every node of the tree stays on one
* side of 0.61 V and each switch needs one device. R1 and R0 pick one tap of
* four, and R2 to R5 then halve the sixteen groups in a binary tree.

* code inputs and select lines
XIR0   R0     r0b    VDD    VSS    vref_ladder_inv
XIR1   R1     r1b    VDD    VSS    vref_ladder_inv
XIR2   R2     r2b    VDD    VSS    vref_ladder_inv
XIR3   R3     r3b    VDD    VSS    vref_ladder_inv
XIR4   R4     r4b    VDD    VSS    vref_ladder_inv
XIR5   R5     r5b    VDD    VSS    vref_ladder_inv
XNF0   r1b    r0b    sb0    VDD    VSS    vref_ladder_nand
XNF1   r1b    R0     sb1    VDD    VSS    vref_ladder_nand
XNF2   R1     r0b    sb2    VDD    VSS    vref_ladder_nand
XNF3   R1     R0     sb3    VDD    VSS    vref_ladder_nand
XIF0   sb0    s0     VDD    VSS    vref_ladder_inv
XIF1   sb1    s1     VDD    VSS    vref_ladder_inv
XIF2   sb2    s2     VDD    VSS    vref_ladder_inv
XIF3   sb3    s3     VDD    VSS    vref_ladder_inv

* select lines run past all sixteen groups, estimated from the floorplan
CWS0   s0     VSS    40f
CWS1   s1     VSS    40f
CWS2   s2     VSS    40f
CWS3   s3     VSS    40f
CWB0   sb0    VSS    40f
CWB1   sb1    VSS    40f
CWB2   sb2    VSS    40f
CWB3   sb3    VSS    40f

* VMID code inputs
XIM0   M0     m0b    VDD    VSS    vref_ladder_inv
XIM1   M1     m1b    VDD    VSS    vref_ladder_inv
XIM2   M2     m2b    VDD    VSS    vref_ladder_inv
XIM3   M3     m3b    VDD    VSS    vref_ladder_inv

* buffer bias
XRBI   VDD    nb     VSS    rhigh w=1u l=236u                            $ about 2 uA
XMBN   nb     nb     VSS    VSS    sg13_lv_nmos w=2u l=2u

* VBG filter
* VBG dips by about 2 mV for 40 ns after a supply edge, so the amplifier
* takes it through a 150 ns RC.
XRBG   VBG    bgf    VSS    rhigh w=1u l=110u
XCBG   bgf    VSS    cap_cmim w=26u l=26u

* error amplifier
* The pair runs in weak inversion, so it still has headroom with its inputs
* at 0.59 V and the tail at the slow corner and 0 C.
XMT    tail   nb     VSS    VSS    sg13_lv_nmos w=2u l=2u
XMA    mir    t28    tail   VSS    sg13_lv_nmos w=8u l=1u ng=2
XMB    gate   bgf    tail   VSS    sg13_lv_nmos w=8u l=1u ng=2
XMM1   mir    mir    VDD    VDD    sg13_lv_pmos w=2u l=1u
XMM2   gate   mir    VDD    VDD    sg13_lv_pmos w=2u l=1u

* The pass gate's overlap to the string makes the gate lag a supply edge by
* about 0.2 mV, which the pass device turns into a 4 mV dip on the string.
* XCFF holds the mirror's gate through the edge, so the mirror sources less
* current and the pass gate keeps up.
XCFF   mir    VSS    cap_cmim w=11.5u l=11.5u                            $ 200 fF, about the gate's charge deficit

* The compensation capacitor goes to VDD rather than to ground, so that the
* pass gate follows a supply step and the string current holds until the
* loop catches up.
XCC    gate   VDD    cap_cmim w=72u l=72u m=2                            $ 15.6 pF, crossover near 1.2 MHz
XMPASS t63    gate   VDD    VDD    sg13_lv_pmos w=160u l=1u ng=16        $ 1 um for output resistance at 250 mV of headroom

* start-up
* The amplifier's 2 uA tail alone takes several microseconds to pull the
* compensated gate down, so XMSU pulls it while the string top is below
* about 0.4 V.
XMSP   st     t63    VDD    VDD    sg13_lv_pmos w=0.3u l=2u
XMSN   st     t63    VSS    VSS    sg13_lv_nmos w=1u l=0.5u
XMSU   gate   st     VSS    VSS    sg13_lv_nmos w=1u l=0.13u

* resistor string, 42 ohm units, 56.5 units below tap 0
* Tap 28 is held at VBG, so tap k lies at VBG x (56.5 + k) / 84.5 and code 63
* still reaches 0.82 V when VBG sits 1% low.
XRB    VSS    t0     VSS    rppd w=14u l=127.85u b=0
XR0    t0     t1     VSS    rppd w=14u l=2u b=0
XR1    t1     t2     VSS    rppd w=14u l=2u b=0
XR2    t2     t3     VSS    rppd w=14u l=2u b=0
XR3    t3     t4     VSS    rppd w=14u l=2u b=0
XR4    t4     t5     VSS    rppd w=14u l=2u b=0
XR5    t5     t6     VSS    rppd w=14u l=2u b=0
XR6    t6     t7     VSS    rppd w=14u l=2u b=0
XR7    t7     t8     VSS    rppd w=14u l=2u b=0
XR8    t8     t9     VSS    rppd w=14u l=2u b=0
XR9    t9     t10    VSS    rppd w=14u l=2u b=0
XR10   t10    t11    VSS    rppd w=14u l=2u b=0
XR11   t11    t12    VSS    rppd w=14u l=2u b=0
XR12   t12    t13    VSS    rppd w=14u l=2u b=0
XR13   t13    t14    VSS    rppd w=14u l=2u b=0
XR14   t14    t15    VSS    rppd w=14u l=2u b=0
XR15   t15    t16    VSS    rppd w=14u l=2u b=0
XR16   t16    t17    VSS    rppd w=14u l=2u b=0
XR17   t17    t18    VSS    rppd w=14u l=2u b=0
XR18   t18    t19    VSS    rppd w=14u l=2u b=0
XR19   t19    t20    VSS    rppd w=14u l=2u b=0
XR20   t20    t21    VSS    rppd w=14u l=2u b=0
XR21   t21    t22    VSS    rppd w=14u l=2u b=0
XR22   t22    t23    VSS    rppd w=14u l=2u b=0
XR23   t23    t24    VSS    rppd w=14u l=2u b=0
XR24   t24    t25    VSS    rppd w=14u l=2u b=0
XR25   t25    t26    VSS    rppd w=14u l=2u b=0
XR26   t26    t27    VSS    rppd w=14u l=2u b=0
XR27   t27    t28    VSS    rppd w=14u l=2u b=0
XR28   t28    t29    VSS    rppd w=14u l=2u b=0
XR29   t29    t30    VSS    rppd w=14u l=2u b=0
XR30   t30    t31    VSS    rppd w=14u l=2u b=0
XR31   t31    t32    VSS    rppd w=14u l=2u b=0
XR32   t32    t33    VSS    rppd w=14u l=2u b=0
XR33   t33    t34    VSS    rppd w=14u l=2u b=0
XR34   t34    t35    VSS    rppd w=14u l=2u b=0
XR35   t35    t36    VSS    rppd w=14u l=2u b=0
XR36   t36    t37    VSS    rppd w=14u l=2u b=0
XR37   t37    t38    VSS    rppd w=14u l=2u b=0
XR38   t38    t39    VSS    rppd w=14u l=2u b=0
XR39   t39    t40    VSS    rppd w=14u l=2u b=0
XR40   t40    t41    VSS    rppd w=14u l=2u b=0
XR41   t41    t42    VSS    rppd w=14u l=2u b=0
XR42   t42    t43    VSS    rppd w=14u l=2u b=0
XR43   t43    t44    VSS    rppd w=14u l=2u b=0
XR44   t44    t45    VSS    rppd w=14u l=2u b=0
XR45   t45    t46    VSS    rppd w=14u l=2u b=0
XR46   t46    t47    VSS    rppd w=14u l=2u b=0
XR47   t47    t48    VSS    rppd w=14u l=2u b=0
XR48   t48    t49    VSS    rppd w=14u l=2u b=0
XR49   t49    t50    VSS    rppd w=14u l=2u b=0
XR50   t50    t51    VSS    rppd w=14u l=2u b=0
XR51   t51    t52    VSS    rppd w=14u l=2u b=0
XR52   t52    t53    VSS    rppd w=14u l=2u b=0
XR53   t53    t54    VSS    rppd w=14u l=2u b=0
XR54   t54    t55    VSS    rppd w=14u l=2u b=0
XR55   t55    t56    VSS    rppd w=14u l=2u b=0
XR56   t56    t57    VSS    rppd w=14u l=2u b=0
XR57   t57    t58    VSS    rppd w=14u l=2u b=0
XR58   t58    t59    VSS    rppd w=14u l=2u b=0
XR59   t59    t60    VSS    rppd w=14u l=2u b=0
XR60   t60    t61    VSS    rppd w=14u l=2u b=0
XR61   t61    t62    VSS    rppd w=14u l=2u b=0
XR62   t62    t63    VSS    rppd w=14u l=2u b=0

* Tap switches, about 0.9 kohm each at mid-rail at the slow corner and 0 C.
* The NMOS path to tap 31 (0.61 V) is about twice that there, which sets
* the downward code step's settling at that corner.
* Every PMOS switch sits in its own well tied to its ladder side, because
* the body effect at mid-rail leaves a PMOS with its well at VDD four times
* as resistive there.
XMF0   t0     s0     g0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF1   t1     s1     g0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF2   t2     s2     g0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF3   t3     s3     g0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF4   t4     s0     g1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF5   t5     s1     g1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF6   t6     s2     g1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF7   t7     s3     g1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF8   t8     s0     g2     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF9   t9     s1     g2     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF10  t10    s2     g2     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF11  t11    s3     g2     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF12  t12    s0     g3     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF13  t13    s1     g3     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF14  t14    s2     g3     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF15  t15    s3     g3     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF16  t16    s0     g4     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF17  t17    s1     g4     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF18  t18    s2     g4     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF19  t19    s3     g4     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF20  t20    s0     g5     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF21  t21    s1     g5     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF22  t22    s2     g5     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF23  t23    s3     g5     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF24  t24    s0     g6     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF25  t25    s1     g6     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF26  t26    s2     g6     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF27  t27    s3     g6     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF28  t28    s0     g7     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF29  t29    s1     g7     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF30  t30    s2     g7     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF31  t31    s3     g7     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMF32  t32    sb0    g8     t32    sg13_lv_pmos w=30u l=0.13u ng=6
XMF33  t33    sb1    g8     t33    sg13_lv_pmos w=30u l=0.13u ng=6
XMF34  t34    sb2    g8     t34    sg13_lv_pmos w=30u l=0.13u ng=6
XMF35  t35    sb3    g8     t35    sg13_lv_pmos w=30u l=0.13u ng=6
XMF36  t36    sb0    g9     t36    sg13_lv_pmos w=30u l=0.13u ng=6
XMF37  t37    sb1    g9     t37    sg13_lv_pmos w=30u l=0.13u ng=6
XMF38  t38    sb2    g9     t38    sg13_lv_pmos w=30u l=0.13u ng=6
XMF39  t39    sb3    g9     t39    sg13_lv_pmos w=30u l=0.13u ng=6
XMF40  t40    sb0    g10    t40    sg13_lv_pmos w=30u l=0.13u ng=6
XMF41  t41    sb1    g10    t41    sg13_lv_pmos w=30u l=0.13u ng=6
XMF42  t42    sb2    g10    t42    sg13_lv_pmos w=30u l=0.13u ng=6
XMF43  t43    sb3    g10    t43    sg13_lv_pmos w=30u l=0.13u ng=6
XMF44  t44    sb0    g11    t44    sg13_lv_pmos w=30u l=0.13u ng=6
XMF45  t45    sb1    g11    t45    sg13_lv_pmos w=30u l=0.13u ng=6
XMF46  t46    sb2    g11    t46    sg13_lv_pmos w=30u l=0.13u ng=6
XMF47  t47    sb3    g11    t47    sg13_lv_pmos w=30u l=0.13u ng=6
XMF48  t48    sb0    g12    t48    sg13_lv_pmos w=30u l=0.13u ng=6
XMF49  t49    sb1    g12    t49    sg13_lv_pmos w=30u l=0.13u ng=6
XMF50  t50    sb2    g12    t50    sg13_lv_pmos w=30u l=0.13u ng=6
XMF51  t51    sb3    g12    t51    sg13_lv_pmos w=30u l=0.13u ng=6
XMF52  t52    sb0    g13    t52    sg13_lv_pmos w=30u l=0.13u ng=6
XMF53  t53    sb1    g13    t53    sg13_lv_pmos w=30u l=0.13u ng=6
XMF54  t54    sb2    g13    t54    sg13_lv_pmos w=30u l=0.13u ng=6
XMF55  t55    sb3    g13    t55    sg13_lv_pmos w=30u l=0.13u ng=6
XMF56  t56    sb0    g14    t56    sg13_lv_pmos w=30u l=0.13u ng=6
XMF57  t57    sb1    g14    t57    sg13_lv_pmos w=30u l=0.13u ng=6
XMF58  t58    sb2    g14    t58    sg13_lv_pmos w=30u l=0.13u ng=6
XMF59  t59    sb3    g14    t59    sg13_lv_pmos w=30u l=0.13u ng=6
XMF60  t60    sb0    g15    t60    sg13_lv_pmos w=30u l=0.13u ng=6
XMF61  t61    sb1    g15    t61    sg13_lv_pmos w=30u l=0.13u ng=6
XMF62  t62    sb2    g15    t62    sg13_lv_pmos w=30u l=0.13u ng=6
XMF63  t63    sb3    g15    t63    sg13_lv_pmos w=30u l=0.13u ng=6

* binary tree, R2 to R5
XMG0   g0     r2b    h0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG1   g1     R2     h0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG2   g2     r2b    h1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG3   g3     R2     h1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG4   g4     r2b    h2     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG5   g5     R2     h2     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG6   g6     r2b    h3     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG7   g7     R2     h3     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMG8   g8     R2     h4     g8     sg13_lv_pmos w=30u l=0.13u ng=6
XMG9   g9     r2b    h4     g9     sg13_lv_pmos w=30u l=0.13u ng=6
XMG10  g10    R2     h5     g10    sg13_lv_pmos w=30u l=0.13u ng=6
XMG11  g11    r2b    h5     g11    sg13_lv_pmos w=30u l=0.13u ng=6
XMG12  g12    R2     h6     g12    sg13_lv_pmos w=30u l=0.13u ng=6
XMG13  g13    r2b    h6     g13    sg13_lv_pmos w=30u l=0.13u ng=6
XMG14  g14    R2     h7     g14    sg13_lv_pmos w=30u l=0.13u ng=6
XMG15  g15    r2b    h7     g15    sg13_lv_pmos w=30u l=0.13u ng=6
XMH0   h0     r3b    j0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMH1   h1     R3     j0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMH2   h2     r3b    j1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMH3   h3     R3     j1     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMH4   h4     R3     j2     h4     sg13_lv_pmos w=30u l=0.13u ng=6
XMH5   h5     r3b    j2     h5     sg13_lv_pmos w=30u l=0.13u ng=6
XMH6   h6     R3     j3     h6     sg13_lv_pmos w=30u l=0.13u ng=6
XMH7   h7     r3b    j3     h7     sg13_lv_pmos w=30u l=0.13u ng=6
XMJ0   j0     r4b    k0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMJ1   j1     R4     k0     VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMJ2   j2     R4     k1     j2     sg13_lv_pmos w=30u l=0.13u ng=6
XMJ3   j3     r4b    k1     j3     sg13_lv_pmos w=30u l=0.13u ng=6
XMK0   k0     r5b    VREF   VSS    sg13_lv_nmos w=30u l=0.13u ng=6
XMK1   k1     r5b    VREF   k1     sg13_lv_pmos w=30u l=0.13u ng=6

* tree nodes, estimated from the floorplan
CWG0   g0     VSS    10f
CWG1   g1     VSS    10f
CWG2   g2     VSS    10f
CWG3   g3     VSS    10f
CWG4   g4     VSS    10f
CWG5   g5     VSS    10f
CWG6   g6     VSS    10f
CWG7   g7     VSS    10f
CWG8   g8     VSS    10f
CWG9   g9     VSS    10f
CWG10  g10    VSS    10f
CWG11  g11    VSS    10f
CWG12  g12    VSS    10f
CWG13  g13    VSS    10f
CWG14  g14    VSS    10f
CWG15  g15    VSS    10f
CWH0   h0     VSS    20f
CWH1   h1     VSS    20f
CWH2   h2     VSS    20f
CWH3   h3     VSS    20f
CWH4   h4     VSS    20f
CWH5   h5     VSS    20f
CWH6   h6     VSS    20f
CWH7   h7     VSS    20f
CWJ0   j0     VSS    30f
CWJ1   j1     VSS    30f
CWJ2   j2     VSS    30f
CWJ3   j3     VSS    30f
CWK0   k0     VSS    40f
CWK1   k1     VSS    40f

* VMID tree
* VMID is tap 22 + M. M3 low takes taps 22 to 29 through NMOS switches and M3
* high takes taps 30 to 37 through PMOS switches, which keeps the split of
* the main tree. The PMOS wells are tied to their ladder side.
XMV22  t22    m0b    ma0    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV23  t23    M0     ma0    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV24  t24    m0b    ma1    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV25  t25    M0     ma1    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV26  t26    m0b    ma2    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV27  t27    M0     ma2    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV28  t28    m0b    ma3    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV29  t29    M0     ma3    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMV30  t30    M0     ma4    t30    sg13_lv_pmos w=10u l=0.13u ng=2
XMV31  t31    m0b    ma4    t31    sg13_lv_pmos w=10u l=0.13u ng=2
XMV32  t32    M0     ma5    t32    sg13_lv_pmos w=10u l=0.13u ng=2
XMV33  t33    m0b    ma5    t33    sg13_lv_pmos w=10u l=0.13u ng=2
XMV34  t34    M0     ma6    t34    sg13_lv_pmos w=10u l=0.13u ng=2
XMV35  t35    m0b    ma6    t35    sg13_lv_pmos w=10u l=0.13u ng=2
XMV36  t36    M0     ma7    t36    sg13_lv_pmos w=10u l=0.13u ng=2
XMV37  t37    m0b    ma7    t37    sg13_lv_pmos w=10u l=0.13u ng=2
XMW0   ma0    m1b    mb0    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMW1   ma1    M1     mb0    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMW2   ma2    m1b    mb1    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMW3   ma3    M1     mb1    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMW4   ma4    M1     mb2    ma4    sg13_lv_pmos w=10u l=0.13u ng=2
XMW5   ma5    m1b    mb2    ma5    sg13_lv_pmos w=10u l=0.13u ng=2
XMW6   ma6    M1     mb3    ma6    sg13_lv_pmos w=10u l=0.13u ng=2
XMW7   ma7    m1b    mb3    ma7    sg13_lv_pmos w=10u l=0.13u ng=2
XMX0   mb0    m2b    mc0    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMX1   mb1    M2     mc0    VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMX2   mb2    M2     mc1    mb2    sg13_lv_pmos w=10u l=0.13u ng=2
XMX3   mb3    m2b    mc1    mb3    sg13_lv_pmos w=10u l=0.13u ng=2
XMY0   mc0    m3b    VMID   VSS    sg13_lv_nmos w=10u l=0.13u ng=2
XMY1   mc1    m3b    VMID   mc1    sg13_lv_pmos w=10u l=0.13u ng=2

* VMID tree nodes, estimated from the floorplan
CWMA0  ma0    VSS    5f
CWMA1  ma1    VSS    5f
CWMA2  ma2    VSS    5f
CWMA3  ma3    VSS    5f
CWMA4  ma4    VSS    5f
CWMA5  ma5    VSS    5f
CWMA6  ma6    VSS    5f
CWMA7  ma7    VSS    5f
CWMB0  mb0    VSS    10f
CWMB1  mb1    VSS    10f
CWMB2  mb2    VSS    10f
CWMB3  mb3    VSS    10f
CWMC0  mc0    VSS    15f
CWMC1  mc1    VSS    15f

* VREF runs to the sixteen slicers and VMID to the strobe receiver,
* estimated from the floorplan
CWREF  VREF   VSS    100f
CWMID  VMID   VSS    20f

* decoupling
* XCT holds the string top while the supply's edge couples into the tap
* gates, faster than the loop can correct.
XCT    t63    VSS    cap_cmim w=72u l=72u m=2                            $ 15.6 pF
XCR0   VREF   VSS    cap_cmim w=36u l=36u                                $ 5.8 pF in all, so the NMOS path settles at 0 C
XCR1   VREF   VSS    cap_cmim w=36u l=36u
XCR2   VREF   VSS    cap_cmim w=36u l=36u
XCM    VMID   VSS    cap_cmim w=36u l=36u m=2                            $ 3.9 pF, holds VMID through a supply edge

.ends vref_ladder
