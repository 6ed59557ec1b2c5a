# ------------------------------------------------------------------------------
# Makefile   Views, tests and sign-off of the Cahrow macro
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CYCLES   := $(wildcard benches/*.cycles)
STIMULI  := $(CYCLES:.cycles=.stim)
NETLISTS := cells/cahrow_bitcell.spice cells/cahrow_column.spice
SETUP_HOLD := a_setup a_hold d_setup d_hold ce_setup ce_hold we_setup we_hold \
              rst_recovery rst_removal
GENERATED := $(NETLISTS) spice/cahrow_core.spice spice/cahrow_replica_load.spice \
             spice/cahrow_ctrl.spice $(STIMULI) \
             benches/leakage.ic benches/powerup.ic benches/powerup_blocks.ic \
             $(SETUP_HOLD:%=benches/setuphold_%.sp)

.PHONY: all views test check signoff generated sizing clean
.PHONY: crossings setup-hold plots
.PHONY: layout layout-rules layout-picture

# ==============================================================================
# Typical pattern
# ==============================================================================
all: views
	@echo "== pattern bench on the extracted core at tt, 1.2 V, 27 C: one run of about"
	@echo "   15 minutes on one core, which prints nothing until it ends"
	signoff sim signoff/cahrow.toml pattern --corner tt

# ==============================================================================
# Views
# ==============================================================================
views: $(GENERATED) layout

include cells/netlist.mk
include spice/core.mk
include synth/synth.mk
include flow/flow.mk

benches/%.stim: benches/%.cycles benches/vectors.tcl
	tclsh benches/vectors.tcl $<

benches/leakage.ic benches/powerup.ic benches/powerup_blocks.ic &: benches/cell_ic.tcl
	tclsh benches/cell_ic.tcl

$(SETUP_HOLD:%=benches/setuphold_%.sp) &: benches/setuphold.tcl
	tclsh benches/setuphold.tcl

# ==============================================================================
# Checks
# ==============================================================================
test: views
	tclsh tests/all.tcl

# Committed views must equal the ones built afresh
generated:
	$(MAKE) -B views
	git diff --exit-code --stat -- $(GENERATED) $(CYCLES:.cycles=.expect)

signoff: views
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test generated layout-rules signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Leakage paths of one cell for the sizes considered, ff, 85 C, 1.2 V
sizing:
	signoff sim signoff/cahrow.toml sizing --corner ff --samples 0 --at vdd=1.2 --at temp=85 --out build/sizing -j 1

# Crossing runs outside CI: the pattern at 1.32 V at the fast and skewed
# corners, cold and hot, and the read bench at the slow corner and 27 C
crossings:
	for corner in ff sf fs; do \
	    for temp in -40 85; do \
	        signoff sim signoff/cahrow.toml pattern --corner $$corner --at vdd=1.32 --at temp=$$temp \
	            --out build/crossings/pattern_$${corner}_1v32_$$temp -j 1; \
	    done; \
	done
	signoff sim signoff/cahrow.toml read --corner ss --at vdd=0.9 --at temp=27 \
	    --out build/crossings/read_ss_0v9_27 -j 1

# Input setup and hold at ss, 0.9 V, -40 C on transistors, one run for each
# input group and check (make -j 10 setup-hold)
setup-hold: $(SETUP_HOLD:%=build/setuphold/%.log)

build/setuphold/%.log: benches/setuphold_%.sp spice/cahrow_ctrl.spice
	@mkdir -p build/setuphold
	@echo "== $(lastword $(subst _, ,$*)) of input group $(firstword $(subst _, ,$*)), ss, 0.9 V, -40 C"
	signoff sim signoff/cahrow.toml setuphold_$* --corner ss --at vdd=0.9 --at temp=-40 \
	    --out build/setuphold/$* -j 1 > $@.part
	mv $@.part $@

# Datasheet plots: the read bench at ss, -40 C from 0.9 to 1.32 V, the hold
# butterfly at tt, 0.9 V, and the plots drawn from them by gnuplot
plots:
	@echo "== read bench at ss, -40 C, five supplies (about 6 minutes on 5 cores)"
	signoff sim signoff/cahrow.toml read --corner ss --at temp=-40 --at vdd=0.9,1.0,1.1,1.2,1.32 \
	    --out build/plots/read -j 5
	@echo "== hold butterfly at tt, 0.9 V"
	signoff sim signoff/cahrow.toml snm --corner tt --at vdd=0.9 --samples 0 --out build/plots/snm -j 1
	tclsh doc/plots.tcl build/plots doc

# ==============================================================================
# Core layout
# ==============================================================================
# The GDS of the core and of its leaf cells. LVS compares the core with the
# typed netlist, spice/cahrow_core.spice.

layout: build/layout/cahrow_core.gds

build/layout/cahrow_core.gds build/layout/cahrow_bitcell.gds build/layout/cahrow_column.gds &: layout/cahrow_core.py \
    spice/cahrow_core.tcl
	$${PYTHON_EXE:-python3} layout/cahrow_core.py build/layout

# LU.b and wide-metal spacing of the core, by the project's own script
layout-rules: build/layout/cahrow_core.gds
	$${PYTHON_EXE:-python3} layout/rules.py $<

layout-picture: build/layout/cahrow_core.gds
	$${PYTHON_EXE:-python3} layout/picture.py $< doc/cahrow_core_layout.png

clean:
	rm -rf build
