.. ------------------------------------------------------------------------------
.. datasheet.rst   Cahrow 16 x 16 SRAM macro datasheet
.. ------------------------------------------------------------------------------

==========================================
Cahrow 256-bit SRAM macro, IHP SG13G2
==========================================

1 Features
==========

Cahrow is a synchronous single-port SRAM of 16 words of 16 bits on IHP SG13G2
with sg13_lv devices. It stores the line coefficients of an image-sensor
readout chip and keeps its data and its read timing while the chip's supply
sags to 0.9 V.

- 9T bit cell with a read port of three series NMOS devices, so a read never
  disturbs the latch and an unread cell leaks onto its read bitline through
  two off devices
- read access of 4.62 ns at the slow corner, 0.9 V and -40 C, on the
  extracted core, against 6 ns
- output latches opened by a replica column, so a Q that reads the same value
  twice does not glitch
- supply 0.9 to 1.32 V, temperature -40 to 85 C, no trim
- standby current of the array 0.39 uA, and of the whole macro 1.97 uA, at
  ff, 1.2 V, 85 C
- read energy of 2.158 pJ for the worst single read at tt, 1.2 V, on the
  whole extracted macro, which misses the specification's 2 pJ
- core of 84.6 um by 55.3 um, drawn under the PDK's logic rules

The figures of this datasheet come from the runs named in section 11. Each
table says whether a figure is taken on the schematic, on the extracted core
or on the real-number model.

2 Block diagram
===============

The control logic registers the inputs at the rising edge of CLK. The word
line is driven in the low phase, and the output latches open when the replica
column's sense output rises.

.. code-block:: text

    CLK RST_N CE WE A[3:0] D[15:0]
      |    |   |  |    |      |
    +-v----v---v--v----v------v--+  a_q, rd_q, wr_q, wr_l      d_l[15:0]
    | cahrow_ctrl (kit standard  |----------------------+   +--------------+
    | cells, routed)             |                      |   |              |
    +-------------+--------------+                      |   |              |
                  |                                     |   |              |
    +-------------v--------------+       +--------------v---v-----------+  |
    | cahrow_phase: rden, wren,  |       | cahrow_wdrv x16: WBL, WBLB   |  |
    | pch_b, le = rden AND rso   |<-+    | driven from wr_l, balanced   |  |
    +------+--------------+------+  |    +--------------+---------------+  |
           | rden wren    | pch_b   | rso               |
    +------v-----------+  |   +-----+-------------------v--------------+
    | cahrow_decoder   |  |   | cahrow_core (drawn)                    |
    | predecode, row   | RWL[15:0], WWL[15:0]  16 x 16 cahrow_bitcell  |
    | select, RWL and  |----->| 16 read columns, replica column of 16  |
    | WWL drivers      |      | cells that always store 1              |
    +------------------+      +-------------------+--------------------+
                                                  | so[15:0]
                                 +----------------v-----------+
                                 | cahrow_dout x16: latch     |---> Q[15:0]
                                 | with reset, output driver  |
                                 +----------------------------+

3 Pins
======

The macro has one supply pair. Every input is captured at the rising edge of
CLK except RST_N, which acts at once. The pins are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, inputs captured on the rising edge
   * - RST_N
     - input
     - asynchronous reset, active low: clears the CE and WE registers, the
       write-enable and data latches and Q, and blocks every word line
   * - CE
     - input
     - chip enable, high for an access
   * - WE
     - input
     - high for a write, low for a read
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, held until the next read, rated into 10 fF
   * - VDD, VSS
     - supply
     - 0.9 to 1.32 V

4 Operation
===========

4.1 Cycles
----------

The rising edge of CLK captures A, D, CE and WE. While CLK is high the
address is decoded and every read bitline is precharged. While CLK is low the
selected word line is driven. In a read the selected cells discharge their
read bitlines where they hold 1, and the output latches follow the sense
outputs once the replica column has tripped. They close at the next rising
edge, so Q changes only in a read cycle. In a write the write drivers hold the
data on the write bitlines from the falling edge, and the write word line is
raised in the same low phase. The cycle types are given in the following
table.

.. list-table::
   :header-rows: 1

   * - CE
     - WE
     - Cycle
     - Word line in the low phase
     - Write bitlines
     - Q
   * - 0
     - x
     - idle
     - none
     - balanced
     - held
   * - 1
     - 0
     - read
     - RWL of A
     - balanced
     - word at A, valid one access time after the falling edge
   * - 1
     - 1
     - write
     - WWL of A
     - driven with D
     - held

