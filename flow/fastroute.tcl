# Global routing layers

# Keep most of Metal2 for pin access, so that long vertical runs go to
# Metal4. At 0.3 they crowd the pin columns and the detailed router spends
# its first iterations on Metal2 shorts there.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.85
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
