# OpenSTA reads the SPEF of one net between a driver and a load and prints what it made of the net.
read_liberty $::env(SPEF_LIBERTY)
read_verilog $::env(SPEF_NETLIST)
link_design $::env(SPEF_TOP)
set_cmd_units -time ps -capacitance fF
set_input_transition $::env(SPEF_SLEW_PS) [all_inputs]
read_spef $::env(SPEF_FILE)
set_delay_calculator dmp_ceff_elmore

# annotation and the net's capacitance
report_parasitic_annotation -report_unannotated
report_net -digits 6 $::env(SPEF_NET)

# Elmore delay and wire delay per edge
set driver [sta::get_port_pin_error driver $::env(SPEF_DRIVER)]
set load [sta::get_port_pin_error load $::env(SPEF_LOAD)]
foreach edge {rise fall} {
  puts "ELMORE $edge [sta::find_elmore $driver $load $edge max]"
  if {$::env(SPEF_LOAD_PORT)} {
    set paths [find_timing_paths -unconstrained -${edge}_to [get_ports $::env(SPEF_LOAD)] -path_delay max]
  } else {
    set paths [find_timing_paths -unconstrained -${edge}_through $load -to [all_outputs] -path_delay max]
  }
  if {[llength $paths] == 0} {
    puts "ARRIVAL $edge none"
    continue
  }
  foreach point [get_property [lindex $paths 0] points] {
    puts "ARRIVAL $edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
  }
}
puts "READ_SPEF DONE"
exit
