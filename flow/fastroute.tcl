# Global routes are kept mostly off met1, which is left to pin access. At an
# adjustment of 0.5 the global router filled met1 to two thirds and the
# detailed router still had about 830 violations after its third pass. At 0.8
# horizontal routes move to met3 and about 250 remain there.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
