# Phase generator on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phase_gen
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/phase_gen.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Read the RTL with slang, since Yosys's own reader stops at a return in a
# function
export SYNTH_HDL_FRONTEND = slang

# Write under build/
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# Size the block
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# Repair at both ends of the channel's range. ss at 1.60 V and 100 C and ff
# at 1.95 V and -40 C lie outside 1.71 to 1.89 V and 0 to 70 C on each side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Run on one thread
export NUM_CORES = 1

# Skip the IR drop analysis
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
