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

The core is drawn, and every macro bench simulates its extracted netlist (capacitance only) with the periphery, the control logic and the kit buffers from their SPICE netlists. The bit cell stays on its schematic, so hold_snm, write_margin and retention_0v7 are schematic figures, as the Cahrow specification states them. The sense and keeper benches build one column from the cell and column schematics, with the extracted core's wire capacitance as their loads, and the decoder bench loads the decoder with kit devices and wire estimates. In build/signoff/cahrow/spec/values.csv the sign-off command labels every row "schematic". The core in each macro run is nevertheless the extracted one, as each run's cells.spice shows (the core with its 10,127 extracted capacitors).

The figures in the following table come from the CI run of 2026-12-25 from 09:47 to 10:26 on a clean clone of commit 52b5644 (`.ci/run`, whose `signoff run signoff/cahrow.toml` wrote its report to build/signoff/cahrow). The CI run of 08:52 on commit 3723edf, before resetcycle and the decoder bench changed their tolerances, gave the same figure for every row. The macro runs use KLU, Gear and a relative tolerance of 1e-4, except where a deck sets its own (section 6). Rows with more than one point give the worst point, and every row was measured at all of its points.

| Row | Figure | Limit | Result | Worst at | Netlist |
|---|---|---|---|---|---|
| function_typical | pattern bits correct | 288 | 288 | tt, 1.2 V | extracted core |
| pattern_0v9 | pattern bits correct | 288 | 288 at every corner | every corner, 0.9 V | extracted core |
| read_access | read access time, worse of Q rising and falling | at most 6 ns | 4.21 ns | ss, 0.9 V, -40 C | extracted core |
| hold_snm | hold SNM, mean minus 3 sigma of 30 samples | at least 150 mV | 276 mV | ff, 0.9 V, 85 C | schematic |
| write_margin | write margin, mean minus 3 sigma of 30 samples | at least 100 mV | 256 mV | ss, 0.9 V, -40 C | schematic |
| standby_leakage | core standby current, VSSC and VSS | at most 0.5 uA | 0.494 uA | ff, 1.2 V, 85 C, write bitlines at VDD | extracted core |
| read_energy | worst single read | at most 2 pJ | 1.77 pJ | tt, 1.2 V, 27 C | extracted core |
| keeper_hold | lowest RBL minus sense trip | at least 0 mV | 393 mV | ff, 0.9 V, 85 C | schematic column |
| retention_0v7 (stretch) | states held by every sample | 2 | 2 in all 30 samples | ss, 0.7 V, 0 C | schematic |
| address_map | march bits correct | 256 | 256 | tt, 1.2 V | extracted core |
| decode_onehot | word-line steps correct | 32 | 32 at every point | every corner, 0.9 and 1.32 V | decoder |
| reset_midcycle | bits of words 0 and 3 correct after two resets | 32 | 32 at every corner | every corner, 0.9 V | extracted core |
| race_wordline | word-line enable margin | at least 50 ps | 92 ps | ff, 1.32 V, -40 C | extracted core |
| race_latch | output latch margin | at least 50 ps | 258 ps | ff, 1.32 V, -40 C | extracted core |
| race_write | write latch hold margin | at least 50 ps | 124 ps | ff, 1.32 V, -40 C | extracted core |
| wwl_read_after_write | highest WWL in the read after a write | at most 100 mV | 13.7 mV | ff, 1.32 V, 85 C | extracted core |
| keeper_yield | read over keeper current at the trip, mean minus 3 sigma of 30 samples | at least 4 | 8.38 | sf, 0.9 V, -40 C | schematic column |
| replica_margin | replica delay minus data delay | at least 0.2 ns | 0.268 ns | ff | schematic columns |
| replica_tail | RWL to rso, mean plus 3 sigma of 30 samples | at most 4.2 ns | 3.99 ns | ss, 0.9 V, -40 C | schematic columns |
| model_agreement, logic, reset and flow rows | | | not built | | pending |

The same CI run signed off the drawn core alone (`signoff run signoff/cahrow_core.toml`, SIGNOFF PASS): no DRC violation, LVS matched with 2,588 devices and 85 ports, 1,655 fF of extracted wiring, an area of 4,880 um2 (84.6 um by 57.7 um), and a standby current of the core alone of 0.437 uA at ff, 1.2 V, 85 C against 0.5 uA. Both planted circuit faults were caught (a keeper sized like a logic PMOS by keeper_yield, 0.17, and a stuck predecoder input by decode_onehot, 24 of 32), and so was the planted layout fault (the replica's write word line left uncut, by LVS).

The layout of the core is shown below (doc/cahrow_core_layout.png, drawn by layout/picture.py from the GDS of `make layout`). The 16 rows of 17 cells are above, the 17 read columns below them, and the replica load block at the lower right.

![Core layout](doc/cahrow_core_layout.png)

Rows that are not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## 3 Usage

The two commands are:

| Command | Action |
|---|---|
| `make` | builds every view and runs the pattern bench at the typical corner |
| `make check` | runs the tests, checks that the committed generated files equal fresh ones, checks LU.b and wide-metal spacing on the core's GDS, and runs `signoff run` on every configuration in signoff/ |
| `make layout` | draws the core into build/layout/cahrow_core.gds |
| `make crossings` | runs the crossing runs outside CI (the pattern at 1.32 V at ff, sf and fs, cold and hot, and the read bench at ss, 0.9 V, 27 C) |

Continuous integration runs `.ci/run`, which installs the Debian packages that it uses and calls `make check`.

The project needs these tools on the PATH: ngspice 45, xschem, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (default /opt/orfs/flow), tclsh with tcllib, KLayout with its Python module (used through `$PYTHON_EXE`), Magic and Netgen (used by `signoff` for LVS and extraction), and `signoff`, the sign-off command that judges the benches against the locked limits. `make plots` also needs gnuplot (Debian package gnuplot-nox), which CI does not use. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The IHP SG13G2 PDK must be under `PDK_ROOT` (default /opt/pdk).

## 4 Pins

The macro has one supply pair and synchronous inputs, listed in the following table.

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

The rising edge of CLK captures A, D, CE and WE. While CLK is high the address is decoded and every read bitline is precharged. While CLK is low the selected word line is driven. A read raises RWL, the selected cells discharge their read bitlines where they hold 1, and the sense inverters drive the output latches. The latches open on le, which is the read enable AND rso, the sense output of the replica column, and close when the read enable falls at the next rising edge. The replica cell of each row stores 1 and sits at the far end of the word lines, and its read bitline carries 72 dummy read devices, so it trips after a nominal data column at every corner. A Q that reads 1 after a 1 therefore no longer falls and rises in every read. A write raises WWL while the write drivers hold the data on WBL and WBLB.

Write data and the write enable pass through latches that are transparent while CLK is low and open only in write cycles. The write word-line enable is the AND of CLK low, the registered write enable, the write-enable latch and RST_N. The registered enable is needed because the latch alone stays high for one latch delay after the falling edge of the cycle that follows a write.

RST_N gates the word-line enables directly and also stops the write-bitline balancing, so a reset that arrives while a write word line is still high releases the bitlines without joining them. The data latches are cleared only once the write-enable latch has cleared (their reset input is RST_N OR wr_l), so the data cannot move on the bitlines while the drivers still drive them. RST_N pulses of 0.8 ns and 4 ns, in the low phase of a write, were simulated by the resetcycle bench. Shorter pulses have not been simulated.

Standby is entered by clocking one idle cycle (CE low) and then stopping CLK low. The write drivers then release the write bitlines and balance each pair, and every read bitline stays precharged. If CLK is stopped high after a write, the write-enable latch keeps the bitlines driven to opposite rails and the array leaks more.

## 6 Benches and CPU time

Each bench is a plain ngspice deck in benches/. The macro benches drive every input through kit buffers with 0.1 ns source edges and load each Q with 10 fF. The read and resetcycle benches run a 14 ns clock and the other macro benches 20 ns. Pattern, march and the decoder bench set a relative tolerance of 1e-3 in their decks, and resetcycle 3e-4 (doc/notes.rst, section 6). The time of each bench in the two CI runs is given in the following table, as the total analysis time that ngspice printed in each run's log.

| Bench | Runs in CI | Per run, CI run of 09:47 | Total, 09:47 | Total, 08:52 |
|---|---|---|---|---|
| pattern | 6 | 786 to 861 s | 83 min | 70 min |
| read | 20 | 253 to 301 s | 92 min | 75 min |
| resetcycle | 5 | 254 to 286 s | 22 min | 31 min (reltol 1e-4) |
| march | 1 | 760 s | 13 min | 11 min |
| sense | 65, and 60 more for the keeper fault | 11 to 19 s | 16 min, and about 16 min | 12 min, and about 12 min |
| decode | 10, and 10 more for the decoder fault | 25 to 40 s | 5 min, and about 5 min | 8 min, and about 8 min (reltol 1e-4) |
| energy | 1 | 412 s | 7 min | 6 min |
| leakage | 1 | 127 s | 2 min | 2 min |
| keeper | 4 | 4 to 6 s | 0.4 min | 0.4 min |
| snm, wm, retention | 300, 300 and 30 | under 1 s (DC and short runs, no time printed) | | |

The CI run of 09:47 took 39 minutes of real time and 276 CPU minutes (user and system time of `.ci/run` and every process under it) on 8 cores, and the run of 08:52 took 33 minutes and 246 CPU minutes. Every bench whose deck did not change ran 15 to 25% longer in the later run, so the machine's speed varies by that much between runs. The core's own sign-off (DRC, LVS, extraction, its leakage bench and its fault) takes under 2 minutes. The budget is 200 CPU minutes, so that a 2-core runner ends within CI's 120 minutes, and it is not met: at 246 to 276 CPU minutes a 2-core runner would need 123 to 138 minutes. The row ci_time stands in signoff/pending.

## 7 Sources

The sources are listed in the following table.

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells (bit cell and read column) and their generated netlists |
| layout/ | the script that draws the core, the project's LU.b and wide-metal spacing check, and the script that draws the layout picture |
| spice/ | hand-written SPICE blocks, the macro, the core netlist with its generator (the netlist that LVS compares with the drawn core), and the routed control netlist generated by the flow |
| rtl/ | control logic and the real-number model of the macro in SystemVerilog |
| synth/ | Yosys script of the control logic |
| flow/ | the OpenROAD flow script of the control logic, its SDC and settings, and the writer of the routed netlist as SPICE |
| benches/ | ngspice decks, Icarus testbenches, cycle files with their generated stimuli, the generated initial cell states and setup and hold decks with their generators, and the measurement scripts |
| tests/ | tests of the measurement scripts, the model, the control logic, the flow scripts and the layout rule check, and the planted faults (tests/faults/) |
| signoff/ | sign-off configurations (the macro, and the drawn core of kind analog), the locked limits and the pending list |
| doc/ | datasheet with its plots and their script, design review table and design notes |
