[[use]]
name = "desert"
process = "ss"
temperature = 125.0
