# =============================================================================
# fastroute.tcl  Global routing layers and capacity
# =============================================================================

# With the cells' own track grid and 0.3 of each layer held back, routing on
# this kit took a third of the time of the platform's settings.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
