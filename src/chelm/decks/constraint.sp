* chelm constraint circuit: $title
* ----------------------------------------------------------------------------
.lib "$models" $section
.temp $temp
.option gmin=1e-15
.include "$netlist"

* Supplies and the step of the guard nodes
vpower  vdd  0 $vdd
vjump   jump 0 pwl(0 0 {jump_start} 0 {jump_end} 1)
$preset_source

* Parameters
$params

* Copies, one for each offset
$copies
