ENCODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ENCODER_FLOW)/../rtl/encoder.sv
export SDC_FILE = $(ENCODER_FLOW)/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow repairs both corners, not only the typical one that synthesis maps to
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# the power ring needs a core of 100 um or more, 20 um inside the die; the logic itself takes under 2000 um2.
# The core is on the site grid (0.48 um) and the rows (3.78 um), so that it is not snapped below 100 um.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 um x, 0.42 um y) in place of the platform's
export MAKE_TRACKS = $(ENCODER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(ENCODER_FLOW)/fastroute.tcl

# no decap cells: the fill goes in after detailed routing, and sign-off's notes for this kit leave decaps out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads and a fixed seed: the figures repeat from run to run, and CI has few cores
export NUM_CORES = 2
export OR_SEED = 1
