* chelm leakage operating points, corner $corner
.lib "$models" $section
.temp $temp
.option gmin=1e-15
$includes

* cell copies, one per leakage state
* Every supply and well pin of a copy has its own source, because well
* current (drain-to-bulk leakage of off devices) is part of the supply draw.
$copies

* off devices, drain swept
* Gate, source and bulk sit on the device's own rail and the bulk carries
* the ammeter, so only the drain-to-bulk leakage is measured.
Vjtop   jtop   0 $vdd
Vjsweep jsweep 0 $vdd
Ejdrain jdrain 0 jtop jsweep 1
$junctions
