# ==============================================================================
# Makefile    Build, main run and tests of the slicer
# ==============================================================================

CELLS    := bias conveyor_core fold servo z_gain out_buffer
NETLISTS := $(CELLS:%=build/netlists/%.spice)
STIMULUS := build/stimulus/prbs.inc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := bias conveyor_core fold servo z_gain out_buffer
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
MODEL    := build/model/slicer_model.osdi

# The PRBS run starts after a 1 us supply ramp and 4 us of settling.
PRBS_START := 5e-6

CORNERS   := tt ss_cold ff_hot
CROSSINGS := sf_cold_low sf_cold_high sf_hot_low sf_hot_high \
             fs_cold_low fs_cold_high fs_hot_low fs_hot_high \
             ss_cold_high ss_hot_low ff_hot_low ff_cold_high ss_hot_high \
             ss_cold_high_slow_rc ss_hot_low_slow_rc ss_hot_high_slow_rc \
             ff_hot_low_fast_rc ff_cold_high_fast_rc \
             tt_cold_low tt_cold_high tt_hot_low tt_hot_high \
             ss_cold_low_rc ff_hot_high_rc
SWEEPS    := build/sweeps
REVISION   = $(shell git describe --always --dirty)

.PHONY: all build netlists stimulus layout floorplan pictures model test pytest signoff oppoint crossings offset_terms startup level records datasheet clean

all: build
	signoff sim signoff/slicer.toml prbs --corner tt

build: netlists stimulus layout model

netlists: $(NETLISTS)

stimulus: $(STIMULUS)

layout: $(LAYOUTS)

model: $(MODEL)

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
# Layout of the drawn blocks
# ------------------------------------------------------------------------------

.PRECIOUS: build/layout/%_devices.tcl

build/layout/%_devices.tcl: build/netlists/%.spice scripts/layout_table.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/layout_table.py $< --cell $* --out $@

# Magic exits 0 after most errors, so a run that leaves no GDS fails here.
build/layout/%.gds: layout/%.tcl layout/%_table.tcl layout/cell.tcl build/layout/%_devices.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	  < /dev/null > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "no layout for $*"; exit 1; }

# Columns of blocks from left to right, their areas and the lengths of the
# nets between them
FLOORPLAN := bias fold/out_buffer+z_gain/servo conveyor_core

floorplan: layout
	$(PYTHON) scripts/floorplan.py $(FLOORPLAN) --gds "build/layout/{cell}.gds" --png doc/floorplan.png \
	  --command "make floorplan" --revision $(REVISION) > doc/floorplan.rst

pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

$(MODEL): model/slicer_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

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

# ------------------------------------------------------------------------------
# Sweeps outside CI, one bench at one corner a run
# ------------------------------------------------------------------------------

# A run that fails leaves 'no figure' in the table and its log in build/sweeps.
oppoint: build
	@mkdir -p $(SWEEPS)/oppoint
	@for corner in $(CORNERS) $(CROSSINGS); do echo $$corner; done | xargs -P 4 -I{} sh -c \
	  'signoff sim sweeps/crossings.toml oppoint --schematic --corner {} --samples 0 -j 1 \
	   --out $(SWEEPS)/oppoint/{} > $(SWEEPS)/oppoint/{}.log 2>&1 || echo "oppoint failed at {}"'
	$(PYTHON) scripts/sweep.py $(SWEEPS) --title "Operating point" --command "make oppoint" \
	  --revision $(REVISION) --name oppoint --benches oppoint --corners $(CORNERS) $(CROSSINGS) > doc/oppoint.rst

# Every bench of the table at every corner and crossing, then at the three
# corners with IREF moved by 20 % either way
CROSSING_BENCHES := zx delay prbs offset mirror_loop
CROSSING_JOBS    ?= 4
IREF_LEVELS      := 8.0 12.0
IREF_CORNERS     := $(foreach corner,$(CORNERS),$(foreach level,$(IREF_LEVELS),$(corner)_iref_ua_$(level)))

