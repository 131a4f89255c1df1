# OpenSTA times whole paths, each from its input port i<key> to its output port o<key> (or to the load pin
# where the load has no arc in the path), on every SPEF given.
# ciwirefit.sta.paths writes the design, the SDC, the SPEF files and the paths file, and reads what this prints:
#   PATH spef calculator key edge count  then a POINT line per pin of the path: pin, arrival, rise and fall slew
#   DCALC spef calculator key edge arc  then report_dcalc of the driver (arc d) or load (arc l) for that edge
# A SPEF read again replaces the nets of the one before, so one session times every SPEF in turn.
foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
# what this prints is in ps
set_cmd_units -time ps -capacitance fF

set handle [open $::env(STA_PATHS)]
set paths [split [string trim [read $handle]] "\n"]
close $handle
set marks {rise ^ fall v}

foreach {spef_name spef_file} $::env(STA_SPEFS) {
  read_spef $spef_file
  puts "ANNOTATION $spef_name"
  report_parasitic_annotation -report_unannotated
  foreach calculator $::env(STA_CALCULATORS) {
    set_delay_calculator $calculator
    foreach path $paths {
      # key, input edge, output edge, the two arcs' pins (driver in and out, load in and out, - where the load
      # has no arc in the path) and the path's end: the output port o<key>, or the load pin where the path
      # ends at it
      lassign $path key in_edge out_edge d_in d_out l_in l_out end
      if {$end == "o$key"} {
        set target [get_ports $end]
      } else {
        set target [get_pins $end]
      }
      set found [find_timing_paths -unconstrained -path_delay max \
                   -${in_edge}_from [get_ports i$key] -${out_edge}_to $target]
      puts "PATH $spef_name $calculator $key $in_edge [llength $found]"
      if {[llength $found] == 0} {
        continue
      }
      foreach point [get_property [lindex $found 0] points] {
        set pin [get_property $point pin]
        puts "POINT [get_full_name $pin] [get_property $point arrival]\
              [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
      }
      if {$::env(STA_DCALC)} {
        puts "DCALC $spef_name $calculator $key $in_edge d"
        report_dcalc -from [get_pins d$key/$d_in] -to [get_pins d$key/$d_out] -digits 6
        if {$l_out != "-"} {
          puts "DCALC $spef_name $calculator $key $in_edge l"
          report_dcalc -from [get_pins l$key/$l_in] -to [get_pins l$key/$l_out] -digits 6
        }
      }
    }
  }
}
puts "TIME_PATHS DONE"
exit
