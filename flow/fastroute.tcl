# ============================================================================
# fastroute.tcl
# Global routing layers and capacity
# ============================================================================

# Metal2 and Metal3 carry every pin access and the short wiring between
# cells, so the global router sees only 25 and 30 % of their tracks and moves
# the longer wires up to Metal4 and Metal5. With 0.3 on every layer it left
# Metal4 and Metal5 under 4 % used, and the detailed router started from
# 1352 violations, 1160 of them on Metal2.
set_global_routing_layer_adjustment Metal2 0.75
set_global_routing_layer_adjustment Metal3 0.70
set_global_routing_layer_adjustment Metal4 0.30
set_global_routing_layer_adjustment Metal5 0.30
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
