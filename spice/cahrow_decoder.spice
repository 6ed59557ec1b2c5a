* ------------------------------------------------------------------------------
* cahrow_decoder.spice   Row decoder with read and write word-line drivers
* ------------------------------------------------------------------------------

.subckt cahrow_decoder A_Q0 A_Q1 A_Q2 A_Q3 RDEN WREN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* ==============================================================================
* Address true and complement
* ==============================================================================
xab0 A_Q0 ab0 VDD VSS cahrow_inv wn=0.5u wp=1u
xab1 A_Q1 ab1 VDD VSS cahrow_inv wn=0.5u wp=1u
xab2 A_Q2 ab2 VDD VSS cahrow_inv wn=0.5u wp=1u
xab3 A_Q3 ab3 VDD VSS cahrow_inv wn=0.5u wp=1u
xat0 ab0 at0 VDD VSS cahrow_inv wn=0.5u wp=1u
xat1 ab1 at1 VDD VSS cahrow_inv wn=0.5u wp=1u
xat2 ab2 at2 VDD VSS cahrow_inv wn=0.5u wp=1u
xat3 ab3 at3 VDD VSS cahrow_inv wn=0.5u wp=1u

* ==============================================================================
* Predecode, A[1:0] to low and A[3:2] to high
* ==============================================================================
* Each line drives four row NAND2 inputs (4 um of gate) and its wire.
xplb0 ab1 ab0 plb0 VDD VSS cahrow_nand2 wn=1u wp=1u
xplb1 ab1 at0 plb1 VDD VSS cahrow_nand2 wn=1u wp=1u
xplb2 at1 ab0 plb2 VDD VSS cahrow_nand2 wn=1u wp=1u
xplb3 at1 at0 plb3 VDD VSS cahrow_nand2 wn=1u wp=1u
xpl0 plb0 low0 VDD VSS cahrow_inv wn=0.5u wp=1u
xpl1 plb1 low1 VDD VSS cahrow_inv wn=0.5u wp=1u
xpl2 plb2 low2 VDD VSS cahrow_inv wn=0.5u wp=1u
xpl3 plb3 low3 VDD VSS cahrow_inv wn=0.5u wp=1u

xphb0 ab3 ab2 phb0 VDD VSS cahrow_nand2 wn=1u wp=1u
xphb1 ab3 at2 phb1 VDD VSS cahrow_nand2 wn=1u wp=1u
xphb2 at3 ab2 phb2 VDD VSS cahrow_nand2 wn=1u wp=1u
xphb3 at3 at2 phb3 VDD VSS cahrow_nand2 wn=1u wp=1u
xph0 phb0 high0 VDD VSS cahrow_inv wn=0.5u wp=1u
xph1 phb1 high1 VDD VSS cahrow_inv wn=0.5u wp=1u
xph2 phb2 high2 VDD VSS cahrow_inv wn=0.5u wp=1u
xph3 phb3 high3 VDD VSS cahrow_inv wn=0.5u wp=1u

* ==============================================================================
* Rows
* ==============================================================================
* Row select: NAND2 of the predecode lines, then an inverter that feeds the
* read and the write driver. Drivers: NAND2 with the enable, then an inverter.
* RWL carries 34 read-stack gates with the replica cell, WWL 32 access gates,
* each with its wire. The read path is sized for energy: every read charges
* RDEN into 16 xrb inputs and one RWL, and read access is timed from RWL, so
* a smaller driver costs only RWL slope.
* The address must never move while RDEN or WREN is high, because sel feeds
* the drivers without a latch.

xs0 low0 high0 selb0 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi0 selb0 sel0 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb0 sel0 RDEN rwlb0 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr0 rwlb0 RWL0 VDD VSS cahrow_inv wn=1u wp=2u
xwb0 sel0 WREN wwlb0 VDD VSS cahrow_nand2 wn=1u wp=1u
xw0 wwlb0 WWL0 VDD VSS cahrow_inv wn=2u wp=4u

xs1 low1 high0 selb1 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi1 selb1 sel1 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb1 sel1 RDEN rwlb1 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr1 rwlb1 RWL1 VDD VSS cahrow_inv wn=1u wp=2u
xwb1 sel1 WREN wwlb1 VDD VSS cahrow_nand2 wn=1u wp=1u
xw1 wwlb1 WWL1 VDD VSS cahrow_inv wn=2u wp=4u

xs2 low2 high0 selb2 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi2 selb2 sel2 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb2 sel2 RDEN rwlb2 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr2 rwlb2 RWL2 VDD VSS cahrow_inv wn=1u wp=2u
xwb2 sel2 WREN wwlb2 VDD VSS cahrow_nand2 wn=1u wp=1u
xw2 wwlb2 WWL2 VDD VSS cahrow_inv wn=2u wp=4u

xs3 low3 high0 selb3 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi3 selb3 sel3 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb3 sel3 RDEN rwlb3 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr3 rwlb3 RWL3 VDD VSS cahrow_inv wn=1u wp=2u
xwb3 sel3 WREN wwlb3 VDD VSS cahrow_nand2 wn=1u wp=1u
xw3 wwlb3 WWL3 VDD VSS cahrow_inv wn=2u wp=4u

