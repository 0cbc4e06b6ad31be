* ============================================================================
* dq_driver.spice          behavioural stand-in, switched conductances
* ============================================================================
.subckt dq_driver UP DN SWN SWPB PAD VDD VDDPRE VDDSW VSS
BPU  VDD   PAD   I = min(max(v(UP,VSS)/v(VDD,VSS),0),1) * v(VDD,PAD) / 100
BPD  PAD   VSS   I = min(max(v(DN,VSS)/v(VDD,VSS),0),1) * v(PAD,VSS) / 100
BSW  PAD   store I = (min(max(v(SWN,VSS)/v(VDD,VSS),0),1) + min(max(1-v(SWPB,VSS)/v(VDD,VSS),0),1)) * v(PAD,store) / 120
CST  store VSS   3.7p
RKU  VDD   store 200k
RKD  store VSS   200k
CPAD PAD   VSS   60f
.ends dq_driver
