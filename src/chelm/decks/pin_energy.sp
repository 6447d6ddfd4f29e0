* chelm pin energy circuit: $title
* ----------------------------------------------------------------------------
.lib "$models" $section
.temp $temp
.option gmin=1e-15
.include "$netlist"

* Side levels
vhigh   high 0 $vdd
vlow    low  0 0

* Copies, one for each pin and quiet state, each on supplies of its own
.param $params
$copies
