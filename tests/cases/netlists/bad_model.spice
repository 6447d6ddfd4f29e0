* ----------------------------------------------------------------------------
* bad_model.spice  Inverter with a resistor model on a MOSFET line
* ----------------------------------------------------------------------------
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__res_generic_po w=420000u l=150000u
.ends
