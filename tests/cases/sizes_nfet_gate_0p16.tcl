# switch and M3 gate just over the kit minimum
set size(leaf_nfet.l) 0.16
