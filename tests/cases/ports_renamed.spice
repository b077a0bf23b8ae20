* dfrtp_4 as an extraction that renamed its D port would write it
.subckt sky130_fd_sc_hd__dfrtp_4 CLK DATA RESET_B VGND VNB VPB VPWR Q
C0 Q VGND 1f
.ends sky130_fd_sc_hd__dfrtp_4
