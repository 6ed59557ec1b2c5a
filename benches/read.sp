Cahrow read testbench

* ------------------------------------------------------------------------------
* read.sp   Access time, race margins and sense operating point
* ------------------------------------------------------------------------------
* Write word 15 with 0xFFFF, write word 0 with 0x0000, read word 15, idle at
* word 0. Rising edges at 20, 40, 60, 80, 100 and 120 ns; the read's low phase
* starts at 90 ns.

.include ../spice/cahrow.spice
.include read.stim
* Every cell starts holding 0, and the run skips the operating point (uic):
* the reason is given in benches/cell_ic.tcl.
.include powerup.ic
.csparam supply={vdd}

* ==============================================================================
* Supplies and macro
* ==============================================================================
vdd vdd 0 {vdd}
vin vin 0 {vdd}
vss vss 0 0

xdut clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 
+ vdd vss cahrow

* Output loads
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cq8 q8 vss 10f
cq9 q9 vss 10f
cq10 q10 vss 10f
cq11 q11 vss 10f
cq12 q12 vss 10f
cq13 q13 vss 10f
cq14 q14 vss 10f
cq15 q15 vss 10f

* ==============================================================================
* Sense operating point
* ==============================================================================
* A spare column with its precharge off and a spare cell storing 1 share a
* forced read bitline. Where SO equals RBL is the trip voltage, and the
* currents there are the read and keeper currents that the budget uses. The
* spare cell's write word line stays high with 1 on its bitlines, because a
* DC sweep keeps no stored state.
vtripin rbl_force 0 0
vkeeper rbl_force rbl_column 0
vcell rbl_force rbl_cell 0
xspare vdd rbl_column so_spare vdd vss cahrow_column
xcell vdd vdd wbl_cell wblb_cell rbl_cell vdd vss vss cahrow_bitcell
rwbl wbl_cell vdd 1k
rwblb wblb_cell vss 1k

.tran 0.02n 140n 0 0.2n uic

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xblocks.rwl15) v(xdut.xblocks.rden) v(xdut.xblocks.wren)
+ v(xdut.xblocks.xdec.sel0) v(xdut.xblocks.xdec.sel15)
+ v(xdut.xblocks.wr_q) v(xdut.xblocks.xctrl.data_open) v(xdut.xblocks.xctrl.d_q0)
+ v(xdut.xblocks.xo0.leb)
+ v(xdut.xblocks.so0) v(xdut.xblocks.so1) v(xdut.xblocks.so2) v(xdut.xblocks.so3)
+ v(xdut.xblocks.so4) v(xdut.xblocks.so5) v(xdut.xblocks.so6) v(xdut.xblocks.so7)
+ v(xdut.xblocks.so8) v(xdut.xblocks.so9) v(xdut.xblocks.so10) v(xdut.xblocks.so11)
+ v(xdut.xblocks.so12) v(xdut.xblocks.so13) v(xdut.xblocks.so14) v(xdut.xblocks.so15)
+ v(xdut.xblocks.wwl0) v(xdut.xblocks.wwl1) v(xdut.xblocks.wwl2) v(xdut.xblocks.wwl3)
+ v(xdut.xblocks.wwl4) v(xdut.xblocks.wwl5) v(xdut.xblocks.wwl6) v(xdut.xblocks.wwl7)
+ v(xdut.xblocks.wwl8) v(xdut.xblocks.wwl9) v(xdut.xblocks.wwl10) v(xdut.xblocks.wwl11)
+ v(xdut.xblocks.wwl12) v(xdut.xblocks.wwl13) v(xdut.xblocks.wwl14) v(xdut.xblocks.wwl15)
+ v(rbl_force) v(so_spare) i(vcell) i(vkeeper)
run
setplot tran1
let half = supply / 2

* Access: read word line 50% at its driver to the slowest Q 50%
let slowest = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran access trig v(xdut.xblocks.rwl15) val=$&half rise=1 td=85n targ v(q$bit) val=$&half rise=1 td=85n
  if access > slowest
    let slowest = access
  end
end
let t_access_ns = slowest * 1e9
echo "t_access_ns = $&t_access_ns"

* Word line: the enable falls before a new row select rises, at each edge
meas tran off_write0 when v(xdut.xblocks.wren)=$&half fall=1 td=59n
meas tran on_row0 when v(xdut.xblocks.xdec.sel0)=$&half rise=1 td=59n
meas tran off_write1 when v(xdut.xblocks.wren)=$&half fall=1 td=79n
meas tran on_row15 when v(xdut.xblocks.xdec.sel15)=$&half rise=1 td=79n
meas tran off_read when v(xdut.xblocks.rden)=$&half fall=1 td=99n
meas tran on_row0_idle when v(xdut.xblocks.xdec.sel0)=$&half rise=1 td=99n
let margin_write0 = on_row0 - off_write0
let margin_write1 = on_row15 - off_write1
let margin_read = on_row0_idle - off_read
let wordline = margin_write0
if margin_write1 < wordline
  let wordline = margin_write1
end
if margin_read < wordline
  let wordline = margin_read
end
let wordline_margin_ps = wordline * 1e12
echo "wordline_margin_ps = $&wordline_margin_ps"

* Output latch: closed (LE low, its local inverse high) before any SO falls
meas tran latch_closed when v(xdut.xblocks.xo0.leb)=$&half rise=1 td=99n
let earliest = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran sense_falls when v(xdut.xblocks.so$bit)=$&half fall=1 td=99n
  if sense_falls < earliest
    let earliest = sense_falls
  end
end
let latch_margin_ps = (earliest - latch_closed) * 1e12
echo "latch_margin_ps = $&latch_margin_ps"

* Write latches: d_l closes before the data register moves, wr_l closes at
* the clock edge before wr_q moves
meas tran data_closed when v(xdut.xblocks.xctrl.data_open)=$&half fall=1 td=59n
meas tran data_moves when v(xdut.xblocks.xctrl.d_q0)=$&half fall=1 td=59n
meas tran enable_closed when v(clk)=$&half rise=1 td=79n
meas tran enable_moves when v(xdut.xblocks.wr_q)=$&half fall=1 td=79n
let hold_data = data_moves - data_closed
let hold_enable = enable_moves - enable_closed
let hold = hold_data
if hold_enable < hold
  let hold = hold_enable
end
let write_hold_margin_ps = hold * 1e12
echo "write_hold_margin_ps = $&write_hold_margin_ps"

* Write word lines during the read that follows a write
let highest = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wwl_peak max v(xdut.xblocks.wwl$row) from=82n to=102n
  if wwl_peak > highest
    let highest = wwl_peak
  end
end
let wwl_peak_mv = highest * 1000
echo "wwl_peak_mv = $&wwl_peak_mv"

* Sense trip and the currents there, on the spare column and cell
dc vtripin 0 $&supply 5m
meas dc trip_v when v(so_spare)=v(rbl_force)
meas dc cell_at_trip find i(vcell) when v(so_spare)=v(rbl_force)
meas dc keeper_at_trip find i(vkeeper) when v(so_spare)=v(rbl_force)
let read_current_ua = 1e6 * cell_at_trip
let keeper_current_ua = -1e6 * keeper_at_trip
echo "trip_v = $&trip_v"
echo "read_current_ua = $&read_current_ua"
echo "keeper_current_ua = $&keeper_current_ua"
rusage time
.endc

.end