crossings: build
	@for bench in $(CROSSING_BENCHES); do mkdir -p $(SWEEPS)/$$bench; done
	@{ for bench in $(CROSSING_BENCHES); do for corner in $(CORNERS) $(CROSSINGS); do \
	     echo $$bench $$corner $$corner; done; done; \
	   for bench in $(CROSSING_BENCHES); do for corner in $(CORNERS); do for level in $(IREF_LEVELS); do \
	     echo $$bench $$corner $${corner}_iref_ua_$$level --at iref_ua=$$level; done; done; done; } \
	  | xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim sweeps/crossings.toml $$0 --corner $$1 --samples 0 -j 1 $$3 $$4 \
	    --out $(SWEEPS)/$$0/$$2 > $(SWEEPS)/$$0/$$2.log 2>&1 || echo "$$0 failed or missed a row at $$2"'
	$(PYTHON) scripts/sweep.py $(SWEEPS) --title "Corner crossings" --command "make crossings" \
	  --revision $(REVISION) --name crossings --benches $(CROSSING_BENCHES) \
	  --corners $(CORNERS) $(CROSSINGS) $(IREF_CORNERS) > doc/crossings.rst

# X - Y after the supply ramp, 1.5 ms a run
startup: build
	@mkdir -p $(SWEEPS)/startup
	@for corner in $(CORNERS) $(CROSSINGS); do echo $$corner; done | xargs -P 4 -I{} sh -c \
	  'signoff sim sweeps/crossings.toml startup --corner {} --samples 0 -j 1 \
	   --out $(SWEEPS)/startup/{} > $(SWEEPS)/startup/{}.log 2>&1 || echo "startup failed at {}"'
	$(PYTHON) scripts/sweep.py $(SWEEPS) --title "Power-up settling" --command "make startup" \
	  --revision $(REVISION) --name startup --benches startup --corners $(CORNERS) $(CROSSINGS) > doc/startup.rst

# Offset split by device group, 40 mismatch runs at tt, seven offset runs each
OFFSET_JOBS ?= 6

offset_terms: build
	@rm -rf $(SWEEPS)/offset_terms && mkdir -p $(SWEEPS)
	signoff sim sweeps/crossings.toml offset_terms --schematic --corner tt --samples 40 -j $(OFFSET_JOBS) \
	  --out $(SWEEPS)/offset_terms > $(SWEEPS)/offset_terms.log 2>&1 || { cat $(SWEEPS)/offset_terms.log; exit 1; }
	$(PYTHON) scripts/offset_terms.py document $(SWEEPS)/offset_terms --command "make offset_terms" \
	  --revision $(REVISION) > doc/offset_terms.rst

# R_X against the loop's level: Y at 0.8, 0.9 and 1.0 V with the servo active
LEVEL_CORNERS := tt ff_hot ss_cold sf_cold_low
LEVELS        := $(foreach corner,$(LEVEL_CORNERS),$(corner)_yref_0.8 $(corner)_yref_0.9 $(corner)_yref_1.0)

level: build
	@mkdir -p $(SWEEPS)/level/zx
	@for corner in $(LEVEL_CORNERS); do for yref in 0.8 0.9 1.0; do echo $$corner $$yref; done; done \
	  | xargs -P 4 -L 1 sh -c 'signoff sim sweeps/crossings.toml zx --corner $$0 --at yref=$$1 --samples 0 -j 1 \
	    --out $(SWEEPS)/level/zx/$${0}_yref_$$1 > $(SWEEPS)/level/zx/$${0}_yref_$$1.log 2>&1 || echo "zx failed at $$0, Y = $$1"'
	$(PYTHON) scripts/sweep.py $(SWEEPS)/level --title "Loop level" --command "make level" \
	  --revision $(REVISION) --name level --benches zx --corners $(LEVELS) > doc/level.rst

# ------------------------------------------------------------------------------
# Long records on the model
# ------------------------------------------------------------------------------

RECORDS    := build/records
AMPLITUDES := 5e-6 2e-6 1e-6 0.5e-6

