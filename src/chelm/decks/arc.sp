* chelm arc circuit: $title
* ----------------------------------------------------------------------------
.lib "$models" $section
.temp $temp
.option gmin=1e-15
.include "$netlist"

* Side levels (each copy has supply sources of its own)
vhigh   high 0 $vdd
vlow    low  0 0

* Copies, one for each $grouping
.param ramp_end=$ramp_end load=$load
$copies
