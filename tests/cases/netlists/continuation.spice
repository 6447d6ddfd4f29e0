* ----------------------------------------------------------------------------
* continuation.spice  NAND2 with continuations, comments and mixed units
* ----------------------------------------------------------------------------
.SUBCKT nand2 A B
+ VGND VNB VPB VPWR Y
* pull-up
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.5u L=0.15u
X1 VPWR B Y VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w = 1e+06u l=150000u $ inline comment
* pull-down stack
x2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650n l=150n mult=3
.ends nand2
