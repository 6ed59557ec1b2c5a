* As leaves_ctrl.spice, with no latch on D_L2
.subckt cahrow_ctrl CLK WE D0 D1 D2 WR_Q WR_L D_L0 D_L1
+ D_L2 VDD VSS
xgate data_clock clknet_1_0__leaf_CLK WE VDD VSS sg13g2_lgcp_1
xwr_q_reg WR_Q clknet_1_0__leaf_CLK WE net1 VDD VSS sg13g2_dfrbpq_1
xwr_l_latch WR_L WR_Q clknet_1_1__leaf_CLK net1 VDD VSS sg13g2_dllrq_1
xd_l0_latch D_L0 d_q0 clknet_2_3__leaf_data_open net1 VDD VSS sg13g2_dlhrq_1
xd_l1_latch D_L1 d_q1 clknet_2_0__leaf_data_open net1 VDD VSS
+ sg13g2_dlhrq_1
xclkbuf_2_0__f_data_open clknet_2_0__leaf_data_open clknet_0_data_open VDD VSS sg13g2_buf_2
xclkbuf_2_3__f_data_open clknet_2_3__leaf_data_open clknet_0_data_open VDD VSS sg13g2_buf_2
xc_clknet_2_0__leaf_data_open clknet_2_0__leaf_data_open VSS cparasitic c=3.8565f
xc_WR_L WR_L VSS cparasitic c=4.3406f
.ends cahrow_ctrl
