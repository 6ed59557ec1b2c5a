* Core with a garbled capacitor value
.subckt cahrow_core RWL0 RSO VDD VSS
X0 rbl0 RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 rbl_rep RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 rbl0 VSS 10f
Cw1 rbl_rep VSS 1.5x-14
.ends cahrow_core
