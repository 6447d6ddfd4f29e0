meas tran ${prefix}_delay trig v(in$index) val=$mid $edge_in=1 targ v($node) val=$mid $edge_node=1
meas tran ${prefix}_slew trig v($node) val=$first $edge_node=1 targ v($node) val=$last $edge_node=1
