# The kit's divide-by-3 on the kit's own ihp-sg13g2 platform of OpenROAD-flow-scripts, as a team
# builds it today. The repository's Makefile sets ALDER_ROOT and WORK_HOME.
export DESIGN_NAME = refdiv
export DESIGN_NICKNAME = refdiv
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALDER_ROOT)/blocks/refdiv/refdiv.v
export SDC_FILE = $(ALDER_ROOT)/blocks/refdiv/constraint.sdc

# The four cells of the netlist are the reference, so no step may add a buffer or a tie cell to it.
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
# Decap cells break rule M1.b in the kit's DRC deck, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLOORPLAN: six rows of 3.78 um
export DIE_AREA = 0 0 40.32 30.24
export CORE_AREA = 2.88 3.78 37.44 26.46
export PDN_TCL = $(ALDER_ROOT)/blocks/refdiv/pdn.tcl
export PLACE_DENSITY = 0.50

export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export POST_CTS_TCL = $(ALDER_ROOT)/blocks/refdiv/post_cts.tcl
