# Cahrow

Cahrow is a 256-bit single-port SRAM macro, 16 words of 16 bits, on IHP SG13G2 with sg13_lv devices. It stores the line coefficients of an image-sensor readout chip. It must read in 6 ns and keep its data at 0.9 V, because the chip's supply sags. The supply range is 0.9 to 1.32 V and the temperature range is -40 to 85 C.

The bit cell is a 9T cell: a 6T latch written through two NMOS access devices, and a single-ended read port of three series NMOS devices. The top and middle read devices are gated by the read word line and the bottom one by the storage node, so a read never disturbs the latch and an unread cell leaks onto its read bitline through two off devices. Every row is one word, so there is no column multiplexer and no half-selected cell.

The cell and the write-bitline balancing follow S. Lin, Y.-B. Kim and F. Lombardi, "Design and Analysis of a 32nm PVT Tolerant CMOS SRAM Cell for Low Leakage and High Stability" (Elsevier journal article), sized afresh for SG13G2 from the leakage and margin runs in doc/notes.rst.

## 1 Block diagram

The data path is shown below.

```
 CLK RST_N CE WE A[3:0] D[15:0]
   |    |   |  |    |      |
 +-v----v---v--v----v------v--+  a_q, rd_q, wr_q, wr_l      d_l[15:0]
 | cahrow_ctrl (SystemVerilog,|----------------------+   +--------------+
 | kit standard cells)        |                      |   |              |
 +-------------+--------------+                      |   |              |
               |                                     |   |              |
 +-------------v--------------+       +--------------v---v-----------+  |
 | cahrow_phase: rden, wren,  |       | cahrow_wdrv x16: WBL, WBLB   |  |
 | pch_b, le = rden AND rso   |<-+    | driven from wr_l, balanced   |  |
 | (RST_N gated)              |  |    | otherwise                    |  |
 +------+--------------+------+  |    +--------------+---------------+  |
        | rden wren    | pch_b   | rso               |
 +------v-----------+  |   +-----+-------------------v--------------+
 | cahrow_decoder   |  |   | cahrow_core (drawn)                    |
 | predecode, row   | RWL[15:0], WWL[15:0]  16 x 16 cahrow_bitcell  |
 | select, RWL and  |----->| 16 x cahrow_column: precharge, keeper, |
 | WWL drivers      |      | sense inverter; replica column of 16   |
 +------------------+      | cells that always store 1              |
                           +-------------------+--------------------+
                                               | so[15:0]
                              +----------------v-----------+
                              | cahrow_dout x16: latch     |---> Q[15:0]
                              | with reset, output driver  |
                              +----------------------------+
```
## 2 Results

Every block of the macro is drawn, and layout/cahrow.py assembles them with the routed control into one hard macro of 162.84 um by 72.48 um (11,803 um2). Three kinds of netlist stand behind the figures. The benches of signoff/cahrow.toml simulate each block's extracted netlist (capacitance only: core, control, decoder, phase block, write drivers, output latches and replica buffer), joined through spice/cahrow_sim.spice with the estimated loads of the wires that the assembly draws between them (spice/cahrow_wires.spice, written by layout/cahrow.py). These are the "extracted blocks" below. The benches of signoff/cahrow_macro.toml simulate the whole assembled macro extracted in one piece, wires between blocks included ("whole extracted macro"). The bit cell stays on its schematic, so hold_snm, write_margin and retention_0v7 are schematic figures, as the Cahrow specification states them, and the sense and keeper benches build one column from the cell and column schematics with the extracted core's wire capacitance as their loads ("schematic"). In build/signoff/cahrow/spec/values.csv the sign-off command labels the rows of signoff/cahrow.toml "schematic", because the kit's buffers of the testbenches and the bit cell are simulated from their SPICE. The blocks in each macro run are nevertheless the extracted ones, as each run's cells.spice shows.

The figures in the following table come from the CI run of 2026-12-26 from 08:25 on a clean clone of commit abeeba3 (`.ci/run`, whose `signoff run` wrote its reports to build/signoff/NAME for each configuration). Rows with more than one point give the worst point, and every row was measured at all of its points, except reset_midcycle at ss, 0.9 V, where ngspice stopped (design notes, section 18.8).

