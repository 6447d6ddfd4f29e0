* chelm switched-resistor networks: $title
* ----------------------------------------------------------------------------
* A switch closes when its stage's input crosses the delay threshold in the
* direction of that input's edge, and stays closed.
vtop   top  0 $vdd
vhalf  half 0 $mid
.model chelm_switch sw vt=0 vh=0 ron=$ron roff=$roff

* Networks, each with a ramp end and load of its own
$parameters
$networks
