.. ------------------------------------------------------------------------------
.. design_review.rst   Design review findings and their cover
.. ------------------------------------------------------------------------------

======================
Cahrow design review
======================

1 Plan review
=============

The plan was reviewed by reading and arithmetic before any circuit existed.
Each finding below keeps its identifier. The table gives the failing case, its
severity, the fix, and the test or run that covers it. A cover that names a
part not built yet stands in signoff/pending until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - O1
     - Write bitlines driven from rising-edge registers change while the old
       WWL falls, so word 0 can take word 1's data in the checkerboard.
     - high
     - Data and write enable pass through latches transparent while CLK is
       low (d_l, wr_l), so the bitlines move only at falling edges.
     - pattern rows; race_write (read bench, write_hold_margin_ps)
   * - O2
     - Read energy under-counts the registers (merged with B1).
     - medium
     - See B1.
     - read_energy
   * - O3
     - A write and a read of one word never change the address, and no
       rising edge follows the read, so no race is exercised.
     - medium
     - The read bench writes word 15 (0xFFFF), writes word 0 (0x0000), reads
       word 15 and idles at word 0.
     - race_wordline, race_latch, race_write at every corner, 0.9 and 1.32 V,
       -40 and 85 C
   * - O4
     - The model's leakage term had the wrong sign. Unread cells help a
       discharging read.
     - low
     - Net current is I_read + I_leak - I_keeper.
     - Model test with leakage at half the read current. The model is not
       built yet (pending: model).
   * - O5
     - The keeper bench left out the selected cell reading 0, about 23% more
       leakage at 85 C.
     - low
     - One row reads 0 for 1 us while the other 15 store 1.
     - keeper_hold
   * - L1
     - The checkerboard cannot see a stuck address bit or swapped columns.
     - medium
     - March bench at tt: every word gets 0x00FF rotated left by its
       address, so each word and each column carries its own code.
     - address_map. Planted stuck address line not built yet (pending).
   * - L2
     - No configuration tied the drawn core to its schematic.
     - medium
     - signoff/cahrow_core.toml of kind analog with one row on the core.
     - Not built yet: the core layout and its configuration are pending.
   * - L3
     - Reset in a write's low phase can write word 0 when the address
       registers are reset.
     - medium
     - RST_N gates rden and wren in cahrow_phase, one NAND from the pin.
       Address and data registers have no reset.
     - reset_midcycle at every corner, 0.9 V
   * - L4
     - Nothing ran the macro above 0.9 V except at tt, and no row held the
       race margins.
     - medium
     - Race rows at 0.9 and 1.32 V, -40 and 85 C, every corner.
     - race rows. The pattern at 1.32 V at fast and skewed corners is a
       crossing run not yet made (pending: crossings).
   * - L5
     - The flow's slack rows can pass with nothing timed.
     - medium
     - SDC with input and output delays and recovery on RST_N. The flow
       script fails on any untimed register check.
     - Not built yet (pending: flow).
   * - B1
     - 22 registers clocked every cycle plus the clock nets exceed the read
       energy limit.
     - high
     - D registers clocked through sg13g2_lgcp_1 only in write cycles, data
       latches opened only in write cycles.
     - read_energy, with each block's share printed
   * - B2
     - The leakage budget is below the sum of the cell's own paths.
     - high
     - Each path measured on one device at ff, 85 C, 1.2 V before sizing.
       NMOS kept at minimum length, because their leakage rises with length
       in this kit.
     - standby_leakage; the leakage bench prints each path
   * - B3
     - A 250 mV write-margin mean is out of reach at ss and sf, -40 C.
     - medium
     - Mean of at least 200 mV with weak pull-ups and access W x L of at
       least 0.05 um2.
     - write_margin
   * - B4
     - One pattern run may take 21 to 40 CPU minutes.
     - medium
     - The tt pattern run is timed and every bench's CPU time is recorded.
     - CPU time table in the README. The whole CI run is well above the
       30-minute aim (pending: ci_time).
   * - B5
     - The sense trip is not at mid-rail at ss, -40 C, 0.9 V.
     - low
     - Read and keeper currents taken at each corner's trip voltage, sense
       inverter skewed high.
     - read bench prints trip_v, read_current_ua and keeper_current_ua

