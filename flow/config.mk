FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The platform's TopMetal straps need a core about 90 um wide: at 40 % utilisation pdn stops
# with PDN-0185.
export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.5

# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only: the kit's decap cells are left out, as signoff's closing notes for the kit advise
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
