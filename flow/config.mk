# ---------------------------------------------------------------------------
# config.mk  Stock flow settings for vco_cal
# ---------------------------------------------------------------------------
PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)
PDK_ROOT     ?= /opt/pdk
CELL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = vco_cal
export DESIGN_NICKNAME    = vco_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/vco_cal.sv
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's half-adder map gives ripple chains that miss the slow corner
# in the 12-bit counters, so ABC maps the adders instead.
export ADDER_MAP_FILE     :=

# Timing corners
# The kit has no Liberty at 1.62 V or 1.98 V, so the nearest supplies are
# used, both at -40 C, where these cells are slower at 1.60 V and faster at
# 1.95 V than at 100 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100
