# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the delay-path block
# ------------------------------------------------------------------------------

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export DESIGN_NAME     = plumb_block
export DESIGN_NICKNAME = plumb_block
export PLATFORM        = ihp-sg13g2
export PLATFORM_DIR    = $(BLOCK_DIR)/platform

# The netlist is gate level, so synthesis only copies it and every instance
# keeps its name.
export VERILOG_FILES       = $(BLOCK_DIR)/plumb_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/plumb_block.v
export SDC_FILE            = $(BLOCK_DIR)/plumb_block.sdc

# Floorplan
# Die and core lie on the 0.48 um by 6.72 um grid: 164 sites by 6 rows.
export DIE_AREA      = 0 0 88.32 53.76
export CORE_AREA     = 4.80 6.72 83.52 47.04
export PLACE_DENSITY = 0.60

# No buffering
# The library has no buffer or tie cell yet, and a buffer on a bias net
# would pass LVS against the database netlist.
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1

# Hooks
export POST_FLOORPLAN_TCL   = $(BLOCK_DIR)/bias_nets.tcl
export PRE_TAPCELL_TCL      = $(BLOCK_DIR)/delay_line.tcl
export PRE_RESIZE_TCL       = $(BLOCK_DIR)/no_buffer.tcl
export PRE_CTS_TCL          = $(BLOCK_DIR)/no_buffer.tcl
