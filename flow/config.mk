TISANE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TISANE_ROOT := $(abspath $(TISANE_FLOW)/..)

export DESIGN_NAME = sram_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TISANE_ROOT)/rtl/sram_ctrl.sv
export SDC_FILE = $(TISANE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The core is larger than the cells need because the platform's power grid puts its
# first TopMetal stripes 13.6 um into the core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# corners
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The kit's Liberty limits fanout to 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(TISANE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TISANE_FLOW)/fastroute.tcl

# filler without decap cells, which leave violations when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
