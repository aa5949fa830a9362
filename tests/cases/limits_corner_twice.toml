# A limits file with two corners of one name
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"

[[corner]]
name = "tt"
