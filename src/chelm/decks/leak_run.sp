set wr_singlescale
set wr_vecnames
op
wrdata $states $supplies
dc Vjsweep 0 $stop $step
wrdata $sweep $bulks
