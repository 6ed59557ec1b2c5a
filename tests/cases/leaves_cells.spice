* Pin orders of the kit cells in leaves_ctrl.spice
.subckt sg13g2_dlhrq_1 Q D GATE RESET_B VDD VSS
.ends
.subckt sg13g2_dllrq_1 Q D GATE_N RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
