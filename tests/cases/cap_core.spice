* Extracted core and a column schematic, both with capacitors
.subckt cahrow_column PCH_B RBL SO VDD VSS
XMPCH RBL PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Cload SO VSS 1f
.ends
.subckt cahrow_core RWL0 RSO VDD VSS
X0 rbl0 RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 rbl0 VSS 10f
Cw1 rbl_rep rbl0 1.5e-14
Cw2 RSO VSS 2f
.ends cahrow_core
