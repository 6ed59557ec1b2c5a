Cahrow core standby leakage testbench

* ------------------------------------------------------------------------------
* core_leakage.sp   Core standby current, all 0 then all 1
* ------------------------------------------------------------------------------

.csparam supply={vdd}

* ==============================================================================
* Supplies
* ==============================================================================
* VSSC and VSS of the core each have their own source, and the core's current
* is their sum. The sense inverters of the 17 columns sit on VSS and are
* counted with the cells.

vdd  vdd  0 {vdd}
vssc vssc 0 0
vss  vss  0 0

* ==============================================================================
* Word lines, precharge and write bitlines
* ==============================================================================
* Every write word line rises together, first with the bitlines at 0 and
* then at 1, so all 256 cells hold one state in each window. Between writes
* the bitlines sit balanced at half the supply and the precharge holds every
* RBL at VDD, as in standby.

vwwl  wwl_src  0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0
+                    402n 0 402.2n {vdd} 412n {vdd} 412.2n 0)
vwbl  wbl_src  0 pwl(0 0 14n 0 14.2n {vdd/2}
+                    400n {vdd/2} 400.2n {vdd} 414n {vdd} 414.2n {vdd/2})
vwblb wblb_src 0 pwl(0 {vdd} 14n {vdd} 14.2n {vdd/2}
+                    400n {vdd/2} 400.2n 0 414n 0 414.2n {vdd/2})
vrwl  rwl_src  0 0
vpch  pch_src  0 0

rwwl  wwl_src  wwl  1k
rrwl  rwl_src  rwl  1k
rpch  pch_src  pch_b 1k
rwbl  wbl_src  wbl  100
rwblb wblb_src wblb 100

* ==============================================================================
* Core
* ==============================================================================

xcore wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb
+ pch_b so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15 rso
+ vdd vssc vss cahrow_core

* ==============================================================================
* Measurements
* ==============================================================================
* Each window starts long after its write, when the bitlines have settled.
* Each current is read in microamps as the voltage of a CCVS.

hvssc vssc_ua 0 vssc 1e6
hvss  vss_ua  0 vss  1e6

.tran 0.5n 800n
.save v(vssc_ua) v(vss_ua)

.meas tran zero_vssc_ua avg v(vssc_ua) from=290n to=390n
.meas tran zero_vss_ua  avg v(vss_ua)  from=290n to=390n
.meas tran one_vssc_ua  avg v(vssc_ua) from=700n to=800n
.meas tran one_vss_ua   avg v(vss_ua)  from=700n to=800n

.meas tran zero_ua param='zero_vssc_ua + zero_vss_ua'
.meas tran one_ua  param='one_vssc_ua + one_vss_ua'
.meas tran core_ua param='max(zero_ua, one_ua)'

.end
