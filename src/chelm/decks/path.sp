* chelm path circuit: $title
* ----------------------------------------------------------------------------
.lib "$models" $section
.temp $temp
.option gmin=1e-15
$includes

* Supplies and side levels
vpower  vdd  0 $vdd
vhigh   high 0 $vdd
vlow    low  0 0

* The copy of one path and input edge, whose slew and end load each run sets
$copies
