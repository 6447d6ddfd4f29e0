meas tran ${prefix}_start find v($node) at=$t1
meas tran ${prefix}_high max v($node) from=$t1 to=$t2
meas tran ${prefix}_low min v($node) from=$t1 to=$t2
