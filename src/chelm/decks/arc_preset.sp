* $pin stored $stored, its storage nets held by .ic through the operating point
.ic $levels
