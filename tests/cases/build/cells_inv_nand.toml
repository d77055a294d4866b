# inv_1 and nand2_1 alone, for the end-to-end tests of the build

[method]
options = "method=gear reltol=1e-3 klu"
step_fraction = 0.00625
slew_points = 7
slew_min_ns = 0.005
slew_max_ns = 1.5
load_points = 7
load_min_pf = 0.0005
max_transition_ns = 1.5
capacitance_slew_ns = 0.05

[playback]
receiver = "sky130_fd_sc_hd__inv_1"
receiver_load_ff = 2.4

[cell.sky130_fd_sc_hd__inv_1]
outputs = { Y = "!A" }
drive_kohm = 8

[cell.sky130_fd_sc_hd__nand2_1]
outputs = { Y = "!A | !B" }
drive_kohm = 10
