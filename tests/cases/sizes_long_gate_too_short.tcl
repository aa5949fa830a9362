set size(leaf_pfet_long.l) 0.349
