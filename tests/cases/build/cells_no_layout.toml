# nand9_1 is a made-up cell with no layout or schematic in the kit, so signoff extract refuses it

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

[cell.sky130_fd_sc_hd__nand9_1]
outputs = { Y = "!(A | B)" }
drive_kohm = 12
