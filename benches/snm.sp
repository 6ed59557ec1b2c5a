Hold static noise margin: butterfly curves of one bit cell
* ------------------------------------------------------------------------------
* snm.sp   Hold butterfly curves of one bit cell
* ------------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vssc  vssc 0 0
vwwl  wwl  0 0
vrwl  rwl  0 0
vwbl  wbl  0 {vdd}
vwblb wblb 0 {vdd}
vrbl  rbl  0 {vdd}

xcell wwl rwl wbl wblb rbl vdd vssc 0 cahrow_bitcell

* ==============================================================================
* Storage node drive
* ==============================================================================
* The sources reach the cell's own q and qb by their flattened names, so both
* curves come from one instance and one mismatch draw. The idle source is cut
* off by raising its series resistor to 1 Tohm rather than removed. The files
* hold the node voltages, so the drop across the 1 ohm resistor does not enter.

vforce_q  force_q  0 0
vforce_qb force_qb 0 0
rforce_q  force_q  xcell.q  1
rforce_qb force_qb xcell.qb 1e12

.save v(vdd) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
set top = $&top

* q forced, qb read
dc vforce_q 0 $top 1m
wrdata snm_q.txt v(xcell.q) v(xcell.qb)

* qb forced, q read
alter rforce_q  = 1e12
alter rforce_qb = 1
dc vforce_qb 0 $top 1m
wrdata snm_qb.txt v(xcell.qb) v(xcell.q)
.endc

.end
