export DESIGN_NAME = dauclockref_trim
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dauclockref_trim.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
# ABC takes its delay target in ps. Left unset, the flow would read the
# SDC's 62.5 ns as 62.5 ps and size every gate for speed.
export ABC_CLOCK_PERIOD_IN_PS = 62500

# CORNERS
# Repair runs at both of sign-off's sky130hd corners, which the flow bench
# also times the routed design at.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
# With the default margin of 1 um, one trial left the route from a pin on
# the top edge with a met2 spacing violation to VSS after every router
# iteration.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# ROUTING
# The router stops after 20 iterations, and its remaining violations are
# the bench's figure.
export DETAILED_ROUTE_END_ITERATION = 20
export OR_SEED = 1

export NUM_CORES = 2
