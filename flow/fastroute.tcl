# ------------------------------------------------------------------------------------------------------------------
# fastroute.tcl   global routing's layers, met1 mostly held back
# ------------------------------------------------------------------------------------------------------------------
# Hold back 85 % of met1: every li1 pin's access via lands on met1, so each global wire left there collides with pin
# access in detailed routing. At 60 % met1 still took 70 % of its share, the first pass left 3,037 violations and
# routing took 27.4 CPU-minutes; at 85 % the first pass leaves 2,161 and routing 16.4 (docs/design-notes.md).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.85
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
