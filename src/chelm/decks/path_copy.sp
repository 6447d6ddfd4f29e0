* copy $index: $label
vin$index $input 0 pwl(0 $start $pwl)
$stages
$wires
cload$index $output 0 $load
