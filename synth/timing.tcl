# ----------------------------------------------------------------------------
# timing.tcl  OpenSTA constraints and report of the mapped wrapper
# ----------------------------------------------------------------------------
# The caller sets liberty and netlist before sourcing this file.

# Design
read_liberty $liberty
read_verilog $netlist
link_design iso_wrapper

# Constraints
# The combinational ports are timed against a virtual clock, and capture
# clocks the latch.
set input_slew  0.05
set output_load 0.005
create_clock -name virtual -period 10
create_clock -name capture -period 10 [get_ports capture]
set_input_delay  0 -clock virtual [all_inputs -no_clocks]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# Reports
check_setup -verbose
report_checks -path_delay max -path_group virtual -fields {slew cap input_pins} -digits 6
