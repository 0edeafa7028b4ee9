# Less metal 1 for the global router than the platform's 20 %, so the first detailed iterations start with
# fewer shorts at the pins
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
