# bafsc_cal flow settings

BAFSC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = bafsc_cal
export DESIGN_NICKNAME = bafsc_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(BAFSC_FLOW)/../rtl/bafsc_cal.sv)
export SDC_FILE = $(BAFSC_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um and 20 um between core and die edge.
# The core corners sit on the 0.48 um site grid and the 3.78 um row grid.
export DIE_AREA = 0 0 151.2 151.2
export CORE_AREA = 20.16 22.68 131.04 128.52
export MAKE_TRACKS = $(BAFSC_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(BAFSC_FLOW)/fastroute.tcl
export OR_SEED = 1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
