* copy $index: input $edge
vin$index in$index 0 pwl(0 $start $t1 $start {$ramp_end} $end)
$supplies
x$index $ports $cell
cload$index out$index 0 {$load}
