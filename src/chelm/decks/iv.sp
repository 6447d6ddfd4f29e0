* chelm device iv sweeps, corner $corner
$library
.temp $temp
.option gmin=1e-15

* sweep sources
* Pfets see the mirror of the sweep from the top rail, so every device
* is swept over the same magnitudes of VGS and VDS.
Vtop top 0 $vdd
Vgs  gs  0 0
Vds  ds  0 0
Egp  gp  top gs 0 -1
Edp  dp  top ds 0 -1

* devices, one per flavour and body bias
* The ammeter sits in the source, so drain-to-bulk leakage (GIDL) stays out
* of the channel current.
$devices