# Each corner gets its fitted model card and its noise from the transistors
# first, then the BER records and the toggle sweep run on the model. A run that
# fails leaves its message in its log, and doc/records.rst lists it.
records: build
	@rm -rf $(RECORDS)/model $(RECORDS)/noise $(RECORDS)/ber $(RECORDS)/toggle
	@mkdir -p $(RECORDS)/model $(RECORDS)/noise $(RECORDS)/toggle
	@for corner in $(CORNERS); do echo $$corner; done | xargs -P 2 -I{} sh -c \
	  'signoff sim signoff/slicer.toml model --corner {} --samples 0 -j 1 --out $(RECORDS)/model/{} \
	     > $(RECORDS)/model/{}.log 2>&1 || echo "model failed at {}"; \
	   signoff sim sweeps/records.toml noise --corner {} --samples 0 -j 1 --out $(RECORDS)/noise/{} \
	     > $(RECORDS)/noise/{}.log 2>&1 || echo "noise failed at {}"'
	@for corner in $(CORNERS); do for amplitude in $(AMPLITUDES); do echo $$corner $$amplitude; done; done \
	  | xargs -P 2 -L 1 sh -c 'mkdir -p $(RECORDS)/ber/$$0; \
	    $(PYTHON) scripts/records.py ber $(RECORDS) $$0 $$1 > $(RECORDS)/ber/$$0/$$1.log 2>&1 \
	    || echo "ber failed at $$0, $$1 A"'
	@for corner in $(CORNERS); do echo $$corner; done | xargs -P 2 -I{} sh -c \
	  '$(PYTHON) scripts/records.py toggle $(RECORDS) {} > $(RECORDS)/toggle/{}.log 2>&1 || echo "toggle failed at {}"'
	$(PYTHON) scripts/records.py document $(RECORDS) --corners $(CORNERS) --amplitudes $(AMPLITUDES) \
	  --command "make records" --revision $(REVISION) > doc/records.rst

# ------------------------------------------------------------------------------
# Datasheet, outside CI
# ------------------------------------------------------------------------------

DATASHEET         := build/datasheet
DATASHEET_BENCHES := zx offset delay prbs stab supply zpath servo mirror_loop overload model
DATASHEET_JOBS    ?= 4

# Each line is CONFIG BENCH CORNER FOLDER and the options of one run. The
# mismatch runs go first because they are the longest. A run that fails leaves
# 'no figure' in the tables and its log beside its folder.
datasheet: build
	@mkdir -p $(DATASHEET)
	@{ for corner in $(CORNERS); do \
	     echo signoff/slicer.toml offset $$corner mismatch/offset/$$corner --samples 40; \
	     echo signoff/slicer.toml zx $$corner mismatch/zx/$$corner --samples 40; done; \
	   for bench in $(DATASHEET_BENCHES); do for corner in $(CORNERS); do \
	     echo signoff/slicer.toml $$bench $$corner extracted/$$bench/$$corner --samples 0; \
	     echo signoff/slicer.toml $$bench $$corner schematic/$$bench/$$corner --samples 0 --schematic; \
	   done; done; \
	   for bench in zcurve decision; do for corner in $(CORNERS); do \
	     echo sweeps/datasheet.toml $$bench $$corner curves/$$bench/$$corner --samples 0; done; done; \
	   for corner in $(CORNERS); do \
	     echo sweeps/crossings.toml oppoint $$corner schematic/oppoint/$$corner --samples 0 --schematic; done; } \
	  | xargs -P $(DATASHEET_JOBS) -L 1 sh -c 'mkdir -p $(DATASHEET)/$$3; \
	    signoff sim $$0 $$1 --corner $$2 -j 1 --out $(DATASHEET)/$$3 $$4 $$5 $$6 > $(DATASHEET)/$$3.log 2>&1 \
	    || echo "$$1 at $$2 failed or missed a row, see $(DATASHEET)/$$3.log"'
	$(PYTHON) scripts/datasheet.py $(DATASHEET) --command "make datasheet" --revision $(REVISION) \
	  --page doc/datasheet.rst
	$(PYTHON) scripts/plots.py $(DATASHEET) --out doc --revision $(REVISION) \
	  || echo "a plot has no figure, see above"

clean:
	rm -rf build spec
