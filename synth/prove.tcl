# ----------------------------------------------------------------------------
# prove.tcl  Mapped netlist against the RTL of iso_wrapper
# ----------------------------------------------------------------------------
# The caller sets CHELM_LIBERTY, CHELM_NETLIST and CHELM_SYNTH, the folder of
# stat.json.
set liberty $::env(CHELM_LIBERTY)
set netlist $::env(CHELM_NETLIST)
set out     $::env(CHELM_SYNTH)
set here    [file dirname [file normalize [info script]]]

# Reference
yosys read_slang $here/iso_wrapper.sv
yosys hierarchy -check -top iso_wrapper
yosys proc
yosys flatten
yosys rename iso_wrapper gold
yosys design -stash gold

# Mapped netlist, each cell built from its Liberty function
yosys read_liberty $liberty
yosys read_verilog $netlist
yosys hierarchy -check -top iso_wrapper
yosys tee -q -o $out/stat.json stat -json -liberty $liberty
yosys flatten
yosys rename iso_wrapper gate
yosys design -stash gate

# Proof
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
# the latches as sync cells, whose states equiv_make pairs by name
yosys async2sync
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
