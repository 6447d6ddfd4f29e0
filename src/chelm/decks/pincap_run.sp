tran 1p $stop
meas tran q_rise integ i(Vpin) from=$rise_from to=$rise_to
meas tran q_fall integ i(Vpin) from=$fall_from to=$fall_to
let c_rise = abs(q_rise)/$vdd
let c_fall = abs(q_fall)/$vdd
print c_rise c_fall
