FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lock_detect
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/lock_detect.sv)
export SDC_FILE = $(FLOW_FOLDER)/lock_detect.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
