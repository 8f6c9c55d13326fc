ILLORC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = illorc_logic
export DESIGN_NICKNAME = illorc_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(ILLORC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ILLORC_ROOT)/flow/constraint.sdc

# slow and fast repaired together, the corners signoff uses on sky130hd
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# One site between cells cuts pin access fourfold, because it leaves no abutting pairs to
# check, and gives met1 room beside every pin, where the router's first pass left its shorts.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# antenna diodes at global routing
export POST_GLOBAL_ROUTE_TCL = $(ILLORC_ROOT)/flow/antenna.tcl

# reports
# Each stage's metrics and the static IR drop feed none of the figures, so they are skipped.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
export POST_FINAL_REPORT_TCL = $(ILLORC_ROOT)/flow/final.tcl
