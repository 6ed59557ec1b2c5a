Cahrow model parameters: clock to read word line

* ------------------------------------------------------------------------------
* model_wordline.sp   Falling CLK to RWL15, and RWL15 to its far cell
* ------------------------------------------------------------------------------
* row_wired is row 15 cut from the extracted core with its wire capacitors
* (blocks.spice): 16 data cells and the replica cell on RWL15. Its read
* bitlines are held at VDD as by the precharge. FAR_GATE is the net of the
* replica cell's read gate, named by benches/model.tcl.

.include corner.spice
.include spice/cahrow_gates.spice
.include spice/cahrow_phase.spice
.include spice/cahrow_decoder.spice
.include blocks.spice
.csparam supply={vdd}

* ==============================================================================
* Supplies
* ==============================================================================
vdd vdd 0 {vdd}
vin vin 0 {vdd}
vss vss 0 0

* ==============================================================================
* Phase block, decoder and row 15
* ==============================================================================
xphase clk rst_n rd_q wr_q wr_l rso rden wren pch_b le vdd vss cahrow_phase

xdec a_q a_q a_q a_q rden wren
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vss cahrow_decoder

xrow rwl15 wwl15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vss vss row_wired

* ==============================================================================
* Stimulus
* ==============================================================================
* Address 15 and a registered read, CLK falling at 1 ns. RSO stays low, so
* LE stays low.
vclk  clk_in  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vhigh high_in 0 {vdd}
vlow  low_in  0 0

xbclk clk   clk_in  vin vss sg13g2_buf_4
xbadr a_q   high_in vin vss sg13g2_buf_4
xbrst rst_n high_in vin vss sg13g2_buf_2
xbrd  rd_q  high_in vin vss sg13g2_buf_2
xbwr  wr_q  low_in  vin vss sg13g2_buf_2
xbwl  wr_l  low_in  vin vss sg13g2_buf_2
xbrso rso   low_in  vin vss sg13g2_buf_2

* ==============================================================================
* Cell states
* ==============================================================================
* Row 15 holds 0xFF00, as in the transistor read.
.ic v(xrow.xr15c0_q)=0 v(xrow.xr15c0_qb)={vdd} v(xrow.xr15c1_q)=0 v(xrow.xr15c1_qb)={vdd}
.ic v(xrow.xr15c2_q)=0 v(xrow.xr15c2_qb)={vdd} v(xrow.xr15c3_q)=0 v(xrow.xr15c3_qb)={vdd}
.ic v(xrow.xr15c4_q)=0 v(xrow.xr15c4_qb)={vdd} v(xrow.xr15c5_q)=0 v(xrow.xr15c5_qb)={vdd}
.ic v(xrow.xr15c6_q)=0 v(xrow.xr15c6_qb)={vdd} v(xrow.xr15c7_q)=0 v(xrow.xr15c7_qb)={vdd}
.ic v(xrow.xr15c8_q)={vdd} v(xrow.xr15c8_qb)=0 v(xrow.xr15c9_q)={vdd} v(xrow.xr15c9_qb)=0
.ic v(xrow.xr15c10_q)={vdd} v(xrow.xr15c10_qb)=0 v(xrow.xr15c11_q)={vdd} v(xrow.xr15c11_qb)=0
.ic v(xrow.xr15c12_q)={vdd} v(xrow.xr15c12_qb)=0 v(xrow.xr15c13_q)={vdd} v(xrow.xr15c13_qb)=0
.ic v(xrow.xr15c14_q)={vdd} v(xrow.xr15c14_qb)=0 v(xrow.xr15c15_q)={vdd} v(xrow.xr15c15_qb)=0

.control
set num_threads=1
save v(clk) v(rwl15) v(FAR_GATE)
tran 10p 4n 0 50p
let half = supply / 2

* ==============================================================================
* Edge times
* ==============================================================================
let at_clk = -1
let at_rwl = -1
let at_far = -1
meas tran at_clk when v(clk)=$&half fall=1 td=0.5n
meas tran at_rwl when v(rwl15)=$&half rise=1 td=0.5n
meas tran at_far when v(FAR_GATE)=$&half rise=1 td=0.5n
echo "at_clk_s = $&at_clk"
echo "at_rwl_s = $&at_rwl"
echo "at_far_s = $&at_far"
.endc

.end
