Retention: both stored states held for 1 us at the run's supply
* ------------------------------------------------------------------------------
* retention.sp   Data retention of both states
* ------------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vssc  vssc 0 0
vrwl  rwl  0 0
vrbl  rbl  0 {vdd}

* ==============================================================================
* Cells
* ==============================================================================
* xone is written with q = 1 and xzero with q = 0. Each starts from the
* opposite state, so a write that does not take leaves the wrong value.

xone  wwl rwl wbl_one  wblb_one  rbl vdd vssc 0 cahrow_bitcell
xzero wwl rwl wbl_zero wblb_zero rbl vdd vssc 0 cahrow_bitcell

.ic v(xone.q)=0 v(xone.qb)={vdd} v(xzero.q)={vdd} v(xzero.qb)=0

* ==============================================================================
* Write, then hold
* ==============================================================================
* The word line is high from 2 ns to 22 ns. From 25 ns on, every write bitline
* sits at half the supply through its 5 kohm driver.

vwwl      wwl_drive       0 pwl(0 0 2n 0 2.2n {vdd} 22n {vdd} 22.2n 0)
vwbl_one  wbl_one_drive   0 pwl(0 {vdd}   24n {vdd}   25n {vdd/2})
vwblb_one wblb_one_drive  0 pwl(0 0       24n 0       25n {vdd/2})
vwbl_zero wbl_zero_drive  0 pwl(0 0       24n 0       25n {vdd/2})
vwblb_zero wblb_zero_drive 0 pwl(0 {vdd}  24n {vdd}   25n {vdd/2})

rwwl       wwl_drive       wwl       2k
rwbl_one   wbl_one_drive   wbl_one   5k
rwblb_one  wblb_one_drive  wblb_one  5k
rwbl_zero  wbl_zero_drive  wbl_zero  5k
rwblb_zero wblb_zero_drive wblb_zero 5k

.save v(vdd) v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)

.control
set num_threads=1
tran 0.1n 1025n 0 5n

meas tran supply   find v(vdd)      at=1025n
meas tran one_q    find v(xone.q)   at=1025n
meas tran one_qb   find v(xone.qb)  at=1025n
meas tran zero_q   find v(xzero.q)  at=1025n
meas tran zero_qb  find v(xzero.qb) at=1025n

* A state counts as held when q and qb stand at least half the supply apart,
* the right way round, so a cell drifting towards metastability fails.
let one_mv  = 1000*(one_q - one_qb)
let zero_mv = 1000*(zero_qb - zero_q)
let held_mv = (one_mv + zero_mv - abs(one_mv - zero_mv))/2
let states_held = (one_mv gt 500*supply) + (zero_mv gt 500*supply)
print held_mv states_held
.endc

.end
