# Global routing settings

# Layer adjustment
# 0.3 in place of the platform's 0.05 leaves the detailed router room and cut its time to a third.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Signal layers
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
