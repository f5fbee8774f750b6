# ------------------------------------------------------------------------------
# config.mk: OpenROAD flow settings for golif_ctrl on IHP SG13G2
# ------------------------------------------------------------------------------
GOLIF_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GOLIF_ROOT := $(abspath $(GOLIF_FLOW)/../..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = golif_ctrl
export DESIGN_NICKNAME    = golif_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(GOLIF_ROOT)/rtl/golif_ctrl.sv
export SDC_FILE           = $(GOLIF_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The platform's power rings take 16.5 um outside the core.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export MAKE_TRACKS   = $(GOLIF_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(GOLIF_FLOW)/fastroute.tcl

# ---------------------------------------------------------------- placement and clock tree
export PLACE_DENSITY     = 0.60
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Fill cells only. Decap cells in their place would add about 70 nW of
# leakage to the logic's own 24 nW (typical Liberty, 25 C).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- run
export NUM_CORES = 2
export OR_SEED   = 1
