# Global routing layers of dq_logic on sky130hd
# met1 carries the cells' rails and pin access, and with the platform's even 20 % the global
# router left half of all wire there, which the detailed router then spent most of its time
# untangling. Less met1 and met2 send the longer wires up to met3 and met4.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
