# OpenROAD flow settings of mekra_seq on the kit's stock flow (platform ihp-sg13g2).
# flow/run.sh passes MEKRA_ROOT, the project's root; every path below counts from it.

export DESIGN_NAME     = mekra_seq
export DESIGN_NICKNAME = mekra_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MEKRA_ROOT)/rtl/mekra_seq.sv
export SDC_FILE           = $(MEKRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# FLOORPLAN
# 22 flip-flops and about 70 gates, some 1900 um2 of cells. The core is 60 um square, so the
# platform's TopMetal stripes (offset 13.6 um, pitch 75.6 um) cross it once each way; the
# die adds the platform's 17.5 um margin for the power ring on each side.
export DIE_AREA  = 0 0 95.04 95.76
export CORE_AREA = 17.76 17.64 77.28 78.12
export PLACE_DENSITY = 0.55

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y), with a lighter layer adjustment
export MAKE_TRACKS   = $(MEKRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MEKRA_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# FILLER CELLS
# No decap cells; the fillers go in before detailed routing, which routes around them. The
# density fill comes after the flow, from flow/density_fill.py.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(MEKRA_ROOT)/flow/fill.tcl
