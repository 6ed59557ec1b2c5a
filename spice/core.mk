# ------------------------------------------------------------------------------
# core.mk   Typed core netlist
# ------------------------------------------------------------------------------

spice/cahrow_core.spice: spice/cahrow_core.tcl
	tclsh spice/cahrow_core.tcl $@
