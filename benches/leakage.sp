Cahrow standby leakage testbench

* ------------------------------------------------------------------------------
* leakage.sp   Core standby current, all 0 and all 1
* ------------------------------------------------------------------------------

.include ../spice/cahrow_core.spice
.include ../spice/cahrow_wdrv.spice
* Cell states of both cores (benches/cell_ic.tcl). In the extracted core the
* cell nodes are flattened, so xzero.xr0c0.q is then xzero.xr0c0_q.
.include leakage.ic
.csparam supply={vdd}

* ==============================================================================
* Supplies
* ==============================================================================
* Each core's cell source rail VSSC and substrate VSS has its own source, so
* the array current is their sum. The write drivers, buffers and the bitline
* fixture use the bench VSS and stay out of it.

vdd       vdd       0 {vdd}
vin       vin       0 {vdd}
vss       vss       0 0
vssc_zero vssc_zero 0 0
vsub_zero vsub_zero 0 0
vssc_one  vssc_one  0 0
vsub_one  vsub_one  0 0

* ==============================================================================
* Cores and write drivers
* ==============================================================================
* Both cores share their word lines and precharge. xzero holds all 0 and its
* drivers write 0, xone holds all 1 and its drivers write 1.

xzero wwl0 wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wbl_zero_0 wbl_zero_1 wbl_zero_2 wbl_zero_3 wbl_zero_4 wbl_zero_5 wbl_zero_6
+ wbl_zero_7 wbl_zero_8 wbl_zero_9 wbl_zero_10 wbl_zero_11 wbl_zero_12
+ wbl_zero_13 wbl_zero_14 wbl_zero_15 wblb_zero_0 wblb_zero_1 wblb_zero_2
+ wblb_zero_3 wblb_zero_4 wblb_zero_5 wblb_zero_6 wblb_zero_7 wblb_zero_8
+ wblb_zero_9 wblb_zero_10 wblb_zero_11 wblb_zero_12 wblb_zero_13 wblb_zero_14
+ wblb_zero_15 pch_b so_zero_0 so_zero_1 so_zero_2 so_zero_3 so_zero_4
+ so_zero_5 so_zero_6 so_zero_7 so_zero_8 so_zero_9 so_zero_10 so_zero_11
+ so_zero_12 so_zero_13 so_zero_14 so_zero_15 rso_zero vdd vssc_zero vsub_zero
+ cahrow_core

xone wwl0 wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wbl_one_0 wbl_one_1 wbl_one_2 wbl_one_3 wbl_one_4 wbl_one_5 wbl_one_6
+ wbl_one_7 wbl_one_8 wbl_one_9 wbl_one_10 wbl_one_11 wbl_one_12 wbl_one_13
+ wbl_one_14 wbl_one_15 wblb_one_0 wblb_one_1 wblb_one_2 wblb_one_3 wblb_one_4
+ wblb_one_5 wblb_one_6 wblb_one_7 wblb_one_8 wblb_one_9 wblb_one_10
+ wblb_one_11 wblb_one_12 wblb_one_13 wblb_one_14 wblb_one_15 pch_b so_one_0
+ so_one_1 so_one_2 so_one_3 so_one_4 so_one_5 so_one_6 so_one_7 so_one_8
+ so_one_9 so_one_10 so_one_11 so_one_12 so_one_13 so_one_14 so_one_15 rso_one
+ vdd vssc_one vsub_one cahrow_core

