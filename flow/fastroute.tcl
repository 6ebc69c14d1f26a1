# =============================================================================
# fastroute.tcl    Global routing layers and capacity of the logic
# =============================================================================

# Half of each layer's tracks are kept back, against the platform's quarter,
# so the global routes leave the detailed router room on M2 and M3.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.5
set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
