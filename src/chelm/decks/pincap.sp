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
