* copy $index: $label
vin$index $input 0 pwl(0 $start $t1 $start $t2 $end)
$stages
$wires
cload$index $output 0 $load
