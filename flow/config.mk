RX_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = rx_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(RX_CTRL_FLOW)/../rtl/rx_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RX_CTRL_FLOW)/rx_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export RX_CTRL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring takes 16.5 um outside the core, and its TopMetal stripes
# (75.6 um pitch, 13.6 um offset) need a core of 100 um or more. The core is 210 sites
# by 27 rows, on the site grid so that the floorplan does not shrink it.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(RX_CTRL_FLOW)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock net too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RX_CTRL_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(RX_CTRL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
