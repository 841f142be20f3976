# adc_control through the stock ORFS flow on ihp-sg13g2
export DESIGN_NAME = adc_control
export DESIGN_NICKNAME = adc_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAVCYC_ROOT)/rtl/adc_control.sv
export SDC_FILE = $(SAVCYC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# both extreme corners repaired, kit Liberty
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 holds on the clock net too, so leaf clusters stay at 8 sinks and
# the root gets buffers every 50 um. CLK runs at 256 kHz at most, so small buffers are enough,
# where the tree builder would put a buf_16 at every leaf.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# The platform's tracks are off the cells' grid (sites of 0.48 um, rows of 9 x 0.42 um).
export MAKE_TRACKS = $(SAVCYC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAVCYC_ROOT)/flow/fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
