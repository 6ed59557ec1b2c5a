* ------------------------------------------------------------------------------
* cahrow_ctrl.spice   Generated from the routed control logic by flow/spice.tcl
* ------------------------------------------------------------------------------

* Fill cells carry no signal and are left out. Each routed net has its
* extracted capacitance, coupling included, to VSS.

.subckt cahrow_ctrl CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 D15 A_Q0 A_Q1 A_Q2 A_Q3 RD_Q WR_Q WR_L D_L0 D_L1 D_L2 D_L3
+ D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14 D_L15 VDD VSS
x_2_ data_open clknet_1_1__leaf_CLK WR_Q VDD VSS sg13g2_nor2b_1
x_3_ _0_ net42 net24 VDD VSS sg13g2_nor2b_1
x_4_ write net24 net42 VDD VSS sg13g2_and2_1
x_5_ data_kept net41 WR_L VDD VSS sg13g2_or2_1
xinput21 net20 A0 VDD VSS sg13g2_buf_1
xa_q0_reg A_Q0 clknet_1_1__leaf_CLK net20 net VDD VSS sg13g2_dfrbpq_1
xa_q1_reg A_Q1 clknet_1_0__leaf_CLK net21 net1 VDD VSS sg13g2_dfrbpq_1
xa_q2_reg A_Q2 clknet_1_1__leaf_CLK net22 net2 VDD VSS sg13g2_dfrbpq_1
xa_q3_reg A_Q3 clknet_1_0__leaf_CLK net23 net3 VDD VSS sg13g2_dfrbpq_1
xd_l0_latch D_L0 d_q0 clknet_2_2__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l10_latch D_L10 d_q10 clknet_2_2__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l11_latch D_L11 d_q11 clknet_2_0__leaf_data_open net48 VDD VSS sg13g2_dlhrq_1
xd_l12_latch D_L12 d_q12 clknet_2_0__leaf_data_open net48 VDD VSS sg13g2_dlhrq_1
xd_l13_latch D_L13 d_q13 clknet_2_3__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l14_latch D_L14 d_q14 clknet_2_3__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l15_latch D_L15 d_q15 clknet_2_2__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l1_latch D_L1 d_q1 clknet_2_1__leaf_data_open net48 VDD VSS sg13g2_dlhrq_1
xd_l2_latch D_L2 d_q2 clknet_2_0__leaf_data_open net48 VDD VSS sg13g2_dlhrq_1
xd_l3_latch D_L3 d_q3 clknet_2_2__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l4_latch D_L4 d_q4 clknet_2_3__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l5_latch D_L5 d_q5 clknet_2_1__leaf_data_open net48 VDD VSS sg13g2_dlhrq_1
xd_l6_latch D_L6 d_q6 clknet_2_0__leaf_data_open net48 VDD VSS sg13g2_dlhrq_1
xd_l7_latch D_L7 d_q7 clknet_2_3__leaf_data_open net47 VDD VSS sg13g2_dlhrq_1
xd_l8_latch D_L8 d_q8 clknet_2_1__leaf_data_open data_kept VDD VSS
+ sg13g2_dlhrq_1
xd_l9_latch D_L9 d_q9 clknet_2_1__leaf_data_open net48 VDD VSS sg13g2_dlhrq_1
xd_q0_reg d_q0 clknet_2_1__leaf_data_clock net25 net4 VDD VSS sg13g2_dfrbpq_1
xd_q10_reg d_q10 clknet_2_3__leaf_data_clock net26 net5 VDD VSS sg13g2_dfrbpq_1
xd_q11_reg d_q11 clknet_2_1__leaf_data_clock net27 net6 VDD VSS sg13g2_dfrbpq_1
xd_q12_reg d_q12 clknet_2_1__leaf_data_clock net28 net7 VDD VSS sg13g2_dfrbpq_1
xd_q13_reg d_q13 clknet_2_2__leaf_data_clock net29 net8 VDD VSS sg13g2_dfrbpq_1
xd_q14_reg d_q14 clknet_2_3__leaf_data_clock net30 net9 VDD VSS sg13g2_dfrbpq_1
xd_q15_reg d_q15 clknet_2_3__leaf_data_clock net31 net10 VDD VSS sg13g2_dfrbpq_1
xd_q1_reg d_q1 clknet_2_0__leaf_data_clock net32 net11 VDD VSS sg13g2_dfrbpq_1
xd_q2_reg d_q2 clknet_2_1__leaf_data_clock net33 net12 VDD VSS sg13g2_dfrbpq_1
xd_q3_reg d_q3 clknet_2_3__leaf_data_clock net34 net13 VDD VSS sg13g2_dfrbpq_1
xd_q4_reg d_q4 clknet_2_2__leaf_data_clock net35 net14 VDD VSS sg13g2_dfrbpq_1
xd_q5_reg d_q5 clknet_2_0__leaf_data_clock net36 net15 VDD VSS sg13g2_dfrbpq_1
xd_q6_reg d_q6 clknet_2_0__leaf_data_clock net37 net16 VDD VSS sg13g2_dfrbpq_1
xd_q7_reg d_q7 clknet_2_2__leaf_data_clock net38 net17 VDD VSS sg13g2_dfrbpq_1
xd_q8_reg d_q8 clknet_2_2__leaf_data_clock net39 net18 VDD VSS sg13g2_dfrbpq_1
xd_q9_reg d_q9 clknet_2_0__leaf_data_clock net40 net19 VDD VSS sg13g2_dfrbpq_1
xdata_gate data_clock clknet_1_1__leaf_CLK write VDD VSS sg13g2_lgcp_1
xrd_q_reg RD_Q clknet_1_0__leaf_CLK _0_ net41 VDD VSS sg13g2_dfrbpq_1
xwr_l_latch WR_L WR_Q clknet_1_0__leaf_CLK net41 VDD VSS sg13g2_dllrq_1
xwr_q_reg WR_Q clknet_1_0__leaf_CLK write net41 VDD VSS sg13g2_dfrbpq_1
xa_q0_reg_1 net VDD VSS sg13g2_tiehi
xa_q1_reg_2 net1 VDD VSS sg13g2_tiehi
xa_q2_reg_3 net2 VDD VSS sg13g2_tiehi
xa_q3_reg_4 net3 VDD VSS sg13g2_tiehi
xd_q0_reg_5 net4 VDD VSS sg13g2_tiehi
xd_q10_reg_6 net5 VDD VSS sg13g2_tiehi
xd_q11_reg_7 net6 VDD VSS sg13g2_tiehi
xd_q12_reg_8 net7 VDD VSS sg13g2_tiehi
xd_q13_reg_9 net8 VDD VSS sg13g2_tiehi
xd_q14_reg_10 net9 VDD VSS sg13g2_tiehi
xd_q15_reg_11 net10 VDD VSS sg13g2_tiehi
xd_q1_reg_12 net11 VDD VSS sg13g2_tiehi
xd_q2_reg_13 net12 VDD VSS sg13g2_tiehi
xd_q3_reg_14 net13 VDD VSS sg13g2_tiehi
xd_q4_reg_15 net14 VDD VSS sg13g2_tiehi
xd_q5_reg_16 net15 VDD VSS sg13g2_tiehi
xd_q6_reg_17 net16 VDD VSS sg13g2_tiehi
xd_q7_reg_18 net17 VDD VSS sg13g2_tiehi
xd_q8_reg_19 net18 VDD VSS sg13g2_tiehi
xd_q9_reg_20 net19 VDD VSS sg13g2_tiehi
xinput22 net21 A1 VDD VSS sg13g2_buf_1
xinput23 net22 A2 VDD VSS sg13g2_buf_1
xinput24 net23 A3 VDD VSS sg13g2_buf_1
xinput25 net24 CE VDD VSS sg13g2_buf_1
xinput26 net25 D0 VDD VSS sg13g2_buf_1
xinput27 net26 D10 VDD VSS sg13g2_buf_1
xinput28 net27 D11 VDD VSS sg13g2_buf_1
xinput29 net28 D12 VDD VSS sg13g2_buf_1
xinput30 net29 D13 VDD VSS sg13g2_buf_1
xinput31 net30 D14 VDD VSS sg13g2_buf_1
xinput32 net31 D15 VDD VSS sg13g2_buf_1
xinput33 net32 D1 VDD VSS sg13g2_buf_1
xinput34 net33 D2 VDD VSS sg13g2_buf_1
xinput35 net34 D3 VDD VSS sg13g2_buf_1
xinput36 net35 D4 VDD VSS sg13g2_buf_1
xinput37 net36 D5 VDD VSS sg13g2_buf_1
xinput38 net37 D6 VDD VSS sg13g2_buf_1
xinput39 net38 D7 VDD VSS sg13g2_buf_1
xinput40 net39 D8 VDD VSS sg13g2_buf_1
xinput41 net40 D9 VDD VSS sg13g2_buf_1
xinput42 net41 RST_N VDD VSS sg13g2_buf_1
xinput43 net42 WE VDD VSS sg13g2_buf_1
xplace48 net47 data_kept VDD VSS sg13g2_buf_1
xplace49 net48 data_kept VDD VSS sg13g2_buf_1
xclkbuf_0_CLK clknet_0_CLK CLK VDD VSS sg13g2_buf_2
xclkbuf_1_0__f_CLK clknet_1_0__leaf_CLK clknet_0_CLK VDD VSS sg13g2_buf_2
xclkbuf_1_1__f_CLK clknet_1_1__leaf_CLK clknet_0_CLK VDD VSS sg13g2_buf_2
xclkbuf_0_data_clock clknet_0_data_clock data_clock VDD VSS sg13g2_buf_2
xclkbuf_2_0__f_data_clock clknet_2_0__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_2
xclkbuf_2_1__f_data_clock clknet_2_1__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_2
xclkbuf_2_2__f_data_clock clknet_2_2__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_2
xclkbuf_2_3__f_data_clock clknet_2_3__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_2
xclkbuf_0_data_open clknet_0_data_open data_open VDD VSS sg13g2_buf_2
xclkbuf_2_0__f_data_open clknet_2_0__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_2
xclkbuf_2_1__f_data_open clknet_2_1__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_2
xclkbuf_2_2__f_data_open clknet_2_2__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_2
xclkbuf_2_3__f_data_open clknet_2_3__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_2

