Cahrow standby leakage testbench

* ------------------------------------------------------------------------------
* leakage.sp   Array standby current out of VSSC, all 0 and all 1
* ------------------------------------------------------------------------------

.include ../spice/cahrow.spice
.include leakage.stim
.include leakage.ic

* ==============================================================================
* Supplies and macros
* ==============================================================================
* Two macros share the stimulus. The cells start from their stored states,
* and the write to word 0 repeats them, with the data pins of xone held high.

vdd       vdd       0 {vdd}
vin       vin       0 {vdd}
vss       vss       0 0
vssc_zero vssc_zero 0 0
vssc_one  vssc_one  0 0

vone  one_in 0 {vdd}
xbone one    one_in vin vss sg13g2_buf_2

xzero clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 q0_zero q1_zero q2_zero q3_zero q4_zero q5_zero q6_zero q7_zero
+ q8_zero q9_zero q10_zero q11_zero q12_zero q13_zero q14_zero q15_zero vdd
+ vdd vdd vdd vdd vdd vssc_zero vss cahrow_blocks

xone clk rst_n ce we a0 a1 a2 a3 one one one one one one one one one one one
+ one one one one one q0_one q1_one q2_one q3_one q4_one q5_one q6_one q7_one
+ q8_one q9_one q10_one q11_one q12_one q13_one q14_one q15_one vdd vdd vdd
+ vdd vdd vdd vssc_one vss cahrow_blocks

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
* The clock stops low at 70 ns, when the write enable latch opens to 0 and
* the drivers release the write bitlines. The window starts 80 ns later.
* The run skips the operating point (uic) because on two macros it had not
* converged after 14 minutes. The reset cycle and the cell .ic lines set
* every state instead.

.save i(vssc_zero) i(vssc_one) i(vpd) i(vpu) i(vax) i(vrd)

.control
set num_threads=1

tran 0.1n 250n 0 1n uic

let zero_current = 1e6*i(vssc_zero)
let one_current = 1e6*i(vssc_one)
let pulldown_current = -1e9*i(vpd)
let pullup_current = -1e9*i(vpu)
let access_current = -1e9*i(vax)
let stack_current = -1e9*i(vrd)

* Array, uA
meas tran array0_ua avg zero_current from=150n to=250n
meas tran array1_ua avg one_current  from=150n to=250n
let array_ua = array0_ua
if array1_ua > array0_ua
  let array_ua = array1_ua
end
print array_ua

* One cell, nA
meas tran pulldown_na avg pulldown_current from=150n to=250n
meas tran pullup_na   avg pullup_current   from=150n to=250n
meas tran access_na   avg access_current   from=150n to=250n
meas tran stack_na    avg stack_current    from=150n to=250n
let cell_na = pulldown_na + pullup_na + access_na + stack_na
print cell_na

rusage time
.endc

.end
