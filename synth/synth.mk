# ------------------------------------------------------------------------------
# synth.mk   Control logic netlist from its RTL
# ------------------------------------------------------------------------------

PDK_ROOT            ?= /opt/pdk
CTRL_STDCELL        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY        := $(CTRL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Gate-level netlist
build/synth/cahrow_ctrl.v: rtl/cahrow_ctrl.sv synth/cahrow_ctrl.tcl $(CTRL_LIBERTY)
	mkdir -p build/synth
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/synth/cahrow_ctrl.log -c synth/cahrow_ctrl.tcl
