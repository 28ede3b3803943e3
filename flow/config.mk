# ---------------------------------------------------------------------------
# flow/config.mk  stock ORFS configuration of the self-test controller
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME     = ns_selftest
export DESIGN_NICKNAME = ns_selftest
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(FLOW_DIR)/../rtl/ns_selftest.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc
export NS_SDC_FILE         = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless both are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export IO_CONSTRAINTS   = $(FLOW_DIR)/io_pins.tcl

# ---------------------------------------------------------------- clock tree and repair
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------- route and finish
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL      = 0

export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
