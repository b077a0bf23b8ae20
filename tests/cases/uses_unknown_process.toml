[[use]]
name = "desert"
process = "xx"
temperature = 125.0
vdd = 1.7
