# fastroute.tcl (FASTROUTE_TCL): the global router's layers, Metal2..Metal5 as the platform's,
# with a layer adjustment of 0.3 in place of the platform's 0.05: on this kit, with tracks on
# the cells' grid (tracks.tcl), detailed routing then takes about a third of the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
