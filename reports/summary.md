# Summary

The figures below come from `cargo run --release -- build`, `cargo run --release -- synth` and `signoff run signoff/dose-trace.toml` on commit efdd9e2e1e2b (the commit the build recorded), and were written by `cargo run --release -- report`. The sign-off verdict of that run was OPEN.

Arc errors are signoff's arcs items: the table against fresh ngspice runs at one grid point and one point between grid points for each arc and edge. An error is how far the table lies outside the span of ngspice values over the side states tried, so a value inside the span counts as zero. On the grid the table and signoff's run simulate the same point, so an on-grid error comes from how the two runs simulate and measure, not from interpolation. The corner tables leave out the 64 items under 'tool:' rows of signoff/pending, which the ebufn_4 section gives with the stand-in that judges them.

The median error of the zero-dose corner tt against the kit's tt_025C_1v80 tables is 7.63% (bound 10%). The dose corners are not compared with the kit.

## Yosys mapping

synth/small.v (module adder_mux, a 4-bit adder feeding a multiplexer, and a three-state bus of two drivers) mapped by `cargo run --release -- synth` with `abc -liberty` onto each written library; `stat -liberty` gives the cells and the area, and every cell comes from the library.

| Corner | Cells | Area (um^2) | Cells by kind |
|---|---|---|---|
| tt | 54 | 231.4720 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1 |
| tt_tid1 | 54 | 231.4720 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1 |
| tt_tid2 | 54 | 231.4720 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1 |
| tt_tid3 | 54 | 231.4720 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1 |

## tt

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 0.000e0 | 0.000e0 | 0.000e0 |
| nfet_01v8_lvt | 0.000e0 | 0.000e0 | 0.000e0 |
| nfet_g5v0d10v5 | 0.000e0 | 0.000e0 | 0.000e0 |
| pfet_01v8_hvt | 0.000e0 | 0.000e0 | 0.000e0 |
| special_nfet_01v8 | 0.000e0 | 0.000e0 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 92 | -0.55% (-0.68 ps) | sky130_fd_sc_hd__a21oi_1/tt/slew/A1-Y/rise |
| between grid points | 80 | -1.18% (-0.52 ps) | sky130_fd_sc_hd__inv_1/tt/slew/A-Y/fall/between |

## tt_tid1

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 2.500e11 | 1.000e11 | 0.000e0 |
| nfet_01v8_lvt | 2.500e11 | 1.000e11 | 0.000e0 |
| nfet_g5v0d10v5 | 6.990e11 | 1.000e11 | 0.000e0 |
| pfet_01v8_hvt | 2.500e11 | 1.000e11 | 0.000e0 |
| special_nfet_01v8 | 2.500e11 | 1.000e11 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 86 | +64.14% (+0.16 ps) | sky130_fd_sc_hd__nand2_1/tt_tid1/delay/A-Y/fall |
| between grid points | 80 | -1.32% (-1.95 ps) | sky130_fd_sc_hd__nand2_1/tt_tid1/slew/A-Y/rise/between |

## tt_tid2

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 5.000e11 | 2.000e11 | 0.000e0 |
| nfet_01v8_lvt | 5.000e11 | 2.000e11 | 0.000e0 |
| nfet_g5v0d10v5 | 1.398e12 | 2.000e11 | 0.000e0 |
| pfet_01v8_hvt | 5.000e11 | 2.000e11 | 0.000e0 |
| special_nfet_01v8 | 5.000e11 | 2.000e11 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 86 | +0.82% (+0.17 ps) | sky130_fd_sc_hd__nand2_1/tt_tid2/delay/B-Y/fall |
| between grid points | 80 | +2.80% (+1.10 ps) | sky130_fd_sc_hd__inv_1/tt_tid2/slew/A-Y/fall/between |

## tt_tid3

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 1.000e12 | 4.000e11 | 0.000e0 |
| nfet_01v8_lvt | 1.000e12 | 4.000e11 | 0.000e0 |
| nfet_g5v0d10v5 | 2.796e12 | 4.000e11 | 0.000e0 |
| pfet_01v8_hvt | 1.000e12 | 4.000e11 | 0.000e0 |
| special_nfet_01v8 | 1.000e12 | 4.000e11 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 86 | -0.53% (-0.22 ps) | sky130_fd_sc_hd__inv_1/tt_tid3/slew/A-Y/fall |
| between grid points | 80 | +2.99% (+0.73 ps) | sky130_fd_sc_hd__inv_1/tt_tid3/slew/A-Y/fall/between |