4.2 Reset
---------

RST_N low clears the CE and WE registers, the write-enable latch, the data
latches and Q, and gates both word-line enables directly. The address and data
registers have no reset, so the decode cannot move under a word line that is
still high. A reset in the low phase of a write can leave the word being
written unknown. Every other word keeps its data. A reset that arrives 1 ns or
less before the end of a write's low phase leaves the word written.

4.3 Standby
-----------

Standby is entered by one idle cycle (CE low) after the last access, with CLK
then stopped low. The write drivers then release the write bitlines and
balance each pair, and every read bitline stays precharged. A clock stopped
high after a write leaves the write bitlines driven, and the array then leaks
more than section 6 states.

5 Timing
========

Every timing figure of this section was taken with CLK driven through
sg13g2_buf_4 and every other input through sg13g2_buf_2, from 0.1 ns
source edges, and with 10 fF on each Q where Q is simulated. A weaker CLK
driver gives a slower clock edge and a longer hold.

5.1 Read access
---------------

Read access is measured from the read word line at its driver (50%) to Q
(50%) into 10 fF, for the slowest bit. A Q that falls waits for the replica
column. A Q that rises waits for the later of its own column and the replica.
The CLK falling edge reaches the read word line 1.20 ns later at ss, 0.9 V,
-40 C. The following table gives the access on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Q rising (ns)
     - Q falling (ns)
   * - tt
     - -40 C
     - 3.20
     - 3.11
   * - tt
     - 85 C
     - 2.67
     - 2.61
   * - ss
     - -40 C
     - 4.62
     - 4.53
   * - ss
     - 85 C
     - 3.77
     - 3.69
   * - ff
     - -40 C
     - 2.23
     - 2.15
   * - ff
     - 85 C
     - 1.95
     - 1.91
   * - sf
     - -40 C
     - 3.46
     - 3.41
   * - sf
     - 85 C
     - 2.83
     - 2.80
   * - fs
     - -40 C
     - 2.97
     - 2.85
   * - fs
     - 85 C
     - 2.55
     - 2.46

Every figure is taken at 0.9 V on the extracted core, with the routed control
logic, and is at most 6 ns. These figures come from the earlier CI run named
in section 11, before the periphery was drawn.

On the whole extracted macro (signoff/cahrow_macro.toml, every wire between
blocks drawn and extracted with the blocks) the access is given in the
following table, from the CI run of 2026-12-26 on commit abeeba3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Read access (ns)
   * - tt
     - 27 C
     - 3.08
   * - ss
     - -40 C
     - 5.00
   * - ff
     - 85 C
     - 2.07

The real-number model gives the same access within 3.0 to 5.5% at each of
these points (model_agreement).

At ss, 0.9 V, -40 C the falling CLK edge reaches the read word line 1.34 ns
later on the whole macro. Without mismatch, Q settles about 6.3 ns after the
edge, within the 7 ns low phase of a 14 ns clock. With the PDK's mismatch
models, Q was seen not yet settled at the next rising edge of a 14 ns clock
at ss, 0.9 V, -40 C, in runs of the whole extracted macro outside the
project's testbenches. A falling Q waits for the latch enable, which waits
for the replica column, so the replica's mismatch delays every falling bit
of a read together. The latch closes after that rising edge and holds the
word read. With a 14 ns clock, Q is then to be taken half a period after
the rising edge that ends the read, while the latch holds it. Otherwise the
clock must be longer. The macro's read testbenches run without mismatch and
time the access from the read word line, and the replica delay of section 7
is taken from RWL to rso alone, so no testbench checks Q against the clock
edge with mismatch.

The extraction gives the same wiring at every corner. With each extracted
capacitor scaled by 1.1, as the PDK's wire load is at the slow corner, the
access at ss, 0.9 V, -40 C is 4.74 ns (Q rising) and 4.60 ns (Q falling).
With the wiring scaled by 0.9 at ff, 1.32 V, -40 C, the race margins are
214, 252 and 139 ps, against 50 ps.

Read access against supply at the slow corner and -40 C is plotted below.

.. image:: cahrow_access.png
   :alt: Read access against supply

The two reads of the read testbench at ss, 0.9 V, -40 C are plotted below:
word 15 (0xFFFF) read after word 0 was written with 0x0000, then word 0.

.. image:: cahrow_read.png
   :alt: Read word lines, read bitlines, replica sense output, latch enable and Q0

5.2 Input setup and hold
------------------------