xwzero0  d_zero wen rst_n wbl_zero_0  wblb_zero_0  vdd vss cahrow_wdrv
xwzero1  d_zero wen rst_n wbl_zero_1  wblb_zero_1  vdd vss cahrow_wdrv
xwzero2  d_zero wen rst_n wbl_zero_2  wblb_zero_2  vdd vss cahrow_wdrv
xwzero3  d_zero wen rst_n wbl_zero_3  wblb_zero_3  vdd vss cahrow_wdrv
xwzero4  d_zero wen rst_n wbl_zero_4  wblb_zero_4  vdd vss cahrow_wdrv
xwzero5  d_zero wen rst_n wbl_zero_5  wblb_zero_5  vdd vss cahrow_wdrv
xwzero6  d_zero wen rst_n wbl_zero_6  wblb_zero_6  vdd vss cahrow_wdrv
xwzero7  d_zero wen rst_n wbl_zero_7  wblb_zero_7  vdd vss cahrow_wdrv
xwzero8  d_zero wen rst_n wbl_zero_8  wblb_zero_8  vdd vss cahrow_wdrv
xwzero9  d_zero wen rst_n wbl_zero_9  wblb_zero_9  vdd vss cahrow_wdrv
xwzero10 d_zero wen rst_n wbl_zero_10 wblb_zero_10 vdd vss cahrow_wdrv
xwzero11 d_zero wen rst_n wbl_zero_11 wblb_zero_11 vdd vss cahrow_wdrv
xwzero12 d_zero wen rst_n wbl_zero_12 wblb_zero_12 vdd vss cahrow_wdrv
xwzero13 d_zero wen rst_n wbl_zero_13 wblb_zero_13 vdd vss cahrow_wdrv
xwzero14 d_zero wen rst_n wbl_zero_14 wblb_zero_14 vdd vss cahrow_wdrv
xwzero15 d_zero wen rst_n wbl_zero_15 wblb_zero_15 vdd vss cahrow_wdrv

xwone0   d_one  wen rst_n wbl_one_0   wblb_one_0   vdd vss cahrow_wdrv
xwone1   d_one  wen rst_n wbl_one_1   wblb_one_1   vdd vss cahrow_wdrv
xwone2   d_one  wen rst_n wbl_one_2   wblb_one_2   vdd vss cahrow_wdrv
xwone3   d_one  wen rst_n wbl_one_3   wblb_one_3   vdd vss cahrow_wdrv
xwone4   d_one  wen rst_n wbl_one_4   wblb_one_4   vdd vss cahrow_wdrv
xwone5   d_one  wen rst_n wbl_one_5   wblb_one_5   vdd vss cahrow_wdrv
xwone6   d_one  wen rst_n wbl_one_6   wblb_one_6   vdd vss cahrow_wdrv
xwone7   d_one  wen rst_n wbl_one_7   wblb_one_7   vdd vss cahrow_wdrv
xwone8   d_one  wen rst_n wbl_one_8   wblb_one_8   vdd vss cahrow_wdrv
xwone9   d_one  wen rst_n wbl_one_9   wblb_one_9   vdd vss cahrow_wdrv
xwone10  d_one  wen rst_n wbl_one_10  wblb_one_10  vdd vss cahrow_wdrv
xwone11  d_one  wen rst_n wbl_one_11  wblb_one_11  vdd vss cahrow_wdrv
xwone12  d_one  wen rst_n wbl_one_12  wblb_one_12  vdd vss cahrow_wdrv
xwone13  d_one  wen rst_n wbl_one_13  wblb_one_13  vdd vss cahrow_wdrv
xwone14  d_one  wen rst_n wbl_one_14  wblb_one_14  vdd vss cahrow_wdrv
xwone15  d_one  wen rst_n wbl_one_15  wblb_one_15  vdd vss cahrow_wdrv

* ==============================================================================
* Bitline fixture
* ==============================================================================
* Balanced write bitlines float in standby and drift over microseconds, so
* the array current depends on when it is sampled. Kit tristate buffers, one
* per bitline, hold every pair at 0 and then at VDD after the balanced
* window, and the worst of the three levels is the figure. The pairs are
* held rather than released at each rail, because a drifting pair charges
* its wire load from the core's VSS and that current is no leakage.