## ebufn_4

Z's own capacitance with the driver off is part of every Z index_2, and each run's load capacitor is index_2 less it. signoff's arcs deck loads Z with index_2 alone, so its ebufn_4 Z delay and slew items stand in signoff/pending as 'tool:' rows. The stand-in ebufn_4_z (`cargo run --release -- stand-in`) runs every Z delay and slew table of the A to Z and the TE_B to Z enable arcs at every corner, on every grid point and at the centre of every grid cell, with the load of index_2 less that capacitance read from the written Liberty file, and must pass within 5% or 2 ps. It also runs signoff's own points with index_2 alone, where it must match signoff's ngspice within 1%.

| Corner | Z capacitance rise, fall (fF) | signoff on the grid | signoff between | stand-in on the grid | stand-in between |
|---|---|---|---|---|---|
| tt | 9.754, 8.971 | -31.21% (-112.94 ps) at delay/TE_B-Z~neg/rise, 8 items | -11.87% (-52.67 ps) at slew/A-Z/rise/between, 8 items | -0.25% (-0.41 ps), rise_transition TE_B-Z (three_state_enable) | -2.45% (-8.13 ps), cell_rise TE_B-Z (three_state_enable) |
| tt_tid1 | 9.530, 8.968 | -16.70% (-13.50 ps) at slew/A-Z/fall, 8 items | -38.82% (-51.93 ps) at slew/A-Z/rise/between, 8 items | +0.27% (+3.71 ps), cell_rise A-Z (combinational) | +2.08% (+1.52 ps), rise_transition TE_B-Z (three_state_enable) |
| tt_tid2 | 9.306, 9.105 | -40.18% (-17.38 ps) at slew/TE_B-Z~neg/fall, 8 items | -30.86% (-16.11 ps) at slew/TE_B-Z~neg/fall/between, 8 items | +0.32% (+2.22 ps), cell_rise TE_B-Z (three_state_enable) | +2.14% (+1.75 ps), rise_transition TE_B-Z (three_state_enable) |
| tt_tid3 | 8.908, 9.335 | -14.59% (-85.37 ps) at slew/TE_B-Z~neg/rise, 8 items | -28.46% (-84.76 ps) at slew/A-Z/rise/between, 8 items | +0.42% (+3.96 ps), cell_rise TE_B-Z (three_state_enable) | +1.81% (+0.70 ps), fall_transition TE_B-Z (three_state_enable) |

The stand-in's runs at signoff's points differ from signoff's ngspice by at most 0.32% (sky130_fd_sc_hd__ebufn_4/tt_tid3/delay/TE_B-Z~neg/rise).

The three_state_disable tables (TE_B at 50% to Z moved 10% of the swing from its driven level through the pull resistor) are not simulated by signoff. `cargo run --release -- check-disable` runs each edge again at one grid point at tt and tt_tid3: an own deck with the same definition must agree within 5% or 2 ps, and the table must lie between the instant the clamped driver can no longer hold the moved level and that instant plus R times index_2.

| Corner | Table | Slew (ns) | index_2 (fF) | Table (ps) | Second run (ps) | Clamp (ps) | Lag (ps) |
|---|---|---|---|---|---|---|---|
| tt | cell_rise | 0.8098 | 11.232 | 118.15 | 118.14 | 98.02 | 20.14 |
| tt | cell_fall | 1.5000 | 11.232 | -611.42 | -611.43 | -661.90 | 50.48 |
| tt_tid3 | cell_rise | 1.5000 | 11.232 | -96.62 | -96.62 | -121.68 | 25.06 |
| tt_tid3 | cell_fall | 1.5000 | 11.232 | -892.65 | -892.66 | -944.94 | 52.29 |

## Capacitance checks

`cargo run --release -- check-capacitance` holds every written pin capacitance at tt and tt_tid3 to a charge run at ten times the slew (bound 1%), Z's driver-off capacitance also to an AC sweep (bound 4%), and every max_capacitance at every corner to the output slew at that load and the largest index_1 slew (within 5% of max_transition).

| Check | Worst error | Bound | Figure |
|---|---|---|---|
| charge | -0.46% | 1% | ebufn_4 at tt_tid3 pin Z rise |
| sweep | +1.99% | 4% | ebufn_4 at tt pin Z mean |
| max_capacitance | +0.23% | 5% | fa_1 at tt_tid3 pin SUM rise |

