* Three kit cells in CDL order, the register's unlike the SPICE library's

.SUBCKT sg13g2_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS

.SUBCKT sg13g2_dfrbpq_1 CLK D Q RESET_B
+ VDD VSS
MN0 Q D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

.SUBCKT sg13g2_tiehi L_HI VDD VSS
MP0 L_HI VSS VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
.ENDS
