set size(yneg.cs_units) 0x8
