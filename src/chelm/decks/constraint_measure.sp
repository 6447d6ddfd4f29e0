meas tran ${prefix}_end find v(q$index) at=$at
meas tran ${prefix}_max max v(q$index)
meas tran ${prefix}_min min v(q$index)
meas tran ${prefix}_at when v(g$index)=$target_level $target=1
meas tran ${prefix}_delay trig v(${trigger}$index) val=$trigger_level $source=1 targ v(g$index) val=$target_level $target=1
