PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/deflux_hd.toml
JOBS ?= $(shell nproc)

# Signed-off cells first, so a new cell cannot hide a broken one
CELLS := deflux_hd__cgdfxtn_1

vpath %.sch $(wildcard cells/*)
vpath %.sym $(wildcard cells/*)
vpath %.tcl $(wildcard cells/*)

CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 fs_100C_1v60
KIT_CELL := sky130_fd_sc_hd__dfxtp_1
KIT_CONFIG := signoff/kit_reference.toml

NETLISTS := $(CELLS:%=build/spice/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all netlist layout extract liberty verilog views study unit signoff kit block test clean
.DELETE_ON_ERROR:

# Everything but the block, which CI routes after the characterisation
CELL_TARGETS := netlist layout extract liberty verilog kit

all: $(CELL_TARGETS) block

netlist: $(NETLISTS)
layout: $(LAYOUTS)
extract: $(EXTRACTED)

# SCHEMATICS
build/spice/%.spice: %.sch %.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

# LAYOUTS
build/gds/%.gds build/lef/%.lef: %.tcl layout/hd_template.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# EXTRACTION
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*

# CHARACTERISATION
# One job for each deck, in build/char/CORNER/CELL/DECK. The hold samples
# under mismatch start from the nominal hold of their corner.
CHAR_DECKS := delay setup hold width pins leakage
SIGMA_CORNER := $(shell sed -n 's/^set sigma_corner \([A-Za-z0-9_]*\).*/\1/p' char/char.tcl)
SAMPLES := $(shell seq 1 $(shell sed -n 's/^set samples \([0-9]*\).*/\1/p' char/char.tcl))
GUARDED := deflux_hd__cgdfxtn_1
CHAR_SOURCES := char/char.tcl char/liberty.tcl common/models.tcl common/read_liberty.tcl common/runs.tcl \
	$(wildcard char/decks/*.sp)

corner_figures = $(foreach cell,$(2),$(foreach deck,$(CHAR_DECKS),build/char/$(1)/$(cell)/$(deck)/figures.txt))
sigma_figures = $(foreach seed,$(SAMPLES),build/char/$(SIGMA_CORNER)/$(1)/sigma_$(seed)/figures.txt)

.SECONDEXPANSION:
build/char/%/figures.txt: $(CHAR_SOURCES) build/extracted/$$(word 2,$$(subst /, ,$$*)).spice
	tclsh char/char.tcl run $(subst /, ,$*) build/extracted/$(word 2,$(subst /, ,$*)).spice

define sigma_rule
build/char/$(SIGMA_CORNER)/$(1)/sigma_$(2)/figures.txt: build/char/$(SIGMA_CORNER)/$(1)/hold/figures.txt
endef
$(foreach cell,$(GUARDED),$(foreach seed,$(SAMPLES),$(eval $(call sigma_rule,$(cell),$(seed)))))

LIBERTY := $(CORNERS:%=build/lib/deflux_hd__%.lib)
liberty: $(LIBERTY)

build/lib/deflux_hd__%.lib: $$(call corner_figures,$$*,$(CELLS)) $(foreach cell,$(GUARDED),$$(call sigma_figures,$(cell)))
	tclsh char/char.tcl liberty $* $@ deflux_hd__$* $(CELLS)

verilog: build/verilog/deflux_hd.v

build/verilog/deflux_hd.v: build/lib/deflux_hd__tt_025C_1v80.lib char/verilog.tcl common/read_liberty.tcl
	tclsh char/verilog.tcl $< $@

# THE KIT'S FLOP
# The same characteriser on dfxtp_1, for signoff's reference check.
build/extracted/$(KIT_CELL).spice: $(KIT_CONFIG)
	signoff extract $(KIT_CONFIG) $(KIT_CELL)

KIT_LIBERTY := $(CORNERS:%=build/kit/$(KIT_CELL)__%.lib)
kit: $(KIT_LIBERTY)

build/kit/$(KIT_CELL)__%.lib: $$(call corner_figures,$$*,$(KIT_CELL))
	tclsh char/char.tcl liberty $* $@ kit_reference__$* $(KIT_CELL)

# THE BLOCK
# OpenROAD-flow-scripts places and routes the register bank with the
# committed views, as a user's block would read them.
FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/deflux_bank/base
BLOCK_VIEWS := $(CELLS:%=views/lef/%.lef) views/lib/deflux_hd__tt_025C_1v80.lib $(LAYOUTS)

block: $(BLOCK_RESULTS)/6_final.gds

# The flow's steps make some files as side effects, so its own make runs
# serial under the parallel build; OpenROAD takes the cores instead.
$(BLOCK_RESULTS)/6_final.gds: $(wildcard block/*.v block/*.sdc) block/config.mk $(BLOCK_VIEWS)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	/usr/bin/time -o $(BLOCK_WORK)/time.txt -f "block flow: %e s wall, %U s user, %S s system" \
		$(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS) \
		> $(BLOCK_WORK)/flow.log 2>&1 || { tail -40 $(BLOCK_WORK)/flow.log; exit 1; }
	cat $(BLOCK_WORK)/time.txt

# Refresh the committed views from a build
views: $(CELLS:%=build/lef/%.lef) $(LIBERTY) build/verilog/deflux_hd.v
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	mkdir -p views/lib
	cp $(LIBERTY) views/lib/
	cp build/verilog/deflux_hd.v views/verilog/

study: extract
	tclsh study/sizing/sizing.tcl
	tclsh study/compare/compare.tcl

TIMED = /usr/bin/time -f "$(1): %e s wall, %U s user, %S s system"

unit:
	$(call TIMED,unit tests) tclsh tests/run.tcl

signoff: all kit
	$(call TIMED,signoff run) signoff run $(CONFIG)
	$(call TIMED,signoff run) signoff run $(KIT_CONFIG)

# The build runs its decks in parallel. The block follows the
# characterisation, so that OpenROAD's threads and the ngspice jobs do not
# share the cores. The studies gate nothing and stay out of the test. Unit
# tests and sign-off both run, and either failing fails the target. Each
# step prints its time for the budget.
test:
	$(call TIMED,cell builds) $(MAKE) --no-print-directory -j$(JOBS) netlist layout extract build/extracted/$(KIT_CELL).spice
	$(call TIMED,characterisation) $(MAKE) --no-print-directory -j$(JOBS) liberty verilog kit
	tclsh char/cost.tcl build/char
	$(MAKE) --no-print-directory block
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
