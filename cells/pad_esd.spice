* ============================================================================
* pad_esd.spice            microbump pad with the kit's ESD diodes
* ============================================================================

.subckt pad_esd PAD VDD VSS

* ESD clamps
XDUP  VDD PAD VSS diodevdd_2kv     $ kit 2 kV diode to VDD, about 25 fF at mid-rail
XDDN  VDD PAD VSS diodevss_2kv     $ kit 2 kV diode to VSS, about 26 fF at mid-rail

* Bump plate. The kit's bondpad model is empty, so the plate and its landing
* are an estimated capacitance, set to bring the pad to 200 fF at mid-rail.
CPLATE PAD VSS 148f                $ bump plate estimate, trims the pad to 200 fF

.ends pad_esd
