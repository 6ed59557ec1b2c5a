Cahrow keeper hold testbench

* ------------------------------------------------------------------------------
* keeper.sp   Keeper hold against fifteen leaking cells
* ------------------------------------------------------------------------------

.include ../spice/cahrow_core.spice
.include ../spice/cahrow_wdrv.spice
.csparam supply={vdd}

* ==============================================================================
* Supplies, core and write drivers
* ==============================================================================
* Rows 1 to 15 share one write and one read word line, so they are written
* with 0xFFFF together and never read.

vdd  vdd  0 {vdd}
vssc vssc 0 0

xcore wwl0 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ rwl0 rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9
+ wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 pch_b so0 so1 so2 so3 so4 so5 so6
+ so7 so8 so9 so10 so11 so12 so13 so14 so15 vdd vssc 0 cahrow_core

xw0   d wen wbl0   wblb0   vdd 0 cahrow_wdrv
xw1   d wen wbl1   wblb1   vdd 0 cahrow_wdrv
xw2   d wen wbl2   wblb2   vdd 0 cahrow_wdrv
xw3   d wen wbl3   wblb3   vdd 0 cahrow_wdrv
xw4   d wen wbl4   wblb4   vdd 0 cahrow_wdrv
xw5   d wen wbl5   wblb5   vdd 0 cahrow_wdrv
xw6   d wen wbl6   wblb6   vdd 0 cahrow_wdrv
xw7   d wen wbl7   wblb7   vdd 0 cahrow_wdrv
xw8   d wen wbl8   wblb8   vdd 0 cahrow_wdrv
xw9   d wen wbl9   wblb9   vdd 0 cahrow_wdrv
xw10  d wen wbl10  wblb10  vdd 0 cahrow_wdrv
xw11  d wen wbl11  wblb11  vdd 0 cahrow_wdrv
xw12  d wen wbl12  wblb12  vdd 0 cahrow_wdrv
xw13  d wen wbl13  wblb13  vdd 0 cahrow_wdrv
xw14  d wen wbl14  wblb14  vdd 0 cahrow_wdrv
xw15  d wen wbl15  wblb15  vdd 0 cahrow_wdrv

* Output latch inputs
cso0   so0   0 2f
cso1   so1   0 2f
cso2   so2   0 2f
cso3   so3   0 2f
cso4   so4   0 2f
cso5   so5   0 2f
cso6   so6   0 2f
cso7   so7   0 2f
cso8   so8   0 2f
cso9   so9   0 2f
cso10  so10  0 2f
cso11  so11  0 2f
cso12  so12  0 2f
cso13  so13  0 2f
cso14  so14  0 2f
cso15  so15  0 2f

* ==============================================================================
* Stimulus
* ==============================================================================
* Rows 1 to 15 are written at 3 ns and row 0 at 11 ns. The drivers release the
* write bitlines at 18 ns, precharge ends at 20 ns, and row 0 is read from
* 22 ns to 1022 ns.

vd       d_in     0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0)
vwen     wen_in   0 pwl(0 0 1n 0 1.1n {vdd} 18n {vdd} 18.1n 0)
vwwlrest wwlr_in  0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0)
vwwl0    wwl0_in  0 pwl(0 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0)
vpch     pch_in   0 pwl(0 0 20n 0 20.1n {vdd})
vrwl0    rwl0_in  0 pwl(0 0 22n 0 22.1n {vdd} 1022n {vdd} 1022.1n 0)
vrwlrest rwlr_in  0 0

xbd       d        d_in    vdd 0 sg13g2_buf_4
xbwen     wen      wen_in  vdd 0 sg13g2_buf_4
xbwwlrest wwl_rest wwlr_in vdd 0 sg13g2_buf_16
xbwwl0    wwl0     wwl0_in vdd 0 sg13g2_buf_4
xbpch     pch_b    pch_in  vdd 0 sg13g2_buf_4
xbrwl0    rwl0     rwl0_in vdd 0 sg13g2_buf_4
xbrwlrest rwl_rest rwlr_in vdd 0 sg13g2_buf_16

* ==============================================================================
* Sense trip
* ==============================================================================
* A spare column with its precharge off has its RBL swept. The trip is the
* RBL at which SO crosses VDD/2.

vsweep  rbl_spare 0 0
xspare  vdd rbl_spare so_spare vdd 0 cahrow_column
cso     so_spare  0 2f

.save v(rbl_spare) v(so_spare) v(xcore.rbl0) v(xcore.rbl1) v(xcore.rbl2)
+ v(xcore.rbl3) v(xcore.rbl4) v(xcore.rbl5) v(xcore.rbl6) v(xcore.rbl7)
+ v(xcore.rbl8) v(xcore.rbl9) v(xcore.rbl10) v(xcore.rbl11) v(xcore.rbl12)
+ v(xcore.rbl13) v(xcore.rbl14) v(xcore.rbl15)

.options noinit

.control
set num_threads=1

dc vsweep 0 $&supply 2m
let so_above = v(so_spare) - supply/2
meas dc trip_v find v(rbl_spare) when so_above=0 fall=1
set trip = $&trip_v

* Lowest RBL while row 0 reads 0
tran 1n 1030n

* Points outside the read are lifted by 1 V, so only the read can set the minimum.
let outside = (time lt 22n) or (time gt 1022n)
let rbl_min_v = supply
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let column_low = vecmin(v(xcore.rbl$column) + outside)
  if column_low < rbl_min_v
    let rbl_min_v = column_low
  end
end

let trip_v = $trip
let hold_margin_mv = 1000*(rbl_min_v - trip_v)
print trip_v rbl_min_v hold_margin_mv
rusage time
.endc

.end
