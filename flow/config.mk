# stitia_cal on sky130hd, the stock ORFS flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = stitia_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/stitia_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The core's edges lie on the unithd site grid (0.46 um by 2.72 um).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Repair at both ends of the kit
# The stock flow repairs one corner only, so it gets the slow and the fast library and a hold
# margin. The four sign-off corners are timed afterwards by flow/sta.tcl, one at a time, and of
# those ss_n40C_1v60 and ff_n40C_1v95 are the worst for setup and for hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
