* ============================================================================
* deser4.spice             behavioural stand-in, 1:4 deserialiser
* ============================================================================
.subckt deser4 D CLK CLKDIV Q0 Q1 Q2 Q3 VDD VSS
.model ds_adc adc_bridge(in_low=0.59 in_high=0.61)
.model ds_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model ds_dff d_dff(ic=0 clk_delay=40p rise_delay=1p fall_delay=1p)
AIN [D CLK CLKDIV] [gd gck gckd] ds_adc
AS0 gd gck NULL NULL s0 NULL ds_dff
AS1 s0 gck NULL NULL s1 NULL ds_dff
AS2 s1 gck NULL NULL s2 NULL ds_dff
AS3 s2 gck NULL NULL s3 NULL ds_dff
AW0 s3 gckd NULL NULL w0 NULL ds_dff
AW1 s2 gckd NULL NULL w1 NULL ds_dff
AW2 s1 gckd NULL NULL w2 NULL ds_dff
AW3 s0 gckd NULL NULL w3 NULL ds_dff
AOUT [w0 w1 w2 w3] [Q0 Q1 Q2 Q3] ds_dac
.ends deser4
