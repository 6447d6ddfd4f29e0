* leakage state $when, every supply and well pin on a source of its own
$supplies
x$tag $ports $cell
