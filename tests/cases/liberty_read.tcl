# reads the library named by LIBERTY_FILE and prints what the liberty_read test compares

read_liberty $env(LIBERTY_FILE)
foreach library [get_libs *] {
  puts "library [get_name $library]"
}
set names {}
foreach cell [get_lib_cells */*] {
  lappend names [get_name $cell]
}
puts "cells [lsort $names]"

# the capacitance property is the rise capacitance
set_cmd_units -capacitance pF -digits 6
foreach name {inv_1/A a21oi_1/A1 a21oi_1/A2 a21oi_1/B1} {
  set pin [get_lib_pins */sky130_fd_sc_hd__$name]
  puts "capacitance $name [get_property $pin capacitance]"
}

# table lookups at the second slew and load point
read_verilog [file join [file dirname [info script]] liberty_read.v]
link_design top
set_input_transition 0.1224745 [all_inputs]
set_load 0.003565333 [all_outputs]
report_dcalc -from inverter/A -to inverter/Y -digits 4
foreach input {A1 A2 B1} {
  report_dcalc -from and_or/$input -to and_or/Y -digits 4
}
