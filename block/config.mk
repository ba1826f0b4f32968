export DESIGN_NAME = deflux_bank
export DESIGN_NICKNAME = deflux_bank
export PLATFORM = sky130hd

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(BLOCK_DIR)deflux_bank.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# LIBRARY
# Committed LEF and typical Liberty, and the GDS that make layout builds.
DEFLUX_CELLS := $(notdir $(basename $(wildcard $(PROJECT_DIR)/views/lef/*.lef)))
export ADDITIONAL_LEFS = $(DEFLUX_CELLS:%=$(PROJECT_DIR)/views/lef/%.lef)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/views/lib/deflux_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(DEFLUX_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)

# Yosys would map inferred flops onto ours, so none of them is a choice.
export DONT_USE_CELLS += deflux_hd__*

# FLOOR PLAN
export CORE_UTILIZATION = 70
export PLACE_DENSITY = 0.90
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 0
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 0
export CORE_ASPECT_RATIO = 1

# The power grid puts a met4 strap on the core edge, whose via stack
# comes within met3 spacing of the pins on the die edge unless the two are
# kept apart.
export CORE_MARGIN = 4

export OR_SEED = 1
export EQUIVALENCE_CHECK = 0
