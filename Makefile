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
GENERATED := $(NETLISTS) spice/cahrow_core.spice spice/cahrow_ctrl.spice $(STIMULI) \
             benches/leakage.ic benches/powerup.ic benches/powerup_blocks.ic

.PHONY: all views test check signoff generated sizing clean

# ==============================================================================
# Typical pattern
# ==============================================================================
all: views
	signoff sim signoff/cahrow.toml pattern --corner tt

# ==============================================================================
# Views
# ==============================================================================
views: $(GENERATED)

include cells/netlist.mk
include spice/core.mk
include synth/synth.mk

benches/%.stim: benches/%.cycles benches/vectors.tcl
	tclsh benches/vectors.tcl $<

benches/leakage.ic benches/powerup.ic benches/powerup_blocks.ic &: benches/cell_ic.tcl
	tclsh benches/cell_ic.tcl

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

check: test generated signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Leakage paths of one cell for the sizes considered, ff, 85 C, 1.2 V
sizing:
	signoff sim signoff/cahrow.toml sizing --corner ff --samples 0 --at vdd=1.2 --at temp=85 --out build/sizing -j 1

clean:
	rm -rf build