| Row | Figure | Limit | Result | Worst at | Netlist |
|---|---|---|---|---|---|
| function_typical | pattern bits correct | 288 | 288 | tt, 1.2 V | extracted blocks |
| pattern_0v9 | pattern bits correct | 288 | 288 at every corner | every corner, 0.9 V | extracted blocks |
| read_access | read access time, worse of Q rising and falling | at most 6 ns | 4.94 ns | ss, 0.9 V, -40 C | extracted blocks |
| macro_read_access | the same on the whole macro | at most 6 ns | 5.00 ns | ss, 0.9 V, -40 C | whole extracted macro |
| hold_snm | hold SNM, mean minus 3 sigma of 30 samples | at least 150 mV | 276 mV | ff, 0.9 V, 85 C | schematic |
| write_margin | write margin, mean minus 3 sigma of 30 samples | at least 100 mV | 256 mV | ss, 0.9 V, -40 C | schematic |
| standby_leakage | core standby current, VSSC and VSS | at most 0.5 uA | 0.386 uA | ff, 1.2 V, 85 C, write bitlines at VDD | extracted blocks |
| standby_leakage_mismatch | the same in each of 5 mismatch samples | at most 0.5 uA | 0.435 uA (0.404 to 0.435) | ff, 1.2 V, 85 C, sample 5 | extracted blocks |
| read_energy | worst single read | at most 2 pJ | 2.135 pJ, not met | tt, 1.2 V, 27 C | extracted blocks |
| macro_read_energy | the same on the whole macro | at most 2 pJ | 2.158 pJ, not met | tt, 1.2 V, 27 C | whole extracted macro |
| macro_area | area of the macro's layout | at most 12,000 um2 | 11,819 um2 | | whole macro |
| keeper_hold | lowest RBL minus sense trip | at least 0 mV | 413 mV | ff, 0.9 V, 85 C | schematic column |
| retention_0v7 (stretch) | states held by every sample | 2 | 2 in all 30 samples | ss, 0.7 V, 0 C | schematic |
| model_agreement | model against transistors, read access | at most 15% | 6.01% | fs, 0.9 V, -40 C | model and extracted core |
| logic_failures, logic_checks | failed and made checks of the logic testbench | 0, at least 1000 | 0 of 3,002 | | model and RTL |
| reset_unknown, reset_checked | unknown and checked outputs after reset | 0, at least 16 | 0 of 85 | | RTL, Yosys and routed netlists, model |
| flow_route | detailed-route violations | 0 | 0 | | routed control |
| flow_slack_slow, flow_slack_fast | worst slack, 5% derate | at least 0 ns | 0.084 and 0.060 ns | slow and fast corner | routed control |
| address_map | march bits correct | 256 | 256 | tt, 1.2 V | extracted blocks |
| decode_onehot | word-line steps correct | 32 | 32 at every point | every corner, 0.9 and 1.32 V | extracted decoder |
| reset_midcycle | bits of words 0 and 3 correct after two resets | 32 | 32 at tt, ff, sf and fs; not measured at ss | every corner, 0.9 V | extracted blocks |
| race_wordline | word-line enable margin | at least 50 ps | 380 ps | ff, 1.32 V, -40 C | extracted blocks |
| race_latch | output latch margin | at least 50 ps | 344 ps | ff, 1.32 V, -40 C | extracted blocks |
| race_write | write latch hold margin, at the routed clock-tree leaves | at least 50 ps | 149 ps | ff, 1.32 V, -40 C | extracted blocks |
| wwl_read_after_write | highest WWL in the read after a write | at most 100 mV | 11.8 mV | ff, 1.32 V, 85 C | extracted blocks |
| keeper_yield | read over keeper current at the trip, mean minus 3 sigma of 30 samples | at least 4 | 8.00 | sf, 0.9 V, -40 C | schematic column |
| replica_margin | replica delay minus data delay | at least 0.2 ns | 0.259 ns | ff | schematic columns |
| replica_tail | RWL to rso, mean plus 3 sigma of 30 samples | at most 4.2 ns | 3.66 ns | ss, 0.9 V, -40 C | schematic columns |