Setup and hold were taken on the routed control logic alone as transistors,
with the phase block's clock inverter as the load of CLK, and not at the
macro's pins. Each figure is taken between the control's pins at half
supply. The switching time of each input group was bisected to 31 ps until
the registers just captured the new value (setup, recovery) or just kept the
old one (hold, removal). A negative hold means that the input may change
before the clock edge. The figures at ss, 0.9 V, -40 C are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup (ns)
     - Hold (ns)
   * - A[3:0]
     - 0.02
     - 0.19
   * - D[15:0]
     - -0.85 (earlier control)
     - 0.82
   * - CE
     - 0.40 (earlier control)
     - 0.14
   * - WE
     - 0.43 (earlier control)
     - 0.11
   * - RST_N, release (recovery and removal)
     - 0.24
     - -0.21

Each figure is the worse of a rising and a falling input. The setup of A
and every hold were measured again on the control routed on its fixed die,
without a clock tree on CLK and without port buffers on A, CE and WE (single
setuphold runs of 2026-12-26 at ss, 0.9 V, -40 C). The setup of D, CE and
WE and the figures of RST_N come from the earlier control (``make -j4
setup-hold`` of 2026-12-25, commit 9e9b558) and were not measured again. D is captured on
the gated clock of the write cycles, whose tree adds about 0.9 ns, so its
setup is negative and its hold the longest. RST_N must stay low for at least
one clock cycle in operation. At power-up the testbenches hold it low for
10 ns with CLK low and release it half a period before the first rising
edge. Pulses of 0.8 ns and 4 ns in the low phase of a write were
simulated, and shorter pulses were not.

The table does not include the wiring that the macro draws between its pins
and the control. On the whole extracted macro at ss, 0.9 V, -40 C, the hold
of A of 0.19 ns and the setup of D of -0.85 ns were seen failing, in runs
outside the project's testbenches with the drivers named in section 5. An
address that fell later after the rising edge than the table's hold was
still captured as the new address, and D that rose after the edge, but
within the 0.85 ns that the table's setup allows, was not captured. The
setup and hold at the macro's pins have not been measured by any testbench
of the project.

6 Electrical characteristics
============================

The supply, current and energy figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Condition
     - Value
     - Netlist
   * - supply voltage
     -
     - 0.9 to 1.32 V
     -
   * - temperature
     -
     - -40 to 85 C
     -
   * - standby current of the array (VSSC and VSS of the core, with the
       write drivers), worst of write bitlines floating, at 0 V and at VDD
     - ff, 1.2 V, 85 C
     - 0.386 uA (0.367 uA VSSC, 0.020 uA VSS)
     - extracted core
   * - the same with mismatch, worst of 5 samples
     - ff, 1.2 V, 85 C
     - 0.435 uA (0.404 to 0.435 uA)
     - extracted core
   * - standby current of the core alone
     - ff, 1.2 V, 85 C
     - 0.330 uA
     - extracted core
   * - standby current of the whole macro, periphery included, all cells
       holding 0
     - ff, 1.2 V, 85 C
     - 1.97 uA
     - extracted core
   * - of which control logic, phase block, decoder, core, write drivers,
       output latches
     - ff, 1.2 V, 85 C
     - 0.96, 0.05, 0.47, 0.19, 0.17, 0.12 uA, and 0.25 uA returned on
       VSSC
     - extracted core
   * - standby current of the whole macro, periphery included, all cells
       holding 0
     - tt, 1.2 V, 27 C
     - 42 nA
     - extracted core
   * - of which control logic, phase block, decoder, core, write drivers,
       output latches
     - tt, 1.2 V, 27 C
     - 20.5, 1.0, 9.6, 6.7, 2.3, 1.8 nA, and 5.4 nA returned on VSSC
     - extracted core
   * - read energy, worst single read (0xFFFF after 0x0000 at another
       address)
     - tt, 1.2 V, 27 C
     - 2.158 pJ, which misses the specification's 2 pJ
     - whole extracted macro
   * - write energy, worst of 0x0000 over 0x0000 and 0xFFFF over 0x0000
     - tt, 1.2 V, 27 C
     - 2.89 pJ
     - extracted core

The energies are integrated over all supplies from the falling edge that
starts the cycle to the next falling edge, with 10 fF on each Q. The read
energy comes from the CI run of 2026-12-26 on commit abeeba3, and the write
energy from the CI run of 2026-12-25 on commit 049c6a0, before the periphery
was drawn. The standby current is taken after a write and one idle cycle
with CLK stopped low. The array's figure is the worst of its write bitlines
floating, at 0 V and at VDD. The whole macro's figure is taken with the
write bitlines balanced and floating, as the write drivers leave them, from
1.5 to 2 us after CLK stopped. Each block's share is the current of its own
supply. The control logic carries nearly half of the macro's standby
current.

