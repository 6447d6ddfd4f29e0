* copy $index: $pin driven through $resistance ohm with $state
vin$index src$index 0 pwl(0 $start $t1 $start $t2 $end $t3 $end $t4 $start)
rin$index src$index in$index $resistance
x$index $ports $cell
$loads
