deser4 testbench: even and odd slicer clocks, word check and energy

* ============================================================================
* deser4.sp                1:4 deserialiser block testbench
* ============================================================================

.param tclk=1.5625n t0=1n tedge=50p

* ----------------------------------------------------------------------------
* Eight copies, one per clock and data case
* ----------------------------------------------------------------------------

* Sources have 100 ohm and 50 ps edges. D moves 0.3 ns after each CLK rise
* (0.65 ns in the last two cases, 0.13 ns before the falling edge),
* and each output carries 10 fF as a stand-in for a gearbox flop and its route.

* case 0: CLK = OUT, CLKDIV 420 ps after OUT rises
VDUT0 vdut0 0 {vdd}
VCLK0 clksrc0 0 PULSE(0 {vdd} {t0 - tedge/2 + 0*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK0 clksrc0 clk0 100
VDIV0 divsrc0 0 PULSE(0 {vdd} {t0 + 420p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV0 divsrc0 clkdiv0 100
VD0 dsrc0 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 0*tclk/2 + 0.3n - tedge/2}
RD0 dsrc0 d0 100
XDUT0 d0 clk0 clkdiv0 q0_0 q1_0 q2_0 q3_0 vdut0 0 deser4
CL0_0 q0_0 0 10f
CL1_0 q1_0 0 10f
CL2_0 q2_0 0 10f
CL3_0 q3_0 0 10f

* case 1: CLK = OUTB, CLKDIV 420 ps after OUT rises
VDUT1 vdut1 0 {vdd}
VCLK1 clksrc1 0 PULSE(0 {vdd} {t0 - tedge/2 + 1*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK1 clksrc1 clk1 100
VDIV1 divsrc1 0 PULSE(0 {vdd} {t0 + 420p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV1 divsrc1 clkdiv1 100
VD1 dsrc1 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 1*tclk/2 + 0.3n - tedge/2}
RD1 dsrc1 d1 100
XDUT1 d1 clk1 clkdiv1 q0_1 q1_1 q2_1 q3_1 vdut1 0 deser4
CL0_1 q0_1 0 10f
CL1_1 q1_1 0 10f
CL2_1 q2_1 0 10f
CL3_1 q3_1 0 10f

* case 2: CLK = OUT, CLKDIV 250 ps after OUT rises
VDUT2 vdut2 0 {vdd}
VCLK2 clksrc2 0 PULSE(0 {vdd} {t0 - tedge/2 + 0*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK2 clksrc2 clk2 100
VDIV2 divsrc2 0 PULSE(0 {vdd} {t0 + 250p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV2 divsrc2 clkdiv2 100
VD2 dsrc2 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 0*tclk/2 + 0.3n - tedge/2}
RD2 dsrc2 d2 100
XDUT2 d2 clk2 clkdiv2 q0_2 q1_2 q2_2 q3_2 vdut2 0 deser4
CL0_2 q0_2 0 10f
CL1_2 q1_2 0 10f
CL2_2 q2_2 0 10f
CL3_2 q3_2 0 10f

* case 3: CLK = OUTB, CLKDIV 250 ps after OUT rises
VDUT3 vdut3 0 {vdd}
VCLK3 clksrc3 0 PULSE(0 {vdd} {t0 - tedge/2 + 1*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK3 clksrc3 clk3 100
VDIV3 divsrc3 0 PULSE(0 {vdd} {t0 + 250p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV3 divsrc3 clkdiv3 100
VD3 dsrc3 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 1*tclk/2 + 0.3n - tedge/2}
RD3 dsrc3 d3 100
XDUT3 d3 clk3 clkdiv3 q0_3 q1_3 q2_3 q3_3 vdut3 0 deser4
CL0_3 q0_3 0 10f
CL1_3 q1_3 0 10f
CL2_3 q2_3 0 10f
CL3_3 q3_3 0 10f

* case 4: CLK = OUT, CLKDIV 600 ps after OUT rises
VDUT4 vdut4 0 {vdd}
VCLK4 clksrc4 0 PULSE(0 {vdd} {t0 - tedge/2 + 0*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK4 clksrc4 clk4 100
VDIV4 divsrc4 0 PULSE(0 {vdd} {t0 + 600p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV4 divsrc4 clkdiv4 100
VD4 dsrc4 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 0*tclk/2 + 0.3n - tedge/2}
RD4 dsrc4 d4 100
XDUT4 d4 clk4 clkdiv4 q0_4 q1_4 q2_4 q3_4 vdut4 0 deser4
CL0_4 q0_4 0 10f
CL1_4 q1_4 0 10f
CL2_4 q2_4 0 10f
CL3_4 q3_4 0 10f

* case 5: CLK = OUTB, CLKDIV 600 ps after OUT rises
VDUT5 vdut5 0 {vdd}
VCLK5 clksrc5 0 PULSE(0 {vdd} {t0 - tedge/2 + 1*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK5 clksrc5 clk5 100
VDIV5 divsrc5 0 PULSE(0 {vdd} {t0 + 600p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV5 divsrc5 clkdiv5 100
VD5 dsrc5 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 1*tclk/2 + 0.3n - tedge/2}
RD5 dsrc5 d5 100
XDUT5 d5 clk5 clkdiv5 q0_5 q1_5 q2_5 q3_5 vdut5 0 deser4
CL0_5 q0_5 0 10f
CL1_5 q1_5 0 10f
CL2_5 q2_5 0 10f
CL3_5 q3_5 0 10f

* case 6: CLK = OUT, CLKDIV 420 ps after OUT rises, D late
VDUT6 vdut6 0 {vdd}
VCLK6 clksrc6 0 PULSE(0 {vdd} {t0 - tedge/2 + 0*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK6 clksrc6 clk6 100
VDIV6 divsrc6 0 PULSE(0 {vdd} {t0 + 420p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV6 divsrc6 clkdiv6 100
VD6 dsrc6 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 0*tclk/2 + 0.65n - tedge/2}
RD6 dsrc6 d6 100
XDUT6 d6 clk6 clkdiv6 q0_6 q1_6 q2_6 q3_6 vdut6 0 deser4
CL0_6 q0_6 0 10f
CL1_6 q1_6 0 10f
CL2_6 q2_6 0 10f
CL3_6 q3_6 0 10f

* case 7: CLK = OUTB, CLKDIV 420 ps after OUT rises, D late
VDUT7 vdut7 0 {vdd}
VCLK7 clksrc7 0 PULSE(0 {vdd} {t0 - tedge/2 + 1*tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK7 clksrc7 clk7 100
VDIV7 divsrc7 0 PULSE(0 {vdd} {t0 + 420p - tedge/2} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
RDIV7 divsrc7 clkdiv7 100
VD7 dsrc7 0 PWL(
+   0.0000n     0   0.0500n {vdd}
+   1.5625n {vdd}   1.6125n     0
+   3.1250n     0   3.1750n {vdd}
+   4.6875n {vdd}   4.7375n {vdd}
+   6.2500n {vdd}   6.3000n     0
+   7.8125n     0   7.8625n     0
+   9.3750n     0   9.4250n {vdd}
+  10.9375n {vdd}  10.9875n {vdd}
+  12.5000n {vdd}  12.5500n {vdd}
+  14.0625n {vdd}  14.1125n     0
+  15.6250n     0  15.6750n     0
+  17.1875n     0  17.2375n     0
+  18.7500n     0  18.8000n {vdd}
+  20.3125n {vdd}  20.3625n {vdd}
+  21.8750n {vdd}  21.9250n {vdd}
+  23.4375n {vdd}  23.4875n {vdd}
+  25.0000n {vdd}  25.0500n     0
+  26.5625n     0  26.6125n     0
+  28.1250n     0  28.1750n     0
+  29.6875n     0  29.7375n     0
+  31.2500n     0  31.3000n {vdd}
+  32.8125n {vdd}  32.8625n     0
+  34.3750n     0  34.4250n {vdd}
+  35.9375n {vdd}  35.9875n     0
+  37.5000n     0  37.5500n     0
+  39.0625n     0  39.1125n {vdd}
+  40.6250n {vdd}  40.6750n {vdd}
+  42.1875n {vdd}  42.2375n     0
+  43.7500n     0  43.8000n {vdd}
+  45.3125n {vdd}  45.3625n     0
+  46.8750n     0  46.9250n     0
+  48.4375n     0  48.4875n {vdd}
+  50.0000n {vdd}  50.0500n {vdd}
+  51.5625n {vdd}  51.6125n     0
+  53.1250n     0  53.1750n {vdd}
+  54.6875n {vdd}  54.7375n {vdd}
+  56.2500n {vdd}  56.3000n     0
+  57.8125n     0  57.8625n     0
+  59.3750n     0  59.4250n {vdd}
+  60.9375n {vdd}  60.9875n {vdd}
+  62.5000n {vdd}  62.5500n {vdd}
+  64.0625n {vdd}  64.1125n     0
+  65.6250n     0  65.6750n     0
+  67.1875n     0  67.2375n     0
+ ) td={t0 + 1*tclk/2 + 0.65n - tedge/2}
RD7 dsrc7 d7 100
XDUT7 d7 clk7 clkdiv7 q0_7 q1_7 q2_7 q3_7 vdut7 0 deser4
CL0_7 q0_7 0 10f
CL1_7 q1_7 0 10f
CL2_7 q2_7 0 10f
CL3_7 q3_7 0 10f

* ----------------------------------------------------------------------------
* Word check at every CLKDIV falling edge
* ----------------------------------------------------------------------------

* The bits of word 1 are not checked, only its Q timing. CLK and CLKDIV start
* together here, so the first bit goes to the latch that the state flops'
* power-up state selects, and at ss and 0 C that state is 11, which leaves
* Q0 of word 1 at the state-00 latch's power-up value. In the slice CLK runs
* while div4 is held in reset, which walks the state to 00, and rx_gearbox
* never reads the first four words after div4 is released.

.control
compose pattern values 1 0 1 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 0 1 0 1 0 0 1 1 0 1 0 0 1 1 0 1 1 0 0 1 1 1 0 0 0
compose case_tdiv values 420p 420p 250p 250p 600p 600p 420p 420p
let tclk = 1.5625n
let t0   = 1n
let worst_before = 1
let worst_after  = 1
let errors_total = 0

tran 20p 70n
linearize
let step = 20p
let len = length(time)
let tmove = time[1,len-1]

* energy of case 0 over seven words in steady state
meas tran charge integ i(vdut0) from=13.5n to=57.25n
let vsup = v(vdut0)[0]
let vhalf = vsup / 2
let energy_pj_per_word = -1e12 * vsup * charge / 7
let energy_fj_per_bit  = 1e3 * energy_pj_per_word / 4

set index = 0
foreach name even_t420 odd_t420 even_t250 odd_t250 even_t600 odd_t600 even_late odd_late
  let td = case_tdiv[$index]
  let b0 = v(q0_$index) gt vhalf
  let b1 = v(q1_$index) gt vhalf
  let b2 = v(q2_$index) gt vhalf
  let b3 = v(q3_$index) gt vhalf
  let moved = abs(b0[1,len-1] - b0[0,len-2]) + abs(b1[1,len-1] - b1[0,len-2])
  let moved = moved + abs(b2[1,len-1] - b2[0,len-2]) + abs(b3[1,len-1] - b3[0,len-2])
  let moved = moved gt 0

  let errors = 0
  let j = 1
  while j le 10
    let tfall = t0 + (4*j + 2)*tclk + td
    let n = 4*j - 4
    if j > 1
      let s = -1
      while s le 1
        let i = floor((tfall + s*1.5n)/step + 0.5)
        let errors = errors + abs(b0[i] - pattern[n]) + abs(b1[i] - pattern[n+1])
        let errors = errors + abs(b2[i] - pattern[n+2]) + abs(b3[i] - pattern[n+3])
        let s = s + 1
      end
    end
    let before = tfall - vecmax(moved * (tmove lt tfall) * tmove)
    let after  = vecmin(moved * (tmove gt tfall) * tmove + (1 - moved * (tmove gt tfall))) - tfall
    let worst_before = worst_before - (worst_before - before) * (before lt worst_before)
    let worst_after  = worst_after - (worst_after - after) * (after lt worst_after)
    let j = j + 1
  end

  echo "errors_$name = $&errors"
  let errors_total = errors_total + errors
  let index = $index + 1
  set index = $&index
end

let q_stable_before_ns = worst_before * 1e9
let q_stable_after_ns  = worst_after * 1e9
echo "errors_total = $&errors_total"
echo "q_stable_before_ns = $&q_stable_before_ns"
echo "q_stable_after_ns = $&q_stable_after_ns"
echo "energy_pj_per_word = $&energy_pj_per_word"
echo "energy_fj_per_bit = $&energy_fj_per_bit"
.endc

.end
