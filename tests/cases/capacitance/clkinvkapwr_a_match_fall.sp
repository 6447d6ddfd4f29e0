* clkinvkapwr_2: A falls behind $resistance ohm from a 1 ps step, Y at 0.5 fF, beside
* a linear capacitor of $reference F behind the same resistor
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"

Vpwr  pwr  0 1.8
Vstep step 0 pwl(0 1.8 100p 1.8 101p 0)
Ra    step a    $resistance
Xcell a pwr 0 0 pwr pwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
Cy    y    0 0.5f
Rref  step ref  $resistance
Cref  ref  0    $reference

.control
tran 0.1p $stop 0 0.1p
meas tran t_pin when v(a)=0.9 fall=1
meas tran t_ref when v(ref)=0.9 fall=1
let c_pin = (t_pin - 100.5p) / ($resistance * ln(2))
print c_pin
quit
.endc
.end
