# Drytwin control logic in the stock flow, platform sg13g2
DRYTWIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DRYTWIN_RTL  := $(abspath $(DRYTWIN_FLOW)/../rtl)

export DESIGN_NAME     = drytwin_ctrl
export DESIGN_NICKNAME = drytwin_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DRYTWIN_RTL)/drytwin_ctrl.sv $(DRYTWIN_RTL)/drytwin_sar.sv $(DRYTWIN_RTL)/drytwin_lfsr.sv
export SDC_FILE      = $(DRYTWIN_FLOW)/drytwin_ctrl.sdc
export DRYTWIN_SDC   = $(SDC_FILE)

# The decision's gate ahead of each DAC move flop stays a module of its own,
# or synthesis merges dec into the deeper cone of the flop's hold term.
export SYNTH_KEEP_MODULES = drytwin_move

# Floorplan
#
# Ports stay unbuffered. An input buffer would take half of the time that a
# decision has before its register, and an output buffer narrows the output
# window that is left for the registers' own clock skew.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(DRYTWIN_FLOW)/tracks.tcl

# Both Liberty corners in every repair
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Clock tree
#
# Liberty's fanout limit of 8 holds on the tree too, so leaves take at most
# 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DRYTWIN_FLOW)/post_cts.tcl

# Clock skew of the port registers (post_cts.tcl)
#
# Each register that takes dec or drives an output starts with the first cell
# and keeps whichever cell of the ladder centres it best in its window. The
# margin (ns) is kept on the maximum checks for the routes still to come.
export DRYTWIN_SKEW_LADDER  = sg13g2_dlygate4sd1_1 sg13g2_buf_1 sg13g2_buf_4 sg13g2_dlygate4sd2_1
export DRYTWIN_ROUTE_MARGIN = 0.0

# Routing
#
# The stock layer adjustment comes from ROUTING_LAYER_ADJUSTMENT once the
# platform's own FastRoute script is left out.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
