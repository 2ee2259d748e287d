# Every cell pin is reached through Metal2, so the global router keeps most of Metal2 and Metal3 free and sends the
# long runs up to Metal4 and Metal5. Detailed routing then starts with half the violations and takes a third of the
# CPU time (doc/notes/flow-cpu.md).
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.65
set_global_routing_layer_adjustment Metal4 0.0
set_global_routing_layer_adjustment Metal5 0.0
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
