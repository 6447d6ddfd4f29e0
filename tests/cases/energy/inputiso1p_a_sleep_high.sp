* inputiso1p_1: A toggled with SLEEP high, slew 0.122474 ns, step 1 ps, 3 ns settle
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"

Vpwr  pwr  0 1.8
Vpb   pb   0 1.8
Vsl   sl   0 1.8
Va    a    0 pwl(0 0 100p 0 304.1p 1.8 3304.1p 1.8 3508.2p 0)
Xcell a sl 0 0 pb pwr x sky130_fd_sc_hd__lpflow_inputiso1p_1
Cx    x    0 5f

.control
option reltol=1e-7 trtol=1
tran 1p 6.6n 0 1p
meas tran qpwr_rise integ i(vpwr) from=100p to=3304.1p
meas tran qpb_rise integ i(vpb) from=100p to=3304.1p
meas tran qpwr_fall integ i(vpwr) from=3304.1p to=6508.2p
meas tran qpb_fall integ i(vpb) from=3304.1p to=6508.2p
meas tran ipwr_low find i(vpwr) at=95p
meas tran ipb_low find i(vpb) at=95p
meas tran x_high max v(x) from=100p to=6508.2p
meas tran x_low min v(x) from=100p to=6508.2p
quit
.endc
.end
