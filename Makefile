PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/deflux_hd.toml

# Signed-off cells first, so a new cell cannot hide a broken one
CELLS := deflux_hd__cgdfxtn_1

vpath %.sch $(wildcard cells/*)
vpath %.sym $(wildcard cells/*)
vpath %.tcl $(wildcard cells/*)

NETLISTS := $(CELLS:%=build/spice/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all netlist layout extract views study unit signoff test clean
.DELETE_ON_ERROR:

all: netlist layout extract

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

# Refresh the committed views from a build
views: $(CELLS:%=build/lef/%.lef)
	cp $^ views/lef/

study: extract
	tclsh study/sizing/sizing.tcl
	tclsh study/compare/compare.tcl

unit:
	tclsh tests/run.tcl

signoff: all
	/usr/bin/time -f "signoff run: %e s wall, %U s user, %S s system" signoff run $(CONFIG)

# Unit tests, the study and sign-off all run, and any failing fails the target
test: all
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory study || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
