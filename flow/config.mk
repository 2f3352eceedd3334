# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of adc_logic
# ---------------------------------------------------------------------------
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- Design -----------------------------------------------------------------

export DESIGN_NAME        = adc_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/adc_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners ----------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 0.1 ns to cover the step from the flow's estimated
# parasitics to the extracted ones of the final timing.
export HOLD_SLACK_MARGIN  = 0.1

# ---- Floorplan --------------------------------------------------------------

# core of 141.12 um by 136.08 um on the site grid, with room for the ring
export DIE_AREA           = 0 0 175.68 173.88
export CORE_AREA          = 17.28 18.90 158.40 154.98
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# ---- Clock tree -------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- Routing ----------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
# no decap cells in the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