The rows of the drawn blocks alone (signoff/cahrow_periphery.toml and signoff/cahrow_tiles.toml) are given in the design notes, section 18.4 and 18.5, and phase_read_energy (247 fJ against the block's budget of 200 fJ) stands in signoff/pending.

The datasheet (doc/datasheet.rst) gives these figures with the timing, setup and hold, energy and margin statistics of the macro.

The CI run of 2026-12-25 on commit 049c6a0, before the periphery was drawn, signed off the drawn core alone (`signoff run signoff/cahrow_core.toml`, SIGNOFF PASS): no DRC violation, LVS matched with 2,550 devices and 85 ports, 1,651 fF of extracted wiring, an area of 4,674 um2 (84.6 um by 55.3 um), and a standby current of the core alone of 0.330 uA at ff, 1.2 V, 85 C against 0.5 uA. Both sign-off runs ended SIGNOFF PASS. Every planted fault was caught: the keeper sized like a logic PMOS by replica_margin (no column trips, so the row has no value at any corner) and by model_agreement (89.9 to 385.8% against 15%, because the model's keeper current exceeds its read current), the stuck predecoder input by decode_onehot (24 of 32 steps), the address registers on the data registers' gated clock by logic_failures (2,459 failed checks), and the replica's write word line left uncut by LVS. The keeper fault edits the column schematic, which the layout script does not read, so it does not move the extracted core's read (design notes, section 10).

The extraction gives the new replica load devices, whose source and drain are both on the replica read bitline, about 5 um2 more junction area than is drawn, which slows the extracted replica. Read access at ss, 0.9 V, -40 C rose from 4.21 to 4.62 ns with the standby leakage changes, and about 0.4 ns of it comes from that double count, by an estimate from the replica discharge. The item stands in signoff/pending as a limit of the tool (design notes, section 15).

The layout of the whole macro is shown below (doc/cahrow_layout.png, drawn by layout/picture.py from the GDS of `make layout` on commit abeeba3): the routed control at the left, the row decoder with the phase block at its foot, the core with the write drivers above and the output latches below, and the supply straps with the replica buffer at the right.

![Macro layout](doc/cahrow_layout.png)

The layout of the core alone is in doc/cahrow_core_layout.png.

Rows that are not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## 3 Usage

The make targets are listed in the following table, with their time on this machine's 8 cores where it was measured.

| Command | Action | Time on 8 cores |
|---|---|---|
| `make` | builds every view (leaf netlists, core netlist, control logic through the flow, stimuli, every block's layout, and the macro's GDS, LEF and wire loads) and runs the pattern bench at the typical corner | about 11 minutes: the views about 2 minutes, then the typical pattern (532 s of analysis in the CI run below); not timed as one run |
| `make check` | runs the tests, builds fresh copies of the generated files under build/rebuilt (which the sign-off's rebuilt check compares with the committed ones), checks LU.b and wide-metal spacing on the core's GDS, and runs `signoff run` on every configuration in signoff/ | 26 minutes (the CI run of 22:18, which is `make check` after the package install) |
| `make layout` | draws every block into build/layout/ and assembles the macro's GDS and LEF (build/layout/cahrow.gds and cahrow.lef) with the routed control | about 1 minute after the flow |
| `make setup-hold` | measures input setup and hold at ss, 0.9 V, -40 C on the routed control logic alone as transistors, not at the macro's pins (ten runs, `make -j 10` runs them together) | about 12 minutes a run, 25 minutes with four at once |
| `make plots` | runs the read bench at ss, -40 C at five supplies and the hold butterfly, and draws the datasheet's plots | about 10 minutes |
| `make crossings` | runs the crossing runs outside CI (the pattern at 1.32 V at ff, sf and fs, cold and hot, and the read bench at ss, 0.9 V, 27 C) | not timed |
| `make cap-corner` | runs the read bench with the extracted core's capacitors scaled by the kit's wire-load factor (bench read_cap, 1.1 at ss, 0.9 V, -40 C and 0.9 at ff, 1.32 V, -40 C), and the read bench at the same points | four runs of about 3 minutes (131 to 163 s of analysis at these points in the CI run) |
| `make standby` | measures the standby current of the whole macro and of each block at ff, 1.2 V, 85 C and at tt, 1.2 V, 27 C (bench standby) | two runs of about 3 minutes |

`make` prints which run it starts, because the pattern bench prints nothing until it ends. The datasheet is doc/datasheet.rst.

Continuous integration runs `.ci/run`, which installs the Debian packages that it uses and calls `make check`.

The project needs these tools on the PATH: ngspice 45, xschem, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (default /opt/orfs/flow), tclsh with tcllib, KLayout with its Python module (used through `$PYTHON_EXE`), Magic and Netgen (used by `signoff` for LVS and extraction), and `signoff`, the sign-off command that judges the benches against the locked limits. `make plots` also needs gnuplot (Debian package gnuplot-nox), which CI does not use. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The IHP SG13G2 PDK must be under `PDK_ROOT` (default /opt/pdk).

## 4 Pins

The macro has one supply pair and synchronous inputs, listed in the following table. Their places on the outline are given in section 9 of the datasheet and in the LEF.

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock, inputs captured on the rising edge |
| RST_N | input | asynchronous reset, active low, clears the read and write registers and Q and blocks every word line |
| CE | input | chip enable, high for an access |
| WE | input | high for a write, low for a read |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD, VSS | supply | 0.9 to 1.32 V |

## 5 Operation

The rising edge of CLK captures A, D, CE and WE. While CLK is high the address is decoded and every read bitline is precharged. While CLK is low the selected word line is driven. A read raises RWL, the selected cells discharge their read bitlines where they hold 1, and the sense inverters drive the output latches. The latches open on le, which is the read enable AND rso, the sense output of the replica column, and close when the read enable falls at the next rising edge. The replica cell of each row stores 1 and sits at the far end of the word lines, and its read bitline carries 34 dummy read devices with source and drain both on it, so it trips after a nominal data column at every corner and its load has no channel to leak through. A Q that reads 1 after a 1 therefore no longer falls and rises in every read. A write raises WWL while the write drivers hold the data on WBL and WBLB.

Write data and the write enable pass through latches that are transparent while CLK is low and open only in write cycles. The write word-line enable is the AND of CLK low, the registered write enable, the write-enable latch and RST_N. The registered enable is needed because the latch alone stays high for one latch delay after the falling edge of the cycle that follows a write.

RST_N gates the word-line enables directly and also stops the write-bitline balancing, so a reset that arrives while a write word line is still high releases the bitlines without joining them. The data latches are cleared only once the write-enable latch has cleared (their reset input is RST_N OR wr_l), so the data cannot move on the bitlines while the drivers still drive them. RST_N pulses of 0.8 ns and 4 ns, in the low phase of a write, were simulated by the resetcycle bench. Shorter pulses have not been simulated.

Standby is entered by clocking one idle cycle (CE low) and then stopping CLK low. The write drivers then release the write bitlines and balance each pair, and every read bitline stays precharged. If CLK is stopped high after a write, the write-enable latch keeps the bitlines driven to opposite rails and the array leaks more.

## 6 Benches and CPU time

Each bench is a plain ngspice deck in benches/, except model, logic, reset and flow, which are Tcl commands. The macro benches drive CLK through sg13g2_buf_4 and every other input through sg13g2_buf_2, from 0.1 ns source edges, and load each Q with 10 fF. They hold RST_N low with CLK low for 10 ns from power-up, and their inputs change at the falling edge half a period ahead of each rising edge. The read and resetcycle benches run a 14 ns clock and the other macro benches 20 ns. Pattern, march and the decoder bench set a relative tolerance of 1e-3 in their decks, and resetcycle 3e-4 (design notes, section 6). The read, resetcycle, pattern and march benches take trapezoidal steps (pattern and march with xmu=0.45), and the macro benches let the step grow to 1 ns between edges (design notes, section 17). The time of each bench in the CI run of 22:18 is given in the following table, as the analysis time that ngspice printed in each run's log, with the CI run of 14:53 on commit 0575bfe for comparison.

| Bench | Runs in CI | Per run, 22:18 | Total, 22:18 | Per run, 14:53 | Total, 14:53 |
|---|---|---|---|---|---|
| pattern | 6 | 480 to 637 s | 54 min | 894 to 1,067 s | 99 min |
| read | 20 | 132 to 163 s | 50 min | 266 to 343 s | 101 min |
| resetcycle | 5 | 169 to 208 s | 15 min | 314 to 367 s | 28 min |
| march | 1 | 464 s | 8 min | 963 s | 16 min |
| sense | 65, and 5 more for the keeper fault | 6 to 8 s | 7.4 min, and 0.5 min | 10 to 14 s | 12 min, and about 12 min for 60 runs |
| decode | 10, and 10 more for the decoder fault | 15 to 20 s | 2.9 min, and 2.8 min | 22 to 28 s | 4 min, and about 4 min |
| energy | 1 | 297 s | 5 min | 422 s | 7 min |
| leakage | 6 (1 nominal and 5 mismatch samples) | 57 to 58 s | 5.7 min | 91 s (1 run) | 1.5 min |
| model | 10, and 10 more for the keeper fault | 14 to 15 s of analysis in its transistor read (about 38 s a point with the block runs and Icarus) | 2.4 min, and 2.4 min, of analysis | 25 to 30 s of analysis | 4.5 min of analysis |
| keeper | 4 | 4 to 5 s | 0.3 min | 5 to 6 s | 0.4 min |
| flow | 1 | about 75 s of CPU, and once more in the build of the views | | about 75 s, and twice more in the builds | |
| logic, reset | 1 each, and 1 more for the logic fault | about 1 s | | about 1 s | |
| snm, wm, retention | 300, 300 and 30 | under 1 s (DC and short runs, no time printed) | | | |

The CI run of 2026-12-26 from 08:25 on commit abeeba3, with every periphery block extracted and the new configurations of the drawn blocks and the whole macro, took 35 minutes 37 seconds of real time and 218.6 CPU minutes (13,116 s of user and system time of `.ci/run` and every process under it, from /usr/bin/time) on 8 cores. That misses the budget of 200 CPU minutes, and ci_time stands in signoff/pending. Its per-bench times were not tabulated. The table above is from the earlier runs. The CI run of 22:18 took 25 minutes 46 seconds of real time and 176 CPU minutes (10,576 s of user and system time of `.ci/run` and every process under it, from /usr/bin/time) on 8 cores, against the budget of 200 CPU minutes that lets a 2-core runner end within CI's 120 minutes. Of those, 157 minutes are ngspice analysis. The run of 14:53 took 47 minutes and 309 CPU minutes. The longest single run was the pattern at ss, 0.9 V, -40 C with 637 s against the limit of 25 minutes. The core's own sign-off (DRC, LVS, extraction, its leakage bench and its fault) takes under 2 minutes.

## 7 Sources

The sources are listed in the following table.

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells (bit cell and read column) and their generated netlists |
| layout/ | one script for each drawn block (core, row decoder, phase block, write driver, output latch, replica buffer) with the kit's layers and the shared gate generator, the assembly of the macro with its LEF and wire loads, the project's LU.b and wide-metal spacing check, and the script that draws the layout pictures |
| spice/ | hand-written SPICE blocks, the macro, the core netlist with its generator (the netlist that LVS compares with the drawn core) and the replica load that the generator writes for the column testbenches, and the routed control netlist generated by the flow |
| rtl/ | control logic and the real-number model of the macro in SystemVerilog |
| synth/ | Yosys script of the control logic |
| flow/ | the OpenROAD flow script of the control logic, its SDC and settings, and the writer of the routed netlist as SPICE |
| benches/ | ngspice decks, the data-column fixture of the sense and keeper testbenches, Icarus testbenches, cycle files with their generated stimuli, the generated initial cell states, setup and hold decks and read-bench clock leaves with their generators, and the measurement scripts (among them the scaled-wiring read of read_cap) |
| tests/ | tests of the measurement scripts, the model, the control logic, the flow scripts and the layout rule check, and the planted faults (tests/faults/) |
| signoff/ | sign-off configurations (the macro's rows on its extracted blocks, the drawn core, the decoder and phase block, the column tiles, and the whole assembled macro, the last four of kind analog), the locked limits and the pending list |
| doc/ | datasheet with its plots and their script, design review table and design notes |
