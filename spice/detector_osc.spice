.subckt detector_osc VDD VSS
.ends
