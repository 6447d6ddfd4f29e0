* copy $index: slew $slew_ns ns, load $load_pf pF
vin$index in$index 0 pwl(0 0 $t1 0 $t2 $vdd $t3 $vdd $t4 0)
x$index $ports $cell
cload$index out$index 0 ${load_pf}p
