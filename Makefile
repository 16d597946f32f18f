# ==============================================================================
# Makefile    Build, main run and tests of the slicer
# ==============================================================================

CELLS    := bias conveyor_core fold z_gain out_buffer
NETLISTS := $(CELLS:%=build/netlists/%.spice)
STIMULUS := build/stimulus/prbs.inc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The PRBS run starts after a 1 us supply ramp and 4 us of settling.
PRBS_START := 5e-6

.PHONY: all build netlists stimulus test pytest signoff clean

all: build
	signoff sim signoff/slicer.toml prbs --corner tt

build: netlists stimulus

netlists: $(NETLISTS)

stimulus: $(STIMULUS)

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

# xschem exits without a netlist when HOME has no .xschem, and runs started in
# the same second can collide unless undo is kept in memory.
build/netlists/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { cat $@.log; rm -f $@; echo "no netlist for $*"; exit 1; }

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

$(STIMULUS): scripts/prbs.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/prbs.py stimulus --out $@ --start $(PRBS_START)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec
