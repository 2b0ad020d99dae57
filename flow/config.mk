FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit has no views at 0 or 85 C, nor at 1.62 or 1.98 V. At these supplies its cells are slower
# cold at ss and, under light loads, faster cold at ff, so the views at -40 C bound both ends.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# economy (1.33 to 1.47 V, 25 MHz) is timed after the route only, with the kit's slowest ss view
# near its lowest supply. The view at 1.35 V would be optimistic at 1.33 V.
ECONOMY_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
ECONOMY_SDC_FILE = $(FLOW_DIR)/constraint_economy.sdc

export HOLD_SLACK_MARGIN = 0.1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# the ports are nets inside the macro, and a port buffer on sleep costs its 0.5 ns window about
# 0.25 ns at the slow corner
export DONT_BUFFER_PORTS = 1

# the core must hold two met4 straps of the stock grid (27.14 um pitch)
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

export NUM_CORES = 1
