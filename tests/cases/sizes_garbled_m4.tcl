set size(yneg.m4_units) twelve
