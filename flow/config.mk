flow_folder := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_root := $(abspath $(flow_folder)/..)

export DESIGN_NAME = fag9t_standby
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(project_root)/rtl/fag9t_standby.sv
export SDC_FILE      = $(flow_folder)/fag9t_standby.sdc

# repair at both corners, not at the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# the stock grid's TopMetal1 straps need a core over 54 um wide, so the cells fill about 5% of it
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.3

# hold is repaired 100 ps past zero, so that the derated timing after routing keeps a margin
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS   = $(flow_folder)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_folder)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
