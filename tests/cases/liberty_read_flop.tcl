# reads the flip-flop library named by LIBERTY_FILE and prints the checks the liberty_read test compares

read_liberty $env(LIBERTY_FILE)
read_verilog [file join [file dirname [info script]] liberty_read_flop.v]
link_design top

# setup and hold at the second clock slew and the last data slew
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.42 [get_clocks clk]
set_input_transition 1.4 [get_ports {d scd sce}]
set_input_delay 0 -clock clk [get_ports {d scd sce}]
foreach pin {D SCD SCE} {
  foreach edge {rise fall} {
    report_checks -path_delay max -${edge}_to flop/$pin -digits 4
    report_checks -path_delay min -${edge}_to flop/$pin -digits 4
  }
}

# the shorter pulse is the one reported, high first and then low
foreach waveform {{0 1} {0 9}} {
  create_clock -name clk -period 10 -waveform $waveform [get_ports clk]
  set_clock_transition 0.6 [get_clocks clk]
  report_check_types -min_pulse_width -verbose -digits 4
}
