# Global routing of rx_ctrl (ORFS FASTROUTE_TCL, flow/config.mk; sourced in the floorplan step, kept in
# the database): signal routing on the platform's layers (MIN_ROUTING_LAYER to MAX_ROUTING_LAYER, Metal2
# to Metal5) with a capacity adjustment of 0.3 (the platform's own script sets 0.05); with the tracks
# of flow/make_tracks.tcl it routes in about a third of the time (the flow's trap for ihp-sg13g2 in
# `signoff help closing`).
# Metal2, the first layer above the cells' Metal1 pins, gets 0.8: it carries every via onto a pin, and
# with 0.3 the global route gave it the most wire of all layers (35 % of its capacity, Metal4 4 %), where
# the detailed router's first pass then found most of its shorts and spacing errors and needed four
# more. With 0.8 the vertical wire moves to Metal4 (Metal2 120 mm, Metal4 128 mm in the first pass)
# and the router's first pass leaves 2,534 violations instead of 3,559 (with the cell padding of
# flow/config.mk in both), Metal2 shorts 178 instead of 880, and takes half the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
