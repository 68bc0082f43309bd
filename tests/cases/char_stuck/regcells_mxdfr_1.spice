* regcells_mxdfr_1 whose output never leaves ground
.subckt regcells_mxdfr_1 D0 D1 S CLK RESET_B Q VDD VSS
R1 Q VSS 1k
.ends
