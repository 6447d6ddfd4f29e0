# ----------------------------------------------------------------------------
# paths.tcl  Arrival and slew at every timed path end
# ----------------------------------------------------------------------------
# The caller sets liberty, verilog, module, spef, sdf_in, sdf_out, slew, load,
# open_latches, enable_ports and queries before sourcing this file. queries
# holds {name input edge output output_edge} lists.

# Design
read_liberty $liberty
read_verilog $verilog
link_design $module
if {$spef ne ""} {
  read_spef $spef
}

# Transparent latches
# OpenSTA never takes a latch output slew from the D to Q arc, and with the
# enable tied high nothing after Q is timed at all. The tie is cut and the
# enable clocked open from 1 fs, so that data borrows through D to Q and Q
# takes its slew from the enable arc.
foreach name $open_latches {
  set pin [get_pins $name]
  disconnect_pin [get_full_name [get_nets -of_objects $pin]] $pin
}
if {[llength $open_latches] > 0} {
  create_clock -name open -period 100 -waveform {0.000001 50} [get_pins $open_latches]
}

# Enable paths
# A path into a latch enable starts at a clock on its input port, propagated so
# that the arrival counts from the port's own edge.
foreach port $enable_ports {
  create_clock -name clock_$port -period 100 [get_ports $port]
  set_propagated_clock [get_clocks clock_$port]
}

# Stimulus
create_clock -name launch -period 100
set data_ports {}
foreach port [all_inputs] {
  set port [get_full_name $port]
  if {[lsearch -exact $enable_ports $port] < 0} {
    lappend data_ports $port
  }
}
if {[llength $data_ports] > 0} {
  set_input_delay 0 -clock launch [get_ports $data_ports]
}
set_output_delay 0 -clock launch [all_outputs]
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

if {$sdf_in ne ""} {
  read_sdf $sdf_in
}

# Reports
foreach query $queries {
  lassign $query name input edge output output_edge
  puts "chelm path $name $edge"
  report_checks -${output_edge}_to [get_ports $output] -fields {slew} -digits 8
  puts "chelm end"
}

if {$sdf_out ne ""} {
  write_sdf -digits 6 $sdf_out
}
