* ------------------------------------------------------------------------------
* cahrow_ctrl.spice   Generated from rtl/cahrow_ctrl.sv by Yosys and synth/spice.tcl
* ------------------------------------------------------------------------------

.subckt cahrow_ctrl CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 D15 A_Q0 A_Q1 A_Q2 A_Q3 RD_Q WR_Q WR_L D_L0 D_L1 D_L2 D_L3
+ D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14 D_L15 VDD VSS
x_2_ _0_ WE CE VDD VSS sg13g2_nor2b_1
x_3_ write CE WE VDD VSS sg13g2_and2_1
x_4_ data_open CLK WR_Q VDD VSS sg13g2_nor2b_1
x_5_ _1_ VDD VSS sg13g2_tiehi
xa_q0_reg A_Q0 CLK A0 _1_ VDD VSS sg13g2_dfrbpq_1
xa_q1_reg A_Q1 CLK A1 _1_ VDD VSS sg13g2_dfrbpq_1
xa_q2_reg A_Q2 CLK A2 _1_ VDD VSS sg13g2_dfrbpq_1
xa_q3_reg A_Q3 CLK A3 _1_ VDD VSS sg13g2_dfrbpq_1
xd_l0_latch D_L0 d_q0 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l10_latch D_L10 d_q10 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l11_latch D_L11 d_q11 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l12_latch D_L12 d_q12 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l13_latch D_L13 d_q13 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l14_latch D_L14 d_q14 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l15_latch D_L15 d_q15 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l1_latch D_L1 d_q1 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l2_latch D_L2 d_q2 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l3_latch D_L3 d_q3 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l4_latch D_L4 d_q4 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l5_latch D_L5 d_q5 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l6_latch D_L6 d_q6 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l7_latch D_L7 d_q7 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l8_latch D_L8 d_q8 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_l9_latch D_L9 d_q9 data_open RST_N VDD VSS sg13g2_dlhrq_1
xd_q0_reg d_q0 data_clock D0 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q10_reg d_q10 data_clock D10 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q11_reg d_q11 data_clock D11 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q12_reg d_q12 data_clock D12 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q13_reg d_q13 data_clock D13 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q14_reg d_q14 data_clock D14 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q15_reg d_q15 data_clock D15 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q1_reg d_q1 data_clock D1 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q2_reg d_q2 data_clock D2 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q3_reg d_q3 data_clock D3 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q4_reg d_q4 data_clock D4 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q5_reg d_q5 data_clock D5 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q6_reg d_q6 data_clock D6 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q7_reg d_q7 data_clock D7 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q8_reg d_q8 data_clock D8 _1_ VDD VSS sg13g2_dfrbpq_1
xd_q9_reg d_q9 data_clock D9 _1_ VDD VSS sg13g2_dfrbpq_1
xdata_gate data_clock CLK write VDD VSS sg13g2_lgcp_1
xrd_q_reg RD_Q CLK _0_ RST_N VDD VSS sg13g2_dfrbpq_1
xwr_l_latch WR_L WR_Q CLK RST_N VDD VSS sg13g2_dllrq_1
xwr_q_reg WR_Q CLK write RST_N VDD VSS sg13g2_dfrbpq_1
.ends cahrow_ctrl
