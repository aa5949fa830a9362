set size(yneg.cc_units) 0
