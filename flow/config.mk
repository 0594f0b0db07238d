# mode_ctrl flow settings
export DESIGN_NAME = mode_ctrl
export PLATFORM    = ihp-sg13g2

CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(CONFIG_DIR)/../rtl/mode_ctrl.sv
export SDC_FILE      = $(CONFIG_DIR)/mode_ctrl.sdc

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cell grid
export MAKE_TRACKS   = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
