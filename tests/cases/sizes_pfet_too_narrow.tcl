set size(leaf_pfet.w) 0.41
