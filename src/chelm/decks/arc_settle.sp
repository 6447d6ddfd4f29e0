meas tran ${prefix}_end find v($node) at=$at
meas tran ${prefix}_settled when v($node)=$level $edge=1
