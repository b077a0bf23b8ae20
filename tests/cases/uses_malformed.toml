[[use]]
name = "desert
process = "ss"
