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

* Copies, one for each path, input slew, end load and input edge
$copies
