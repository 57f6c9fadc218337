# Global routing of rx_ctrl (ORFS FASTROUTE_TCL, flow/config.mk): signal routing on the platform's
# layers (MIN_ROUTING_LAYER to MAX_ROUTING_LAYER, Metal2 to Metal5) with a capacity adjustment of 0.3
# (the platform's own script sets 0.05); with the tracks of flow/make_tracks.tcl it routes in about a
# third of the time (the flow's trap for ihp-sg13g2 in `signoff help closing`).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
