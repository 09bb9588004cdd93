# OpenROAD-flow-scripts configuration of the clock-ready counter (rtl/clk_ready.sv) on the kit's
# stock platform ihp-sg13g2. Run by flow/run.sh (which then runs DRC and STA itself):
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file, absolute> WORK_HOME=<build folder> finish
# Nothing of ORFS is copied here. The settings below follow the ihp-sg13g2 traps of
# `signoff help closing`; the failures met are in the design notes, "clk_ready flow".
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = clk_ready
export DESIGN_NICKNAME = clk_ready
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/clk_ready.sv
export SDC_FILE        = $(FLOW_DIR)/clk_ready.sdc
# SystemVerilog (int parameters, logic, always_ff, $clog2): read with yosys-slang, as the logic
# bench does.
export SYNTH_HDL_FRONTEND = slang

# Both sign-off corners in every step, so the flow repairs slow setup and fast hold at once.
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# About 25 cells (some 700 um^2), but the platform's power grid sets the size: its TopMetal1/2
# straps (2.2 um, pitch 75.6 um, offset 13.6 um) need a core wider than 53.6 um, and its ring
# needs the platform's 17.5 um margin around the core.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler only: the platform's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread a tool, as every bench of the project (the machine is shared; CPU is budgeted).
export NUM_CORES = 1

# Tracks on the cells' grid (flow/make_tracks.tcl): the router's pin access took most of its time.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
