# Global routing layers

# Keep most of Metal2 for pin access, so that long vertical runs go up to Metal4
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
