# POST_CTS_TCL of rx_ctrl's flow (flow/config.mk): runs in ORFS's CTS step once the tree is built.
# The SDC's port budgets count from the clocks' mean arrival at the registers, which only a built tree
# has; ORFS has unset SDC_FILE by this step, so the SDC comes under the name RX_CTRL_SDC. With
# SKIP_CTS_REPAIR_TIMING = 1 the stock repair is skipped, and this one runs after the SDC is read again:
# setup and hold at both corners (CORNERS = slow fast), with SETUP/HOLD_SLACK_MARGIN, then legalisation.
set ::clock_tree_built 1
source $::env(RX_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
