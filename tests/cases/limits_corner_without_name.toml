# A limits file whose second corner lost its name; the next block's name must
# not be taken for it
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
process = "ss"
vdd = 1.8

[[spec]]
name = "conversion_gain"
figure = "gain.conversion_gain_db"
