* chelm low-power proof circuit: $title
* ----------------------------------------------------------------------------
.lib "$models" $section
.temp $temp
.option gmin=1e-15
$netlists

* Shared supplies and side levels
vpower  vdd  0 $vdd
vhigh   high 0 $vdd
vmid    mid  0 $middle
vlow    low  0 0

* Copies, one for each rail run and each clamp run
$copies
