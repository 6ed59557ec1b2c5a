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
     - tests/model.test: the model in Icarus with I_leak at half of I_read
       and C_rep unequal to C_rbl, in both orders, within 2 ps. With the
       sign flipped, three of its tests fail.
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
     - address_map. A planted predecoder input stuck high is caught by
       decode_onehot.
   * - L2
     - No configuration tied the drawn core to its schematic.
     - medium
     - signoff/cahrow_core.toml of kind analog with one row on the core.
     - signoff/cahrow_core.toml: DRC, LVS and extraction of the core, the
       row core_standby_leakage, and a planted layout fault (the replica's
       write word line left uncut) that LVS catches.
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
     - race rows. The pattern at 1.32 V at ff, sf and fs, cold and hot,
       ran once outside CI (make crossings) with 288 of 288 bits each.
   * - L5
     - The flow's slack rows can pass with nothing timed.
     - medium
     - SDC with input and output delays on every port and recovery and
       removal on RST_N. The flow script prints the timed endpoints and
       fails on any untimed setup, hold or recovery check.
     - flow_route, flow_slack_slow and flow_slack_fast (bench flow). A run
       with the SDC's port delays removed failed on its untimed checks
       (doc/notes.rst, section 12).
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
     - CPU time table in the README, and D6
   * - B5
     - The sense trip is not at mid-rail at ss, -40 C, 0.9 V.
     - low
     - Read and keeper currents taken at each corner's trip voltage, sense
       inverter skewed high.
     - the sense testbench prints trip_v, read_current_ua and
       keeper_current_ua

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
     - spice/cahrow_ctrl.spice is written from the routed netlist (write_cdl
       with the routed nets' capacitance as the kit's wire load), and every
       macro bench includes it: the pattern rows at every corner, the read,
       resetcycle, march and energy benches, and the setup and hold runs
       (make setup-hold).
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
     - Fixed: the balancing device is two NMOS in series, one gated by the
       inverted write enable and one by RST_N. The resetcycle testbench
       writes word 3 with 0xC3C3, asserts RST_N 13 to 13.8 ns into the
       14 ns cycle while the word line is still high, and reads word 3
       back (reset_midcycle, 32 bits). That case also passes on a copy
       without the fix at tt, 0.9 V, so it does not show the hazard in
       this circuit: WWL falls to 10% 0.84 ns after RST_N, and the
       unfixed pair is only 0.3 V apart 1.2 ns after it. The README
       states the reset pulses that were simulated.
   * - R3
     - In standby the balanced pair floats and drifts for microseconds, so
       the VSSC current depends on when it is sampled and carries some write
       driver leakage.
     - medium
     - Measure after the pair has settled, and print the bitline voltage
       beside the current.
     - Fixed in the testbench: the leakage testbench takes the worst of the
       balanced pair and the pair held at 0 and at VDD by kit tristate
       buffers, and prints each state's bitline voltage. The worst is the
       pair at VDD on the core storing 1 (standby_leakage).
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
     - wwl_read_after_write, on the extracted core, with RWL moved away
       from WWL in the drawn cell (3.1 fF of coupling).
   * - R6
     - The word-line race is raced for rden only if the idle cycle after the
       read changes the address.
     - low
     - Already handled: the read bench idles at word 0 after reading word 15.
     - race_wordline

4 Review at the first landing
=============================

