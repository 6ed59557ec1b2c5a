Write margin: write-bitline level that flips one bit cell
* ------------------------------------------------------------------------------
* wm.sp   Write margin of one bit cell
* ------------------------------------------------------------------------------

vdd    vdd  0 {vdd}
vssc   vssc 0 0
vwwl   wwl  0 {vdd}
vrwl   rwl  0 0
vrbl   rbl  0 {vdd}

* Write driver
vwbl   wbl_drive  0 {vdd}
vwblb  wblb_drive 0 {vdd}
rwbl   wbl_drive  wbl  1k
rwblb  wblb_drive wblb 1k

xcell wwl rwl wbl wblb rbl vdd vssc 0 cahrow_bitcell

* ==============================================================================
* Sweep from the stored one
* ==============================================================================
* The DC sweep starts from the nodeset and takes each point from the last, so
* it follows the q = 1 branch down until that state vanishes. The figure is
* read at the cell's own WBL pin, after the driver resistance.

.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.save v(vdd) v(wbl) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
op
let top = v(vdd)
set top = $&top
dc vwbl $top 0 -1m

meas dc q_start find v(xcell.q) at=$top
meas dc qb_start find v(xcell.qb) at=$top
meas dc flip_v find v(wbl) when v(xcell.q)=v(xcell.qb)
let start_held_mv = 1000*(q_start - qb_start)
let write_mv = 1000*flip_v
print start_held_mv write_mv
.endc

.end
