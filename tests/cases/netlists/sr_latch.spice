* ----------------------------------------------------------------------------
* sr_latch.spice  Set-reset latch of two cross-coupled NAND gates
* ----------------------------------------------------------------------------
.subckt srlatch S_B R_B VGND VNB VPB VPWR Q
X0 Q S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Q S_B n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n1 QB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 QB R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 QB R_B n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 n2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
