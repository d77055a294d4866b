# One launch of a timed path, for dose-trace paths, which sets library, verilog, top, spef,
# calculator, start, end, delay (max or min), clocks, launch, through (empty, or {pin edge}),
# slew (ns), load (pF, empty for an end pin), sides (a list of port and level), defaults, stages
# (a list of {instance input output}), pins, sdf and dcalc (empty, or {instance input output})
# before it sources this script.
#
# Prints "arrival HANDLING PIN EDGE ARRIVAL SLEW" in ns for both edges of every pin in pins,
# with "none" for the edge that the timed path does not take there, first as OpenSTA times the
# design (plain) and then with the arcs from held inputs disabled (tied), or "nopath HANDLING"
# where OpenSTA finds no path. Then report_dcalc of the dcalc arc between "dcalc begins" and
# "dcalc ends", and "paths done". Any other line is read as a failure, so OpenSTA's warnings fail
# the run.

set sta_cond_default_arcs_enabled $defaults
read_liberty $library
read_verilog $verilog
link_design $top
read_spef $spef
set_delay_calculator $calculator
set_cmd_units -time ns -capacitance pF

# a launch from a clock port runs through the first flop, with the clock wire propagated
set clocked [expr {[lsearch -exact $clocks $start] >= 0}]
if {[llength $clocks] > 0} {
  create_clock -name virtual -period 1000 [get_ports $clocks]
  set_propagated_clock [all_clocks]
} else {
  create_clock -name virtual -period 1000
}
if {!$clocked} {
  set_input_delay 0 -$launch -clock virtual [get_ports $start]
}
set_input_transition $slew [get_ports $start]
if {[string first / $end] < 0} {
  set_output_delay 0 -clock virtual [get_ports $end]
  set_load $load [get_ports $end]
}
foreach {port level} $sides {
  set_case_analysis $level [get_ports $port]
}

proc path_object {name} {
  if {[string first / $name] >= 0} {
    return [get_pins $name]
  }
  return [get_ports $name]
}

proc timed_path {} {
  global start end delay launch through clocked
  set options [list -path_delay $delay -to [path_object $end]]
  if {!$clocked} {
    lappend options -${launch}_from [get_ports $start]
  }
  if {$through != ""} {
    lassign $through pin edge
    lappend options -${edge}_through [get_pins $pin]
  }
  return [lindex [find_timing_paths {*}$options] 0]
}

# Path points hold every pin from the first data pin on, and on a flop path the clock pins ahead
# of them take their clock arrival. Slews are a pin's own for the edge that the path takes.
proc report_arrivals {handling pins} {
  global start launch delay clocked
  set found [timed_path]
  if {$found == ""} {
    puts "nopath $handling"
    return
  }
  set points [dict create]
  foreach point [get_property $found points] {
    set edge [expr {[$point edge] == "^" ? "rise" : "fall"}]
    dict set points [get_full_name [get_property $point pin]] [list $edge [get_property $point arrival]]
  }
  foreach name $pins {
    if {[dict exists $points $name]} {
      lassign [dict get $points $name] edge arrival
    } elseif {$name == $start} {
      lassign [list $launch 0] edge arrival
    } elseif {$clocked} {
      set edge $launch
      set arrival [get_property [get_pins $name] arrival_${delay}_$edge]
    } else {
      puts "the timed path misses $name"
      continue
    }
    foreach other {rise fall} {
      if {$other != $edge} {
        puts "arrival $handling $name $other none none"
      } else {
        puts [format "arrival %s %s %s %.9e %.9e" $handling $name $edge $arrival [get_property [path_object $name] slew_${delay}_$edge]]
      }
    }
  }
}

report_arrivals plain $pins

# OpenSTA 3.1.0 merges into an output's slew the slews of arcs whose input is held constant
# (fixed upstream by "dcalc: no slew merge for constant disabled arcs"), so the arcs from every
# held input of a stage are disabled and only the switching input's arcs remain
foreach stage $stages {
  lassign $stage instance input output
  foreach pin [get_pins $instance/*] {
    set name [lindex [split [get_full_name $pin] /] end]
    if {[get_property $pin direction] == "input" && $name != $input} {
      set_disable_timing -from $name -to $output [get_cells $instance]
    }
  }
}
report_arrivals tied $pins

if {$sdf != ""} {
  write_sdf -digits 6 $sdf
}
if {$dcalc != ""} {
  lassign $dcalc instance input output
  puts "dcalc begins"
  report_dcalc -from [get_pins $instance/$input] -to [get_pins $instance/$output] -digits 6
  puts "dcalc ends"
}
puts "paths done"
