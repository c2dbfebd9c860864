set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
# met1 keeps a fifth of its tracks for the global router, so that long runs go to met3, because the
# cells' pins and rails crowd met1 and its shorts had set the detailed router's time
set_global_routing_layer_adjustment met1 $::env(SAPSYN_MET1_ADJUSTMENT)

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
