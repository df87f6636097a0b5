# Global routing layers

# Hold back 30 % of each layer's tracks in global routing, against the
# platform's 5 %, so that the detailed router meets fewer crowded spots.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
