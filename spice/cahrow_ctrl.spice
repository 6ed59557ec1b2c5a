* ------------------------------------------------------------------------------
* cahrow_ctrl.spice   Generated from the routed control logic by flow/spice.tcl
* ------------------------------------------------------------------------------

* Fill cells carry no signal and are left out. Each routed net has its
* extracted capacitance, coupling included, to VSS.

.subckt cahrow_ctrl CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 D15 A_Q0 A_Q1 A_Q2 A_Q3 RD_Q WR_Q WR_L D_L0 D_L1 D_L2 D_L3
+ D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14 D_L15 VDD VSS
x_2_ _0_ net42 net24 VDD VSS sg13g2_nor2b_1
x_3_ write net24 net42 VDD VSS sg13g2_and2_1
x_4_ data_open clknet_1_1__leaf_CLK net65 VDD VSS sg13g2_nor2b_1
xinput21 net20 net109 VDD VSS sg13g2_buf_1
xa_q0_reg net43 clknet_1_0__leaf_CLK_regs net20 net VDD VSS sg13g2_dfrbpq_1
xa_q1_reg net44 clknet_1_0__leaf_CLK_regs net21 net1 VDD VSS sg13g2_dfrbpq_1
xa_q2_reg net45 clknet_1_1__leaf_CLK_regs net22 net2 VDD VSS sg13g2_dfrbpq_1
xa_q3_reg net46 clknet_1_0__leaf_CLK_regs net23 net3 VDD VSS sg13g2_dfrbpq_1
xd_l0_latch net47 d_q0 clknet_2_1__leaf_data_open net106 VDD VSS sg13g2_dlhrq_1
xd_l10_latch net48 d_q10 clknet_2_0__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l11_latch net49 d_q11 clknet_2_1__leaf_data_open net106 VDD VSS
+ sg13g2_dlhrq_1
xd_l12_latch net50 d_q12 clknet_2_0__leaf_data_open net106 VDD VSS
+ sg13g2_dlhrq_1
xd_l13_latch net51 d_q13 clknet_2_3__leaf_data_open net72 VDD VSS sg13g2_dlhrq_1
xd_l14_latch net52 d_q14 clknet_2_2__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l15_latch net53 d_q15 clknet_2_2__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l1_latch net54 d_q1 clknet_2_2__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l2_latch net55 d_q2 clknet_2_1__leaf_data_open net106 VDD VSS sg13g2_dlhrq_1
xd_l3_latch net56 d_q3 clknet_2_2__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l4_latch net57 d_q4 clknet_2_0__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l5_latch net58 d_q5 clknet_2_0__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l6_latch net59 d_q6 clknet_2_3__leaf_data_open net71 VDD VSS sg13g2_dlhrq_1
xd_l7_latch net60 d_q7 clknet_2_3__leaf_data_open net72 VDD VSS sg13g2_dlhrq_1
xd_l8_latch net61 d_q8 clknet_2_1__leaf_data_open net106 VDD VSS sg13g2_dlhrq_1
xd_l9_latch net62 d_q9 clknet_2_3__leaf_data_open net72 VDD VSS sg13g2_dlhrq_1
xd_q0_reg d_q0 clknet_2_1__leaf_data_clock net84 net4 VDD VSS sg13g2_dfrbpq_1
xd_q10_reg d_q10 clknet_2_0__leaf_data_clock net76 net5 VDD VSS sg13g2_dfrbpq_1
xd_q11_reg d_q11 clknet_2_1__leaf_data_clock net78 net6 VDD VSS sg13g2_dfrbpq_1
xd_q12_reg d_q12 clknet_2_0__leaf_data_clock net96 net7 VDD VSS sg13g2_dfrbpq_1
xd_q13_reg d_q13 clknet_2_3__leaf_data_clock net102 net8 VDD VSS sg13g2_dfrbpq_1
xd_q14_reg d_q14 clknet_2_2__leaf_data_clock net88 net9 VDD VSS sg13g2_dfrbpq_1
xd_q15_reg d_q15 clknet_2_2__leaf_data_clock net98 net10 VDD VSS sg13g2_dfrbpq_1
xd_q1_reg d_q1 clknet_2_2__leaf_data_clock net90 net11 VDD VSS sg13g2_dfrbpq_1
xd_q2_reg d_q2 clknet_2_1__leaf_data_clock net94 net12 VDD VSS sg13g2_dfrbpq_1
xd_q3_reg d_q3 clknet_2_2__leaf_data_clock net92 net13 VDD VSS sg13g2_dfrbpq_1
xd_q4_reg d_q4 clknet_2_0__leaf_data_clock net80 net14 VDD VSS sg13g2_dfrbpq_1
xd_q5_reg d_q5 clknet_2_0__leaf_data_clock net82 net15 VDD VSS sg13g2_dfrbpq_1
xd_q6_reg d_q6 clknet_2_3__leaf_data_clock net86 net16 VDD VSS sg13g2_dfrbpq_1
xd_q7_reg d_q7 clknet_2_3__leaf_data_clock net100 net17 VDD VSS sg13g2_dfrbpq_1
xd_q8_reg d_q8 clknet_2_1__leaf_data_clock net74 net18 VDD VSS sg13g2_dfrbpq_1
xd_q9_reg d_q9 clknet_2_3__leaf_data_clock net104 net19 VDD VSS sg13g2_dfrbpq_1
xdata_gate data_clock clknet_1_0__leaf_CLK write VDD VSS sg13g2_lgcp_1
xrd_q_reg net63 clknet_1_0__leaf_CLK_regs net112 net72 VDD VSS sg13g2_dfrbpq_1
xwr_l_latch net64 net65 clknet_1_1__leaf_CLK_regs net72 VDD VSS sg13g2_dllrq_1
xwr_q_reg net65 clknet_1_1__leaf_CLK_regs write net72 VDD VSS sg13g2_dfrbpq_1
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
xinput22 net21 net108 VDD VSS sg13g2_buf_1
xinput23 net22 net107 VDD VSS sg13g2_buf_1
xinput24 net23 net110 VDD VSS sg13g2_buf_1
xinput25 net24 net113 VDD VSS sg13g2_buf_1
xinput26 net25 net83 VDD VSS sg13g2_buf_1
xinput27 net26 net75 VDD VSS sg13g2_buf_1
xinput28 net27 net77 VDD VSS sg13g2_buf_1
xinput29 net28 net95 VDD VSS sg13g2_buf_1
xinput30 net29 net101 VDD VSS sg13g2_buf_1
xinput31 net30 net87 VDD VSS sg13g2_buf_1
xinput32 net31 net97 VDD VSS sg13g2_buf_1
xinput33 net32 net89 VDD VSS sg13g2_buf_1
xinput34 net33 net93 VDD VSS sg13g2_buf_1
xinput35 net34 net91 VDD VSS sg13g2_buf_1
xinput36 net35 net79 VDD VSS sg13g2_buf_1
xinput37 net36 net81 VDD VSS sg13g2_buf_1
xinput38 net37 net85 VDD VSS sg13g2_buf_1
xinput39 net38 net99 VDD VSS sg13g2_buf_1
xinput40 net39 net73 VDD VSS sg13g2_buf_1
xinput41 net40 net103 VDD VSS sg13g2_buf_1
xinput42 net41 net105 VDD VSS sg13g2_buf_1
xinput43 net42 net111 VDD VSS sg13g2_buf_1
xoutput44 A_Q0 net43 VDD VSS sg13g2_buf_1
xoutput45 A_Q1 net44 VDD VSS sg13g2_buf_1
xoutput46 A_Q2 net45 VDD VSS sg13g2_buf_1
xoutput47 A_Q3 net46 VDD VSS sg13g2_buf_1
xoutput48 D_L0 net47 VDD VSS sg13g2_buf_1
xoutput49 D_L10 net48 VDD VSS sg13g2_buf_1
xoutput50 D_L11 net49 VDD VSS sg13g2_buf_1
xoutput51 D_L12 net50 VDD VSS sg13g2_buf_1
xoutput52 D_L13 net51 VDD VSS sg13g2_buf_1
xoutput53 D_L14 net52 VDD VSS sg13g2_buf_1
xoutput54 D_L15 net53 VDD VSS sg13g2_buf_1
xoutput55 D_L1 net54 VDD VSS sg13g2_buf_1
xoutput56 D_L2 net55 VDD VSS sg13g2_buf_1
xoutput57 D_L3 net56 VDD VSS sg13g2_buf_1
xoutput58 D_L4 net57 VDD VSS sg13g2_buf_1
xoutput59 D_L5 net58 VDD VSS sg13g2_buf_1
xoutput60 D_L6 net59 VDD VSS sg13g2_buf_1
xoutput61 D_L7 net60 VDD VSS sg13g2_buf_1
xoutput62 D_L8 net61 VDD VSS sg13g2_buf_1
xoutput63 D_L9 net62 VDD VSS sg13g2_buf_1
xoutput64 RD_Q net63 VDD VSS sg13g2_buf_1
xoutput65 WR_L net64 VDD VSS sg13g2_buf_1
xoutput66 WR_Q net65 VDD VSS sg13g2_buf_1
xplace73 net72 net41 VDD VSS sg13g2_buf_1
xplace72 net71 net41 VDD VSS sg13g2_buf_1
xclkbuf_1_0__f_CLK clknet_1_0__leaf_CLK clknet_0_CLK VDD VSS sg13g2_buf_4
xclkbuf_0_CLK clknet_0_CLK CLK VDD VSS sg13g2_buf_4
xclkbuf_regs_0_CLK CLK_regs delaynet_2_CLK VDD VSS sg13g2_buf_4
xclkbuf_1_1__f_CLK clknet_1_1__leaf_CLK delaynet_0_CLK VDD VSS sg13g2_buf_4
xclkload0 _unconnected_0 clknet_1_1__leaf_CLK VDD VSS sg13g2_buf_1
xclkbuf_0_CLK_regs clknet_0_CLK_regs CLK_regs VDD VSS sg13g2_buf_4
xclkbuf_1_0__f_CLK_regs clknet_1_0__leaf_CLK_regs clknet_0_CLK_regs VDD VSS
+ sg13g2_buf_4
xclkbuf_1_1__f_CLK_regs clknet_1_1__leaf_CLK_regs clknet_0_CLK_regs VDD VSS
+ sg13g2_buf_4
xclkload1 _unconnected_1 clknet_1_1__leaf_CLK_regs VDD VSS sg13g2_inv_1
xclkbuf_0_data_clock clknet_0_data_clock data_clock VDD VSS sg13g2_buf_4
xclkbuf_2_0__f_data_clock clknet_2_0__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_4
xclkbuf_2_1__f_data_clock clknet_2_1__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_4
xclkbuf_2_2__f_data_clock clknet_2_2__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_4
xclkbuf_2_3__f_data_clock clknet_2_3__leaf_data_clock clknet_0_data_clock VDD
+ VSS sg13g2_buf_4
xclkbuf_0_data_open clknet_0_data_open data_open VDD VSS sg13g2_buf_4
xclkbuf_2_0__f_data_open clknet_2_0__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_4
xclkbuf_2_1__f_data_open clknet_2_1__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_4
xclkbuf_2_2__f_data_open clknet_2_2__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_4
xclkbuf_2_3__f_data_open clknet_2_3__leaf_data_open clknet_0_data_open VDD VSS
+ sg13g2_buf_4
xdelaybuf_0_CLK delaynet_0_CLK clknet_0_CLK VDD VSS sg13g2_buf_4
xdelaybuf_1_CLK delaynet_1_CLK CLK VDD VSS sg13g2_buf_4
xdelaybuf_2_CLK delaynet_2_CLK delaynet_1_CLK VDD VSS sg13g2_buf_4
xhold74 net73 D8 VDD VSS sg13g2_dlygate4sd3_1
xhold75 net74 net39 VDD VSS sg13g2_dlygate4sd3_1
xhold76 net75 D10 VDD VSS sg13g2_dlygate4sd3_1
xhold77 net76 net26 VDD VSS sg13g2_dlygate4sd3_1
xhold78 net77 D11 VDD VSS sg13g2_dlygate4sd3_1
xhold79 net78 net27 VDD VSS sg13g2_dlygate4sd3_1
xhold80 net79 D4 VDD VSS sg13g2_dlygate4sd3_1
xhold81 net80 net35 VDD VSS sg13g2_dlygate4sd3_1
xhold82 net81 D5 VDD VSS sg13g2_dlygate4sd3_1
xhold83 net82 net36 VDD VSS sg13g2_dlygate4sd3_1
xhold84 net83 D0 VDD VSS sg13g2_dlygate4sd3_1
xhold85 net84 net25 VDD VSS sg13g2_dlygate4sd3_1
xhold86 net85 D6 VDD VSS sg13g2_dlygate4sd3_1
xhold87 net86 net37 VDD VSS sg13g2_dlygate4sd3_1
xhold88 net87 D14 VDD VSS sg13g2_dlygate4sd3_1
xhold89 net88 net30 VDD VSS sg13g2_dlygate4sd3_1
xhold90 net89 D1 VDD VSS sg13g2_dlygate4sd3_1
xhold91 net90 net32 VDD VSS sg13g2_dlygate4sd3_1
xhold92 net91 D3 VDD VSS sg13g2_dlygate4sd3_1
xhold93 net92 net34 VDD VSS sg13g2_dlygate4sd3_1
xhold94 net93 D2 VDD VSS sg13g2_dlygate4sd3_1
xhold95 net94 net33 VDD VSS sg13g2_dlygate4sd3_1
xhold96 net95 D12 VDD VSS sg13g2_dlygate4sd3_1
xhold97 net96 net28 VDD VSS sg13g2_dlygate4sd3_1
xhold98 net97 D15 VDD VSS sg13g2_dlygate4sd3_1
xhold99 net98 net31 VDD VSS sg13g2_dlygate4sd3_1
xhold100 net99 D7 VDD VSS sg13g2_dlygate4sd3_1
xhold101 net100 net38 VDD VSS sg13g2_dlygate4sd3_1
xhold102 net101 D13 VDD VSS sg13g2_dlygate4sd3_1
xhold103 net102 net29 VDD VSS sg13g2_dlygate4sd3_1
xhold104 net103 D9 VDD VSS sg13g2_dlygate4sd3_1
xhold105 net104 net40 VDD VSS sg13g2_dlygate4sd3_1
xhold106 net105 RST_N VDD VSS sg13g2_dlygate4sd3_1
xhold107 net106 net41 VDD VSS sg13g2_dlygate4sd3_1
xhold108 net107 net115 VDD VSS sg13g2_dlygate4sd3_1
xhold109 net108 net117 VDD VSS sg13g2_dlygate4sd3_1
xhold110 net109 net116 VDD VSS sg13g2_dlygate4sd3_1
xhold111 net110 net114 VDD VSS sg13g2_dlygate4sd3_1
xhold112 net111 WE VDD VSS sg13g2_dlygate4sd3_1
xhold113 net112 _0_ VDD VSS sg13g2_dlygate4sd3_1
xhold114 net113 CE VDD VSS sg13g2_dlygate4sd3_1
xhold115 net114 A3 VDD VSS sg13g2_dlygate4sd3_1
xhold116 net115 A2 VDD VSS sg13g2_dlygate4sd3_1
xhold117 net116 A0 VDD VSS sg13g2_dlygate4sd3_1
xhold118 net117 A1 VDD VSS sg13g2_dlygate4sd3_1

