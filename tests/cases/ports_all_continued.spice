* dfrtp_4 with every port on continuation lines, one of them written against the plus sign
.subckt sky130_fd_sc_hd__dfrtp_4
+ CLK D RESET_B
+VGND VNB VPB VPWR Q
C0 Q VGND 1f
.ends sky130_fd_sc_hd__dfrtp_4
