set size(leaf_pfet.l) 0.16
