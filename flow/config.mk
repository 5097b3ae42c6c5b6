# Sequencer through the stock flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = tdc_seq
export DESIGN_NICKNAME = tdc_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tdc_seq.sv
# Two banks, as shipped
export VERILOG_TOP_PARAMS = BANKS 2
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# Keep every tree buffer within the Liberty fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
