[[use]]
name = "cabin"
process = "tt"
temperature = 30.0
vdd = 1.8
