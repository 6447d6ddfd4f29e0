# ----------------------------------------------------------------------------
# map.tcl  Yosys mapping of iso_wrapper onto a written library
# ----------------------------------------------------------------------------
# The caller sets CHELM_LIBERTY, CHELM_GENLIB (empty or a genlib of the same
# cells) and CHELM_SYNTH, the folder of the mapped netlist.
set liberty $::env(CHELM_LIBERTY)
set genlib  $::env(CHELM_GENLIB)
set out     $::env(CHELM_SYNTH)
set here    [file dirname [file normalize [info script]]]

# RTL, and the cells as black boxes with their pin directions
yosys read_liberty -lib $liberty
yosys read_slang $here/iso_wrapper.sv
yosys hierarchy -check -top iso_wrapper
yosys synth -top iso_wrapper -flatten

# Mapping
yosys dfflibmap -liberty $liberty

# ABC refuses a Liberty library of fewer than three combinational cell classes,
# such as the corner sample, so the caller then gives a genlib of the same cells.
# The genlib is mapped with map, because &nf failed on that of the corner sample.
if {$genlib eq ""} {
  yosys abc -liberty $liberty
} else {
  yosys abc -genlib $genlib -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map"
}
yosys opt_clean
yosys check -assert

# Results
yosys stat -liberty $liberty
yosys write_verilog -noexpr -noattr $out/mapped.v
