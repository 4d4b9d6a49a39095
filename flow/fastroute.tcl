# Global-route setup for nyatank_search (with nyatank_ctrl) on ihp-sg13g2 (FASTROUTE_TCL in
# flow/config.mk): 30% of each routing layer's capacity held back (the
# platform's file holds back 5%), so the detailed router meets less congestion.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
