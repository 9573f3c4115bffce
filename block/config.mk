# capture16 on OpenROAD-flow-scripts, ihp-sg13g2

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME := $(abspath $(BLOCK_HOME)/..)

export DESIGN_NAME = capture16
export DESIGN_NICKNAME = capture16
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_HOME)/rtl/capture16.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# tc_ cells: site, abstracts, layouts and the committed Liberty of each corner
TC_CELLS := $(basename $(notdir $(wildcard $(PROJECT_HOME)/lef/tc_sch*.lef)))
TC_TYP_LIB := $(PROJECT_HOME)/lib/tc_sg13g2_typ_1p20V_25C.lib
TC_SLOW_LIB := $(PROJECT_HOME)/lib/tc_sg13g2_slow_1p08V_125C.lib
export ADDITIONAL_SITES = tc_DoubleSite
export ADDITIONAL_LEFS = $(PROJECT_HOME)/lef/tc_sites.lef $(foreach cell,$(TC_CELLS),$(PROJECT_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(TC_CELLS),$(PROJECT_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(TC_TYP_LIB)
export ADDITIONAL_TYP_LIBS = $(TC_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(TC_SLOW_LIB)
# The library has no fast corner yet, so no tc_ file joins the fast list. The flow
# reads that list only for a corner named in CORNERS, and without CORNERS it reads
# LIB_FILES, which is the typical list.

# Keep synthesis and repair off the tc_ cells, which are only instantiated by name
export DONT_USE_CELLS += $(TC_CELLS)

# Leave pin[i] and rst_n unbuffered, so that each reaches its Schmitt input directly
export DONT_BUFFER_PORTS = 1
export POST_FLOORPLAN_TCL = $(BLOCK_HOME)/dont_touch.tcl

# Floorplan
# The core origin stays on a multiple of 0.06 um from the die origin, where the
# cells' pin access against the Metal2 tracks was checked.
export DIE_AREA = 0 0 144 144
export CORE_AREA = 20.16 22.68 123.84 120.96
export PLACE_DENSITY = 0.60

# Fill with fill cells only, because decap cells break M1.b beside some cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 2718
export NUM_CORES ?= $(shell nproc)
