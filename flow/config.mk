export DESIGN_NAME     = conversion_loop
export DESIGN_NICKNAME = conversion_loop
export PLATFORM        = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc

# both corners repaired, from the kit's own Liberty; synthesis maps at the slow one
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# on a block this small the placer's threads spin: eight of them cost four times the CPU of two
export NUM_CORES = 2

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# with the platform's margin of 17.5 um the outer ring's via stacks come within 0.2 um of the pins
# on Metal3 at the die's edge, which the detailed router can take minutes to leave
export CORE_MARGIN = 20

# the kit's fanout limit of 8 holds on the clock tree too; the references get no tree, since
# they are data to the direction flip-flop as well as the clock of the monitor's watchdogs, and a
# tree would add its buffers to the reference phase. The tree is built from buf_2: with the
# platform's buf_8 the tree on cco_clk took 0.31 mW, more than the channel's power limit leaves
# beside the counter's 25 flip-flops
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -clk_nets {cco_clk drive} -buf_list sg13g2_buf_2 -root_buf sg13g2_buf_2

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# tracks on the cells' grid, and a lighter layer adjustment, route in a third of the time
export MAKE_TRACKS   = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# decap cells left out of the fill, so the filled rows stay clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
