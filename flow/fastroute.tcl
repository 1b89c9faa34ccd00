# met1 also carries the rails and most pin access, so global routing keeps a tenth of it. With
# more met1 in the guides the detailed router began with 1,200 to 2,000 violations, mostly met1
# shorts, and its long met1 runs on partial nets broke antenna rules that the global router's
# check had passed.
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
