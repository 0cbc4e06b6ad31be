* ============================================================================
* div4.spice               behavioural stand-in, divide by four
* ============================================================================
.subckt div4 CLK RSTB CLKDIV VDD VSS
.model dv_adc adc_bridge(in_low=0.59 in_high=0.61)
.model dv_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dv_dff d_dff(ic=0 clk_delay=60p rise_delay=1p fall_delay=1p)
.model dv_and d_and(rise_delay=1p fall_delay=1p)
AIN [CLK RSTB] [gck grstb] dv_adc
ANA [bb grstb] na dv_and
ANB [a grstb] nb dv_and
AFA na gck NULL NULL a NULL dv_dff
AFB nb gck NULL NULL b bb dv_dff
AOUT [b] [CLKDIV] dv_dac
.ends div4
