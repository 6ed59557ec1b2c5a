Cahrow read energy testbench

* ------------------------------------------------------------------------------
* energy.sp   Energy per 16-bit read, block by block
* ------------------------------------------------------------------------------
* Word 3 is written with 0xFFFF and read six times back to back. Energy is
* taken over the last four reads (100 to 180 ns), each of which discharges
* 16 bitlines.

.include ../spice/cahrow.spice
.include energy.stim
* Every cell starts holding 0, and the run skips the operating point (uic):
* the reason is given in benches/cell_ic.tcl.
.include powerup_blocks.ic

* ==============================================================================
* One supply per block
* ==============================================================================
vctrl  vdd_ctrl  0 {vdd}
vphase vdd_phase 0 {vdd}
vdec   vdd_dec   0 {vdd}
vcore  vdd_core  0 {vdd}
vwdrv  vdd_wdrv  0 {vdd}
vdout  vdd_dout  0 {vdd}
vin    vin       0 {vdd}
vss    vss       0 0

xdut clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 
+ vdd_ctrl vdd_phase vdd_dec vdd_core vdd_wdrv vdd_dout vss vss cahrow_blocks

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

.tran 0.05n 180n 0 0.5n uic

* ==============================================================================
* Energy over four reads
* ==============================================================================
.csparam supply={vdd}

.control
save i(vctrl) i(vphase) i(vdec) i(vcore) i(vwdrv) i(vdout)
run
let read_pj = 0
foreach block ctrl phase dec core wdrv dout
  meas tran charge integ i(v$block) from=100n to=180n
  let block_pj = -1e12 * charge * supply / 4
  let read_pj = read_pj + block_pj
  echo {$block}_pj = $&block_pj
end
echo "read_pj = $&read_pj"
rusage time
.endc

.end
