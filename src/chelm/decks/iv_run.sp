set wr_singlescale
set wr_vecnames
* stop half a step past vdd, so that rounding cannot drop the last point
dc Vgs 0 $stop $step Vds $step $stop $step
wrdata $output v(ds) $currents
