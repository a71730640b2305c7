# apc_ctrl on the kit's stock OpenROAD flow (ORFS), platform ihp-sg13g2. Driven by flow/run.sh.
export DESIGN_NAME     = apc_ctrl
export DESIGN_NICKNAME = apc_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(APC_ROOT)/rtl/apc_ctrl.sv
export SDC_FILE           = $(APC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both corners: the flow repairs setup against slow and hold against fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small block (about 60 flops): a loose core keeps routing trivial.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 17.5   # the platform default: the PDN rings need it

# Liberty's fanout limit of 8 binds the clock tree: leaves of at most 8, the root buffered.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The platform's tracks miss the cells' grid: pitches 0.48 (x) and 0.42 (y) on Metal1..Metal5.
export MAKE_TRACKS   = $(APC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(APC_ROOT)/flow/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