xc__0_ _0_ VSS cparasitic c=0.2041f
xc_A0 A0 VSS cparasitic c=4.6087f
xc_A1 A1 VSS cparasitic c=4.6810f
xc_A2 A2 VSS cparasitic c=3.2233f
xc_A3 A3 VSS cparasitic c=3.9244f
xc_A_Q0 A_Q0 VSS cparasitic c=4.0678f
xc_A_Q1 A_Q1 VSS cparasitic c=5.7009f
xc_A_Q2 A_Q2 VSS cparasitic c=4.6868f
xc_A_Q3 A_Q3 VSS cparasitic c=3.9030f
xc_CE CE VSS cparasitic c=2.4061f
xc_CLK CLK VSS cparasitic c=8.4936f
xc_CLK_regs CLK_regs VSS cparasitic c=1.5912f
xc_clknet_0_CLK clknet_0_CLK VSS cparasitic c=3.3856f
xc_clknet_0_CLK_regs clknet_0_CLK_regs VSS cparasitic c=5.5125f
xc_clknet_0_data_clock clknet_0_data_clock VSS cparasitic c=10.1599f
xc_clknet_0_data_open clknet_0_data_open VSS cparasitic c=9.6536f
xc_clknet_1_0__leaf_CLK clknet_1_0__leaf_CLK VSS cparasitic c=1.7070f
xc_clknet_1_0__leaf_CLK_regs clknet_1_0__leaf_CLK_regs VSS cparasitic c=5.2569f
xc_clknet_1_1__leaf_CLK clknet_1_1__leaf_CLK VSS cparasitic c=2.2599f
xc_clknet_1_1__leaf_CLK_regs clknet_1_1__leaf_CLK_regs VSS cparasitic c=4.8451f
xc_clknet_2_0__leaf_data_clock clknet_2_0__leaf_data_clock VSS cparasitic c=3.2389f
xc_clknet_2_0__leaf_data_open clknet_2_0__leaf_data_open VSS cparasitic c=3.6322f
xc_clknet_2_1__leaf_data_clock clknet_2_1__leaf_data_clock VSS cparasitic c=5.5456f
xc_clknet_2_1__leaf_data_open clknet_2_1__leaf_data_open VSS cparasitic c=3.9892f
xc_clknet_2_2__leaf_data_clock clknet_2_2__leaf_data_clock VSS cparasitic c=2.3296f
xc_clknet_2_2__leaf_data_open clknet_2_2__leaf_data_open VSS cparasitic c=1.6809f
xc_clknet_2_3__leaf_data_clock clknet_2_3__leaf_data_clock VSS cparasitic c=4.0131f
xc_clknet_2_3__leaf_data_open clknet_2_3__leaf_data_open VSS cparasitic c=4.9391f
xc_D0 D0 VSS cparasitic c=3.8840f
xc_D1 D1 VSS cparasitic c=4.1434f
xc_D2 D2 VSS cparasitic c=2.4325f
xc_D3 D3 VSS cparasitic c=2.7677f
xc_D4 D4 VSS cparasitic c=3.3993f
xc_D5 D5 VSS cparasitic c=2.4625f
xc_D6 D6 VSS cparasitic c=2.5770f
xc_D7 D7 VSS cparasitic c=3.2794f
xc_D8 D8 VSS cparasitic c=3.8458f
xc_D9 D9 VSS cparasitic c=2.1084f
xc_D10 D10 VSS cparasitic c=2.7013f
xc_D11 D11 VSS cparasitic c=3.6177f
xc_D12 D12 VSS cparasitic c=2.1782f
xc_D13 D13 VSS cparasitic c=2.4271f
xc_D14 D14 VSS cparasitic c=2.2628f
xc_D15 D15 VSS cparasitic c=3.2849f
xc_D_L0 D_L0 VSS cparasitic c=1.8603f
xc_D_L1 D_L1 VSS cparasitic c=7.3541f
xc_D_L2 D_L2 VSS cparasitic c=4.3314f
xc_D_L3 D_L3 VSS cparasitic c=4.2663f
xc_D_L4 D_L4 VSS cparasitic c=3.2788f
xc_D_L5 D_L5 VSS cparasitic c=4.1921f
xc_D_L6 D_L6 VSS cparasitic c=3.4335f
xc_D_L7 D_L7 VSS cparasitic c=2.3296f
xc_D_L8 D_L8 VSS cparasitic c=1.6527f
xc_D_L9 D_L9 VSS cparasitic c=2.0679f
xc_D_L10 D_L10 VSS cparasitic c=8.3340f
xc_D_L11 D_L11 VSS cparasitic c=3.1038f
xc_D_L12 D_L12 VSS cparasitic c=3.4051f
xc_D_L13 D_L13 VSS cparasitic c=3.6720f
xc_D_L14 D_L14 VSS cparasitic c=4.0254f
xc_D_L15 D_L15 VSS cparasitic c=4.8012f
xc_d_q0 d_q0 VSS cparasitic c=0.1605f
xc_d_q1 d_q1 VSS cparasitic c=0.4358f
xc_d_q2 d_q2 VSS cparasitic c=0.3904f
xc_d_q3 d_q3 VSS cparasitic c=0.1486f
xc_d_q4 d_q4 VSS cparasitic c=0.1601f
xc_d_q5 d_q5 VSS cparasitic c=0.1839f
xc_d_q6 d_q6 VSS cparasitic c=0.2266f
xc_d_q7 d_q7 VSS cparasitic c=0.8561f
xc_d_q8 d_q8 VSS cparasitic c=0.8520f
xc_d_q9 d_q9 VSS cparasitic c=0.5755f
xc_d_q10 d_q10 VSS cparasitic c=0.1434f
xc_d_q11 d_q11 VSS cparasitic c=0.3362f
xc_d_q12 d_q12 VSS cparasitic c=0.1533f
xc_d_q13 d_q13 VSS cparasitic c=0.6546f
xc_d_q14 d_q14 VSS cparasitic c=0.1478f
xc_d_q15 d_q15 VSS cparasitic c=0.2773f
xc_data_clock data_clock VSS cparasitic c=0.7985f
xc_data_open data_open VSS cparasitic c=0.8906f
xc_delaynet_0_CLK delaynet_0_CLK VSS cparasitic c=1.1871f
xc_delaynet_1_CLK delaynet_1_CLK VSS cparasitic c=1.0093f
xc_delaynet_2_CLK delaynet_2_CLK VSS cparasitic c=3.2545f
xc_net net VSS cparasitic c=1.9681f
xc_net1 net1 VSS cparasitic c=0.4984f
xc_net2 net2 VSS cparasitic c=0.7837f
xc_net3 net3 VSS cparasitic c=0.8962f
xc_net4 net4 VSS cparasitic c=1.1206f
xc_net5 net5 VSS cparasitic c=2.4913f
xc_net6 net6 VSS cparasitic c=0.7657f
xc_net7 net7 VSS cparasitic c=0.3360f
xc_net8 net8 VSS cparasitic c=1.0731f
xc_net9 net9 VSS cparasitic c=0.6703f
xc_net10 net10 VSS cparasitic c=2.4718f
xc_net11 net11 VSS cparasitic c=3.0672f
xc_net12 net12 VSS cparasitic c=0.8110f
xc_net13 net13 VSS cparasitic c=1.3477f
xc_net14 net14 VSS cparasitic c=0.7843f
xc_net15 net15 VSS cparasitic c=2.2303f
xc_net16 net16 VSS cparasitic c=0.4647f
xc_net17 net17 VSS cparasitic c=0.6260f
xc_net18 net18 VSS cparasitic c=1.1686f
xc_net19 net19 VSS cparasitic c=0.9248f
xc_net20 net20 VSS cparasitic c=0.2501f
xc_net21 net21 VSS cparasitic c=0.3405f
xc_net22 net22 VSS cparasitic c=0.1497f
xc_net23 net23 VSS cparasitic c=1.5462f
xc_net24 net24 VSS cparasitic c=1.5329f
xc_net25 net25 VSS cparasitic c=1.2075f
xc_net26 net26 VSS cparasitic c=3.9774f
xc_net27 net27 VSS cparasitic c=2.5313f
xc_net28 net28 VSS cparasitic c=1.1128f
xc_net29 net29 VSS cparasitic c=0.2116f
xc_net30 net30 VSS cparasitic c=2.4970f
xc_net31 net31 VSS cparasitic c=2.0340f
xc_net32 net32 VSS cparasitic c=1.5959f
xc_net33 net33 VSS cparasitic c=0.3555f
xc_net34 net34 VSS cparasitic c=0.4397f
xc_net35 net35 VSS cparasitic c=2.4227f
xc_net36 net36 VSS cparasitic c=1.9585f
xc_net37 net37 VSS cparasitic c=0.6719f
xc_net38 net38 VSS cparasitic c=0.6058f
xc_net39 net39 VSS cparasitic c=0.8473f
xc_net40 net40 VSS cparasitic c=0.5956f
xc_net41 net41 VSS cparasitic c=7.3960f
xc_net42 net42 VSS cparasitic c=1.3875f
xc_net43 net43 VSS cparasitic c=2.1881f
xc_net44 net44 VSS cparasitic c=1.7312f
xc_net45 net45 VSS cparasitic c=1.6145f
xc_net46 net46 VSS cparasitic c=2.4415f
xc_net47 net47 VSS cparasitic c=0.6498f
xc_net48 net48 VSS cparasitic c=0.0946f
xc_net49 net49 VSS cparasitic c=2.4646f
xc_net50 net50 VSS cparasitic c=2.5755f
xc_net51 net51 VSS cparasitic c=0.2626f
xc_net52 net52 VSS cparasitic c=1.3329f
xc_net53 net53 VSS cparasitic c=0.8044f
xc_net54 net54 VSS cparasitic c=0.6431f
xc_net55 net55 VSS cparasitic c=0.8118f
xc_net56 net56 VSS cparasitic c=0.3852f
xc_net57 net57 VSS cparasitic c=0.8980f
xc_net58 net58 VSS cparasitic c=2.5950f
xc_net59 net59 VSS cparasitic c=0.5032f
xc_net60 net60 VSS cparasitic c=0.0946f
xc_net61 net61 VSS cparasitic c=1.0033f
xc_net62 net62 VSS cparasitic c=0.4163f
xc_net63 net63 VSS cparasitic c=3.1114f
xc_net64 net64 VSS cparasitic c=3.9822f
xc_net65 net65 VSS cparasitic c=6.2628f
xc_net71 net71 VSS cparasitic c=5.9102f
xc_net72 net72 VSS cparasitic c=7.2500f
xc_net73 net73 VSS cparasitic c=2.3526f
xc_net74 net74 VSS cparasitic c=0.7166f
xc_net75 net75 VSS cparasitic c=2.9157f
xc_net76 net76 VSS cparasitic c=0.8717f
xc_net77 net77 VSS cparasitic c=1.1694f
xc_net78 net78 VSS cparasitic c=0.8625f
xc_net79 net79 VSS cparasitic c=1.3443f
xc_net80 net80 VSS cparasitic c=0.8626f
xc_net81 net81 VSS cparasitic c=1.5782f
xc_net82 net82 VSS cparasitic c=0.1173f
xc_net83 net83 VSS cparasitic c=2.9165f
xc_net84 net84 VSS cparasitic c=0.3879f
xc_net85 net85 VSS cparasitic c=0.4717f
xc_net86 net86 VSS cparasitic c=0.0946f
xc_net87 net87 VSS cparasitic c=2.0233f
xc_net88 net88 VSS cparasitic c=0.0946f
xc_net89 net89 VSS cparasitic c=3.2313f
xc_net90 net90 VSS cparasitic c=0.0999f
xc_net91 net91 VSS cparasitic c=1.3739f
xc_net92 net92 VSS cparasitic c=1.0345f
xc_net93 net93 VSS cparasitic c=1.6279f
xc_net94 net94 VSS cparasitic c=0.0990f
xc_net95 net95 VSS cparasitic c=0.7368f
xc_net96 net96 VSS cparasitic c=0.6305f
xc_net97 net97 VSS cparasitic c=2.5657f
xc_net98 net98 VSS cparasitic c=0.6603f
xc_net99 net99 VSS cparasitic c=0.4902f
xc_net100 net100 VSS cparasitic c=0.6064f
xc_net101 net101 VSS cparasitic c=1.5276f
xc_net102 net102 VSS cparasitic c=0.3322f
xc_net103 net103 VSS cparasitic c=1.4019f
xc_net104 net104 VSS cparasitic c=1.6123f
xc_net105 net105 VSS cparasitic c=2.0024f
xc_net106 net106 VSS cparasitic c=6.5209f
xc_net107 net107 VSS cparasitic c=1.7680f
xc_net108 net108 VSS cparasitic c=2.8834f
xc_net109 net109 VSS cparasitic c=3.3181f
xc_net110 net110 VSS cparasitic c=2.0188f
xc_net111 net111 VSS cparasitic c=2.3463f
xc_net112 net112 VSS cparasitic c=0.0946f
xc_net113 net113 VSS cparasitic c=1.8426f
xc_net114 net114 VSS cparasitic c=1.0204f
xc_net115 net115 VSS cparasitic c=0.6286f
xc_net116 net116 VSS cparasitic c=1.4423f
xc_net117 net117 VSS cparasitic c=0.4083f
xc_RD_Q RD_Q VSS cparasitic c=7.8911f
xc_RST_N RST_N VSS cparasitic c=3.5630f
xc_WE WE VSS cparasitic c=2.2695f
xc_WR_L WR_L VSS cparasitic c=3.5310f
xc_WR_Q WR_Q VSS cparasitic c=2.8756f
xc_write write VSS cparasitic c=3.6068f
.ends cahrow_ctrl
