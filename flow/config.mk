# ------------------------------------------------------------------------------
# config.mk  ORFS configuration of the gwarm_ctrl sequencer
# ------------------------------------------------------------------------------

export DESIGN_NAME     = gwarm_ctrl
export DESIGN_NICKNAME = gwarm_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/gwarm_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time the POST_CTS_TCL hook runs, so the hook reads
# the constraints under this name.
export GWARM_CTRL_SDC = $(SDC_FILE)

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The 17.5 um margin holds the platform's TopMetal core ring, and the
# platform's TopMetal straps need a core at least 54 um wide and high.
export DIE_AREA   = 0 0 96 96
export CORE_AREA  = 17.5 17.5 78.5 78.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- placement
# The ports reach the analog periphery directly, so they get no buffers.
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY     = 0.35

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl
