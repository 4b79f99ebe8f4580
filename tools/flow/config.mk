# --------------------------------------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings of the Gurtick logic
# --------------------------------------------------------------------------------------------------
# GURTICK_ROOT and WORK_HOME come from tools/flow/run.sh.
export DESIGN_NAME     = gurtick_logic
export DESIGN_NICKNAME = gurtick_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GURTICK_ROOT)/rtl/gurtick_count_front.sv \
                       $(GURTICK_ROOT)/rtl/gurtick_count_back.sv \
                       $(GURTICK_ROOT)/rtl/gurtick_trim.sv \
                       $(GURTICK_ROOT)/rtl/gurtick_ctrl.sv \
                       $(GURTICK_ROOT)/rtl/gurtick_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(GURTICK_ROOT)/tools/flow/constraint.sdc
# SDC_FILE is unset by the time of POST_CTS_TCL: the same file under a name of our own.
export GURTICK_SDC   = $(GURTICK_ROOT)/tools/flow/constraint.sdc

# Repair at both corners, not the flow's one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The RTL instantiates the kit's clock gate sg13g2_lgcp_1 itself; the platform lists it as
# don't-use only so that the flow does not add its own.

# About 4,300 um2 of cells: a small core with room for the tree, hold buffers and routing.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, with the SDC read again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GURTICK_ROOT)/tools/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.0

# Tracks on the cells' grid and a lighter layer adjustment.
export MAKE_TRACKS   = $(GURTICK_ROOT)/tools/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GURTICK_ROOT)/tools/flow/fastroute.tcl

# No decap cells among the fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
