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

Every figure below comes from the schematic: the core is not drawn yet, so the rows that the Cahrow specification states on the extracted array are simulated on the core's schematic netlist with estimated wire loads. The run that made each figure is named beside it.

The figures in the following table come from the CI run of 2026-12-25 at 03:16 on a clean clone of commit d0e8eff (`.ci/run`, whose `signoff run signoff/cahrow.toml` wrote its report to build/signoff/cahrow; solver options KLU, Gear and a relative tolerance of 1e-4). Rows with more than one point give the worst point, and every row was measured at all of its points.

| Row | Figure | Limit | Result | Worst at | Status |
|---|---|---|---|---|---|
| function_typical | pattern bits correct | 288 | 288 | tt, 1.2 V | met |
| pattern_0v9 | pattern bits correct | 288 | 288 at every corner | every corner, 0.9 V | met |
| read_access | read access time | at most 6 ns | 2.55 ns | ss, 0.9 V, -40 C | met |
| hold_snm | hold SNM, mean minus 3 sigma of 30 samples | at least 150 mV | 276 mV | ff, 0.9 V, 85 C | met |
| write_margin | write margin, mean minus 3 sigma of 30 samples | at least 100 mV | 256 mV | ss, 0.9 V, -40 C | met |
| standby_leakage | array standby current | at most 0.5 uA | 0.292 uA | ff, 1.2 V, 85 C | met |
| read_energy | energy per 16-bit read | at most 2 pJ | 2.37 pJ | tt, 1.2 V, 27 C | not met |
| keeper_hold | lowest RBL minus sense trip | at least 0 mV | 393 mV | ff, 0.9 V, 85 C | met |
| retention_0v7 (stretch) | states held by every sample | 2 | 2 in all 30 samples | ss, 0.7 V, 0 C | met |
| address_map | march bits correct | 256 | 256 | tt, 1.2 V | met |
| reset_midcycle | word 0 bits correct after reset | 16 | 16 at every corner | every corner, 0.9 V | met |
| race_wordline | word-line enable margin | at least 50 ps | 109 ps | ff, 1.32 V, -40 C | met at all 20 points |
| race_latch | output latch margin | at least 50 ps | 227 ps | ff, 1.32 V, -40 C | met at all 20 points |
| race_write | write latch hold margin | at least 50 ps | 133 ps | ff, 1.32 V, -40 C | met at all 20 points |
| wwl_read_after_write | highest WWL in the read after a write | at most 100 mV | 2.0 mV | ff, 1.32 V, 85 C | met at all 20 points |
| model_agreement, logic, reset and flow rows | | | not built | | pending |

read_energy is not met. The output latches open while every sense output is still low, so each Q that reads 1 falls and rises again in every read, and the output block alone takes 0.89 pJ (doc/notes.rst, design review R1). The planned fix, a latch enable timed by a replica column, changes the core and has not been built.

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

The project needs these tools on the PATH: ngspice 45, xschem, Yosys, Icarus Verilog, tclsh with tcllib, KLayout with its Python module (used through `$PYTHON_EXE`), Magic and Netgen (used by `signoff` for LVS and extraction), and `signoff`, the sign-off command that judges the benches against the locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The IHP SG13G2 PDK must be under `PDK_ROOT` (default /opt/pdk).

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

RST_N gates the word-line enables directly and also stops the write-bitline balancing, so a reset that arrives while a write word line is still high releases the bitlines without joining them. RST_N pulses of 0.8 ns and 4 ns, in the low phase of a write, were simulated by the resetcycle bench. Shorter pulses have not been simulated.

Standby is entered by clocking one idle cycle (CE low) and then stopping CLK low. The write drivers then release the write bitlines and balance each pair, and every read bitline stays precharged. If CLK is stopped high after a write, the write-enable latch keeps the bitlines driven to opposite rails and the array leaks more.

## 6 Benches and CPU time

Each bench is a plain ngspice deck in benches/. The macro benches drive every input through kit buffers with 0.1 ns source edges and load each Q with 10 fF. The time of one run of each bench on this machine is given in the following table.

| Bench | Runs in CI | Analysis time per run | Run |
|---|---|---|---|
| pattern | 6 | 1351 to 1568 s | CI run of 03:16 |
| read | 20 | 239 to 383 s | CI run of 03:16 |
| resetcycle | 5 | 241 to 290 s | CI run of 03:16 |
| march | 1 | 1330 s | CI run of 03:16 |
| energy | 1 | 279 s | CI run of 03:16 |
| leakage | 1 | 206 s | CI run of 03:16 |
| keeper | 4 | 108 to 122 s | CI run of 03:16 |
| snm, wm | 300 each | a few seconds | not logged |
| retention | 30 | a few seconds | not logged |

Each figure is the total analysis time that ngspice printed in the run's log. The whole CI run of 03:16 took 48 minutes of real time and 309 CPU minutes on 8 cores. The aim for CI is 30 minutes, so the row ci_time stands in signoff/pending.

## 7 Sources

The sources are listed in the following table.

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells (bit cell and read column) and their generated netlists |
| layout/ | the script that draws the core, the project's LU.b and wide-metal spacing check, and the script that draws the layout picture |
| spice/ | hand-written SPICE blocks, the macro, the core netlist with its generator (the netlist that LVS compares with the drawn core), the control netlist generated from the RTL |
| rtl/ | control logic in SystemVerilog |
| synth/ | Yosys script and the netlist writer for the control logic |
| benches/ | ngspice decks, cycle files with their generated stimuli, the generated initial cell states with their generator, and the measurement scripts |
| tests/ | tests of the measurement scripts, the control logic and the layout rule check, and the planted faults (tests/faults/) |
| signoff/ | sign-off configurations (the macro, and the drawn core of kind analog), the locked limits and the pending list |
| doc/ | design review table and design notes |
