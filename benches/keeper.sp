Cahrow keeper hold testbench

* ------------------------------------------------------------------------------
* keeper.sp   Keeper hold against fifteen leaking cells
* ------------------------------------------------------------------------------

.include ../spice/cahrow_wdrv.spice
.include data_column.spice
.csparam supply={vdd}

* ==============================================================================
* Supplies, column and write driver
* ==============================================================================
* One data column as in the core. Rows 1 to 15 share one write and one read
* word line, so they are written with 1 together and never read.

vdd  vdd  0 {vdd}
vin  vin  0 {vdd}
vssc vssc 0 0
vss  vss  0 0

xdata wwl0 rwl0 wwl_rest rwl_rest pch_b d wen rst_n rbl so vdd vssc vss
+ data_column

* Sense output load, the input devices of the output latch
xsop vdd so vdd vdd sg13_lv_pmos w=1u   l=0.13u
xson vss so vss vss sg13_lv_nmos w=0.5u l=0.13u

* ==============================================================================
* Stimulus
* ==============================================================================
* Rows 1 to 15 are written at 3 ns and row 0 at 11 ns. The driver releases the
* write bitlines at 18 ns, precharge ends at 20 ns, and row 0 is read from
* 22 ns to 1022 ns.

vd       d_in     0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0)
vwen     wen_in   0 pwl(0 0 1n 0 1.1n {vdd} 18n {vdd} 18.1n 0)
vrst     rst_in   0 {vdd}
vwwlrest wwlr_in  0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0)
vwwl0    wwl0_in  0 pwl(0 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0)
vpch     pch_in   0 pwl(0 0 20n 0 20.1n {vdd})
vrwl0    rwl0_in  0 pwl(0 0 22n 0 22.1n {vdd} 1022n {vdd} 1022.1n 0)
vrwlrest rwlr_in  0 0

xbd       d        d_in    vin vss sg13g2_buf_2
xbwen     wen      wen_in  vin vss sg13g2_buf_2
xbrst     rst_n    rst_in  vin vss sg13g2_buf_2
xbwwlrest wwl_rest wwlr_in vin vss sg13g2_buf_4
xbwwl0    wwl0     wwl0_in vin vss sg13g2_buf_2
xbpch     pch_b    pch_in  vin vss sg13g2_buf_2
xbrwl0    rwl0     rwl0_in vin vss sg13g2_buf_2
xbrwlrest rwl_rest rwlr_in vin vss sg13g2_buf_4

* ==============================================================================
* Sense trip
* ==============================================================================
* A spare column with its precharge off has its RBL swept. The trip is the
* RBL at which SO crosses VDD/2.

vsweep   rbl_spare 0 0
xspare   vdd rbl_spare so_spare vdd vss cahrow_column
xsparep  vdd so_spare vdd vdd sg13_lv_pmos w=1u   l=0.13u
xsparen  vss so_spare vss vss sg13_lv_nmos w=0.5u l=0.13u

.save v(rbl_spare) v(so_spare) v(rbl)

.options noinit

.control
set num_threads=1

dc vsweep 0 $&supply 2m
let so_above = v(so_spare) - supply/2
let trip_v = supply
meas dc trip_v find v(rbl_spare) when so_above=0 fall=1
set trip = $&trip_v

* Lowest RBL while row 0 reads 0
tran 1n 1030n

* Points outside the read are lifted by 1 V, so only the read can set the minimum.
let outside = (time lt 22n) or (time gt 1022n)
let rbl_min_v = vecmin(v(rbl) + outside)

let trip_v = $trip
let hold_margin_mv = 1000*(rbl_min_v - trip_v)
print trip_v rbl_min_v hold_margin_mv
rusage time
.endc

.end
