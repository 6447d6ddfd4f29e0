* copy $index: $arc, input $edge, slew $slew_ns ns, load $load_pf pF
vin$index in$index 0 pwl(0 $start $t1 $start $t2 $end)
x$index $ports $cell
cload$index out$index 0 ${load_pf}p
