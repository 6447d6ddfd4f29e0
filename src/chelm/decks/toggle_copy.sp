* copy $index: $pin pulsed with $state
vin$index in$index 0 pwl(0 $start $t1 $start $t2 $end $t3 $end $t4 $start)
x$index $ports $cell
$loads