xs4 low0 high1 selb4 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi4 selb4 sel4 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb4 sel4 RDEN rwlb4 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr4 rwlb4 RWL4 VDD VSS cahrow_inv wn=1u wp=2u
xwb4 sel4 WREN wwlb4 VDD VSS cahrow_nand2 wn=1u wp=1u
xw4 wwlb4 WWL4 VDD VSS cahrow_inv wn=2u wp=4u

xs5 low1 high1 selb5 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi5 selb5 sel5 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb5 sel5 RDEN rwlb5 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr5 rwlb5 RWL5 VDD VSS cahrow_inv wn=1u wp=2u
xwb5 sel5 WREN wwlb5 VDD VSS cahrow_nand2 wn=1u wp=1u
xw5 wwlb5 WWL5 VDD VSS cahrow_inv wn=2u wp=4u

xs6 low2 high1 selb6 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi6 selb6 sel6 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb6 sel6 RDEN rwlb6 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr6 rwlb6 RWL6 VDD VSS cahrow_inv wn=1u wp=2u
xwb6 sel6 WREN wwlb6 VDD VSS cahrow_nand2 wn=1u wp=1u
xw6 wwlb6 WWL6 VDD VSS cahrow_inv wn=2u wp=4u

xs7 low3 high1 selb7 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi7 selb7 sel7 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb7 sel7 RDEN rwlb7 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr7 rwlb7 RWL7 VDD VSS cahrow_inv wn=1u wp=2u
xwb7 sel7 WREN wwlb7 VDD VSS cahrow_nand2 wn=1u wp=1u
xw7 wwlb7 WWL7 VDD VSS cahrow_inv wn=2u wp=4u

xs8 low0 high2 selb8 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi8 selb8 sel8 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb8 sel8 RDEN rwlb8 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr8 rwlb8 RWL8 VDD VSS cahrow_inv wn=1u wp=2u
xwb8 sel8 WREN wwlb8 VDD VSS cahrow_nand2 wn=1u wp=1u
xw8 wwlb8 WWL8 VDD VSS cahrow_inv wn=2u wp=4u

xs9 low1 high2 selb9 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi9 selb9 sel9 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb9 sel9 RDEN rwlb9 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr9 rwlb9 RWL9 VDD VSS cahrow_inv wn=1u wp=2u
xwb9 sel9 WREN wwlb9 VDD VSS cahrow_nand2 wn=1u wp=1u
xw9 wwlb9 WWL9 VDD VSS cahrow_inv wn=2u wp=4u

xs10 low2 high2 selb10 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi10 selb10 sel10 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb10 sel10 RDEN rwlb10 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr10 rwlb10 RWL10 VDD VSS cahrow_inv wn=1u wp=2u
xwb10 sel10 WREN wwlb10 VDD VSS cahrow_nand2 wn=1u wp=1u
xw10 wwlb10 WWL10 VDD VSS cahrow_inv wn=2u wp=4u

xs11 low3 high2 selb11 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi11 selb11 sel11 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb11 sel11 RDEN rwlb11 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr11 rwlb11 RWL11 VDD VSS cahrow_inv wn=1u wp=2u
xwb11 sel11 WREN wwlb11 VDD VSS cahrow_nand2 wn=1u wp=1u
xw11 wwlb11 WWL11 VDD VSS cahrow_inv wn=2u wp=4u

xs12 low0 high3 selb12 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi12 selb12 sel12 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb12 sel12 RDEN rwlb12 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr12 rwlb12 RWL12 VDD VSS cahrow_inv wn=1u wp=2u
xwb12 sel12 WREN wwlb12 VDD VSS cahrow_nand2 wn=1u wp=1u
xw12 wwlb12 WWL12 VDD VSS cahrow_inv wn=2u wp=4u

xs13 low1 high3 selb13 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi13 selb13 sel13 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb13 sel13 RDEN rwlb13 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr13 rwlb13 RWL13 VDD VSS cahrow_inv wn=1u wp=2u
xwb13 sel13 WREN wwlb13 VDD VSS cahrow_nand2 wn=1u wp=1u
xw13 wwlb13 WWL13 VDD VSS cahrow_inv wn=2u wp=4u

xs14 low2 high3 selb14 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi14 selb14 sel14 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb14 sel14 RDEN rwlb14 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr14 rwlb14 RWL14 VDD VSS cahrow_inv wn=1u wp=2u
xwb14 sel14 WREN wwlb14 VDD VSS cahrow_nand2 wn=1u wp=1u
xw14 wwlb14 WWL14 VDD VSS cahrow_inv wn=2u wp=4u

xs15 low3 high3 selb15 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xi15 selb15 sel15 VDD VSS cahrow_inv wn=0.5u wp=1u
xrb15 sel15 RDEN rwlb15 VDD VSS cahrow_nand2 wn=0.5u wp=0.5u
xr15 rwlb15 RWL15 VDD VSS cahrow_inv wn=1u wp=2u
xwb15 sel15 WREN wwlb15 VDD VSS cahrow_nand2 wn=1u wp=1u
xw15 wwlb15 WWL15 VDD VSS cahrow_inv wn=2u wp=4u

.ends cahrow_decoder
