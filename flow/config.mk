FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
PDK_LIB_DIR ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ennbisect_control
export DESIGN_NICKNAME = ennbisect_control
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ennbisect_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ennbisect_control.sdc

# The SDC is sourced again after the clock tree, when SDC_FILE is no longer set.
export ENNBISECT_SDC = $(SDC_FILE)

# SYNTHESIS
# The stock flow reads the period from the SDC as if it were in ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# Port delays count from the built tree, so the tree's own repair is skipped
# and timing is repaired once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export DETAILED_ROUTE_END_ITERATION = 64
