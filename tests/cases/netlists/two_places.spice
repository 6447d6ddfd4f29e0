* ----------------------------------------------------------------------------
* two_places.spice  Y = !(A&(B|C)) with A on top of one branch, below in the other
* ----------------------------------------------------------------------------
.subckt two_places A B C VGND VNB VPB VPWR Y
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y C n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 p1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
