# Calibration logic on the stock flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM = ihp-sg13g2

# Sources, with the kit's clock gate in place of the latch model
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SYNTHESIS
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_logic.sv \
  $(PROJECT_DIR)/rtl/cal_clock_gate.sv \
  $(PROJECT_DIR)/rtl/cal_sync.sv \
  $(PROJECT_DIR)/rtl/cal_reset_sync.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
