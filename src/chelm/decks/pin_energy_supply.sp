meas tran ${prefix}_first integ i($source) from=$t1 to=$t3
meas tran ${prefix}_second integ i($source) from=$t3 to=$t5
meas tran ${prefix}_first_tail integ i($source) from=$tail1 to=$t3
meas tran ${prefix}_second_tail integ i($source) from=$tail2 to=$t5
meas tran ${prefix}_before find i($source) at=$leak
meas tran ${prefix}_held find i($twin) at=$leak
