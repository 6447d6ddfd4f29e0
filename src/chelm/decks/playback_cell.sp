* chelm playback circuit: $title
* ----------------------------------------------------------------------------
$library
.temp $temp
.option gmin=1e-15
$includes

* Side levels (each copy has supply sources of its own)
vhigh   high 0 $vdd
vlow    low  0 0

* Copies
$parameters
$copies
