* clkinvkapwr_2 operating point at A high, every power pin on one supply
.lib "$models" tt
.temp 25
.option gmin=1e-15
.include "$netlist"

Vsupply vdd 0 1.8
Va      a   0 1.8
Xcell a vdd 0 0 vdd vdd y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
