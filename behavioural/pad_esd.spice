* ============================================================================
* pad_esd.spice            behavioural stand-in, pad capacitance
* ============================================================================
.subckt pad_esd PAD VDD VSS
CPAD PAD VSS 200f
RLEAK PAD VSS 1g
.ends pad_esd
