# rx_ctrl through the kit's stock OpenROAD-flow-scripts (ORFS at $FLOW_HOME, platform ihp-sg13g2).
# Read by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, which flow/flow.py runs from the
# project's root with WORK_HOME=build/flow (results, logs, reports and objects under build/flow/).
# Nothing of ORFS is copied or edited: every setting below is an ORFS variable given its value here,
# except FLOW_DIR, PROJECT_DIR and RX_CTRL_SDC, which are this file's own names.
# Paths count from this file's own folder (the last makefile read when this line is parsed), so a copy
# of the project runs the same.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = rx_ctrl
export PLATFORM    = ihp-sg13g2

# SystemVerilog: ORFS's synthesis reads the sources with Yosys's read_slang when SYNTH_HDL_FRONTEND is
# "slang" (scripts/synth_preamble.tcl of ORFS); read_slang is built into the flow's Yosys, so no plug-in
# flag (YOSYS_FLAGS -m slang) is needed. Every rtl/*.sv, rx_ctrl.sv the top.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)/rx_ctrl.sdc

# ABC's target period: the ckw period (10.666 ns, formerly the ckd period 5333 ps), given here so that
# ORFS does not pick a number out of the SDC's comments. Nearly all of rx_ctrl's registers are on ckw;
# on ckd are only the 2:1 deserialiser's (rtl/rx_deser.sv: ckw_hi on the falling edge of ckd, d0 e0 r0
# and the pair register pd pe pr pv on the rising edge; 62 flip-flops) and the ckd reset synchroniser
# u_rsd, with no logic between them but the pair register's load enable, so the ckd period asks nothing
# of ABC. Their paths (the half-period one from ckw_hi and the crossings to and from ckw included) are
# timed and repaired at both corners like all others. The flow's ABC script (abc_speed) uses the
# period only for buffering and sizing: the synthesised netlist was the same at either period (14,122
# cells, 174,833 um2; bench `flow`, 2026-12-20), so this changes no figure and no run time.
export ABC_CLOCK_PERIOD_IN_PS = 10666

# Both corners timed and repaired in one run: the platform's slow (1.08 V, 125 C) and fast (1.32 V,
# -40 C) sg13g2_stdcell Liberty. Without CORNERS the stock flow repairs the typical corner only.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: a small block, no macros. Utilisation and density leave room for hold buffers and the
# clock tree; pins are placed by the flow's I/O placer.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.62
# One site (0.48 um) of padding on each side of every cell, in global and in detailed placement (and in
# the legalisations of CTS and global route), so that no two cells abut. The router's pin access
# (run twice: before global route and again in detailed route) fits the access vias of every row of
# abutting cells together, and on rx_ctrl's 6,672 such rows that took 206 s and 195 s of wall time;
# with no cell abutting, 21 s and 19 s. The detailed router's first pass then also ran in about half
# the time with a third fewer violations (3,559 instead of 5,232). The padding costs wire (global route
# 712 mm instead of 627 mm) and fits within the utilisation and density above (56 % with padding).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global-route layer
# adjustment of 0.3: the platform's own tracks miss the cells' grid, and routing then takes about three
# times as long on this machine (the flow's traps for ihp-sg13g2, `signoff help closing`). Metal2 gets
# an adjustment of 0.8 (flow/fastroute.tcl, where the reason is): that moves the vertical wire to Metal4.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: the Liberty's fanout limit of 8 binds the tree too, so leaf clusters of at most 8 sinks
# and buffers every 100 um towards the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair: port budgets count from the clocks' mean arrival at the registers (flow/rx_ctrl.sdc),
# which exists only once the tree is built. The stock repair after CTS is skipped, and flow/post_cts.tcl
# sources the SDC again on the built tree, then repairs setup and hold and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(FLOW_DIR)/post_cts.tcl
export RX_CTRL_SDC     = $(FLOW_DIR)/rx_ctrl.sdc
# Margins over zero for the repair, so that the final extraction's slack stays at or above zero.
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10

# Final step: after ORFS's own report, flow/final_corners.tcl writes the worst setup and hold slack of
# each corner on its own (reports/.../6_corner_slack.rpt), read by flow/flow.py.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl

# Fill cells without the platform's decap cells: the flow's trap for ihp-sg13g2.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed of the detailed router and a fixed thread count: the same inputs give the same layout.
# Four threads: two runs of the bench alone (`build/venv/bin/python flow/flow.py`, 2026-12-20, beside
# other simulations) took 925 and 1,131 s of wall time and 36.3 and 43.1 CPU minutes (user + system;
# the first's detailed route 7.2 minutes of wall, 23.0 of CPU), against 1,800 s of wall and 48.8 CPU
# minutes at 2 threads in the CI run of 4ff58de (a loaded machine). The two runs' 6_final.def,
# 6_final.v and 5_route.odb were byte for byte the same, and every figure the bench prints (slacks,
# violations, cells, core area) was that of the 2-thread runs.
export OR_SEED   = 42
export NUM_CORES = 4
