# Global routing layers

# The cells' pins are on li1 and reach their wires through vias that land on met1, so near the cells
# met1 and met2 have fewer free tracks than global routing counts. Taking off more of their capacity
# than the platform's 0.2 moves wires up to met3 and met4, and detailed routing starts with fewer
# shorts.
set_global_routing_layer_adjustment met1 $::env(DAECAL_MET1_ADJUSTMENT)
set_global_routing_layer_adjustment met2 $::env(DAECAL_MET2_ADJUSTMENT)
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
