# M3 pair count that is not even
set size(core.m3_units) 35
