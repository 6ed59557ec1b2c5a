* ------------------------------------------------------------------------------
* cahrow_phase.spice   Word-line enables, precharge and latch enable
* ------------------------------------------------------------------------------

.subckt cahrow_phase CLK RST_N RD_Q WR_Q WR_L RSO RDEN WREN PCH_B LE VDD VSS

* ==============================================================================
* Clock
* ==============================================================================
xclkb CLK clkb VDD VSS cahrow_inv wn=0.5u wp=1u

* ==============================================================================
* Read enable and output latch enable
* ==============================================================================
* RST_N enters the enable gates directly, so no word line rises while the
* registers clear. The read path toggles in every read, so it is sized to its
* loads (16 xrb inputs of 1 um on RDEN, 16 latches on LE) and no more.
xrdenb clkb RD_Q RST_N rdenb VDD VSS cahrow_nand3 wn=1.5u wp=1u
xrden rdenb RDEN VDD VSS cahrow_inv wn=1u wp=2u

* LE is RDEN AND RSO. It falls one gate after rdenb, whatever RSO does, so
* the replica path cannot hold the output latches open into the precharge.
xrsob RSO rsob VDD VSS cahrow_inv wn=0.5u wp=1u
xle rdenb rsob LE VDD VSS cahrow_nor2 wn=1u wp=3u

* ==============================================================================
* Precharge
* ==============================================================================
* PCH_B rises with the read enable but falls six inverters after it, so the
* output latches close before RBL is restored and SO falls. Two inverters
* were enough for the latch, but the read word line, three loaded gates
* from rdenb, then stayed above half supply for 0.14 ns after the precharge
* came on at tt, and every column that had read 1 drew current through its
* cell. Six inverters cut that to 0.03 ns.
xdly1 rdenb dly1 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xdly2 dly1 dly2 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xdly3 dly2 dly3 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xdly4 dly3 dly4 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xdly5 dly4 dly5 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xdly6 dly5 dly6 VDD VSS cahrow_inv wn=0.3u wp=0.6u
xpch rdenb dly6 PCH_B VDD VSS cahrow_nand2 wn=1.5u wp=1.5u

* ==============================================================================
* Write enable
* ==============================================================================
* WR_Q as well as WR_L gates WREN. WR_L alone stays high for one latch delay
* after the falling edge of the cycle that follows a write, which would pulse
* the word line of the new address.
xwrenb clkb WR_Q WR_L RST_N wrenb VDD VSS cahrow_nand4 wn=2u wp=0.75u
xwren wrenb WREN VDD VSS cahrow_inv wn=2u wp=4u

.ends cahrow_phase
