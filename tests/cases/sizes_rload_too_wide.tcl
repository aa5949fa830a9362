# load width just past the widest res_high_po
set size(leaf_rload.w) 5.74
