* copy $index: $pin toggled with $state
$supplies
vin$index in$index 0 pwl(0 $start $t1 $start {${index}_first_end} $end {${index}_second_start} $end {${index}_second_end} $start)
x$index $ports $cell
$loads

* its twin, $pin held at $end
$twin_supplies
xh$index $twin_ports $cell
