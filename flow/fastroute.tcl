# Global routing's layers and capacities for yl_ctrl (flow/config.mk, FASTROUTE_TCL): the platform's own file
# (platforms/sky130hd/fastroute.tcl: 20 % of every layer's tracks held back, clocks from met3) with more of met1
# held back. met1 carries the rails and the access vias to every cell's li1 pins; on the platform's capacities
# global routing put 18,300 of its 41,300 demand units on met1 (met3: 1,500), and the detailed router's first pass
# left 3,619 violations, 1,648 of them met1 shorts. With 60 % of met1 held back it moves horizontal wires to met3
# (met1 14,000, met3 5,700; 1.5 % more wire) and the first pass leaves 2,451, 735 of them on met1.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.6
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
