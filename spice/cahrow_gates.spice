* ------------------------------------------------------------------------------
* cahrow_gates.spice   Static gates for the periphery
* ------------------------------------------------------------------------------
* Sizes are set per instance. Every gate uses the minimum channel length.

.subckt cahrow_inv A Y VDD VSS wn=0.5u wp=1u
xmp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cahrow_inv

.subckt cahrow_nand2 A B Y VDD VSS wn=1u wp=1u
xmpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmna Y A mid VSS sg13_lv_nmos w={wn} l=0.13u
xmnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cahrow_nand2

.subckt cahrow_nand3 A B C Y VDD VSS wn=1.5u wp=1u
xmpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmna Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u
xmnb mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u
xmnc mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cahrow_nand3

.subckt cahrow_nand4 A B C D Y VDD VSS wn=2u wp=1u
xmpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmpd Y D VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmna Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u
xmnb mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u
xmnc mid2 C mid3 VSS sg13_lv_nmos w={wn} l=0.13u
xmnd mid3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cahrow_nand4

.subckt cahrow_nor2 A B Y VDD VSS wn=0.5u wp=2u
xmpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmpb Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
xmna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xmnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cahrow_nor2
