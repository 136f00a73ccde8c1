# config.mk: alnorm_ctrl (rtl/alnorm_ctrl.sv), the Alnorm TIA's test-mode logic, through the kit's
# stock OpenROAD flow (ORFS, platform ihp-sg13g2, sg13g2 cells at 1.2 V). flow/run.sh passes it
# as DESIGN_CONFIG, with WORK_HOME in the project's build folder (nothing is written in FLOW_HOME)
# and two threads. The settings below are the kit's traps between a stock flow and sign-off.
ALNORM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ALNORM_ROOT := $(abspath $(ALNORM_FLOW)/..)

export DESIGN_NAME     = alnorm_ctrl
export DESIGN_NICKNAME = alnorm_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ALNORM_ROOT)/rtl/alnorm_ctrl.sv
# SystemVerilog (enum, casts, always_ff): yosys's slang front end
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALNORM_FLOW)/constraint.sdc
# ORFS unsets SDC_FILE before the clock tree step; post_cts.tcl reads the SDC by this name
export ALNORM_SDC = $(ALNORM_FLOW)/constraint.sdc
# ABC maps for area: the tester's 1 us clock period, in ps (the SDC's own is in ns)
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# The flow repairs every corner it is given: the slow (1.08 V, 125 C) and the fast (1.32 V,
# -40 C) Liberty that the platform ships (its SLOW_LIB_FILES and FAST_LIB_FILES).
export CORNERS = slow fast
# hold repaired to 0.1 ns beyond zero: the flow's last slack lands within tens of ps of a fresh
# extraction's
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: synthesis gives 147 cells (22 flip-flops, 2324 um2); they take 40 % of the core, and
# the platform's margin round it keeps its power ring.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(ALNORM_FLOW)/tracks.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too (leaves of 8 at most); the root
# buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the repair after the tree runs in post_cts.tcl, with port delays from the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ALNORM_FLOW)/post_cts.tcl

# Routing: layer adjustment 0.3 (fastroute.tcl); fillers without decap cells.
export FASTROUTE_TCL = $(ALNORM_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
