* chelm toggle circuit: $title
* ----------------------------------------------------------------------------
.lib "$models" $section
.temp $temp
.option gmin=1e-15
.include "$netlist"

* Supplies and side levels
vpower  vdd  0 $vdd
vhigh   high 0 $vdd
vlow    low  0 0

* Copies, one for each toggled pin and state
$copies
