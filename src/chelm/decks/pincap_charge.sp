meas tran ${prefix}_first integ i($source) from=$t1 to=$t3
meas tran ${prefix}_second integ i($source) from=$t3 to=$t5
