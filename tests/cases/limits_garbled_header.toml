# A limits file whose second corner header lost a bracket
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"

[[corner]
name = "ss"
