* dfrtp_4 cut off before its .ends
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q
C0 Q VGND 1f
