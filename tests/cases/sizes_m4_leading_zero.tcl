set size(yneg.m4_units) 010
