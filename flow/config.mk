# calibration_sar through the stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = calibration_sar
export DESIGN_NICKNAME = calibration_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DRIVER28_ROOT)/rtl/calibration_sar.sv
export SDC_FILE = $(DRIVER28_ROOT)/flow/calibration_sar.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# The platform's power grid needs a core about 55 um wide for its TopMetal straps, so the core is
# far larger than the 800 um2 of cells.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 25 25 105 105
export PLACE_DENSITY = 0.6

# Liberty limits every output, the clock tree's too, to a fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
