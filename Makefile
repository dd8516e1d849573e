# ============================================================================
# Makefile                     Builds, runs and signs off the IFDSM
# ============================================================================

SHELL   := /bin/bash
PDK     := ihp-sg13g2
export PDK

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XHOME    := $(CURDIR)/build/home

.PHONY: all netlist rtl loop test check signoff devices clean

all: netlist rtl

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
# Each xschem run gets its own undo store, because several started in the
# same second can fail when they share one.

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* failed"; cat $@.log; exit 1; }

# ----------------------------------------------------------------------------
# Test logic
# ----------------------------------------------------------------------------

rtl: build/rtl/tone_check.vvp

build/rtl/tone_check.vvp: rtl/tone_check.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

loop: all
	signoff sim signoff/ifdsm.toml loop --corner typ

test: all
	tclsh tests/all.tcl

# Every configuration in signoff/ is run whole. SIGNOFF OPEN exits 0 with
# its failures listed in signoff/pending, which is printed after the runs.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo; echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending
	@echo; tclsh tests/all.tcl

devices:
	tclsh scripts/devices.tcl

clean:
	rm -rf build
