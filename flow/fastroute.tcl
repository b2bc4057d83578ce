# ----------------------------------------------------------------------------
# fastroute.tcl : global routing layers and capacity
# ----------------------------------------------------------------------------
# Every cell pin is reached through a Via1 pad on Metal2, which the global
# router does not count. Most of Metal2 is held back for those pads, so the
# long vertical runs go to Metal4 and the detailed router meets fewer shorts.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
