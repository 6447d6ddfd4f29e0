* ----------------------------------------------------------------------------
* dynamic.spice  Clocked inverter with no keeper on its output
* ----------------------------------------------------------------------------
.subckt dynlatch D CLK VGND VNB VPB VPWR Q
X0 CLK_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 CLK_B CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 p1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 Q CLK_B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Q CLK n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