7 Margins
=========

The margins come from fixed-seed Monte Carlo runs of 30 samples with the
PDK's mismatch models, at every corner and at -40 and 85 C. Hold margin is
the static noise margin of the latch with both word lines low. Write margin
is the write-bitline voltage at which the cell flips with the write word line
high. The following table gives the worst point of each margin.

.. list-table::
   :header-rows: 1
   :widths: 26 18 10 10 14 10 12

   * - Margin
     - Worst point
     - Mean
     - Sigma
     - Worst 3-sigma end
     - Limit
     - Netlist
   * - hold SNM
     - ff, 0.9 V, 85 C
     - 313.5 mV
     - 12.5 mV
     - 276 mV
     - 150 mV
     - schematic cell
   * - write margin
     - ss, 0.9 V, -40 C
     - 304.6 mV
     - 16.1 mV
     - 256 mV
     - 100 mV
     - schematic cell
   * - read over keeper current at the sense trip
     - sf, 0.9 V, -40 C
     - 10.01
     - 0.57
     - 8.30
     - 4
     - schematic column
   * - replica delay, RWL to rso
     - ss, 0.9 V, -40 C
     - 3.18 ns
     - 0.15 ns
     - 3.63 ns
     - 4.2 ns
     - schematic columns

Every sample held both states at 0.7 V, ss, 0 C (retention, a stretch row
of the specification). The keeper holds the read bitline 413 mV above the
sense trip against fifteen leaking cells for 1 us at ff, 0.9 V, 85 C, the
worst of ff and fs at 0.9 and 1.32 V, and the replica trips at least
0.258 ns after a nominal data column at every corner.

The hold butterfly of one cell at tt, 0.9 V, 27 C, without mismatch, is
plotted below.

.. image:: cahrow_butterfly.png
   :alt: Hold butterfly curves

8 Corners
=========

Every row is judged at the five corners of the following table, each at the
supply and temperature that its row states.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss
     - ss
     - 0.9 V
     - -40 C
     - wcs
   * - ff
     - ff
     - 1.32 V
     - 85 C
     - bcs
   * - sf
     - sf
     - 0.9 V
     - -40 C
     - typical
   * - fs
     - fs
     - 0.9 V
     - 85 C
     - typical

9 Layout
========

Cahrow is delivered as a hard macro of 162.84 um by 72.48 um (11,803 um2,
about 46 um2 a bit), drawn on Metal1 to Metal5. Its outline, pins and
obstructions are given by build/layout/cahrow.lef, which ``make`` writes
with the GDS. The floorplan is shown below, with x to the right and y up
from the lower left corner of the outline.

.. code-block:: text

    y = 72.48 +-----------------+---+--------+------------------------------+-------+
              | control logic   |   |        | 16 write drivers             |       |
              | (routed by the  | c |        +------------------------------+       |
              | OpenROAD flow,  | h | row    | core: 16 x 16 cells, 17 read | VDD   |
              | 53.28 x 72 um)  | a | decoder| columns, replica column at   | and   |
              |                 | n |        | the right                    | VSS   |
              |                 | n +--------+------------------------------+ straps|
              |                 | e | phase  | 16 output latches            | r.buf |
    y = 0     +-----------------+---+--------+------------------------------+-------+
            x = 0           53.28 56.28  78.28                          162.84

The control logic sits at the left edge, which carries its inputs, and its
outputs cross a 3 um channel on Metal3 to the row decoder and the phase
block. The decoder's word lines, the write drivers' bitlines and the output
latches' sense inputs meet the core by abutment. The latched data cross the
decoder on Metal3 to the write drivers, and the replica buffer beside the
output row returns the replica's sense output under the latch row to the
phase block. VDD and VSS run on Metal4 straps over the whole height, the
control's own four among them, and Metal5 bars join the straps of each net.

The pins of the LEF are listed in the following table. The control's
other two straps (VDD at x = 33.12 um and VSS at 46.08 um) join the rest
through its own rails and are covered by obstructions. Every metal from
Metal1 to Metal5 is obstructed outside the pins, with the spacing of its
layer left free around each pin.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - A[3:0], CE, WE
     - Metal3
     - left
     - y = 4.32, 4.80, 5.28, 5.76 (A0 to A3), 6.24 (CE), 6.72 (WE)
   * - D[15:0]
     - Metal3
     - left
     - y = 63.84 + 0.48 n for Dn
   * - CLK, RST_N
     - Metal4
     - bottom
     - x = 54.18 and 54.78
   * - Q[15:0]
     - Metal2
     - bottom
     - x = 79.21 + 4.24 n for Qn
   * - VDD
     - Metal4
     - full height
     - 1.2 um straps at x = 6.72, 57.68 and 153.13
   * - VSS
     - Metal4
     - full height
     - 1.2 um straps at x = 19.68, 64.58 and 154.93

