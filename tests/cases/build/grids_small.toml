# two points on each axis, so that the end-to-end tests run few table points
[sky130_fd_sc_hd__inv_1.Y]
slews_ns = [0.01, 0.2]
loads_pf = [0.001, 0.01]

[sky130_fd_sc_hd__nand2_1.Y]
slews_ns = [0.01, 0.2]
loads_pf = [0.001, 0.01]
