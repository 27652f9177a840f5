FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = neebal_dual_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../../rtl/neebal_cal.sv $(FLOW_DIR)/../../rtl/neebal_dual_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow unsets SDC_FILE before clock tree synthesis, so cts.tcl reads the constraints under this name
export CONSTRAINT_FILE = $(SDC_FILE)

# corners
# the logic supply is 1.08 to 1.32 V, so the kit's own slow and fast Liberty replace the platform's copies
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
# about twice the single search's cells in a core of 80.64 um square, on the cells' grid, with the
# platform's margin for the power ring
export DIE_AREA = 0 0 116.16 118.44
export CORE_AREA = 17.76 18.9 98.4 99.54
export PLACE_DENSITY = 0.7

# pins on the top and bottom edges, as for the single search, where the rows' rails do not meet the ring
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# tracks on the cells' grid, and global routing without the platform's script
export MAKE_TRACKS = $(FLOW_DIR)/../tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair once the tree is built, in cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/../cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# fill without decoupling cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