The first circuit was read as netlists, testbenches and CI logs, and parts of
it were run again (the read testbench at ss, 0.9 V, -40 C, and the typical
pattern and read testbenches at two solver tolerances). The changes to the
plan that followed (replica column, energy, leakage and read testbenches, CI
budget) were then read by a reviewer who had no part in them, from the
specification and the changed plan alone. D1 to D7 come from the first
reading, D8 to D12 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - The read testbench measures each bit's access in a loop into one
       variable, and a failed measure keeps its old value, so a Q that never
       switches reports the previous bit's time.
     - medium
     - The variable is set to a failing value before each measure.
     - read_access. A copy of the read testbench with the output latch of
       bit 5 fed from VSS was run at tt: t_access_ns was 1e9 and the run
       was voided on the failed measure, so read_access fails.
   * - D2
     - DC sweeps with the whole macro or core in circuit cost 2 to 6 minutes
       in 24 runs.
     - medium
     - Trip voltage and currents come from the sense testbench on one data
       column and the replica column. The keeper testbench runs on one
       column with its 16 cells. No macro or core testbench sweeps.
     - CPU table in the README (keeper 4 to 7 s a run, from 108 to 122 s)
   * - D3
     - Reading 0xFFFF times only a rising Q, while with the replica a
       falling Q waits for rso and is the slower edge.
     - high
     - The read testbench reads word 15 (0xFFFF) and then word 0
       (0x0000), and t_access_ns is the worse edge. Both are printed.
     - read_access
   * - D4
     - The energy testbench scored one data pattern (merged with D9).
     - medium
     - See D9.
     - read_energy
   * - D5
     - Leakage counted VSSC only, not the drain junction and GIDL current
       of the cells into the substrate.
     - medium
     - The leakage testbench gives each core its own VSSC and VSS sources
       and counts both, printing each.
     - standby_leakage, and core_standby_leakage in cahrow_core.toml
   * - D6
     - CI took 309 CPU minutes on the schematic, past what a 2-core runner
       finishes in its 120 minutes.
     - high
     - Budget of 200 CPU minutes with the extracted core and no run over
       25 minutes. Pattern and march set a relative tolerance of 1e-3 in
       their decks after a comparison at tt and ss, the read and
       resetcycle testbenches run a 14 ns clock, and no macro testbench
       sweeps.
     - CPU table in the README. Not met yet: the ci_time row holds the
       measured total.
   * - D7
     - Read energy 2.37 pJ against 2 pJ, from the output-latch glitch.
     - high
     - The replica column opens the output latches.
     - read_energy (1.77 pJ on the extracted core, tt)
   * - D8
     - The replica is one cell with a full cell's mismatch, so a replica
       loaded to cover a slow data column at its own fast tail pushes a
       falling Q toward 8 ns at its slow tail.
     - high
     - The replica is budgeted as a random path: it trips after a nominal
       data column at every corner, its slow tail keeps the falling-Q
       access within 6 ns, and a slow data column only glitches.
     - replica_margin (every corner), replica_tail (30 samples at ss and
       sf, -40 C, 0.9 V) and read_access
   * - D9
     - Reading 0xFFFF after 0x0000 at another address is the worst read,
       and the scored patterns missed it.
     - high
     - The energy testbench reads 0x0000, 0xFFFF, 0xFFFF, 0x0000, 0xFFFF at
       two addresses, integrates each read from falling edge to falling
       edge, and scores the worst.
     - read_energy, with each read and each block printed
   * - D10
     - A shorter clock saves only 15 to 25%, and the additions cost more
       than the stated savings.
     - medium
     - As D6. The extracted typical pattern was timed before the CPU figures
       were fixed, and any shortfall stays in ci_time.
     - CPU table in the README
   * - D11
     - The logic's reset test would see unknown outputs, because d_l and
       the address registers have no reset.
     - medium
     - d_l from the kit's latch with reset (sg13g2_dlhrq_1), cleared once
       wr_l has cleared (section 5), and the reset test with the clock
       running and the inputs driven. The address registers keep no reset
       (L3).
     - reset_unknown and reset_checked (bench reset: the control RTL, its
       gate-level netlist and the model's Q, 62 bits). tests/reset.test
       shows that the RTL without the d_l reset gives 16 unknown outputs.
   * - D12
     - The model would read the data RBL's capacitance, while the replica
       RBL with its load sets when the latches open.
     - low
     - The model testbench reads C_rep from the extracted netlist, and its
       known-answer test uses C_rep unequal to C_rbl.
     - model_agreement (bench model, which prints c_rep_ff and c_rbl_ff:
       about 51 and 22 fF) and tests/model.test. With C_rbl in place of
       C_rep, three of its tests fail.

5 Review of the data-latch reset
================================

The data latches d_l were first cleared by RST_N directly (D11). With the
routed control logic, a reset late in a write then changed the data on the
write bitlines while the word line was still high. The reset input of d_l
became RST_N OR wr_l, so the write drivers release before the data move. The
changed plan was reviewed by reading, with only the specification and the
plan, and the findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - E1
     - A reset 1 ns before the end of a write's low phase: the balancing
       NMOS joins WBL and WBLB while WWL is still high, so the word being
       written is lost with either reset of d_l, and the change gains
       nothing.
     - medium
     - None. The case assumes balancing whenever wr_l is low. The balancing
       is also gated by RST_N (R2), so the released bitlines float at their
       driven levels until WWL has fallen, and the order that the change
       sets is what keeps the word.
     - reset_midcycle, whose second reset (13 to 13.8 ns of a 14 ns write)
       must leave the word written, at every corner at 0.9 V.
   * - E2
     - A reset pulse shorter than the path from the pin to the rd_q clear
       clears Q, after which rden rises again and the read reopens the
       latches.
     - low
     - The datasheet gives the reset pulses that were simulated (0.8 and
       4 ns in a write's low phase) and asks for RST_N low for at least one
       clock cycle.
     - resetcycle (0.8 ns and 4 ns pulses); datasheet section 4.2.
   * - E3
     - RST_N released at a rising edge could let the CE register capture
       while the WE register stays reset, turning a write into a read.
     - low
     - None needed. The registers hold the decoded rd_q and wr_q, so a split
       release can only drop the access. Recovery and removal of RST_N are
       measured on transistors at ss, 0.9 V, -40 C.
     - make setup-hold (group rst), datasheet section 5.2.
   * - E4
     - The worst read costs 2.34 pJ against the 2 pJ limit.
     - high
     - None needed. The figure is that of the first schematic. The replica
       and the resized read path give 1.77 pJ on the extracted core.
     - read_energy

The review also worked, and found to hold, a reset in the high phase after a
write, in a read's low phase, in an idle cycle and in standby with CLK
stopped low, a reset held over several cycles with the clock running, a
release in a low phase or near either clock edge, a pulse shorter than a
gate delay, the new reset input in normal operation (RST_N high, so it
cannot glitch), the reset test with the clock running, the timing of the
d_l reset against its gate, and standby entry.

6 Review at the signed-off core
===============================

The landed design was read as netlists, testbenches, layout picture,
datasheet and CI logs, CI was run on a fresh clone (both configurations
passed, in 47 minutes and 310 CPU minutes), and the leakage testbench was run
again with the PDK's mismatch models. The findings are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - Standby leakage keeps 1.2% of margin (0.494 uA at ff, 1.2 V, 85 C,
       write bitlines at VDD), and with mos_ff_mismatch seeds 1 to 4 give
       0.529 to 0.543 uA against 0.5 uA. The core's VSS carries 0.127 uA in
       every state, 0.124 uA of it in the 72 replica load devices and the 17
       sense inverter PMOS.
     - high
     - Replica load devices with no channel path and a sense inverter that
       leaks less, both still counted, aiming at 0.40 uA.
     - standby_leakage_mismatch, a project row of 5 mismatch samples, each at
       most 0.5 uA (0.404 to 0.435 uA); standby_leakage (0.386 uA);
       replica_margin and replica_tail for the new load and sense inverter
       (design notes, section 15). The extraction counts part of the new
       load's junction twice, which stands in signoff/pending.
   * - M2
     - CI cannot end on a 2-core runner: 310 CPU minutes against 200. A time
       step costs 0.17 to 0.2 s, and the 0.2 ns maximum step forces more than
       half of the pattern's steps.
     - high
     - Fewer steps where nothing switches, shorter reset lead-ins, and the
       keeper fault aimed at a short row. No cycle, corner, sample or row is
       removed, no bit changes, read access moves by at most 1% and a race
       margin by at most 5 ps. The flow and the layout are no longer built a
       second time in CI (M4).
     - ci_time and the CPU table of the README. The read bench was compared
       at three points, the pattern and march at every point of their rows,
       and the other testbenches as the design notes give (section 17).
   * - M3
     - The keeper fault fails keeper_yield in CI, and its effect on the
       model was run once by hand, where the model stopped with an error,
       which the sign-off command counts as a crash and no catch.
     - medium
     - A read whose keeper current is at or above the read and leakage
       currents never completes in the model, and Q turns unknown at the end
       of its phase. The model testbench then gives the error of an access
       equal to the phase, a lower bound. A second named fault entry,
       keeper_logic_sized_model, fails model_agreement.
     - tests/model.test: a keeper above, equal to and just below the read
       current, and the bound's known answer. On a patched copy the model
       testbench gave 109.2 to 464.1% against 15% at all ten points of the
       row (design notes, section 16.6). The entry is checked by the
       sign-off command's fault check in CI.
   * - M4
     - ``make check`` rebuilt the views in place and compared them with git,
       which the sign-off command's rebuilt check does, and so built the flow
       and the layout twice.
     - low
     - ``make rebuilt`` writes a fresh copy of every generated view under
       build/rebuilt, and [[rebuilt]] entries compare them with the committed
       files, which ``make check`` no longer writes.
     - ``signoff run --only rebuilt``: 27 of 27 files equal, and a changed
       committed file fails (design notes, section 16.1).
   * - M5
     - The replica load count is typed in the core generator, the layout
       script and 72 lines of the sense testbench, and nothing ties the
       testbench to the other two.
     - low
     - One count, the testbench's load lines generated from it, and one
       column fixture for the sense and keeper testbenches.
     - the [[rebuilt]] entry of the generated load file; tests/core.test (one
       count in both netlists, and a layout script that stops without it);
       LVS, which failed on a copy drawn with 33 devices against 34 in the
       netlist; replica_margin and replica_tail.
   * - M6
     - The extracted core's capacitors are the same at every corner, while
       the kit's wire load scales by 1.1 at wcs and 0.9 at bcs, and the
       pending row stood in with an estimate.
     - medium
     - The testbench read_cap runs the read testbench on a copy of the
       extracted core with each capacitor scaled by the corner's cap_cpara.
     - ``make cap-corner``: read access 4.74 ns at ss, 0.9 V, -40 C with the
       wiring scaled by 1.1 (4.62 ns unscaled), race margins of at least
       139 ps at ff, 1.32 V, -40 C with 0.9 (design notes, section 16.3).
       extraction_cap_corner stays pending, as the extraction does not
       follow the corner.
   * - M7
     - The datasheet gives the array's standby current only.
     - low
     - The testbench standby measures the whole macro and each block after
       the standby entry of the datasheet.
     - ``make standby``: 1.97 uA at ff, 1.2 V, 85 C and 42 nA at tt,
       1.2 V, 27 C (design notes, section 16.4).

7 Review of the whole-macro plan
================================

The plan for the drawn periphery and the assembled macro was read against
the specification, the built design and the sign-off command's manual
before any periphery block was drawn. Its findings are given in the
following table, with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - The macro's schematic included the routed control with its kit
       cparasitic net loads, and the plan added the wire estimates to it.
       LVS counts cparasitic as an ideal element and refuses the schematic.
     - high
     - spice/cahrow.spice holds devices and subcircuits only. The wire
       estimates between blocks, written by layout/cahrow.py into
       spice/cahrow_wires.spice, enter through the simulation wrappers of
       spice/cahrow_sim.spice, which only the testbenches of
       signoff/cahrow.toml include. The control is listed as a drawn block
       with the flow's GDS, so its wiring comes from extraction.
     - LVS of signoff/cahrow_macro.toml on the whole macro, and the
       [[rebuilt]] entry of spice/cahrow_wires.spice.
   * - W2
     - The energy testbench instantiates cahrow_blocks with six supplies,
       which the extraction of cahrow does not replace, so a macro energy
       row on it would simulate the blocks with an unwired core.
     - high
     - benches/macro_energy.sp instantiates cahrow with one supply pair,
       and its row names cell = "cahrow".
     - macro_read_energy of signoff/cahrow_macro.toml, whose run netlist is
       the extraction of the whole macro.
   * - W3
     - At the flow's 30% utilization the control die is 108 um square,
       taller than the core and near the macro's area budget on its own.
     - medium
     - The flow runs on a fixed die of 53.28 by 72 um with a pin table on
       its edges, and the race and energy rows run on that routed netlist.
     - cahrow.area_um2 of signoff/cahrow_macro.toml (at most 12,000 um2),
       the flow rows and the race rows of signoff/cahrow.toml.
   * - W4
     - The rso wire from the replica column to the phase block, about 95 um
       in the plan, would triple the load of the replica's sense inverter.
     - medium
     - A replica buffer beside the replica column drives the wire, and the
       sense testbench loads RSO with the buffer and the drawn wire.
     - replica_tail and replica_margin of signoff/cahrow.toml,
       replica_buffer_delay of signoff/cahrow_tiles.toml, and
       macro_read_access on the whole extracted macro.
   * - W5
     - Each replica cell holds QB to VSS through an always-on access device
       and to VSSC through its pull-down, so a raised VSSC would draw about
       6 uA a replica cell.
     - high, for the retention mode
     - The replica cells' WBLB is tied to VSSC.
     - The retention mode's own rows, when it is built. The mode stands in
       signoff/pending until then.

8 Review of the datasheet on the whole macro
============================================

Measurements of the whole extracted macro, made outside the project's
testbenches, were compared with the datasheet's timing. The finding is given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - At ss, with mismatch, Q was unsettled at a 14 ns clock's next edge,
       and A hold and D setup failed at the macro's pins.
     - medium
     - Datasheet sections 5.1 and 5.2 state it.
     - None. No testbench runs these cases.
