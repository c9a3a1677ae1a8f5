flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_root := $(abspath $(flow_dir)/..)
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = revtap_sar
export DESIGN_NICKNAME = revtap_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_root)/rtl/revtap_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# The stock flow repairs only one corner unless it is given both. Each library lies beyond the
# specification's corner (ss at 1.7 V and -20 C, ff at 1.9 V and 85 C). Of the two ss libraries at
# 1.6 V the cold one is the slower for this logic, and of the two ff at 1.95 V the cold one the faster.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with a margin, so the 5% derate of the final timing still leaves it positive.
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export PRE_GLOBAL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl
