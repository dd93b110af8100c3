# Global routing of the controller's run (FASTROUTE_TCL): signals on Metal2 to Metal5, each layer's
# capacity reduced by 0.3 (the platform's file takes 0.05), so that global routing leaves the
# detailed router room on the 0.48/0.42 tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
