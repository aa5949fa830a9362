set size(leaf_rbias.l) 100.01
