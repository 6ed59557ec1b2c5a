* Core with the replica RBL smaller than the data RBLs
.subckt cahrow_core RWL0 RSO VDD VSS
X0 rbl0 RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 rbl1 RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 rbl_rep RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 rbl_rep RSO VDD VDD sg13_lv_pmos w=0.15u l=2u
Cw0 rbl0 VSS 12f
Cw1 rbl0 RWL0 8e-15
Cw2 rbl_rep VSS 8e-15
Cw3 rbl1 VSS 11f
.ends cahrow_core