xfzero0   wbl_zero_0   level level_off vdd vss sg13g2_ebufn_2
xfzero1   wbl_zero_1   level level_off vdd vss sg13g2_ebufn_2
xfzero2   wbl_zero_2   level level_off vdd vss sg13g2_ebufn_2
xfzero3   wbl_zero_3   level level_off vdd vss sg13g2_ebufn_2
xfzero4   wbl_zero_4   level level_off vdd vss sg13g2_ebufn_2
xfzero5   wbl_zero_5   level level_off vdd vss sg13g2_ebufn_2
xfzero6   wbl_zero_6   level level_off vdd vss sg13g2_ebufn_2
xfzero7   wbl_zero_7   level level_off vdd vss sg13g2_ebufn_2
xfzero8   wbl_zero_8   level level_off vdd vss sg13g2_ebufn_2
xfzero9   wbl_zero_9   level level_off vdd vss sg13g2_ebufn_2
xfzero10  wbl_zero_10  level level_off vdd vss sg13g2_ebufn_2
xfzero11  wbl_zero_11  level level_off vdd vss sg13g2_ebufn_2
xfzero12  wbl_zero_12  level level_off vdd vss sg13g2_ebufn_2
xfzero13  wbl_zero_13  level level_off vdd vss sg13g2_ebufn_2
xfzero14  wbl_zero_14  level level_off vdd vss sg13g2_ebufn_2
xfzero15  wbl_zero_15  level level_off vdd vss sg13g2_ebufn_2

xfzerob0  wblb_zero_0  level level_off vdd vss sg13g2_ebufn_2
xfzerob1  wblb_zero_1  level level_off vdd vss sg13g2_ebufn_2
xfzerob2  wblb_zero_2  level level_off vdd vss sg13g2_ebufn_2
xfzerob3  wblb_zero_3  level level_off vdd vss sg13g2_ebufn_2
xfzerob4  wblb_zero_4  level level_off vdd vss sg13g2_ebufn_2
xfzerob5  wblb_zero_5  level level_off vdd vss sg13g2_ebufn_2
xfzerob6  wblb_zero_6  level level_off vdd vss sg13g2_ebufn_2
xfzerob7  wblb_zero_7  level level_off vdd vss sg13g2_ebufn_2
xfzerob8  wblb_zero_8  level level_off vdd vss sg13g2_ebufn_2
xfzerob9  wblb_zero_9  level level_off vdd vss sg13g2_ebufn_2
xfzerob10 wblb_zero_10 level level_off vdd vss sg13g2_ebufn_2
xfzerob11 wblb_zero_11 level level_off vdd vss sg13g2_ebufn_2
xfzerob12 wblb_zero_12 level level_off vdd vss sg13g2_ebufn_2
xfzerob13 wblb_zero_13 level level_off vdd vss sg13g2_ebufn_2
xfzerob14 wblb_zero_14 level level_off vdd vss sg13g2_ebufn_2
xfzerob15 wblb_zero_15 level level_off vdd vss sg13g2_ebufn_2

xfone0    wbl_one_0    level level_off vdd vss sg13g2_ebufn_2
xfone1    wbl_one_1    level level_off vdd vss sg13g2_ebufn_2
xfone2    wbl_one_2    level level_off vdd vss sg13g2_ebufn_2
xfone3    wbl_one_3    level level_off vdd vss sg13g2_ebufn_2
xfone4    wbl_one_4    level level_off vdd vss sg13g2_ebufn_2
xfone5    wbl_one_5    level level_off vdd vss sg13g2_ebufn_2
xfone6    wbl_one_6    level level_off vdd vss sg13g2_ebufn_2
xfone7    wbl_one_7    level level_off vdd vss sg13g2_ebufn_2
xfone8    wbl_one_8    level level_off vdd vss sg13g2_ebufn_2
xfone9    wbl_one_9    level level_off vdd vss sg13g2_ebufn_2
xfone10   wbl_one_10   level level_off vdd vss sg13g2_ebufn_2
xfone11   wbl_one_11   level level_off vdd vss sg13g2_ebufn_2
xfone12   wbl_one_12   level level_off vdd vss sg13g2_ebufn_2
xfone13   wbl_one_13   level level_off vdd vss sg13g2_ebufn_2
xfone14   wbl_one_14   level level_off vdd vss sg13g2_ebufn_2
xfone15   wbl_one_15   level level_off vdd vss sg13g2_ebufn_2

