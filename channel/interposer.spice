* ============================================================================
* interposer.spice          4 mm interposer RC ladder, DQ and strobe
* ============================================================================
*
* rpm is fitted so that the victim loses 2.0 dB at 640 MHz with the far pad
* loaded by pad_esd, two strongarm inputs (one in evaluation, one in reset)
* and a dq_driver in Hi-Z. The channel testbench measured that load at
* mid-rail and 640 MHz (typical corner) as
* 294.1 fF with 2.6 uS, and channel/fit_rpm.py solved 79.7 ohm/mm from it.
* Refit whenever a far-pad cell changes, because 0.1 dB is only about 20 fF.
*
* Copper resistance is referred to 27 C (the simulator's nominal temperature)
* with tc1 = 3.9e-3 per K, so the line has about 30% more resistance at 105 C.

* ----------------------------------------------------------------------------
* Coupled section, 0.2 mm
* ----------------------------------------------------------------------------
.subckt interposer_section3 A1L VL A2L A1R VR A2R rsec=16.6
R1A A1L A1M {rsec/2} tc1=3.9e-3
R1B A1M A1R {rsec/2} tc1=3.9e-3
RVA VL  VM  {rsec/2} tc1=3.9e-3
RVB VM  VR  {rsec/2} tc1=3.9e-3
R2A A2L A2M {rsec/2} tc1=3.9e-3
R2B A2M A2R {rsec/2} tc1=3.9e-3
C1G A1M 0   32f
CVG VM  0   32f
C2G A2M 0   32f
C1V A1M VM  4f
C2V A2M VM  4f
.ends interposer_section3

* ----------------------------------------------------------------------------
* Single section, 0.2 mm
* ----------------------------------------------------------------------------
.subckt interposer_section1 L R rsec=16.6
RA L M {rsec/2} tc1=3.9e-3
RB M R {rsec/2} tc1=3.9e-3
CG M 0 32f
.ends interposer_section1

* ----------------------------------------------------------------------------
* Coupled DQ lines, aggressor 1, victim, aggressor 2
* ----------------------------------------------------------------------------
.subckt interposer A1N VN A2N A1F VF A2F rpm=79.7
X01 A1N   VN    A2N   A1_01 V_01  A2_01 interposer_section3 rsec={rpm*0.2}
X02 A1_01 V_01  A2_01 A1_02 V_02  A2_02 interposer_section3 rsec={rpm*0.2}
X03 A1_02 V_02  A2_02 A1_03 V_03  A2_03 interposer_section3 rsec={rpm*0.2}
X04 A1_03 V_03  A2_03 A1_04 V_04  A2_04 interposer_section3 rsec={rpm*0.2}
X05 A1_04 V_04  A2_04 A1_05 V_05  A2_05 interposer_section3 rsec={rpm*0.2}
X06 A1_05 V_05  A2_05 A1_06 V_06  A2_06 interposer_section3 rsec={rpm*0.2}
X07 A1_06 V_06  A2_06 A1_07 V_07  A2_07 interposer_section3 rsec={rpm*0.2}
X08 A1_07 V_07  A2_07 A1_08 V_08  A2_08 interposer_section3 rsec={rpm*0.2}
X09 A1_08 V_08  A2_08 A1_09 V_09  A2_09 interposer_section3 rsec={rpm*0.2}
X10 A1_09 V_09  A2_09 A1_10 V_10  A2_10 interposer_section3 rsec={rpm*0.2}
X11 A1_10 V_10  A2_10 A1_11 V_11  A2_11 interposer_section3 rsec={rpm*0.2}
X12 A1_11 V_11  A2_11 A1_12 V_12  A2_12 interposer_section3 rsec={rpm*0.2}
X13 A1_12 V_12  A2_12 A1_13 V_13  A2_13 interposer_section3 rsec={rpm*0.2}
X14 A1_13 V_13  A2_13 A1_14 V_14  A2_14 interposer_section3 rsec={rpm*0.2}
X15 A1_14 V_14  A2_14 A1_15 V_15  A2_15 interposer_section3 rsec={rpm*0.2}
X16 A1_15 V_15  A2_15 A1_16 V_16  A2_16 interposer_section3 rsec={rpm*0.2}
X17 A1_16 V_16  A2_16 A1_17 V_17  A2_17 interposer_section3 rsec={rpm*0.2}
X18 A1_17 V_17  A2_17 A1_18 V_18  A2_18 interposer_section3 rsec={rpm*0.2}
X19 A1_18 V_18  A2_18 A1_19 V_19  A2_19 interposer_section3 rsec={rpm*0.2}
X20 A1_19 V_19  A2_19 A1F   VF    A2F   interposer_section3 rsec={rpm*0.2}
.ends interposer

* ----------------------------------------------------------------------------
* Strobe line, uncoupled
* ----------------------------------------------------------------------------
.subckt interposer_strobe SN SF rpm=79.7
X01 SN   S_01 interposer_section1 rsec={rpm*0.2}
X02 S_01 S_02 interposer_section1 rsec={rpm*0.2}
X03 S_02 S_03 interposer_section1 rsec={rpm*0.2}
X04 S_03 S_04 interposer_section1 rsec={rpm*0.2}
X05 S_04 S_05 interposer_section1 rsec={rpm*0.2}
X06 S_05 S_06 interposer_section1 rsec={rpm*0.2}
X07 S_06 S_07 interposer_section1 rsec={rpm*0.2}
X08 S_07 S_08 interposer_section1 rsec={rpm*0.2}
X09 S_08 S_09 interposer_section1 rsec={rpm*0.2}
X10 S_09 S_10 interposer_section1 rsec={rpm*0.2}
X11 S_10 S_11 interposer_section1 rsec={rpm*0.2}
X12 S_11 S_12 interposer_section1 rsec={rpm*0.2}
X13 S_12 S_13 interposer_section1 rsec={rpm*0.2}
X14 S_13 S_14 interposer_section1 rsec={rpm*0.2}
X15 S_14 S_15 interposer_section1 rsec={rpm*0.2}
X16 S_15 S_16 interposer_section1 rsec={rpm*0.2}
X17 S_16 S_17 interposer_section1 rsec={rpm*0.2}
X18 S_17 S_18 interposer_section1 rsec={rpm*0.2}
X19 S_18 S_19 interposer_section1 rsec={rpm*0.2}
X20 S_19 SF   interposer_section1 rsec={rpm*0.2}
.ends interposer_strobe
