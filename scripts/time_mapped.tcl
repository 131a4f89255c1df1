# OpenSTA on a mapped netlist with the library it was mapped on; the worst path of every output.
read_liberty $::env(MAPPING_LIBERTY)
read_verilog $::env(MAPPING_NETLIST)
link_design $::env(MAPPING_TOP)
read_sdc $::env(MAPPING_SDC)
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -format full -digits 2
foreach port [all_outputs] {
  set name [get_full_name $port]
  set path [find_timing_paths -to $port -path_delay max]
  if {[llength $path] == 0} {
    puts "OUTPUT $name none"
  } else {
    set end [lindex [get_property $path points] end]
    puts "OUTPUT $name [get_property $end arrival] [get_full_name [get_property $path startpoint]]"
  }
}
exit
