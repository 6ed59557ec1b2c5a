Read-column sizing: sense PMOS leakage and trip, replica load devices
* ------------------------------------------------------------------------------
* column_sizing.sp   Sense inverter and replica load candidates
* ------------------------------------------------------------------------------
* Every device or inverter has its own source, so each figure is read alone.
* The sense PMOS names give W and L in nm, and stack2 is two in series.

.csparam supply={vdd}

* ==============================================================================
* Sense PMOS off, gate and source at VDD, drain at VSS
* ==============================================================================

voff_w1000_l130    s_off_w1000_l130   0 {vdd}
xoff_w1000_l130    0 s_off_w1000_l130 s_off_w1000_l130 s_off_w1000_l130 sg13_lv_pmos w=1.0u l=0.13u
voff_w1000_l200    s_off_w1000_l200   0 {vdd}
xoff_w1000_l200    0 s_off_w1000_l200 s_off_w1000_l200 s_off_w1000_l200 sg13_lv_pmos w=1.0u l=0.2u
voff_w1000_l260    s_off_w1000_l260   0 {vdd}
xoff_w1000_l260    0 s_off_w1000_l260 s_off_w1000_l260 s_off_w1000_l260 sg13_lv_pmos w=1.0u l=0.26u
voff_w1000_l400    s_off_w1000_l400   0 {vdd}
xoff_w1000_l400    0 s_off_w1000_l400 s_off_w1000_l400 s_off_w1000_l400 sg13_lv_pmos w=1.0u l=0.4u
voff_w600_l130     s_off_w600_l130    0 {vdd}
xoff_w600_l130     0 s_off_w600_l130 s_off_w600_l130 s_off_w600_l130 sg13_lv_pmos w=0.6u l=0.13u
voff_stack2_w1000  s_off_stack2_w1000 0 {vdd}
xoff_stack2_w1000a m_off_stack2_w1000 s_off_stack2_w1000 s_off_stack2_w1000 s_off_stack2_w1000 sg13_lv_pmos w=1.0u l=0.13u
xoff_stack2_w1000b 0 s_off_stack2_w1000 m_off_stack2_w1000 s_off_stack2_w1000 sg13_lv_pmos w=1.0u l=0.13u
voff_stack2_w1500  s_off_stack2_w1500 0 {vdd}
xoff_stack2_w1500a m_off_stack2_w1500 s_off_stack2_w1500 s_off_stack2_w1500 s_off_stack2_w1500 sg13_lv_pmos w=1.5u l=0.13u
xoff_stack2_w1500b 0 s_off_stack2_w1500 m_off_stack2_w1500 s_off_stack2_w1500 sg13_lv_pmos w=1.5u l=0.13u

* ==============================================================================
* Sense inverters on one swept input
* ==============================================================================
* Each inverter has its own supply, so its current is read alone. NMOS W 0.2 um,
* L 0.13 um unless the name gives another.

vsweep sense_in 0 0

vinv_w1000_l130    p_inv_w1000_l130 0 {vdd}
xinv_w1000_l130p   o_inv_w1000_l130 sense_in p_inv_w1000_l130 p_inv_w1000_l130 sg13_lv_pmos w=1.0u l=0.13u
xinv_w1000_l130n   o_inv_w1000_l130 sense_in 0 0 sg13_lv_nmos w=0.2u l=0.13u

vinv_w1000_l200    p_inv_w1000_l200 0 {vdd}
xinv_w1000_l200p   o_inv_w1000_l200 sense_in p_inv_w1000_l200 p_inv_w1000_l200 sg13_lv_pmos w=1.0u l=0.2u
xinv_w1000_l200n   o_inv_w1000_l200 sense_in 0 0 sg13_lv_nmos w=0.2u l=0.13u

vinv_w1000_l260    p_inv_w1000_l260 0 {vdd}
xinv_w1000_l260p   o_inv_w1000_l260 sense_in p_inv_w1000_l260 p_inv_w1000_l260 sg13_lv_pmos w=1.0u l=0.26u
xinv_w1000_l260n   o_inv_w1000_l260 sense_in 0 0 sg13_lv_nmos w=0.2u l=0.13u

