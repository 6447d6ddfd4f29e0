* inputiso1p_1: A falls with SLEEP low, slew 0.01 ns (a straight 16.7 ps ramp), X at 0.5 fF
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"

Vpwr  pwr  0 1.8
Vsl   sl   0 0
Va    a    0 pwl(0 1.8 100p 1.8 116.7p 0)
Xcell a sl 0 0 pwr pwr x sky130_fd_sc_hd__lpflow_inputiso1p_1
Cx    x    0 0.5f

.control
tran 0.1p 2.4n 0 0.1p
meas tran q_fall integ i(va) from=100p to=2116.7p
meas tran q_ramp integ i(va) from=100p to=116.7p
meas tran x_end find v(x) at=2116.7p
quit
.endc
.end
