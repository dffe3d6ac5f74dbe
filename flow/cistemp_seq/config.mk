SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(SEQUENCER_DIR)/../..)
STD_CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cistemp_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cistemp_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500000
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless both are named. They are the ends
# of the channel's supply range, and at 1.6 V the cells are slower cold than hot.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STD_CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Magic finds licon.8a inside these two kit cells, which hold repair would
# otherwise pick.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Timing repair waits for the tree, so the SDC can count the port delays from
# the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export NUM_CORES ?= 2
