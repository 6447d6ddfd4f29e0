* copy $index: input $edge
vin$index in$index 0 pwl(0 $start $pwl)
$supplies
x$index $ports $cell
cload$index out$index 0 {$load}
