* $pin stored $stored, its storage nets held until the presets are released
$presets
