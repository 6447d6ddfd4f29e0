* chelm $kind deck: $title
* ----------------------------------------------------------------------------
.lib "$models" $section
.temp $temp
.option gmin=1e-15
$options
.include "$netlist"

* Supplies and side levels
vpower  vdd  0 $vdd
vhigh   high 0 $vdd
vlow    low  0 0

* Copies
$copies

.tran $step $stop 0 $max_step
$measures
.end
