[sky130_fd_sc_hd__dfrtp_4.cabin.constraint]
clock_slew = [0.01, 0.05, 0.05, 0.6, 1.5]
data_slew = [0.01, 0.05, 0.2, 0.6, 1.5]

[sky130_fd_sc_hd__dfrtp_4.cabin.delay]
slew = [0.01, 0.05, 0.2, 0.6, 1.5]
load = [0.0005, 0.002, 0.01, 0.05, 0.2]
