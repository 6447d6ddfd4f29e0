* inputiso1p_1: A rises with SLEEP low, slew 0.0531329 ns (a straight 88.555 ps ramp), X at 0.5 fF
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"

Vpwr  pwr  0 1.8
Vsl   sl   0 0
Va    a    0 pwl(0 0 100p 0 188.555p 1.8)
Xcell a sl 0 0 pwr pwr x sky130_fd_sc_hd__lpflow_inputiso1p_1
Cx    x    0 0.5f

.control
tran 0.1p 1.2n 0 0.1p
meas tran q_rise integ i(va) from=100p to=188.555p
meas tran x_high max v(x)
quit
.endc
.end
