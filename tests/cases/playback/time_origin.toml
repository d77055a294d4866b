# Deliberate test cases of the ECSM playback's time origin (design review case 4), played on
# tests/build_flow.rs's full build of inv_1 and nand2_1 at tt. Each case is a copy of the written
# Liberty file with every waveform time t moved by `shift`: "none" leaves it as written, and
# "ramp_start" gives t + ramp / 2, the time from the start of the input ramp instead of its 50%
# point, where ramp = slew / 0.6 is the full-swing ramp of the row's index_1 slew.

[[case]]
shift = "none"
cell = "sky130_fd_sc_hd__inv_1"
passes = true

[[case]]
shift = "ramp_start"
cell = "sky130_fd_sc_hd__inv_1"
passes = false
says = "played points missed 5% or 2 ps"
