meas tran ${prefix}_start find v($node) at=$t1
meas tran ${prefix}_high max v($node)
meas tran ${prefix}_low min v($node)
