[[use]]
name = "desert"
process = "ss"
temperature = 125.1
vdd = 1.7

[[use]]
name = "arctic"
process = "ff"
temperature = -40.1
vdd = 1.95