xfoneb0   wblb_one_0   level level_off vdd vss sg13g2_ebufn_2
xfoneb1   wblb_one_1   level level_off vdd vss sg13g2_ebufn_2
xfoneb2   wblb_one_2   level level_off vdd vss sg13g2_ebufn_2
xfoneb3   wblb_one_3   level level_off vdd vss sg13g2_ebufn_2
xfoneb4   wblb_one_4   level level_off vdd vss sg13g2_ebufn_2
xfoneb5   wblb_one_5   level level_off vdd vss sg13g2_ebufn_2
xfoneb6   wblb_one_6   level level_off vdd vss sg13g2_ebufn_2
xfoneb7   wblb_one_7   level level_off vdd vss sg13g2_ebufn_2
xfoneb8   wblb_one_8   level level_off vdd vss sg13g2_ebufn_2
xfoneb9   wblb_one_9   level level_off vdd vss sg13g2_ebufn_2
xfoneb10  wblb_one_10  level level_off vdd vss sg13g2_ebufn_2
xfoneb11  wblb_one_11  level level_off vdd vss sg13g2_ebufn_2
xfoneb12  wblb_one_12  level level_off vdd vss sg13g2_ebufn_2
xfoneb13  wblb_one_13  level level_off vdd vss sg13g2_ebufn_2
xfoneb14  wblb_one_14  level level_off vdd vss sg13g2_ebufn_2
xfoneb15  wblb_one_15  level level_off vdd vss sg13g2_ebufn_2

* ==============================================================================
* Stimulus
* ==============================================================================
* The drivers drive from 2 ns, as after the falling edge of a write cycle,
* and word line 0 is high from 4 ns to 12 ns. They release the bitlines at
* 19 ns, the falling edge of the idle cycle, and standby starts. Every read
* word line stays low and precharge stays on.

vd0      d0_in    0 0
vd1      d1_in    0 {vdd}
vwen     wen_in   0 pwl(0 0 2n 0 2.1n {vdd} 19n {vdd} 19.1n 0)
vrst     rst_in   0 {vdd}
vwwl0    wwl0_in  0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0)
vidle    idle_in  0 0
vlevel   level_in 0 pwl(0 0 300n 0 300.1n {vdd})
voff     off_in   0 pwl(0 {vdd} 200n {vdd} 200.1n 0)

xbd0   d_zero    d0_in    vin vss sg13g2_buf_2
xbd1   d_one     d1_in    vin vss sg13g2_buf_2
xbwen  wen       wen_in   vin vss sg13g2_buf_4
xbrst  rst_n     rst_in   vin vss sg13g2_buf_4
xbwwl0 wwl0      wwl0_in  vin vss sg13g2_buf_4
xbwwl  wwl_idle  idle_in  vin vss sg13g2_buf_4
xbrwl  rwl_idle  idle_in  vin vss sg13g2_buf_4
xbpch  pch_b     idle_in  vin vss sg13g2_buf_4
xblev  level     level_in vin vss sg13g2_buf_4
xboff  level_off off_in   vin vss sg13g2_buf_4

* ==============================================================================
* Single devices of one cell
* ==============================================================================

* Pull-down off, VDS = VDD
vpd  pd_drain  0 {vdd}
xmpd pd_drain  0 0 0 sg13_lv_nmos w=0.2u l=0.13u

* Pull-up off, VDS = VDD
vpu  pu_source 0 {vdd}
xmpu 0 pu_source pu_source pu_source sg13_lv_pmos w=0.15u l=1.0u

