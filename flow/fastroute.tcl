# Global routing layers of every level

# Derate every layer by a quarter, as the kit does, and M2 by the level's own M2_ADJUSTMENT
# The detailed router's first pass left most of its violations on M2, end-of-line keep-outs and
# shorts between signal wires beside the cells' M1 pins, and the global router had put most of
# the long wires there. With less of M2 to give, it takes them onto M4 and M6, and M2 stays for
# the pins' access.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 $::env(M2_ADJUSTMENT)

# Clocks from M4 up, as the kit has them
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
