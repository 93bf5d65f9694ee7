# SAR logic on ihp-sg13g2

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

# VERILOG_FILES, FLOW_DIR and NUM_CORES come from run_flow.sh
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core grows with the logic. The power ring needs a core of 100 um or more, which the
# control alone reaches at this utilization, and a margin of 20 um to the die's edge.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill with plain fillers, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
