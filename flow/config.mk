# pdctl on the ihp-sg13g2 platform of the OpenROAD flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = pdctl
export DESIGN_NICKNAME = pdctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/pdctl.sv)
export SDC_FILE = $(FLOW_DIR)/pdctl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, repaired and timed together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The core must hold the platform's TopMetal1 straps (13.6 um offset, 40 um of straps)
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cells' grid, so they are redrawn
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The outputs drive the analog side's inverters from their own gates, which saves clk_en the
# port buffer's 80 ps
export DONT_BUFFER_PORTS = 1

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# No decap cells in the filler
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
