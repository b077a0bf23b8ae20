* a file that holds another cell only
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
C0 Q VGND 1f
.ends sky130_fd_sc_hd__dfxtp_1
