* $network stage $stage: output $output $edge, switched as $control ${input_edge}s
$elements
.ic $initial
