export LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(LOGIC_FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# CORNERS
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# A site each side of every cell: detailed routing took 388 s of CPU instead of 671 (pin access 35 s, not 91)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(LOGIC_FLOW_DIR)/keep_clock_buffer.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too: at 100 um between buffers clk_byte's root drove 16
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FINISH
# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# metal density fill
export USE_FILL = 1
export POST_FINAL_REPORT_TCL = $(LOGIC_FLOW_DIR)/corner_reports.tcl
