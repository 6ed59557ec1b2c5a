* Core with the replica RBL larger than the data RBLs
.subckt cahrow_core RWL0 RSO VDD VSS
X0 rbl0 RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 rbl1 RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 rbl_rep RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 rbl_rep RSO VDD VDD sg13_lv_pmos w=0.15u l=2u
Cw0 rbl0 VSS 10f
Cw1 VSS rbl0 3e-15
Cw2 rbl_rep VSS 10f
Cw3 rbl_rep rbl1 1.5e-14
Cw4 RSO VSS 2f
.ends cahrow_core
