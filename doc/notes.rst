.. ------------------------------------------------------------------------------
.. notes.rst   Design notes, failures and their fixes
.. ------------------------------------------------------------------------------

====================
Cahrow design notes
====================

1 Cell sizing from leakage
==========================

The cell was sized from the off current of each leakage path, measured on one
device by a DC run at ff, 85 C and 1.2 V before any other sizing. The runs
are made by ``make sizing`` (bench sizing, deck benches/sizing.sp). The
currents in the table below are in nA.

.. list-table::
   :header-rows: 1

   * - Path
     - Device
     - L 0.13 um
     - L 0.2 um
     - L 0.3 um
   * - Pull-down, VDS = VDD
     - NMOS W 0.15 um
     - 0.50
     - 1.51
     - 3.36
   * - Pull-down, VDS = VDD
     - NMOS W 0.2 um
     - 0.40
     - 1.41
     - 3.15
   * - Pull-down, VDS = VDD
     - NMOS W 0.3 um
     - 0.50
     - 1.68
     - 3.55

The other paths were measured at one length each.

.. list-table::
   :header-rows: 1

   * - Path
     - Device
     - Current (nA)
   * - Pull-up, VDS = VDD
     - PMOS W 0.15 um, L 0.13 / 0.5 / 1.0 um
     - 0.648 / 0.120 / 0.055
   * - Access, VDS = VDD/2, WWL low
     - NMOS L 0.13 um, W 0.3 / 0.4 / 0.5 um
     - 0.334 / 0.422 / 0.522
   * - Read stack, two devices off
     - NMOS W 0.5 um, L 0.13 um
     - 0.195

NMOS leakage in this PDK rises with channel length at these lengths, so every
NMOS of the cell stays at 0.13 um, and the 0.2 um pull-down leaks least
because of the narrow-width effect. The pull-ups are made long (1.0 um),
which also weakens them against the access devices for write margin. With
access devices of W 0.4 um (W x L 0.052 um2) the four paths sum to 1.07 nA a
bit, 0.27 uA for 256 bits, below the 1.5 nA budget and well below the 1.9 nA
at which a standby source bias on VSSC would have been needed. No bias was
designed.

2 Column sizing
===============

The keeper and sense inverter were sized from DC runs at sf, -40 C and 0.9 V
on one device each, with the read bitline forced to 0.45 V.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Read stack current, three W 0.5 um devices on
     - 16.2 uA
   * - Keeper PMOS W 0.15 um, L 1.0 um
     - 3.2 uA
   * - Keeper PMOS W 0.15 um, L 2.0 um (chosen)
     - 1.7 uA
   * - Sense inverter trip, PMOS 1.0 um over NMOS 0.2 um
     - 0.51 V

The 2 um keeper stays below a tenth of the read current in the slow-NMOS,
fast-PMOS corner, while it still supplies microamperes against a few
nanoamperes of leakage from sixteen cells when hot.

3 Failures and fixes
====================

Each design failure met so far is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The write word line of the next address pulses in a read or idle
       cycle after a write. Found by reading the plan, then shown on a
       copy of the macro without the fix: in the read bench at tt, 1.2 V,
       27 C, WWL15 reached 1.23 V in the read of word 15 that follows the
       write of 0x0000 to word 0, and word 15 read back as 0x0000.
     - wren was made from CLK low and wr_l, and wr_l stays high for one
       latch delay after the falling edge.
     - wren is also gated by the registered wr_q. The read bench prints
       wwl_peak_mv, held below 100 mV by the row wwl_read_after_write
       (1.6 mV at tt, 1.2 V, 27 C with the fix).
   * - The committed xschem netlists differed between checkouts.
     - xschem writes the absolute path of the schematic into the netlist.
     - The Makefile drops that line.
   * - The typical pattern run was stopped by its 30-minute limit.
     - The SPARSE matrix solver and a maximum time step equal to the
       0.1 ns print step.
     - KLU is selected in the sign-off options and each macro deck sets a
       0.5 ns maximum step. A 100 ns slice of the pattern took 315 s with
       SPARSE, 225 s with KLU and 165 s with KLU and the 0.5 ns step.
   * - Read energy is 2.37 pJ at tt, 1.2 V, 27 C against 2 pJ (bench
       energy, run build/sim-energy). The output block alone takes
       0.89 pJ.
     - The output latches open with the read enable, while every sense
       output is still low, so each Q that reads 1 after a 1 falls and
       rises again in every read (design review R1).
     - Not fixed yet. The planned fix opens the output latches from a
       replica column whose cells always read 1, so that a latch opens
       only once its bitline can have been discharged. It changes the
       core and needs its own design review. read_energy stands in
       signoff/pending.
   * - Transient runs stopped with "timestep too small" next to the kit
       buffer that drives CLK: the read bench at fs, -40 C, 1.32 V, 2.6 ns
       into the run, with KLU and a relative tolerance of 1e-4, and the
       pattern bench at sf, -40 C, 0.9 V, 15.5 ns into the run, with a
       relative tolerance of 1e-3 (whole sign-off runs in
       build/signoff/cahrow). Neither a node shunt of 1e12 ohm, a smaller
       gmin, a larger iteration limit (itl4 of 50 or 100), a second-order
       Gear method nor a tighter charge tolerance and truncation factor
       removed it for every corner.
     - The operating point left all 256 cells at their metastable point
       (q near 0.39 V at sf, 0.9 V), and they resolved together a few
       nanoseconds into the run. A raw dump of the failing pattern run
       showed the cells' q nodes moving most just before the failure; the
       buffer was only where the step control gave up. With .ic lines on
       the cells the operating point at fs, 1.32 V, -40 C had not
       converged after 9 minutes (direct iteration, then dynamic and true
       gmin stepping), and skipping gmin stepping left it in source
       stepping and then in ngspice's transient operating point.
     - benches/cell_ic.tcl writes powerup.ic, which starts every cell
       holding 0, and the macro benches start their transient with uic,
       as a power-up with reset held and the clock low for 20 ns. The
       first 5 ns at fs, 1.32 V, -40 C then take 14 s. The options are
       back to KLU, Gear and a relative tolerance of 1e-4.
   * - The energy bench gave no read energy in a whole sign-off run after
       the power-up states were added: ngspice stopped at an ".ic syntax
       error". Because read_energy stands in signoff/pending, the run
       still ended SIGNOFF OPEN, and the error showed only in the row's
       status.
     - powerup.ic names the cells through xdut.xblocks.xcore, the path in
       the macro cahrow. The energy bench instantiates cahrow_blocks
       directly, with one supply a block, so its cells are at
       xdut.xcore and the named nodes did not exist.
     - benches/cell_ic.tcl also writes powerup_blocks.ic with the
       energy bench's paths, and the energy bench includes that file.
