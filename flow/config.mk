# Sequencer on the IHP SG13G2 stock flow

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/sequencer.sdc

# Map for area, because the column path passes no gate (flip-flop to col_in,
# col_mac to flip-flop) and speed mapping gave no shorter period
export ABC_AREA = 1

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Drive the ports from the flip-flops themselves, because a port buffer adds
# its delay to the launch of col_in and to the capture of col_mac
export DONT_BUFFER_PORTS = 1

# Floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8, from buf_16 cells. The
# fast corner's capture binds the period together with the slow corner's
# launch, and the tree's latency adds more to the one than it takes from the
# other, so the fastest tree gives the shortest period.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_16

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill without decap cells, which leak in standby
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
