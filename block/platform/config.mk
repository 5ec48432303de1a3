# ------------------------------------------------------------------------------
# config.mk   plumb-delay platform overlay on IHP SG13G2
# ------------------------------------------------------------------------------

# The project's Makefile gives its build folder and its cell list.
ifeq ($(PLUMB_BUILD),)
  $(error PLUMB_BUILD is not set, run the block through make block)
endif
ifeq ($(PLUMB_CELLS),)
  $(error PLUMB_CELLS is not set, run the block through make block)
endif
KIT_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2

export PROCESS = ihp-sg13g2

# Technology and cells
# The site LEF is read first, because every cell LEF names plumb_site.
export TECH_LEF        = $(KIT_DIR)/lef/sg13g2_tech.lef
export SC_LEF          = $(PLUMB_BUILD)/lef/plumb_site.lef
export ADDITIONAL_LEFS = $(PLUMB_CELLS:%=$(PLUMB_BUILD)/lef/%.lef)
export LIB_FILES       = $(PLUMB_BUILD)/lib/plumb_tt.lib
export GDS_FILES       = $(PLUMB_CELLS:%=$(PLUMB_BUILD)/gds/%.gds)
export DONT_USE_CELLS  = pd_tap_1 pd_fill_1

# Floorplan
export PLACE_SITE   = plumb_site
export MAKE_TRACKS  = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL  = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL      = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS   = pd_fill_1
export IO_PLACER_V  = Metal2
export IO_PLACER_H  = Metal3

# Route
export MIN_ROUTING_LAYER    = Metal2
export MAX_ROUTING_LAYER    = Metal5
export FASTROUTE_TCL        = $(KIT_DIR)/fastroute.tcl
export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES            = $(KIT_DIR)/rcx_patterns.rules

# Stream out
export KLAYOUT_TECH_FILE = $(KIT_DIR)/sg13g2.lyt

# Supplies
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER     = Metal1
