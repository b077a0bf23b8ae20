# a corner that the kit ships (sky130_fd_sc_hd__ss_100C_1v60), so signoff's reference check compares it
[[use]]
name = "kitslow"
process = "ss"
temperature = 100
vdd = 1.60
