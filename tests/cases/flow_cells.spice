* Three kit cells in SPICE order

.subckt sg13g2_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
MN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
MP0 L_HI VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
