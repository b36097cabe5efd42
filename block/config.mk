# ------------------------------------------------------------------------
# config.mk  ORFS configuration of the routed block
# ------------------------------------------------------------------------
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR  := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME     = sg13dp_block
export DESIGN_NICKNAME = sg13dp_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/sg13dp_block.v
export SDC_FILE      = $(BLOCK_DIR)/sg13dp_block.sdc

# ========================================================================
# sg13dp views beside the kit's
# ========================================================================
export ADDITIONAL_LEFS      = $(filter-out %_jdriver.lef,$(wildcard $(ROOT_DIR)/build/lef/sg13dp_*.lef))
export ADDITIONAL_GDS       = $(filter-out %_jdriver.gds,$(wildcard $(ROOT_DIR)/build/gds/sg13dp_*.gds))
export ADDITIONAL_TYP_LIBS  = $(ROOT_DIR)/build/lib/sg13dp_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ROOT_DIR)/build/lib/sg13dp_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ROOT_DIR)/build/lib/sg13dp_fast_1p32V_m40C.lib

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ========================================================================
# Floorplan
# ========================================================================
# Die and core corners lie on multiples of 0.48 um in x and 0.42 um in y,
# so the cells' pins fall on the routing tracks of make_tracks.tcl.
export DIE_AREA   = 0 0 96.0 94.5
export CORE_AREA  = 19.2 18.9 76.8 75.6
export MAKE_TRACKS   = $(BLOCK_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl

export PLACE_DENSITY     = 0.65
export DONT_BUFFER_PORTS = 1

# the kit's decap cells can break M1.b, so only plain fill is placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# global placement removes buffers, so the written ones are marked first
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/keep_cells.tcl
