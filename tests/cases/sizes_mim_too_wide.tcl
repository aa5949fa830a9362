set size(leaf_mim.w) 30.01
