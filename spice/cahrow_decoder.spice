* ------------------------------------------------------------------------------
* cahrow_decoder.spice   Row decoder with read and write word-line drivers
* ------------------------------------------------------------------------------

.subckt cahrow_decoder A_Q0 A_Q1 A_Q2 A_Q3 RDEN WREN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* ==============================================================================
* Address complement
* ==============================================================================
* Minimum devices: each drives two NOR inputs and settles in the high phase.
xab0 A_Q0 ab0 VDD VSS cahrow_inv wn=0.15u wp=0.3u
xab1 A_Q1 ab1 VDD VSS cahrow_inv wn=0.15u wp=0.3u
xab2 A_Q2 ab2 VDD VSS cahrow_inv wn=0.15u wp=0.3u
xab3 A_Q3 ab3 VDD VSS cahrow_inv wn=0.15u wp=0.3u

* ==============================================================================
* Predecode, A[1:0] to low and A[3:2] to high
* ==============================================================================
* Each line is the NOR of the address bits that are 0 in its code, and drives
* four row NAND2 inputs (2.4 um of gate) and its wire. The address has the
* whole high phase to settle, so the decode is of small devices, and a slow
* decode only widens the word-line race. The series PMOS are 0.3 um, because
* two lines rise at most address changes and read energy counts their drains.
xpl0 A_Q1 A_Q0 low0 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u
xpl1 A_Q1 ab0 low1 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u
xpl2 ab1 A_Q0 low2 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u
xpl3 ab1 ab0 low3 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u

xph0 A_Q3 A_Q2 high0 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u
xph1 A_Q3 ab2 high1 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u
xph2 ab3 A_Q2 high2 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u
xph3 ab3 ab2 high3 VDD VSS cahrow_nor2 wn=0.3u wp=0.3u

* ==============================================================================
* Rows
* ==============================================================================
* Row select: NAND2 of the predecode lines, then an inverter that feeds the
* read and the write driver. Drivers: NAND2 with the enable, then an inverter.
* The enable, which arrives last, drives the NMOS next to the output.
* RWL carries 34 read-stack gates with the replica cell, WWL 32 access gates,
* each with its wire. The read path is sized for energy: every read charges
* RDEN into 16 xrb inputs and one RWL, and read access is timed from RWL, so
* a smaller driver costs only RWL slope. The ends of a read and a write are
* timed too, because RWL and WWL must be below 10% of the supply 1 ns after
* the rising edge. At ss, 0.9 V and -40 C, with the drawn RDEN and WREN
* wires, that takes the 0.45 um PMOS of xrb, 1.5 um of NMOS in xr and the
* 0.8 um PMOS of xwb. The 0.5 um NMOS of xrb bring CLK to RWL to about 1.3 ns
* there, so that a read without mismatch ends within the low phase of the
* 14 ns clock, and the PMOS of xr are 1.8 um to pay for their gate charge on
* RDEN. The NMOS of xwb only set the rise of WWL, which has the low phase,
* and sel charges them at every address change, so they are 0.3 um.
* The select settles in the high phase, so xs and xi are minimum devices.
* The 0.15 um devices of xs also cut the crowbar current that the slow
* predecode edges draw through it.
* The address must never move while RDEN or WREN is high, because sel feeds
* the drivers without a latch.

xs0 low0 high0 selb0 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi0 selb0 sel0 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb0 RDEN sel0 rwlb0 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr0 rwlb0 RWL0 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb0 WREN sel0 wwlb0 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw0 wwlb0 WWL0 VDD VSS cahrow_inv wn=2u wp=4u

xs1 low1 high0 selb1 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi1 selb1 sel1 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb1 RDEN sel1 rwlb1 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr1 rwlb1 RWL1 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb1 WREN sel1 wwlb1 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw1 wwlb1 WWL1 VDD VSS cahrow_inv wn=2u wp=4u

xs2 low2 high0 selb2 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi2 selb2 sel2 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb2 RDEN sel2 rwlb2 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr2 rwlb2 RWL2 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb2 WREN sel2 wwlb2 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw2 wwlb2 WWL2 VDD VSS cahrow_inv wn=2u wp=4u

