set size(leaf_pfet.w) 100
set size(leaf_mim.w) 30
set size(leaf_rbias.l) 100
set size(leaf_pfet_long.l) 0.35
set size(yneg.cc_units) 1
set size(yneg.m4_units) 2
