[sky130_fd_sc_hd__dfrtp_4.cabin.constraint
clock_slew = [0.01, 0.05, 0.2
