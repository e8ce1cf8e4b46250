# ============================================================================
# config.mk  -  ORFS design configuration of the calibration SAR
# ============================================================================
# SAR_FLOW_DIR is the folder of this file, set by run_flow.sh.

export DESIGN_NAME = larldo_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(SAR_FLOW_DIR)/../rtl/larldo_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAR_FLOW_DIR)/larldo_sar.sdc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The platform's power ring needs a core of at least 100 um, set 20 um
# inside the die, although the SAR fills only a few percent of it. The core
# corners are on the 0.48 x 3.78 um site grid, so the floorplan keeps them.
export DIE_AREA      = 0 0 145 145
export CORE_AREA     = 20.16 22.68 124.80 124.74
export PLACE_DENSITY = 0.65

export MAKE_TRACKS   = $(SAR_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock net as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
# Decap cells placed after detailed routing can short the routed Metal1,
# so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
