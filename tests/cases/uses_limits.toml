# just past and just inside each end of -40 to 125 C
[[use]]
name = "hot150"
process = "ss"
temperature = 150
vdd = 1.62

[[use]]
name = "cold41"
process = "ff"
temperature = -41
vdd = 1.95
grid = "cabin"

[[use]]
name = "edge125"
process = "ss"
temperature = 125
vdd = 1.62

[[use]]
name = "edge40"
process = "ff"
temperature = -40
vdd = 1.95
grid = "cabin"
