# A limits file that names a kit only inside a corner block
kind = "analog"

[[corner]]
name = "tt"
kit = "sky130"
