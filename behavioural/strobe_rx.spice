* ============================================================================
* strobe_rx.spice          behavioural stand-in, strobe comparator
* ============================================================================
.subckt strobe_rx IN VMID EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT VDD VSS
BCMP cmp VSS V = v(VDD,VSS) * (v(EN,VSS) > 0.6) * 0.5 * (1 + tanh(40 * v(IN,VMID)))
ROUT cmp OUT 1k
COUT OUT VSS 20f
.ends strobe_rx
