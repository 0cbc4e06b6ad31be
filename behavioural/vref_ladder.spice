* ============================================================================
* vref_ladder.spice        behavioural stand-in, reference per code
* ============================================================================
.subckt vref_ladder R0 R1 R2 R3 R4 R5 VREF VMID VDD VSS
BREF ref VSS V = v(VDD,VSS) * (0.35 + 0.3 / 63 * ((v(R0)>0.6) + 2*(v(R1)>0.6) + 4*(v(R2)>0.6) + 8*(v(R3)>0.6) + 16*(v(R4)>0.6) + 32*(v(R5)>0.6)))
RREF ref VREF 100
CREF VREF VSS 10p
BMID mid VSS V = 0.5 * v(VDD,VSS)
RMID mid VMID 100
CMID VMID VSS 10p
.ends vref_ladder
