# ==============================================================================
# config.mk : ORFS configuration of blep_cal on sky130hd
# ==============================================================================

# BLEP_ROOT and BLEP_SDC come from flow/run.sh

export DESIGN_NAME        = blep_cal
export DESIGN_NICKNAME    = blep_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BLEP_ROOT)/rtl/blep_cal.sv
export SDC_FILE           = $(BLEP_SDC)
export SYNTH_HDL_FRONTEND = slang

# The kit's half adders ripple the div counter's carry, so ABC builds the
# increment from gates
export ADDER_MAP_FILE    :=

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named. The slow and fast
# libraries are those that the timing bench reads.
SKY130HD_LIB             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------

# Repair after the tree runs in post_cts.tcl, with the SDC read again and the
# clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BLEP_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.2
export TNS_END_PERCENT        = 100

# The platform resizes a cell only within its footprint. Free sizing gave the
# div counter 60 ps more setup slack at the slow corner, and override wins
# over the platform file, which is read after this one.
override export MATCH_CELL_FOOTPRINT = 0

# ------------------------------------------------------------------------------
# Legalisation
# ------------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL             = $(BLEP_ROOT)/flow/pad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BLEP_ROOT)/flow/pad.tcl
export PRE_CTS_TCL                      = $(BLEP_ROOT)/flow/pad.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(BLEP_ROOT)/flow/pad.tcl
