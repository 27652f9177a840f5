DUAL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(DUAL_DIR)/../config.mk

export DESIGN_NAME = neebal_dual_cal
export VERILOG_FILES = $(FLOW_DIR)/../rtl/neebal_cal.sv $(FLOW_DIR)/../rtl/neebal_dual_cal.sv
export SDC_FILE = $(DUAL_DIR)/constraint.sdc

# about twice the single search's cells in a core of 80.64 um square, on the cells' grid, with the
# platform's margin for the power ring
export DIE_AREA = 0 0 116.16 118.44
export CORE_AREA = 17.76 18.9 98.4 99.54
