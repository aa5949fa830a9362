unset size(yneg.cs_units)