2 Second review of the plan
===========================

Three more cases were found by reading the plan and the specification. The
table gives each case as it applies to the circuit now built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A read or idle cycle after a write: wren made from CLK and wr_l alone
       stays high for one latch delay after the falling edge and pulses the
       WWL of the new address while the write drivers still hold the old
       data.
     - high
     - cahrow_phase also takes the registered wr_q, and wren is
       !CLK & wr_q & wr_l & RST_N. The write drivers keep wr_l alone.
     - wwl_read_after_write (read bench, wwl_peak_mv at most 100 mV) at
       every corner, 0.9 and 1.32 V, -40 and 85 C. A copy with the wr_q
       input of the wren gate tied high was run through the read bench at
       tt, 1.2 V, 27 C: WWL15 rose to 1.23 V at 90.8 ns, in the read that
       follows the write of 0x0000 to word 0, and word 15 then read back
       as 0x0000. With the fix the peak is 1.6 mV there.
   * - S2
     - The routed control netlist, with its clock tree, is never simulated
       at 0.9 V, so a late latch clock could pass every row.
     - medium
     - Simulate the routed control netlist with its wire load in every macro
       bench once the flow exists.
     - Not built yet (pending: flow). The benches use the Yosys netlist,
       which has no clock tree.
   * - S3
     - Stopping the clock inside a write leaves WBL and WBLB driven, and
       cells storing the opposite value leak through both access devices at
       full supply.
     - medium
     - Standby entry is one idle cycle (CE low), then CLK stopped low, as
       the README states. The leakage bench starts from a write and clocks
       that idle cycle before it measures.
     - standby_leakage

3 Review of the changed plan
============================

The plan as changed by S1 and S3, with the decoder, the per-block supplies
and the first-cut sizes added, was reviewed again by reading and arithmetic,
from the specification and the plan alone. Nothing was simulated in that
review. Its findings are listed below, with the test or run that now covers
each or the part that is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Each read opens the output latches onto a sense output that is still
       low, so every Q that stays 1 glitches to 0 and back. With the output
       latches clocked every read and six registers clocked every cycle the
       estimate reaches 1.93 to 2.15 pJ against 2 pJ.
     - high
     - Open the output latches from a replica column, or budget the glitch
       and state it in the datasheet. Re-budget from a run.
     - read_energy, with each block's energy printed by the energy bench.
       The replica column is not designed.
   * - R2
     - RST_N asserted at the end of a write clears wr_l, and the write
       drivers balance the bitlines while the old WWL is still falling, so
       the word just written can be scrambled.
     - medium
     - Gate the balancing device with RST_N, so reset only releases the
       bitlines, and state a minimum reset pulse width.
     - Open (pending: reset_write_end). resetcycle checks word 0 only.
   * - R3
     - In standby the balanced pair floats and drifts for microseconds, so
       the VSSC current depends on when it is sampled and carries some write
       driver leakage.
     - medium
     - Measure after the pair has settled, and print the bitline voltage
       beside the current.
     - Open (pending: standby_settled). The leakage bench averages the
       VSSC current from 80 to 180 ns after the clock stops, with the
       balanced pair near 0.55 V. The drift over microseconds has not been
       simulated.
   * - R4
     - In back-to-back writes the new WWL rises one or two gate delays
       before d_l passes the new data, so the new word first sees the old
       data.
     - low
     - The final data is right because WWL stays high for the whole low
       phase. The statement that the bitlines change only while every WWL
       is low applies to the falling WWL, not the rising one.
     - pattern rows, which write opposite data to neighbouring words
   * - R5
     - wwl_read_after_write could see the previous write's falling WWL or
       coupling from RWL in layout.
     - low
     - The window starts 2 ns after the read's rising edge and covers the
       read's low phase. Coupling is a layout matter.
     - wwl_read_after_write. Layout not drawn yet (pending: core_layout).
   * - R6
     - The word-line race is raced for rden only if the idle cycle after the
       read changes the address.
     - low
     - Already handled: the read bench idles at word 0 after reading word 15.
     - race_wordline
