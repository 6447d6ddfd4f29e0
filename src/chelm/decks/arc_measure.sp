.meas tran ${prefix}_delay_in_rise trig v(in$index) val=$mid rise=1 targ v($node) val=$mid $edge_in_rise=1
.meas tran ${prefix}_delay_in_fall trig v(in$index) val=$mid fall=1 targ v($node) val=$mid $edge_in_fall=1
.meas tran ${prefix}_slew_rise trig v($node) val=$low rise=1 targ v($node) val=$high rise=1
.meas tran ${prefix}_slew_fall trig v($node) val=$high fall=1 targ v($node) val=$low fall=1
