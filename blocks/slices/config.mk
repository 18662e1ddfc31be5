# The repository's Makefile sets ALDER_ROOT, PLATFORM_DIR (its copy of the platform) and PLACE_SITE.
export DESIGN_NAME = slices
export DESIGN_NICKNAME = slices
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(ALDER_ROOT)/blocks/slices/slices.v
export SDC_FILE = $(ALDER_ROOT)/blocks/slices/constraint.sdc

# OUR CELLS
ALDER_CELLS ?= alder_tap_1 alder_endcap_1 alder_dff_1 alder_div3w_1 alder_div2_1 alder_fill_1 alder_fill_2 alder_fill_4
export ADDITIONAL_LEFS = $(ALDER_ROOT)/lef/alder_site.lef $(foreach cell,$(ALDER_CELLS),$(ALDER_ROOT)/lef/$(cell).lef)
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ALDER_ROOT)/lib/alder_tt.lib
export GDS_FILES = $(foreach cell,$(ALDER_CELLS),$(ALDER_ROOT)/build/gds/$(cell).gds)
export PLACE_SITE = AlderSite
export FILL_CELLS = alder_fill_4 alder_fill_2 alder_fill_1
# The library has no tie or buffer cell yet, and the netlist is final, so no step may add a cell
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0

# FLOORPLAN
export DIE_AREA = 0 0 69.6 40.32
export CORE_AREA = 4.8 6.72 64.8 33.6
export TAPCELL_TCL = $(ALDER_ROOT)/blocks/slices/tapcell.tcl
export MAKE_TRACKS = $(ALDER_ROOT)/blocks/slices/make_tracks.tcl
export PDN_TCL = $(ALDER_ROOT)/blocks/slices/pdn.tcl
export PLACE_DENSITY = 0.60

# ROUTING
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
