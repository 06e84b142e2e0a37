# Sequencer on the stock sky130hd flow, run by rtl/flow.sh
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/rtl/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners, not at the platform's typical view alone. The slow view is ss at
# 1.60 V, just under the control rail's 1.62 V, and the fast view ff at 1.95 V. Both are the
# -40 C views, which gave less slack here than the 100 C ones.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small fixed floorplan that still takes two straps of each upper grid layer
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# conb_1 beside some cells breaks npc.2, so the tie cell is padded at each legalisation
export PRE_GLOBAL_PLACE_TCL = $(SEQUENCER_ROOT)/rtl/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_ROOT)/rtl/flow/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_ROOT)/rtl/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_ROOT)/rtl/flow/padding.tcl

# Count of unrouted nets for rtl/flow.sh
export POST_DETAIL_ROUTE_TCL = $(SEQUENCER_ROOT)/rtl/flow/unrouted.tcl
