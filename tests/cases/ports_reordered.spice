* dfrtp_4 with the right port names in another order
.subckt sky130_fd_sc_hd__dfrtp_4 D CLK RESET_B VGND VNB VPB VPWR Q
C0 Q VGND 1f
.ends sky130_fd_sc_hd__dfrtp_4
