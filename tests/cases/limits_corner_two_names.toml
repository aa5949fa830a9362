# A limits file whose second corner block gives two names
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"

[[corner]]
name = "ss"
name = "ff"
