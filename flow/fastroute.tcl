# ----------------------------------------------------------------------------
# fastroute.tcl : global routing layers and adjustment
# ----------------------------------------------------------------------------

# Three tenths of every layer's capacity are held back, so that detailed
# routing converges in a few passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
