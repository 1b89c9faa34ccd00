# met1 also carries the rails and most pin access, so global routing gets less of it. At the
# stock 0.2 the detailed router began with about 2,000 violations, most of them met1 shorts.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
