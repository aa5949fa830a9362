# load width between the kit's res_high_po widths
set size(leaf_rload.w) 1.0
