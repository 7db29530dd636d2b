# Most of met1 and met2 is left to pin access and the rails, and signals move up to met3 and met4, which the
# platform's even 20% left almost empty. The detailed router then needs about half the iterations.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.6
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
