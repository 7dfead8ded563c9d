# dactyl_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $(FLOW_HOME),
# platform ihp-sg13g2). flow/run.sh runs it in a work folder outside the sources and sets
# DACTYL_ROOT to the project's root; nothing here is written into the repository.
export DESIGN_NAME     = dactyl_ctrl
export DESIGN_NICKNAME = dactyl_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DACTYL_ROOT)/rtl/dactyl_ctrl.sv
export SDC_FILE      = $(DACTYL_ROOT)/flow/constraints.sdc
# rtl/synth_ctrl.tcl reads the RTL with read_slang too (always_latch, logic)
export SYNTH_HDL_FRONTEND = slang

# The control instantiates the kit's latch clock gate by name (u_wgate, u_rgate); the platform lists
# sg13g2_lgcp_1 as dont-use, which stops the resizer from choosing it, not from keeping ours.

# Two corners, the slow and fast Liberty, so that repair sees both (signoff help closing); the
# platform's SLOW_LIB_FILES and FAST_LIB_FILES (1.08 V 125 C and 1.32 V -40 C) are the kit's.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
# The flow's repair reports "unable to repair all setup violations": it counts the input latches'
# D pins, whose slack OpenSTA sets to 0 while they borrow (flow/constraints.sdc); flow/sta.tcl
# reports the margin they have left instead.

# 29 cells from synthesis (85 with the port and clock-tree buffers that the flow adds): a
# 100 um core, the smallest that the platform's power ring fits comfortably (ring 4.5 um off the
# core, two 5 um straps 2 um apart), 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Liberty's fanout limit of 8 binds the clock tree too (LOPEN drives 22 latches)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, and a lighter layer adjustment (signoff help closing)
export MAKE_TRACKS   = $(DACTYL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DACTYL_ROOT)/flow/fastroute.tcl

# Fill without decap cells (decaps break rule M1.b in the kit's deck)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 7
