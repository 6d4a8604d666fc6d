# Sequencer flow configuration

export DESIGN_NAME = seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE      = $(FLOW_DIR)/seq.sdc
# yosys reads the SystemVerilog with its built-in slang front end
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# time and repair at both extremes, not only at the typical Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and the router's layer adjustment
export MAKE_TRACKS  = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
