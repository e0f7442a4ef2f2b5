# Global routing layers

# The cells' pins are on li1 and reach their wires through vias that land on met1, so near the
# cells met1 and met2 have fewer free tracks than global routing counts. Taking 80% of met1's
# capacity and 50% of met2's, rather than the platform's 20%, moves wires up to met3 to met5, and
# detailed routing starts with about 700 violations rather than 1,600.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
