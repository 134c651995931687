# ============================================================================
# config.mk  Place and route settings of cal_sar on sky130hd
# ============================================================================

JELTIA_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT     ?= /opt/pdk
HD_LIBRARY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME            = cal_sar
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(JELTIA_ROOT)/rtl/cal_sar.sv
export SDC_FILE               = $(JELTIA_ROOT)/flow/cal_sar.sdc

# The flow greps the synthesis period out of the SDC text, in ps, and cannot
# follow the Tcl variable there.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(HD_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(HD_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA               = 0 0 80 80
export CORE_AREA              = 10.12 10.88 69.92 70.72
export PLACE_DENSITY          = 0.45

# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------

export OR_SEED                = 42
