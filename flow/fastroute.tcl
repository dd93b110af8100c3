# ==================================================================================================
# flow/fastroute.tcl
# Global routing layers and capacity of the controller
# ==================================================================================================
# Reduce each layer's capacity by 0.3 (the platform takes 0.05), because the detailed router needs
# the room on the 0.48/0.42 tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
