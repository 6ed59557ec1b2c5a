Cahrow model parameters: sense trip and replica currents

* ------------------------------------------------------------------------------
* model_trip.sp   Sense trip and replica RBL currents at the trip
* ------------------------------------------------------------------------------
* The column is built from the cell and column schematics, as in the sense
* testbench. Their sizes are the drawn ones. The extracted devices differ
* only in their drain areas, which the charge run takes from the layout.

.include corner.spice
.include spice/cahrow_replica_load.spice
.csparam supply={vdd}

* ==============================================================================
* Supplies
* ==============================================================================
vdd vdd 0 {vdd}
vss vss 0 0

* ==============================================================================
* Replica column in parts
* ==============================================================================
* Each part of the replica column has its read bitline on the forced node
* through its own ammeter. The replica cells are tied as in the core (write
* word line and WBL at VDD, WBLB at VSS), so they hold 1 through the sweep.

vforce rbl 0 {vdd}
vtrip  rbl rbl_trip  0
vkeep  rbl rbl_keep  0
vread  rbl rbl_read  0
vleak  rbl rbl_leak  0
vload  rbl rbl_load  0

* Trip: a column with its precharge off and SO free
xtrip vdd rbl_trip so_trip vdd vss cahrow_column

* Keeper: a column with SO held at VSS, as it is until the trip
vso so_keep 0 0
xkeep vdd rbl_keep so_keep vdd vss cahrow_column

* Read cell of the selected row
xread vdd vdd vdd vss rbl_read vdd vss vss cahrow_bitcell

* The other 15 replica cells, unread
xleak0  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak1  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak2  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak3  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak4  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak5  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak6  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak7  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak8  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak9  vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak10 vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak11 vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak12 vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak13 vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell
xleak14 vdd vss vdd vss rbl_leak vdd vss vss cahrow_bitcell

* Added load of the replica RBL, written by the core generator. Its leakage
* is printed but left out of I_LEAK, whose terms the data columns share.
xload rbl_load vss cahrow_replica_load

.control
set num_threads=1

* ==============================================================================
* Trip and the currents there
* ==============================================================================
* A failed meas keeps its old value, so each figure starts at a value that
* the script refuses.
let trip_v = -1
let read_at_trip = 0
let leak_at_trip = 0
let load_at_trip = 0
let keeper_at_trip = 0
dc vforce 0 $&supply 2m
let crossing = v(so_trip) - v(rbl)
meas dc trip_v find v(rbl) when crossing=0 cross=1
meas dc read_at_trip find i(vread) when crossing=0 cross=1
meas dc leak_at_trip find i(vleak) when crossing=0 cross=1
meas dc load_at_trip find i(vload) when crossing=0 cross=1
meas dc keeper_at_trip find i(vkeep) when crossing=0 cross=1

* Current into the node is positive for the cells and negative for the keeper
let i_read_ua = 1e6 * read_at_trip
let i_leak_ua = 1e6 * leak_at_trip
let i_load_leak_ua = 1e6 * load_at_trip
let i_keeper_ua = -1e6 * keeper_at_trip
echo "v_trip_v = $&trip_v"
echo "i_read_ua = $&i_read_ua"
echo "i_leak_ua = $&i_leak_ua"
echo "i_load_leak_ua = $&i_load_leak_ua"
echo "i_keeper_ua = $&i_keeper_ua"
.endc

.end