* Access off, VDS = VDD/2
vax  ax_drain  0 {vdd/2}
xmax ax_drain  0 0 0 sg13_lv_nmos w=0.4u l=0.13u

* Read stack, both word-line devices off
vrd    rd_drain  0 {vdd}
xmrdt  rd_drain  0 rd_middle 0 sg13_lv_nmos w=0.5u l=0.13u
xmrdm  rd_middle 0 0         0 sg13_lv_nmos w=0.5u l=0.13u

* ==============================================================================
* Standby currents
* ==============================================================================
* The run skips the operating point (uic) and starts from the cell states,
* as the macro benches do (benches/cell_ic.tcl). Windows: balanced pair 100
* to 200 ns, pairs held at 0 from 215 to 300 ns and at VDD from 315 to
* 400 ns.

.save i(vssc_zero) i(vsub_zero) i(vssc_one) i(vsub_one)
+ v(wbl_zero_0) v(wblb_zero_0) v(wbl_one_0) v(wblb_one_0)
+ i(vpd) i(vpu) i(vax) i(vrd)

.control
set num_threads=1

* Steps of up to 5 ns in the flat windows moved the array current by 4 pA
* against 1 ns, in two thirds of the time.
tran 0.1n 400n 0 5n uic

let vssc_zero = 1e6*i(vssc_zero)
let vss_zero  = 1e6*i(vsub_zero)
let vssc_one  = 1e6*i(vssc_one)
let vss_one   = 1e6*i(vsub_one)
let bitline_zero = (v(wbl_zero_0) + v(wblb_zero_0)) / 2
let bitline_one  = (v(wbl_one_0) + v(wblb_one_0)) / 2

* Array, uA: VSSC and VSS of each core in each window, the worst one kept.
* Each figure is first set to a failing value, because a failed meas keeps
* the previous one.
let array_ua = 0
let array_vssc_ua = 0
let array_vss_ua = 0
let array_wbl_v = 0
let balanced_ua = 0
let balanced_wbl_v = -1
foreach window 1 2 3
  if $window eq 1
    let from = 100n
    let to = 200n
  end
  if $window eq 2
    let from = 215n
    let to = 300n
  end
  if $window eq 3
    let from = 315n
    let to = 400n
  end
  foreach core zero one
    let rail_vssc = 1000
    let rail_vss = 1000
    let level_v = -1
    meas tran rail_vssc avg vssc_$core from=$&from to=$&to
    meas tran rail_vss avg vss_$core from=$&from to=$&to
    meas tran level_v avg bitline_$core from=$&from to=$&to
    let total = rail_vssc + rail_vss
    echo "window $window core $core: vssc $&rail_vssc uA, vss $&rail_vss uA, bitlines $&level_v V"
    if $window eq 1
      if total > balanced_ua
        let balanced_ua = total
        let balanced_wbl_v = level_v
      end
    end
    if total > array_ua
      let array_ua = total
      let array_vssc_ua = rail_vssc
      let array_vss_ua = rail_vss
      let array_wbl_v = level_v
    end
  end
end
let balanced_drift_mv = -1000
meas tran balanced_drift_mv pp bitline_one from=100n to=200n
let balanced_drift_mv = 1000 * balanced_drift_mv
print balanced_ua balanced_wbl_v balanced_drift_mv
print array_ua array_vssc_ua array_vss_ua array_wbl_v

* One cell, nA
let pulldown_current = -1e9*i(vpd)
let pullup_current = -1e9*i(vpu)
let access_current = -1e9*i(vax)
let stack_current = -1e9*i(vrd)
meas tran pulldown_na avg pulldown_current from=100n to=200n
meas tran pullup_na   avg pullup_current   from=100n to=200n
meas tran access_na   avg access_current   from=100n to=200n
meas tran stack_na    avg stack_current    from=100n to=200n
let cell_na = pulldown_na + pullup_na + access_na + stack_na
print cell_na

rusage time
.endc

.end
