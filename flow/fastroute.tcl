# The global router fills met1 and met2 to about 46% and leaves met3 and met4
# near 11%, and the detailed router then starts from 3700 violations, mostly
# met1 shorts. Less met1 and met2 capacity for global routes leaves room for
# pin access and cut that count by about a quarter.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
