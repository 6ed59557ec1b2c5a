* ------------------------------------------------------------------------------
* cahrow_phase.spice   Word-line enables, precharge and latch enable
* ------------------------------------------------------------------------------

.subckt cahrow_phase CLK RST_N RD_Q WR_Q WR_L RDEN WREN PCH_B LE VDD VSS

* ==============================================================================
* Clock
* ==============================================================================
xclkb CLK clkb VDD VSS cahrow_inv wn=1u wp=2u

* ==============================================================================
* Read enable and output latch enable
* ==============================================================================
* RST_N enters the enable gates directly, so no word line rises while the
* registers clear.
xrdenb clkb RD_Q RST_N rdenb VDD VSS cahrow_nand3 wn=3u wp=2u
xrden rdenb RDEN VDD VSS cahrow_inv wn=3u wp=6u
xle rdenb LE VDD VSS cahrow_inv wn=2u wp=4u

* ==============================================================================
* Precharge
* ==============================================================================
* PCH_B rises with the read enable but falls two inverters after it, so the
* output latches close before RBL is restored and SO falls.
xdly1 rdenb dly1 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xdly2 dly1 dly2 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xpch rdenb dly2 PCH_B VDD VSS cahrow_nand2 wn=3u wp=3u

* ==============================================================================
* Write enable
* ==============================================================================
* WR_Q as well as WR_L gates WREN. WR_L alone stays high for one latch delay
* after the falling edge of the cycle that follows a write, which would pulse
* the word line of the new address.
xwrenb clkb WR_Q WR_L RST_N wrenb VDD VSS cahrow_nand4 wn=4u wp=1.5u
xwren wrenb WREN VDD VSS cahrow_inv wn=3u wp=6u

.ends cahrow_phase
