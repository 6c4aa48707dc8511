# wake_seq through the stock OpenROAD flow on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/wake_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slang reads the SystemVerilog as in the sequencer's own synthesis. The stock reader takes this
# file as well and maps it to the same cells.
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 25 logic cells. The core holds one met4 and one met5 strap of the stock power grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.4

export NUM_CORES = 1
