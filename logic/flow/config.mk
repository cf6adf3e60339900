export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export SEQUENCER_FLOW = $(realpath $(dir $(DESIGN_CONFIG)))
export SEQUENCER_LOGIC = $(realpath $(SEQUENCER_FLOW)/..)

export VERILOG_FILES = $(SEQUENCER_LOGIC)/sequencer.sv
export VERILOG_INCLUDE_DIRS = $(SEQUENCER_LOGIC)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# both corners, so repair sees the slow setup and the fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_8
export PRE_FLOORPLAN_TCL = $(SEQUENCER_FLOW)/preserve.tcl

# a compact core keeps the enables' wires short, and their lengths set most of the skew
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.75

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, which cut routing time to about a third
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