xc__0_ _0_ VSS cparasitic c=0.7445f
xc_A0 A0 VSS cparasitic c=5.4925f
xc_A1 A1 VSS cparasitic c=3.1574f
xc_A2 A2 VSS cparasitic c=4.1968f
xc_A3 A3 VSS cparasitic c=2.6298f
xc_A_Q0 A_Q0 VSS cparasitic c=2.6842f
xc_A_Q1 A_Q1 VSS cparasitic c=2.1090f
xc_A_Q2 A_Q2 VSS cparasitic c=3.5107f
xc_A_Q3 A_Q3 VSS cparasitic c=2.5266f
xc_CE CE VSS cparasitic c=3.1546f
xc_CLK CLK VSS cparasitic c=5.2195f
xc_clknet_0_CLK clknet_0_CLK VSS cparasitic c=3.9202f
xc_clknet_0_data_clock clknet_0_data_clock VSS cparasitic c=10.8999f
xc_clknet_0_data_open clknet_0_data_open VSS cparasitic c=11.1227f
xc_clknet_1_0__leaf_CLK clknet_1_0__leaf_CLK VSS cparasitic c=4.9819f
xc_clknet_1_1__leaf_CLK clknet_1_1__leaf_CLK VSS cparasitic c=5.6446f
xc_clknet_2_0__leaf_data_clock clknet_2_0__leaf_data_clock VSS cparasitic c=2.6406f
xc_clknet_2_0__leaf_data_open clknet_2_0__leaf_data_open VSS cparasitic c=3.8565f
xc_clknet_2_1__leaf_data_clock clknet_2_1__leaf_data_clock VSS cparasitic c=3.6217f
xc_clknet_2_1__leaf_data_open clknet_2_1__leaf_data_open VSS cparasitic c=7.4470f
xc_clknet_2_2__leaf_data_clock clknet_2_2__leaf_data_clock VSS cparasitic c=4.8815f
xc_clknet_2_2__leaf_data_open clknet_2_2__leaf_data_open VSS cparasitic c=3.4673f
xc_clknet_2_3__leaf_data_clock clknet_2_3__leaf_data_clock VSS cparasitic c=4.4771f
xc_clknet_2_3__leaf_data_open clknet_2_3__leaf_data_open VSS cparasitic c=3.8984f
xc_D0 D0 VSS cparasitic c=3.6394f
xc_D1 D1 VSS cparasitic c=5.4227f
xc_D2 D2 VSS cparasitic c=1.9745f
xc_D3 D3 VSS cparasitic c=2.9499f
xc_D4 D4 VSS cparasitic c=2.0042f
xc_D5 D5 VSS cparasitic c=3.6095f
xc_D6 D6 VSS cparasitic c=2.1622f
xc_D7 D7 VSS cparasitic c=1.9289f
xc_D8 D8 VSS cparasitic c=4.0842f
xc_D9 D9 VSS cparasitic c=4.7820f
xc_D10 D10 VSS cparasitic c=4.0979f
xc_D11 D11 VSS cparasitic c=2.2508f
xc_D12 D12 VSS cparasitic c=2.2103f
xc_D13 D13 VSS cparasitic c=3.8059f
xc_D14 D14 VSS cparasitic c=2.3981f
xc_D15 D15 VSS cparasitic c=4.0317f
xc_D_L0 D_L0 VSS cparasitic c=3.7919f
xc_D_L1 D_L1 VSS cparasitic c=3.5431f
xc_D_L2 D_L2 VSS cparasitic c=4.3520f
xc_D_L3 D_L3 VSS cparasitic c=4.1096f
xc_D_L4 D_L4 VSS cparasitic c=2.2454f
xc_D_L5 D_L5 VSS cparasitic c=7.9233f
xc_D_L6 D_L6 VSS cparasitic c=7.3543f
xc_D_L7 D_L7 VSS cparasitic c=2.3418f
xc_D_L8 D_L8 VSS cparasitic c=2.8795f
xc_D_L9 D_L9 VSS cparasitic c=4.1780f
xc_D_L10 D_L10 VSS cparasitic c=2.5700f
xc_D_L11 D_L11 VSS cparasitic c=4.4929f
xc_D_L12 D_L12 VSS cparasitic c=10.0515f
xc_D_L13 D_L13 VSS cparasitic c=3.5201f
xc_D_L14 D_L14 VSS cparasitic c=1.5882f
xc_D_L15 D_L15 VSS cparasitic c=3.5356f
xc_d_q0 d_q0 VSS cparasitic c=0.5567f
xc_d_q1 d_q1 VSS cparasitic c=0.4391f
xc_d_q2 d_q2 VSS cparasitic c=0.4087f
xc_d_q3 d_q3 VSS cparasitic c=0.1834f
xc_d_q4 d_q4 VSS cparasitic c=0.1634f
xc_d_q5 d_q5 VSS cparasitic c=1.1869f
xc_d_q6 d_q6 VSS cparasitic c=1.4914f
xc_d_q7 d_q7 VSS cparasitic c=0.2994f
xc_d_q8 d_q8 VSS cparasitic c=0.3736f
xc_d_q9 d_q9 VSS cparasitic c=0.4078f
xc_d_q10 d_q10 VSS cparasitic c=0.8411f
xc_d_q11 d_q11 VSS cparasitic c=0.5309f
xc_d_q12 d_q12 VSS cparasitic c=0.3444f
xc_d_q13 d_q13 VSS cparasitic c=0.7391f
xc_d_q14 d_q14 VSS cparasitic c=1.0860f
xc_d_q15 d_q15 VSS cparasitic c=0.3735f
xc_data_clock data_clock VSS cparasitic c=0.7068f
xc_data_kept data_kept VSS cparasitic c=6.5288f
xc_data_open data_open VSS cparasitic c=0.1849f
xc_net net VSS cparasitic c=0.7317f
xc_net1 net1 VSS cparasitic c=0.7921f
xc_net2 net2 VSS cparasitic c=0.8083f
xc_net3 net3 VSS cparasitic c=0.3527f
xc_net4 net4 VSS cparasitic c=0.3496f
xc_net5 net5 VSS cparasitic c=0.6474f
xc_net6 net6 VSS cparasitic c=0.6481f
xc_net7 net7 VSS cparasitic c=0.3890f
xc_net8 net8 VSS cparasitic c=0.3561f
xc_net9 net9 VSS cparasitic c=0.5063f
xc_net10 net10 VSS cparasitic c=0.3798f
xc_net11 net11 VSS cparasitic c=0.5995f
xc_net12 net12 VSS cparasitic c=0.3571f
xc_net13 net13 VSS cparasitic c=0.3571f
xc_net14 net14 VSS cparasitic c=0.9905f
xc_net15 net15 VSS cparasitic c=0.3205f
xc_net16 net16 VSS cparasitic c=0.6461f
xc_net17 net17 VSS cparasitic c=0.3651f
xc_net18 net18 VSS cparasitic c=0.3524f
xc_net19 net19 VSS cparasitic c=0.7451f
xc_net20 net20 VSS cparasitic c=0.1706f
xc_net21 net21 VSS cparasitic c=0.1606f
xc_net22 net22 VSS cparasitic c=0.5104f
xc_net23 net23 VSS cparasitic c=0.9279f
xc_net24 net24 VSS cparasitic c=1.0729f
xc_net25 net25 VSS cparasitic c=0.1502f
xc_net26 net26 VSS cparasitic c=0.4972f
xc_net27 net27 VSS cparasitic c=0.5279f
xc_net28 net28 VSS cparasitic c=0.1452f
xc_net29 net29 VSS cparasitic c=0.3085f
xc_net30 net30 VSS cparasitic c=0.4173f
xc_net31 net31 VSS cparasitic c=0.6222f
xc_net32 net32 VSS cparasitic c=0.4190f
xc_net33 net33 VSS cparasitic c=0.6658f
xc_net34 net34 VSS cparasitic c=0.6678f
xc_net35 net35 VSS cparasitic c=0.2308f
xc_net36 net36 VSS cparasitic c=0.3439f
xc_net37 net37 VSS cparasitic c=0.6103f
xc_net38 net38 VSS cparasitic c=1.4410f
xc_net39 net39 VSS cparasitic c=0.8839f
xc_net40 net40 VSS cparasitic c=0.5967f
xc_net41 net41 VSS cparasitic c=3.8999f
xc_net42 net42 VSS cparasitic c=1.5018f
xc_net47 net47 VSS cparasitic c=10.3807f
xc_net48 net48 VSS cparasitic c=6.8493f
xc_RD_Q RD_Q VSS cparasitic c=4.7841f
xc_RST_N RST_N VSS cparasitic c=3.7002f
xc_WE WE VSS cparasitic c=2.4972f
xc_WR_L WR_L VSS cparasitic c=4.3406f
xc_WR_Q WR_Q VSS cparasitic c=10.4614f
xc_write write VSS cparasitic c=4.2761f
.ends cahrow_ctrl
