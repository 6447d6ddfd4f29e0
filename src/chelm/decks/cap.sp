* chelm device capacitance steps, corner $corner
$library
.temp $temp
.option gmin=1e-15

Vtop top 0 $vdd

* devices, three testbenches per flavour
* Like the kit's cell netlists, devices carry no ad, as, pd or ps, so the
* drain junction has no area or outer perimeter term.
$devices