The blocks and their sizes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Width
     - Height
     - Area
   * - bit cell
     - 4.24 um
     - 3.02 um
     - 12.8 um2
   * - core
     - 84.6 um
     - 55.3 um
     - 4,674 um2
   * - control logic, placed and routed on a fixed die
     - 53.28 um
     - 72.0 um
     - 3,836 um2
   * - row decoder and phase block (left column)
     - 22.0 um
     - 62.4 um
     - 1,373 um2
   * - write driver, stepped 16 times
     - 4.24 um
     - 10.0 um
     - 42.4 um2
   * - output latch, stepped 16 times
     - 4.24 um
     - 6.83 um
     - 29.0 um2
   * - replica buffer
     - 5.20 um
     - 6.83 um
     - 35.5 um2
   * - macro
     - 162.84 um
     - 72.48 um
     - 11,803 um2

The layout of the whole macro is shown below (doc/cahrow_layout.png, drawn by
layout/picture.py from the GDS of ``make layout``), and that of the core
after it.

.. image:: cahrow_layout.png
   :alt: Macro layout

.. image:: cahrow_core_layout.png
   :alt: Core layout

10 Views
========

The views of the macro are listed in the following table. Generated views are
built by ``make`` from the committed sources.

.. list-table::
   :header-rows: 1

   * - View
     - File
   * - macro netlist (SPICE)
     - spice/cahrow.spice and the blocks it includes
   * - core netlist, the LVS reference
     - spice/cahrow_core.spice, typed by spice/cahrow_core.tcl
   * - macro layout (GDS) and abstract (LEF)
     - build/layout/cahrow.gds and build/layout/cahrow.lef, from ``make
       layout`` (layout/cahrow.py)
   * - block layouts (GDS)
     - build/layout/cahrow_*.gds, one script each under layout/
   * - wire loads between blocks for the block-level testbenches
     - spice/cahrow_wires.spice, written by layout/cahrow.py
   * - control logic (SystemVerilog)
     - rtl/cahrow_ctrl.sv
   * - routed control logic (SPICE of kit cells with wire load)
     - spice/cahrow_ctrl.spice, from flow/
   * - real-number model (SystemVerilog)
     - rtl/cahrow_model.sv
   * - leaf cells (xschem)
     - cells/

No Liberty view is delivered. The model is the timing view.

11 Runs
=======

The figures of this datasheet come from the runs in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Run
     - Figures
   * - CI run of 2026-12-25 from 22:18 to 22:44 on a clean clone of commit
       049c6a0 (``.ci/run``, report in build/signoff/cahrow and
       build/signoff/cahrow_core)
     - read access, race margins, write energy, standby currents, margins
       and their Monte Carlo statistics, model agreement, the flow's slack and
       the pattern at every corner
   * - ``make -j4 setup-hold`` of 2026-12-25 with the netlist and decks of
       commit 9e9b558 (build/setuphold)
     - input setup and hold, RST_N recovery and removal
   * - ``make plots`` of 2026-12-25 from 22:50 on commit 049c6a0
       (build/plots)
     - the plots of sections 5 and 7
   * - the flow run of ``make`` on commit 049c6a0 (build/flow)
     - size of the routed control logic
   * - ``make layout`` and ``make layout-picture``
     - core size and picture
   * - CI run of 2026-12-26 from 08:25 on a clean clone of commit abeeba3
       (``.ci/run``, reports in build/signoff/cahrow_macro,
       build/signoff/cahrow_periphery and build/signoff/cahrow_tiles)
     - the whole extracted macro's read access, read energy and area, the
       read energy of the extracted blocks, and the macro's outline
   * - ``make cap-corner`` of 2026-12-25 from 22:05 on commit 213d940
       (build/cap_corner)
     - access and race margins with the wiring scaled to the corner
   * - ``make standby`` of 2026-12-25 from 22:05 on commit 213d940
       (build/standby)
     - standby current of the whole macro and of each block

The statistics of section 7 were read from the run logs of each sample of
that CI run. Every figure from the schematic says so, and every other one
is on the extracted core.