vinv_stack2_w1000  p_inv_stack2_w1000 0 {vdd}
xinv_stack2_w1000a m_inv_stack2_w1000 sense_in p_inv_stack2_w1000 p_inv_stack2_w1000 sg13_lv_pmos w=1.0u l=0.13u
xinv_stack2_w1000b o_inv_stack2_w1000 sense_in m_inv_stack2_w1000 p_inv_stack2_w1000 sg13_lv_pmos w=1.0u l=0.13u
xinv_stack2_w1000n o_inv_stack2_w1000 sense_in 0 0 sg13_lv_nmos w=0.2u l=0.13u

vinv_stack2_w1500  p_inv_stack2_w1500 0 {vdd}
xinv_stack2_w1500a m_inv_stack2_w1500 sense_in p_inv_stack2_w1500 p_inv_stack2_w1500 sg13_lv_pmos w=1.5u l=0.13u
xinv_stack2_w1500b o_inv_stack2_w1500 sense_in m_inv_stack2_w1500 p_inv_stack2_w1500 sg13_lv_pmos w=1.5u l=0.13u
xinv_stack2_w1500n o_inv_stack2_w1500 sense_in 0 0 sg13_lv_nmos w=0.2u l=0.13u

vinv_stack2_n150   p_inv_stack2_n150 0 {vdd}
xinv_stack2_n150a  m_inv_stack2_n150 sense_in p_inv_stack2_n150 p_inv_stack2_n150 sg13_lv_pmos w=1.0u l=0.13u
xinv_stack2_n150b  o_inv_stack2_n150 sense_in m_inv_stack2_n150 p_inv_stack2_n150 sg13_lv_pmos w=1.0u l=0.13u
xinv_stack2_n150n  o_inv_stack2_n150 sense_in 0 0 sg13_lv_nmos w=0.15u l=0.13u

* ==============================================================================
* Replica load devices on a ramped RBL
* ==============================================================================
* The old device has its source at VSS, the new one both junctions on the
* RBL, gate and bulk at VSS in both. The RBL falls from VDD to 0 in 10 ns.

vramp     rbl_ramp 0 pwl(0 {vdd} 1n {vdd} 11n 0)
vload_old rbl_ramp rbl_old 0
vload_new rbl_ramp rbl_new 0
xload_old rbl_old 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_new rbl_new 0 rbl_new 0 sg13_lv_nmos w=0.5u l=0.13u

.control
set num_threads=1

* Off currents, nA
op
let off_w1000_l130_na   = -1e9*i(voff_w1000_l130)
let off_w1000_l200_na   = -1e9*i(voff_w1000_l200)
let off_w1000_l260_na   = -1e9*i(voff_w1000_l260)
let off_w1000_l400_na   = -1e9*i(voff_w1000_l400)
let off_w600_l130_na    = -1e9*i(voff_w600_l130)
let off_stack2_w1000_na = -1e9*i(voff_stack2_w1000)
let off_stack2_w1500_na = -1e9*i(voff_stack2_w1500)
let load_old_off_na     = 1e9*i(vload_old)
let load_new_off_na     = 1e9*i(vload_new)
print off_w1000_l130_na off_w1000_l200_na off_w1000_l260_na off_w1000_l400_na
print off_w600_l130_na off_stack2_w1000_na off_stack2_w1500_na
print load_old_off_na load_new_off_na

* Trip, V, where each output crosses the input
dc vsweep 0 $&supply 1m
foreach name w1000_l130 w1000_l200 w1000_l260 stack2_w1000 stack2_w1500 stack2_n150
  let trip_{$name}_v = -1
  let crossing = v(o_inv_$name) - v(sense_in)
  meas dc trip_{$name}_v find v(sense_in) when crossing=0 cross=1
  print trip_{$name}_v
end

* Charge each load device draws as the RBL falls from VDD to VDD/2, fC
tran 0.01n 12n
let half = supply / 2
let q_old = 0
let q_new = 0
let t_half = 1n + 10n * (1 - half / supply)
meas tran q_old integ i(vload_old) from=1n to=$&t_half
meas tran q_new integ i(vload_new) from=1n to=$&t_half
let load_old_fc = -1e15 * q_old
let load_new_fc = -1e15 * q_new
let load_new_per_old = load_new_fc / load_old_fc
print load_old_fc load_new_fc load_new_per_old
.endc

.end
