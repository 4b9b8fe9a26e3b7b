# weavosc_ctrl on the kit's stock OpenROAD flow (flow/run.sh)
export DESIGN_NAME = weavosc_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/weavosc_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/weavosc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, the platform's slow and fast Liberty
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# 7300 um2 of cells once placed: a core 123 um square inside the stock rings
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# the Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and global routing on 70% of each layer: routing
# took a third of the time (signoff help closing, ihp-sg13g2)
export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fillers only, no decap cells after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
