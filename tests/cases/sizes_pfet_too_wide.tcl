set size(leaf_pfet.w) 100.01
