* copy $index: $about
$sources
x$index $ports $cell
$loads
