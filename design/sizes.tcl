# Device sizes of every cell, in um and unit counts

# leaf units
set size(leaf_nfet.w)       2.0
set size(leaf_nfet.l)       0.15
set size(leaf_pfet.w)       4.0
set size(leaf_pfet.l)       0.15
set size(leaf_pfet_long.w)  4.0
set size(leaf_pfet_long.l)  0.5
set size(leaf_nfet_long.w)  4.0
set size(leaf_nfet_long.l)  0.5
set size(leaf_mim.w)        8.0
set size(leaf_mim.l)        8.0
set size(leaf_rbias.w)      0.35
set size(leaf_rbias.l)      13.5
set size(leaf_rload.w)      1.41
set size(leaf_rload.l)      5.75

# negative-impedance cell, unit counts per side, dummies at each end of a row
set size(yneg.m4_units)     12
set size(yneg.m5_units)     32
set size(yneg.cs_units)     8
set size(yneg.cc_units)     4
set size(yneg.rg_segments)  1
set size(yneg.m4_rows)      1
set size(yneg.m5_rows)      2
set size(yneg.dummies)      2

# Gilbert core, unit counts per device, dummies at each end of a row
set size(core.sw_units)     16
set size(core.m3_units)     36
set size(core.load_segments) 6
set size(core.sw_rows)      1
set size(core.m3_rows)      2
set size(core.dummies)      2

# top cell: leaf_rbias segments from each bias pin to each gate it biases
set size(mixer.bias_segments) 1
