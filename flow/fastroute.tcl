# Global routing layers and capacity
# The layers are derated by 30% instead of the platform's 5%, which leaves the
# detailed router room on the cells' tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