xs3 low3 high0 selb3 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi3 selb3 sel3 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb3 RDEN sel3 rwlb3 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr3 rwlb3 RWL3 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb3 WREN sel3 wwlb3 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw3 wwlb3 WWL3 VDD VSS cahrow_inv wn=2u wp=4u

xs4 low0 high1 selb4 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi4 selb4 sel4 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb4 RDEN sel4 rwlb4 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr4 rwlb4 RWL4 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb4 WREN sel4 wwlb4 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw4 wwlb4 WWL4 VDD VSS cahrow_inv wn=2u wp=4u

xs5 low1 high1 selb5 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi5 selb5 sel5 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb5 RDEN sel5 rwlb5 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr5 rwlb5 RWL5 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb5 WREN sel5 wwlb5 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw5 wwlb5 WWL5 VDD VSS cahrow_inv wn=2u wp=4u

xs6 low2 high1 selb6 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi6 selb6 sel6 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb6 RDEN sel6 rwlb6 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr6 rwlb6 RWL6 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb6 WREN sel6 wwlb6 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw6 wwlb6 WWL6 VDD VSS cahrow_inv wn=2u wp=4u

xs7 low3 high1 selb7 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi7 selb7 sel7 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb7 RDEN sel7 rwlb7 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr7 rwlb7 RWL7 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb7 WREN sel7 wwlb7 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw7 wwlb7 WWL7 VDD VSS cahrow_inv wn=2u wp=4u

xs8 low0 high2 selb8 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi8 selb8 sel8 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb8 RDEN sel8 rwlb8 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr8 rwlb8 RWL8 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb8 WREN sel8 wwlb8 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw8 wwlb8 WWL8 VDD VSS cahrow_inv wn=2u wp=4u

xs9 low1 high2 selb9 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi9 selb9 sel9 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb9 RDEN sel9 rwlb9 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr9 rwlb9 RWL9 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb9 WREN sel9 wwlb9 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw9 wwlb9 WWL9 VDD VSS cahrow_inv wn=2u wp=4u

xs10 low2 high2 selb10 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi10 selb10 sel10 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb10 RDEN sel10 rwlb10 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr10 rwlb10 RWL10 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb10 WREN sel10 wwlb10 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw10 wwlb10 WWL10 VDD VSS cahrow_inv wn=2u wp=4u

xs11 low3 high2 selb11 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi11 selb11 sel11 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb11 RDEN sel11 rwlb11 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr11 rwlb11 RWL11 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb11 WREN sel11 wwlb11 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw11 wwlb11 WWL11 VDD VSS cahrow_inv wn=2u wp=4u

xs12 low0 high3 selb12 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi12 selb12 sel12 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb12 RDEN sel12 rwlb12 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr12 rwlb12 RWL12 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb12 WREN sel12 wwlb12 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw12 wwlb12 WWL12 VDD VSS cahrow_inv wn=2u wp=4u

xs13 low1 high3 selb13 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi13 selb13 sel13 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb13 RDEN sel13 rwlb13 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr13 rwlb13 RWL13 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb13 WREN sel13 wwlb13 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw13 wwlb13 WWL13 VDD VSS cahrow_inv wn=2u wp=4u

xs14 low2 high3 selb14 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi14 selb14 sel14 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb14 RDEN sel14 rwlb14 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr14 rwlb14 RWL14 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb14 WREN sel14 wwlb14 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw14 wwlb14 WWL14 VDD VSS cahrow_inv wn=2u wp=4u

xs15 low3 high3 selb15 VDD VSS cahrow_nand2 wn=0.15u wp=0.15u
xi15 selb15 sel15 VDD VSS cahrow_inv wn=0.3u wp=0.3u
xrb15 RDEN sel15 rwlb15 VDD VSS cahrow_nand2 wn=0.5u wp=0.45u
xr15 rwlb15 RWL15 VDD VSS cahrow_inv wn=1.5u wp=1.8u
xwb15 WREN sel15 wwlb15 VDD VSS cahrow_nand2 wn=0.3u wp=0.8u
xw15 wwlb15 WWL15 VDD VSS cahrow_inv wn=2u wp=4u

.ends cahrow_decoder
