flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
root_dir := $(patsubst %/,%,$(dir $(flow_dir)))

ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif

export DESIGN_NAME = orrbq_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(root_dir)/rtl/orrbq_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(flow_dir)/orrbq_cal.sdc

# timing corners
# synthesis still maps with the platform's typical Liberty, and these two are
# the corners that are repaired and timed
sc_hd_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(sc_hd_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sc_hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

export OR_SEED = 1

# legalisation hooks
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL          = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl
