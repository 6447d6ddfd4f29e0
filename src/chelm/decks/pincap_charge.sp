meas tran ${prefix}_first integ i($source) from=$t1 to=$t2
meas tran ${prefix}_second integ i($source) from=$t3 to=$t4
