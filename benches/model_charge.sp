Cahrow model parameters: device capacitance of the read bitlines

* ------------------------------------------------------------------------------
* model_charge.sp   Device charge on the read bitlines, VDD to trip
* ------------------------------------------------------------------------------
* replica_devices and data_devices are the replica column and the data
* column with the most wire, cut from the extracted core with no wire
* capacitors (blocks.spice, written by benches/model.tcl). Each read bitline
* is forced down from VDD to the trip and back up along the same ramp. The
* DC currents of the read cell, keeper and leakage flow alike on both ramps,
* so the difference of the two charges is twice the charge that the devices
* store between VDD and the trip.

.include corner.spice
.include spice/cahrow_gates.spice
.include blocks.spice
.include measured.spice
.csparam supply={vdd}
.csparam trip={v_trip}

* ==============================================================================
* Supplies
* ==============================================================================
vdd vdd 0 {vdd}
vss vss 0 0

* ==============================================================================
* Columns in a read of row 15
* ==============================================================================
* Precharge off, row 15 read, the other rows idle. RSO drives the inverter
* that it drives in cahrow_phase. The data cells are held at 1 through their
* write word lines, so that they need no initial state.

vforce rbl  0 pwl(0 {vdd} 1n {vdd} 2n {v_trip} 3n {v_trip} 4n {vdd} 5n {vdd})
vdata  data 0 pwl(0 {vdd} 1n {vdd} 2n {v_trip} 3n {v_trip} 4n {vdd} 5n {vdd})

xreplica rbl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd
+ vdd rso vdd vss vss replica_devices
xrsob rso rsob vdd vss cahrow_inv wn=0.5u wp=1u

xdata data vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss vdd so vdd vss vss data_devices

.control
set num_threads=1

* ==============================================================================
* Charge on each ramp
* ==============================================================================
tran 10p 5n 0 50p
let q_down = 0
let q_up = 0
let data_down = 0
let data_up = 0
meas tran q_down integ i(vforce) from=1n to=2n
meas tran q_up integ i(vforce) from=3n to=4n
meas tran data_down integ i(vdata) from=1n to=2n
meas tran data_up integ i(vdata) from=3n to=4n
let c_device_ff = 1e15 * (q_down - q_up) / (2 * (supply - trip))
let c_data_device_ff = 1e15 * (data_down - data_up) / (2 * (supply - trip))
echo "c_device_ff = $&c_device_ff"
echo "c_data_device_ff = $&c_data_device_ff"
.endc

.end
