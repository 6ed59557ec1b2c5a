# ------------------------------------------------------------------------------
# core.mk   Typed core netlist
# ------------------------------------------------------------------------------

spice/cahrow_core.spice spice/cahrow_replica_load.spice &: spice/cahrow_core.tcl
	tclsh spice/cahrow_core.tcl spice/cahrow_core.spice spice/cahrow_replica_load.spice
