# Arrivals through a one-instance design, for dose-trace check-groups, which sets library,
# design, mode, folder and cases before it sources this script. A case is
# {name input input_edge output edge slew load state}, with the slew in ns, the load in pF and the state
# a list of side pins and levels to hold by set_case_analysis.
#
# mode defaults: OpenSTA's defaults; each case with a state writes folder/NAME.sdf
# mode states:   sta_cond_default_arcs_enabled 0, so a held state enables its own group only
# mode sdf:      as states, after read_sdf of folder/NAME.ordered.sdf, the case's own SDF file
#                with each plain IOPATH ahead of the COND entries of its pins
#
# Prints "case NAME ARRIVAL SLEW" in ns for each case, the slew of the output's edge, then "groups done". Any other line is
# read as a failure, so OpenSTA's warnings fail the check.

if {$mode != "defaults"} {
  set sta_cond_default_arcs_enabled 0
}
read_liberty $library
read_verilog $design
link_design top
set_cmd_units -time ns -capacitance pF
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

foreach case $cases {
  lassign $case name input input_edge output edge slew load state
  if {$mode == "sdf"} {
    read_sdf [file join $folder $name.ordered.sdf]
  }
  set_input_transition $slew [get_ports $input]
  set_load $load [get_ports $output]
  foreach {pin level} $state {
    set_case_analysis $level [get_ports $pin]
  }
  # the output's slew is the largest of every arc that reaches it, so only the judged input's
  # arcs stay on
  set others {}
  foreach port [get_ports -quiet *] {
    set other [get_full_name $port]
    if {[get_property $port direction] == "input" && $other != $input} {
      lappend others $other
      set_disable_timing -from $other -to $output [get_cells u]
    }
  }
  set ends [find_timing_paths -${input_edge}_from [get_ports $input] -${edge}_to [get_ports $output]]
  if {[llength $ends] != 1} {
    error "case $name: [llength $ends] paths from $input $input_edge to $output $edge"
  }
  set last [lindex [get_property [lindex $ends 0] points] end]
  set slew [get_property [get_ports $output] slew_max_$edge]
  puts [format "case %s %.9e %.9e" $name [get_property $last arrival] $slew]
  if {$mode == "defaults" && [llength $state] > 0} {
    write_sdf -digits 6 [file join $folder $name.sdf]
  }
  foreach {pin level} $state {
    unset_case_analysis [get_ports $pin]
  }
  foreach other $others {
    unset_disable_timing -from $other -to $output [get_cells u]
  }
}
puts "groups done"
