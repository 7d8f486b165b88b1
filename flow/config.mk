# Drytwin control logic in the stock flow, platform sg13g2
DRYTWIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DRYTWIN_RTL  := $(abspath $(DRYTWIN_FLOW)/../rtl)

export DESIGN_NAME     = drytwin_ctrl
export DESIGN_NICKNAME = drytwin_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DRYTWIN_RTL)/drytwin_ctrl.sv $(DRYTWIN_RTL)/drytwin_sar.sv $(DRYTWIN_RTL)/drytwin_lfsr.sv
export SDC_FILE      = $(DRYTWIN_FLOW)/drytwin_ctrl.sdc

# The decision's gate ahead of each DAC move flop stays a module of its own,
# or synthesis merges dec into the deeper cone of the flop's hold term.
export SYNTH_KEEP_MODULES = drytwin_move

# Floorplan
#
# Ports stay unbuffered. An input buffer would sit in every decision's path to
# its move flops, and the outputs meet their windows without one.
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

# Routing
#
# The stock layer adjustment comes from ROUTING_LAYER_ADJUSTMENT once the
# platform's own FastRoute script is left out.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
