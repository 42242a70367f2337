# Metal2 and Metal3 are held back so that long vertical wires go to Metal4, because Metal2 wires
# over the pins' Via1 landings left 2,903 violations after the router's first pass
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.7
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
