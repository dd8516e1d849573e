# ============================================================================
# Makefile                     Builds, runs and signs off the IFDSM
# ============================================================================

SHELL   := /bin/bash
PDK     := ihp-sg13g2
export PDK

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XHOME    := $(CURDIR)/build/home

.PHONY: all netlist rtl loop test check signoff devices crossed clean

all: netlist rtl layout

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

crossed: all
	tclsh scripts/crossed.tcl

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each script deletes only its own .mag before drawing, so a run that stops
# early leaves none behind. The extracted netlists have their parallel
# fingers merged into build/pex, which the whole-circuit benches simulate at
# about the cost of the schematics.

.PHONY: layout

layout: build/cells/bank1.spice build/cells/ota.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  layout/bank1.tcl >build/layout.log 2>&1
	@test -s build/layout/bank1.mag || { echo "layout of bank1 failed"; tail build/layout.log; exit 1; }
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  layout/ota.tcl >build/layout_ota.log 2>&1
	@test -s build/layout/ota.mag || { echo "layout of ota failed"; tail build/layout_ota.log; exit 1; }
	signoff extract signoff/bank1.toml bank1
	signoff extract signoff/ota.toml ota
	tclsh scripts/merge_fingers.tcl build/extracted/bank1.spice build/pex/bank1.spice
	tclsh scripts/merge_fingers.tcl build/extracted/ota.spice build/pex/ota.spice

# The plots in doc/ come from the GDS that signoff writes for each drawn
# cell, so a sign-off run of the cell's configuration must come first.
.PHONY: plots

plots:
	$(PYTHON_EXE) scripts/layout_plot.py build/signoff/bank1/cells/bank1/layout.gds doc/bank1_layout.png
	$(PYTHON_EXE) scripts/layout_plot.py build/signoff/ota/cells/ota/layout.gds doc/ota_layout.png
