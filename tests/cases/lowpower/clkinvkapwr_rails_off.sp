* clkinvkapwr_2 with A low: KAPWR off with the wells held, and VPWR off with VPB following
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"

* KAPWR ramped to 0 V from 50 ps over 100 ps, VPB and VPWR held
Vka1  ka1  0 pwl(0 1.8 50p 1.8 150p 0)
Vpw1  pw1  0 1.8
Vpb1  pb1  0 1.8
X1    0 ka1 0 0 pb1 pw1 y1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2
C1    y1   0 0.5f

* VPWR and VPB ramped together, KAPWR held
Vka2  ka2  0 1.8
Vpw2  pw2  0 pwl(0 1.8 50p 1.8 150p 0)
Vpb2  pb2  0 pwl(0 1.8 50p 1.8 150p 0)
X2    0 ka2 0 0 pb2 pw2 y2 sky130_fd_sc_hd__lpflow_clkinvkapwr_2
C2    y2   0 0.5f

.control
tran 0.1p 1.2n 0 0.1p
meas tran y1_low min v(y1) from=50p to=1150p
meas tran y2_low min v(y2) from=50p to=1150p
meas tran ka2_current find i(vka2) at=1150p
quit
.endc
.end
