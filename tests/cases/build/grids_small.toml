# few points on each axis, so that the end-to-end tests run few table points; inv_1 has three,
# with which its waveforms interpolate within the playback's bound between points, and two missed
# it by 1.43 times at the middle of the one interval
[sky130_fd_sc_hd__inv_1.Y]
slews_ns = [0.01, 0.06, 0.2]
loads_pf = [0.001, 0.004, 0.01]

[sky130_fd_sc_hd__nand2_1.Y]
slews_ns = [0.01, 0.2]
loads_pf = [0.001, 0.01]
