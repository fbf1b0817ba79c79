# Global routing layers and capacity

# Leave M2 to the pin-access vias
# M2 carries the landing of every V1 from the cells' M1 pins, and routes
# through the cells on M2 met those landings tip to tip.
set_global_routing_layer_adjustment M2 0.5
set_global_routing_layer_adjustment M3-$::env(MAX_ROUTING_LAYER) 0.25

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
