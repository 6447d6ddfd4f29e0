* chelm pin capacitance, $cell pin $pin, corner $corner
.lib "$models" $section
.temp $temp
.option gmin=1e-15
.include "$netlist"

* supplies and side inputs
Vhigh vdd 0 $vdd
$sources

* pin ramp up at 1 ns, down at 6 ns
Vpin pin 0 $ramp
Xcell $nodes $cell

.tran 1p $stop
.meas tran q_rise integ i(Vpin) from=$rise_from to=$rise_to
.meas tran q_fall integ i(Vpin) from=$fall_from to=$fall_to
.meas tran c_rise param='abs(q_rise)/$vdd'
.meas tran c_fall param='abs(q_fall)/$vdd'
.end
