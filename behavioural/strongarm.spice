* ============================================================================
* strongarm.spice          behavioural stand-in, clocked comparator
* ============================================================================
.subckt strongarm INP INN CLK CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 Q QB VDD VSS
.model sa_adc adc_bridge(in_low=0.5999 in_high=0.6001)
.model sa_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model sa_dff d_dff(ic=0 clk_delay=80p rise_delay=1p fall_delay=1p)
BDIF dif VSS V = 0.6 + 100 * v(INP,INN)
AIN [dif CLK] [gd gck] sa_adc
AFF gd gck NULL NULL gq gqb sa_dff
AOUT [gq gqb] [Q QB] sa_dac
CIN INP VSS 5f
.ends strongarm
