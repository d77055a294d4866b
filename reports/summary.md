# Summary

The figures below come from `cargo run --release -- build`, `cargo run --release -- synth`, `signoff run signoff/dose-trace.toml` and the project's own commands on that build (`paths`, `stand-in`, `check-capacitance`, `check-disable`, `check-constraints`, `check-constraint-points`, `playback`, `check-groups`) on commit 02b779a93622 (the commit the build recorded), and were written by `cargo run --release -- report`. The sign-off verdict of that run was OPEN.

Arc errors are signoff's arcs items: the table against fresh ngspice runs at one grid point and one point between grid points for each arc and edge. An error is how far the table lies outside the span of ngspice values over the side states tried, so a value inside the span counts as zero. On the grid the table and signoff's run simulate the same point, so an on-grid error comes from how the two runs simulate and measure, not from interpolation. The corner tables leave out the 64 items under 'tool:' rows of signoff/pending, which the ebufn_4 section gives with the stand-in that judges them.

The median error of the zero-dose corner tt against the kit's tt_025C_1v80 tables is 7.57% (bound 10%). The dose corners are not compared with the kit.

## Yosys mapping

synth/small.v (module adder_mux, a 4-bit adder feeding a multiplexer and a register, and a three-state bus of two drivers) mapped by `cargo run --release -- synth` with `abc -liberty` onto each written library; `stat -liberty` gives the cells and the area, and every cell comes from the library.

| Corner | Cells | Area (um^2) | Cells by kind |
|---|---|---|---|
| tt | 58 | 336.5728 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1, 4 sdfxtp_1 |
| tt_tid1 | 58 | 336.5728 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1, 4 sdfxtp_1 |
| tt_tid2 | 58 | 336.5728 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1, 4 sdfxtp_1 |
| tt_tid3 | 58 | 336.5728 | 3 a21oi_1, 2 ebufn_4, 20 inv_1, 29 nand2_1, 4 sdfxtp_1 |

## tt

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 0.000e0 | 0.000e0 | 0.000e0 |
| nfet_01v8_lvt | 0.000e0 | 0.000e0 | 0.000e0 |
| nfet_g5v0d10v5 | 0.000e0 | 0.000e0 | 0.000e0 |
| pfet_01v8_hvt | 0.000e0 | 0.000e0 | 0.000e0 |
| special_nfet_01v8 | 0.000e0 | 0.000e0 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1, sdfxtp_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 176 | +2.18% (+15.90 ps) | sky130_fd_sc_hd__fa_1/tt/delay/CIN-SUM~neg/rise |
| between grid points | 176 | +2.61% (+21.44 ps) | sky130_fd_sc_hd__fa_1/tt/delay/CIN-SUM@!A&B/rise/between |

## tt_tid1

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 2.500e11 | 1.000e11 | 0.000e0 |
| nfet_01v8_lvt | 2.500e11 | 1.000e11 | 0.000e0 |
| nfet_g5v0d10v5 | 6.990e11 | 1.000e11 | 0.000e0 |
| pfet_01v8_hvt | 2.500e11 | 1.000e11 | 0.000e0 |
| special_nfet_01v8 | 2.500e11 | 1.000e11 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1, sdfxtp_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 176 | +2.62% (+21.87 ps) | sky130_fd_sc_hd__fa_1/tt_tid1/delay/CIN-SUM@!A&B/rise |
| between grid points | 176 | +2.24% (+20.95 ps) | sky130_fd_sc_hd__fa_1/tt_tid1/delay/A-SUM@!B&CIN/rise/between |

## tt_tid2

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 5.000e11 | 2.000e11 | 0.000e0 |
| nfet_01v8_lvt | 5.000e11 | 2.000e11 | 0.000e0 |
| nfet_g5v0d10v5 | 1.398e12 | 2.000e11 | 0.000e0 |
| pfet_01v8_hvt | 5.000e11 | 2.000e11 | 0.000e0 |
| special_nfet_01v8 | 5.000e11 | 2.000e11 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1, sdfxtp_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 176 | +2.87% (+19.70 ps) | sky130_fd_sc_hd__fa_1/tt_tid2/delay/B-SUM@A&!CIN/rise |
| between grid points | 176 | +2.83% (+25.49 ps) | sky130_fd_sc_hd__fa_1/tt_tid2/delay/A-SUM~neg/rise/between |

## tt_tid3

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 1.000e12 | 4.000e11 | 0.000e0 |
| nfet_01v8_lvt | 1.000e12 | 4.000e11 | 0.000e0 |
| nfet_g5v0d10v5 | 2.796e12 | 4.000e11 | 0.000e0 |
| pfet_01v8_hvt | 1.000e12 | 4.000e11 | 0.000e0 |
| special_nfet_01v8 | 1.000e12 | 4.000e11 | 0.000e0 |

Cells: a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2, nand2_1, sdfxtp_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 176 | +3.32% (+27.87 ps) | sky130_fd_sc_hd__fa_1/tt_tid3/delay/CIN-SUM@A&!B/rise |
| between grid points | 176 | +3.28% (+34.96 ps) | sky130_fd_sc_hd__fa_1/tt_tid3/delay/B-SUM~neg/rise/between |

## ebufn_4

Z's own capacitance with the driver off is part of every Z index_2, and each run's load capacitor is index_2 less it. signoff's arcs deck loads Z with index_2 alone, so its ebufn_4 Z delay and slew items stand in signoff/pending as 'tool:' rows. The stand-in ebufn_4_z (`cargo run --release -- stand-in`) runs every Z delay and slew table of the A to Z and the TE_B to Z enable arcs at every corner, on every grid point and at the centre of every grid cell, with the load of index_2 less that capacitance read from the written Liberty file, and must pass within 5% or 2 ps. It also runs signoff's own points with index_2 alone, where it must match signoff's ngspice within 1%.

| Corner | Z capacitance rise, fall (fF) | signoff on the grid | signoff between | stand-in on the grid | stand-in between |
|---|---|---|---|---|---|
| tt | 9.754, 8.971 | -31.21% (-112.94 ps) at delay/TE_B-Z~neg/rise, 8 items | -32.39% (-16.32 ps) at slew/TE_B-Z~neg/fall/between, 8 items | -0.25% (-0.41 ps), rise_transition TE_B-Z (three_state_enable) | -2.17% (-2.66 ps), cell_rise TE_B-Z (three_state_enable) |
| tt_tid1 | 9.530, 8.968 | -13.15% (-13.22 ps) at slew/A-Z/fall, 8 items | -38.82% (-51.93 ps) at slew/A-Z/rise/between, 8 items | +0.27% (+3.71 ps), cell_rise A-Z (combinational) | +2.08% (+1.52 ps), rise_transition TE_B-Z (three_state_enable) |
| tt_tid2 | 9.306, 9.105 | -40.18% (-17.38 ps) at slew/TE_B-Z~neg/fall, 8 items | -30.86% (-16.11 ps) at slew/TE_B-Z~neg/fall/between, 8 items | +0.32% (+2.22 ps), cell_rise TE_B-Z (three_state_enable) | +2.14% (+1.75 ps), rise_transition TE_B-Z (three_state_enable) |
| tt_tid3 | 8.908, 9.335 | -47.49% (-76.98 ps) at slew/A-Z/rise, 8 items | -28.46% (-84.76 ps) at slew/A-Z/rise/between, 8 items | +0.42% (+3.96 ps), cell_rise TE_B-Z (three_state_enable) | +1.81% (+0.70 ps), fall_transition TE_B-Z (three_state_enable) |

The stand-in's runs at signoff's points differ from signoff's ngspice by at most 0.31% (sky130_fd_sc_hd__ebufn_4/tt_tid2/delay/TE_B-Z~neg/fall).

The three_state_disable tables (TE_B at 50% to Z moved 10% of the swing from its driven level through the pull resistor) are not simulated by signoff. `cargo run --release -- check-disable` runs each edge again at one grid point at tt and tt_tid3: an own deck with the same definition must agree within 5% or 2 ps, and the table must lie between the instant the clamped driver can no longer hold the moved level and that instant plus R times index_2.

| Corner | Table | Slew (ns) | index_2 (fF) | Table (ps) | Second run (ps) | Clamp (ps) | Lag (ps) |
|---|---|---|---|---|---|---|---|
| tt | cell_rise | 0.8098 | 11.232 | 118.15 | 118.14 | 98.02 | 20.14 |
| tt | cell_fall | 1.5000 | 11.232 | -611.42 | -611.43 | -661.90 | 50.48 |
| tt_tid3 | cell_rise | 1.5000 | 11.232 | -96.62 | -96.62 | -121.68 | 25.06 |
| tt_tid3 | cell_fall | 1.5000 | 11.232 | -892.65 | -892.66 | -944.94 | 52.29 |

## sdfxtp_1

| Points | Clock to Q items | Worst error | Item |
|---|---|---|---|
| on the grid | 16 | -0.33% (-2.51 ps) | sky130_fd_sc_hd__sdfxtp_1/tt/delay/CLK-Q/fall |
| between grid points | 16 | -2.46% (-11.08 ps) | sky130_fd_sc_hd__sdfxtp_1/tt_tid3/delay/CLK-Q/fall/between |

The median error of the tt setup, hold and pulse-width tables against the kit's tt_025C_1v80 tables is 12.6% (signoff's kit_median_error_tt_constraints_pct), which no bound of the specification judges. The kit's bounds come from its own definition of a violation, which is not the 10% pushout used here.

`cargo run --release -- check-constraints` runs every written setup_rising, hold_rising and min_pulse_width table at its centre point (the middle clock and data slew of its grid) at the written bound plus and less 5% (or 2 ps). Every side state must store with clock to Q within 10% of its settled value above the bound, and one must fail or push out past 10% below it. The columns give the pushout of each side state.

| Corner | Table | Slews (ns) | Bound (ps) | Margin (ps) | Above | Below |
|---|---|---|---|---|---|---|
| tt | CLK min_pulse_width rise_constraint | 0.45 | 299.8 | 15.0 | +5.7%, +2.8% | +18.2%, +7.4% |
| tt | CLK min_pulse_width fall_constraint | 0.45 | 481.4 | 24.1 | -11.0%, -9.9% | no edge, no edge |
| tt | D setup_rising rise_constraint | 0.45, 0.6 | 202.0 | 10.1 | +5.5% | +16.0% |
| tt | D setup_rising fall_constraint | 0.45, 0.6 | 345.5 | 17.3 | +2.8% | no edge |
| tt | D hold_rising rise_constraint | 0.45, 0.6 | -163.9 | 8.2 | +0.5% | no edge |
| tt | D hold_rising fall_constraint | 0.45, 0.6 | -241.0 | 12.1 | +7.9% | +12.6% |
| tt | SCD setup_rising rise_constraint | 0.45, 0.6 | 224.4 | 11.2 | +4.8% | +17.4% |
| tt | SCD setup_rising fall_constraint | 0.45, 0.6 | 389.5 | 19.5 | +2.5% | no edge |
| tt | SCD hold_rising rise_constraint | 0.45, 0.6 | -183.4 | 9.2 | -0.1% | no edge |
| tt | SCD hold_rising fall_constraint | 0.45, 0.6 | -269.3 | 13.5 | +8.1% | +12.6% |
| tt | SCE setup_rising rise_constraint | 0.45, 0.6 | 263.5 | 13.2 | +3.8%, +0.2% | +50.5%, +2.2% |
| tt | SCE setup_rising fall_constraint | 0.45, 0.6 | 347.5 | 17.4 | +2.9%, +1.2% | +24.2%, +8.3% |
| tt | SCE hold_rising rise_constraint | 0.45, 0.6 | -165.8 | 8.3 | +8.2%, -1.4% | +11.9%, +0.4% |
| tt | SCE hold_rising fall_constraint | 0.45, 0.6 | -221.5 | 11.1 | -0.6%, +8.1% | -1.0%, +12.5% |
| tt_tid1 | CLK min_pulse_width rise_constraint | 0.45 | 274.5 | 13.7 | +5.9%, +2.7% | +17.1%, +6.6% |
| tt_tid1 | CLK min_pulse_width fall_constraint | 0.45 | 531.8 | 26.6 | -11.3%, -10.0% | no edge, no edge |
| tt_tid1 | D setup_rising rise_constraint | 0.45, 0.6 | 200.1 | 10.0 | +6.3% | +14.9% |
| tt_tid1 | D setup_rising fall_constraint | 0.45, 0.6 | 405.4 | 20.3 | +2.4% | no edge |
| tt_tid1 | D hold_rising rise_constraint | 0.45, 0.6 | -159.8 | 8.0 | +0.9% | no edge |
| tt_tid1 | D hold_rising fall_constraint | 0.45, 0.6 | -291.5 | 14.6 | +7.9% | +12.9% |
| tt_tid1 | SCD setup_rising rise_constraint | 0.45, 0.6 | 219.5 | 11.0 | +5.8% | +16.1% |
| tt_tid1 | SCD setup_rising fall_constraint | 0.45, 0.6 | 463.7 | 23.2 | +1.9% | no edge |
| tt_tid1 | SCD hold_rising rise_constraint | 0.45, 0.6 | -177.7 | 8.9 | +0.2% | no edge |
| tt_tid1 | SCD hold_rising fall_constraint | 0.45, 0.6 | -323.2 | 16.2 | +7.9% | +12.8% |
| tt_tid1 | SCE setup_rising rise_constraint | 0.45, 0.6 | 294.8 | 14.7 | +3.5%, -0.4% | no edge, +0.3% |
| tt_tid1 | SCE setup_rising fall_constraint | 0.45, 0.6 | 395.8 | 19.8 | +3.3%, +2.3% | +25.5%, no edge |
| tt_tid1 | SCE hold_rising rise_constraint | 0.45, 0.6 | -177.3 | 8.9 | +7.8%, +0.4% | +10.8%, no edge |
| tt_tid1 | SCE hold_rising fall_constraint | 0.45, 0.6 | -274.1 | 13.7 | -0.7%, +8.1% | -1.2%, +12.6% |
| tt_tid2 | CLK min_pulse_width rise_constraint | 0.45 | 248.3 | 12.4 | +6.3%, +2.7% | +16.2%, +6.0% |
| tt_tid2 | CLK min_pulse_width fall_constraint | 0.45 | 583.8 | 29.2 | -11.7%, -9.8% | no edge, no edge |
| tt_tid2 | D setup_rising rise_constraint | 0.45, 0.6 | 199.4 | 10.0 | +7.0% | +13.2% |
| tt_tid2 | D setup_rising fall_constraint | 0.45, 0.6 | 467.5 | 23.4 | +2.0% | no edge |
| tt_tid2 | D hold_rising rise_constraint | 0.45, 0.6 | -154.1 | 7.7 | +1.1% | no edge |
| tt_tid2 | D hold_rising fall_constraint | 0.45, 0.6 | -340.4 | 17.0 | +7.9% | +13.0% |
| tt_tid2 | SCD setup_rising rise_constraint | 0.45, 0.6 | 215.3 | 10.8 | +6.6% | +14.0% |
| tt_tid2 | SCD setup_rising fall_constraint | 0.45, 0.6 | 543.4 | 27.2 | +1.4% | no edge |
| tt_tid2 | SCD hold_rising rise_constraint | 0.45, 0.6 | -170.8 | 8.5 | +0.4% | no edge |
| tt_tid2 | SCD hold_rising fall_constraint | 0.45, 0.6 | -377.9 | 18.9 | +8.1% | +12.5% |
| tt_tid2 | SCE setup_rising rise_constraint | 0.45, 0.6 | 332.6 | 16.6 | +2.9%, -0.4% | no edge, -0.2% |
| tt_tid2 | SCE setup_rising fall_constraint | 0.45, 0.6 | 461.2 | 23.1 | +1.7%, +2.2% | +12.6%, no edge |
| tt_tid2 | SCE hold_rising rise_constraint | 0.45, 0.6 | -171.0 | 8.6 | +6.2%, +0.5% | +7.6%, no edge |
| tt_tid2 | SCE hold_rising fall_constraint | 0.45, 0.6 | -328.1 | 16.4 | -0.9%, +8.0% | -1.3%, +12.8% |
| tt_tid3 | CLK min_pulse_width rise_constraint | 0.45 | 196.7 | 9.8 | +7.1%, +2.6% | +14.1%, +4.8% |
| tt_tid3 | CLK min_pulse_width fall_constraint | 0.45 | 694.3 | 34.7 | -10.2%, -8.2% | -3.3%, no edge |
| tt_tid3 | D setup_rising rise_constraint | 0.45, 0.6 | 190.6 | 9.5 | +8.7% | +11.5% |
| tt_tid3 | D setup_rising fall_constraint | 0.45, 0.6 | 603.0 | 30.2 | +0.8% | no edge |
| tt_tid3 | D hold_rising rise_constraint | 0.45, 0.6 | -141.8 | 7.1 | +1.9% | no edge |
| tt_tid3 | D hold_rising fall_constraint | 0.45, 0.6 | -451.9 | 22.6 | +8.2% | +12.5% |
| tt_tid3 | SCD setup_rising rise_constraint | 0.45, 0.6 | 200.6 | 10.0 | +8.5% | +11.8% |
| tt_tid3 | SCD setup_rising fall_constraint | 0.45, 0.6 | 716.2 | 35.8 | +0.3% | no edge |
| tt_tid3 | SCD hold_rising rise_constraint | 0.45, 0.6 | -155.3 | 7.8 | +1.1% | no edge |
| tt_tid3 | SCD hold_rising fall_constraint | 0.45, 0.6 | -500.0 | 25.0 | +8.4% | +12.0% |
| tt_tid3 | SCE setup_rising rise_constraint | 0.45, 0.6 | 422.4 | 21.1 | +1.1%, -0.0% | no edge, -0.1% |
| tt_tid3 | SCE setup_rising fall_constraint | 0.45, 0.6 | 610.3 | 30.5 | +0.1%, +0.9% | +3.6%, no edge |
| tt_tid3 | SCE hold_rising rise_constraint | 0.45, 0.6 | -156.8 | 7.8 | +4.7%, +1.2% | +5.4%, no edge |
| tt_tid3 | SCE hold_rising fall_constraint | 0.45, 0.6 | -450.6 | 22.5 | -1.3%, +8.2% | -1.2%, +12.3% |

`cargo run --release -- check-constraint-points` finds the bound at each point of config/constraint_points.toml with the characteriser's bisection, but with 3.00 ns of low clock before the judged rise and 3.00 ns from the clock fall to the constrained edge, twice the characteriser's, and holds the written table to it, bilinear between grid points, within 5% or 2 ps.

| Corner | Table | Slews (ns) | Direct (ps) | Written (ps) | Share of the bound |
|---|---|---|---|---|---|
| tt_tid3 | D setup_rising fall_constraint | 0.01, 0.01 | 329.9 | 329.5 | 0.02 |
| tt_tid3 | D hold_rising rise_constraint | 0.01, 0.01 | -77.9 | -77.6 | 0.09 |
| tt_tid3 | D hold_rising rise_constraint | 0.5, 0.5 | -147.3 | -144.6 | 0.36 |
| tt | D hold_rising rise_constraint | 0.01, 0.01 | -77.0 | -77.0 | 0.00 |
| tt_tid3 | SCD hold_rising rise_constraint | 0.5, 0.5 | -160.9 | -157.9 | 0.38 |
| tt_tid3 | SCE hold_rising rise_constraint | 0.5, 0.5 | -161.9 | -158.8 | 0.39 |
| tt | D hold_rising fall_constraint | 0.255, 0.255 | -134.6 | -134.8 | 0.04 |
| tt | SCE hold_rising rise_constraint | 1.25, 0.055 | -36.9 | -37.6 | 0.37 |
| tt | D hold_rising fall_constraint | 0.425, 0.055 | -31.1 | -31.4 | 0.18 |
| tt | SCE hold_rising fall_constraint | 0.425, 0.055 | -39.8 | -38.7 | 0.58 |
| tt_tid3 | D setup_rising rise_constraint | 0.425, 0.01 | 116.0 | 116.9 | 0.15 |
| tt_tid3 | D hold_rising rise_constraint | 0.175, 1.5 | -61.3 | -63.5 | 0.69 |
| tt | D setup_rising rise_constraint | 0.425, 0.01 | 58.4 | 59.1 | 0.25 |
| tt | D hold_rising rise_constraint | 0.175, 0.01 | -45.7 | -47.2 | 0.64 |
| tt_tid3 | SCD setup_rising rise_constraint | 0.425, 0.01 | 139.5 | 140.5 | 0.15 |
| tt | CLK min_pulse_width rise_constraint | 0.425 | 293.0 | 292.0 | 0.07 |
| tt_tid3 | CLK min_pulse_width rise_constraint | 1.25 | 96.7 | 93.6 | 0.63 |
| tt_tid1 | D setup_rising rise_constraint | 0.425, 0.01 | 74.0 | 74.8 | 0.20 |
| tt_tid1 | D hold_rising rise_constraint | 0.175, 1.5 | -207.8 | -209.3 | 0.14 |
| tt_tid2 | D setup_rising rise_constraint | 0.425, 0.01 | 89.6 | 90.6 | 0.22 |
| tt_tid2 | D hold_rising rise_constraint | 0.175, 1.5 | -159.0 | -160.7 | 0.21 |
| tt | SCE hold_rising fall_constraint | 0.5, 0.055 | -32.0 | -30.6 | 0.73 |
| tt | D hold_rising rise_constraint | 0.35, 0.01 | -32.0 | -33.5 | 0.73 |
| tt | D hold_rising fall_constraint | 0.35, 0.055 | -39.8 | -41.3 | 0.73 |
| tt_tid1 | D hold_rising rise_constraint | 0.35, 0.01 | -42.8 | -44.4 | 0.78 |
| tt_tid1 | D hold_rising fall_constraint | 0.4, 0.055 | -63.3 | -65.2 | 0.60 |
| tt_tid2 | D hold_rising rise_constraint | 0.3, 0.01 | -52.5 | -54.0 | 0.55 |
| tt_tid2 | D setup_rising rise_constraint | 0.3, 0.01 | 91.6 | 94.1 | 0.54 |
| tt_tid3 | D setup_rising rise_constraint | 0.35, 0.01 | 112.1 | 115.2 | 0.55 |
| tt_tid3 | SCD setup_rising rise_constraint | 0.35, 0.01 | 135.5 | 139.0 | 0.50 |

## ECSM playback

`cargo run --release -- playback` plays every delay table's ECSM waveforms back in ngspice at its four corners and centre and at three points between grid points, among them the middle of the last interval of both axes. In each run the cell drives its table load alone and a unity-gain copy of its output drives a inv_1 with 2.4 fF, and the waveform read back from the written Liberty file drives an identical inv_1 through a PWL source placed from the driver input's 50% point. Both receivers' output arrival from that point and their slew must agree within 5% or 2 ps; the share is the larger error over that bound. The reference driver's own 50% time and slew at table points must stay within 0.5% (or 0.1 ps) of the written waveform.

| Corner | Points | Worst at table points | Worst between points | Driver against the written waveform |
|---|---|---|---|---|
| tt | 562 | 0.53 of the bound: mux2i_2 A1 to Y, combinational, negative_unate rise at 1.5000 ns, 0.50 fF, arrival 450.12 against 449.19 ps, slew 61.89 against 60.30 ps | 0.29 of the bound: ebufn_4 TE_B to Z, three_state_enable, negative_unate rise at 0.4908 ns, 15.23 fF, arrival 250.12 against 253.82 ps, slew 32.78 against 32.59 ps | -1.899 ps, slew -0.401 ps at most, 0.85 of the bound |
| tt_tid1 | 561 | 0.55 of the bound: mux2i_2 A1 to Y, combinational, negative_unate rise at 1.5000 ns, 0.50 fF, arrival 519.75 against 519.45 ps, slew 59.51 against 57.93 ps | 0.31 of the bound: mux2i_2 A1 to Y, combinational, negative_unate rise at 0.3574 ns, 1.18 fF, arrival 251.55 against 251.69 ps, slew 39.16 against 38.54 ps | -1.728 ps, slew -0.455 ps at most, 0.68 of the bound |
| tt_tid2 | 561 | 0.51 of the bound: ebufn_4 A to Z, combinational, positive_unate fall at 0.0050 ns, 11.23 fF, arrival 212.43 against 212.95 ps, slew 51.97 against 53.32 ps | 0.39 of the bound: fa_1 B to COUT, combinational, positive_unate fall at 1.3850 ns, 98.05 fF, arrival 1692.50 against 1698.11 ps, slew 126.98 against 124.53 ps | -1.403 ps, slew -0.445 ps at most, 0.52 of the bound |
| tt_tid3 | 561 | 0.66 of the bound: ebufn_4 A to Z, combinational, positive_unate fall at 0.0050 ns, 11.23 fF, arrival 254.71 against 255.91 ps, slew 67.31 against 69.60 ps | 0.49 of the bound: fa_1 CIN to COUT, combinational, positive_unate fall at 1.3850 ns, 98.05 fF, arrival 1980.40 against 1987.55 ps, slew 146.88 against 143.38 ps | -1.242 ps, slew -0.543 ps at most, 0.48 of the bound |

## Side states

Every side state of an arc runs on the whole grid. The unconditional group takes at each point the state with the largest delay, and that state's transition and waveform. A state more than 5% or 2 ps from the unconditional group anywhere on the grid, in delay or transition, splits the arc into one group per state with `when` and `sdf_cond` beside the unconditional group. The share is the largest difference of a state from the unconditional group over the bound around the state's own value.

| Corner | Cell | Arc | Split | States | Farthest state | Share | Figure |
|---|---|---|---|---|---|---|---|
| tt | a21oi_1 | B1 to Y, negative_unate | yes | 3 | !A1&!A2 | 16.58 | rise delay at 5.0000e-12 s, 5.0000e-16 F: 38.02 ps against 71.17 ps |
| tt | fa_1 | A to COUT, positive_unate | no | 2 | B&!CIN | 0.53 | fall transition at 5.0000e-12 s, 5.0000e-16 F: 57.26 ps against 58.79 ps |
| tt | fa_1 | B to COUT, positive_unate | yes | 2 | A&!CIN | 3.39 | fall delay at 1.5000e-9 s, 5.0000e-16 F: 808.89 ps against 946.01 ps |
| tt | fa_1 | CIN to COUT, positive_unate | yes | 2 | !A&B | 2.22 | rise transition at 1.0399e-9 s, 5.0000e-16 F: 58.72 ps against 52.19 ps |
| tt | fa_1 | A to SUM, positive_unate | yes | 2 | B&CIN | 9.51 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 308.51 ps against 455.27 ps |
| tt | fa_1 | A to SUM, negative_unate | yes | 2 | B&!CIN | 2.61 | rise transition at 1.5000e-9 s, 5.0000e-16 F: 36.89 ps against 42.12 ps |
| tt | fa_1 | B to SUM, positive_unate | yes | 2 | A&CIN | 11.50 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 277.54 ps against 437.07 ps |
| tt | fa_1 | B to SUM, negative_unate | yes | 2 | A&!CIN | 3.78 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 319.46 ps against 379.81 ps |
| tt | fa_1 | CIN to SUM, positive_unate | yes | 2 | A&B | 15.49 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 243.24 ps against 431.63 ps |
| tt | fa_1 | CIN to SUM, negative_unate | yes | 2 | A&!B | 1.86 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 344.54 ps against 376.59 ps |
| tt | mux2i_2 | A0 to Y, negative_unate | yes | 2 | A1&!S | 28.74 | fall delay at 1.5000e-9 s, 5.0000e-16 F: 36.17 ps against 93.66 ps |
| tt | mux2i_2 | A1 to Y, negative_unate | yes | 2 | A0&S | 30.42 | fall delay at 1.5000e-9 s, 5.0000e-16 F: 36.28 ps against 97.12 ps |
| tt_tid1 | a21oi_1 | B1 to Y, negative_unate | yes | 3 | !A1&!A2 | 18.12 | rise delay at 5.0000e-12 s, 5.0000e-16 F: 43.29 ps against 82.51 ps |
| tt_tid1 | fa_1 | A to COUT, positive_unate | no | 2 | B&!CIN | 0.74 | fall transition at 5.0000e-12 s, 5.0000e-16 F: 64.71 ps against 67.09 ps |
| tt_tid1 | fa_1 | B to COUT, positive_unate | yes | 2 | A&!CIN | 3.39 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 350.55 ps against 410.02 ps |
| tt_tid1 | fa_1 | CIN to COUT, positive_unate | yes | 2 | A&!B | 2.30 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 335.07 ps against 373.66 ps |
| tt_tid1 | fa_1 | A to SUM, positive_unate | yes | 2 | B&CIN | 9.55 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 341.83 ps against 504.99 ps |
| tt_tid1 | fa_1 | A to SUM, negative_unate | yes | 2 | B&!CIN | 2.25 | rise transition at 1.5000e-9 s, 5.0000e-16 F: 39.53 ps against 44.02 ps |
| tt_tid1 | fa_1 | B to SUM, positive_unate | yes | 2 | A&CIN | 11.83 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 305.94 ps against 486.96 ps |
| tt_tid1 | fa_1 | B to SUM, negative_unate | yes | 2 | A&!CIN | 4.22 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 338.59 ps against 410.02 ps |
| tt_tid1 | fa_1 | CIN to SUM, positive_unate | yes | 2 | A&B | 16.10 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 266.92 ps against 481.73 ps |
| tt_tid1 | fa_1 | CIN to SUM, negative_unate | yes | 2 | A&!B | 2.08 | fall transition at 5.7975e-10 s, 5.0000e-16 F: 50.47 ps against 55.72 ps |
| tt_tid1 | mux2i_2 | A0 to Y, negative_unate | yes | 2 | A1&!S | 26.32 | fall delay at 1.5000e-9 s, 5.0000e-16 F: -20.63 ps against 32.02 ps |
| tt_tid1 | mux2i_2 | A1 to Y, negative_unate | yes | 2 | A0&S | 28.01 | fall delay at 1.5000e-9 s, 5.0000e-16 F: -20.54 ps against 35.48 ps |
| tt_tid2 | a21oi_1 | B1 to Y, negative_unate | yes | 3 | !A1&!A2 | 18.77 | rise transition at 6.0037e-11 s, 5.0000e-16 F: 46.32 ps against 89.79 ps |
| tt_tid2 | fa_1 | A to COUT, positive_unate | no | 2 | B&!CIN | 0.86 | fall transition at 5.0000e-12 s, 5.0000e-16 F: 73.08 ps against 76.23 ps |
| tt_tid2 | fa_1 | B to COUT, positive_unate | yes | 2 | !A&CIN | 3.95 | rise delay at 1.5000e-9 s, 5.0000e-16 F: 233.72 ps against 279.87 ps |
| tt_tid2 | fa_1 | CIN to COUT, positive_unate | yes | 2 | A&!B | 2.33 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 368.23 ps against 411.20 ps |
| tt_tid2 | fa_1 | A to SUM, positive_unate | yes | 2 | B&CIN | 9.61 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 378.07 ps against 559.70 ps |
| tt_tid2 | fa_1 | A to SUM, negative_unate | yes | 2 | B&!CIN | 2.36 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 371.11 ps against 414.84 ps |
| tt_tid2 | fa_1 | B to SUM, positive_unate | yes | 2 | A&CIN | 12.14 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 337.43 ps against 542.33 ps |
| tt_tid2 | fa_1 | B to SUM, negative_unate | yes | 2 | A&!CIN | 4.54 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 360.49 ps against 442.32 ps |
| tt_tid2 | fa_1 | CIN to SUM, positive_unate | yes | 2 | A&B | 16.53 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 294.27 ps against 537.51 ps |
| tt_tid2 | fa_1 | CIN to SUM, negative_unate | yes | 2 | A&!B | 2.52 | fall transition at 5.7975e-10 s, 5.0000e-16 F: 56.84 ps against 64.01 ps |
| tt_tid2 | mux2i_2 | A0 to Y, negative_unate | yes | 2 | A1&!S | 19.48 | fall delay at 1.0399e-9 s, 5.0000e-16 F: -18.33 ps against 20.63 ps |
| tt_tid2 | mux2i_2 | A1 to Y, negative_unate | yes | 2 | A0&S | 20.92 | fall delay at 1.2699e-9 s, 1.8627e-15 F: -22.07 ps against 19.76 ps |
| tt_tid3 | a21oi_1 | B1 to Y, negative_unate | yes | 3 | !A1&!A2 | 20.28 | rise transition at 8.6603e-11 s, 5.0000e-16 F: 60.83 ps against 122.51 ps |
| tt_tid3 | fa_1 | A to COUT, positive_unate | no | 2 | B&!CIN | 0.97 | fall transition at 5.0000e-12 s, 2.5843e-15 F: 119.68 ps against 125.47 ps |
| tt_tid3 | fa_1 | B to COUT, positive_unate | yes | 2 | !A&CIN | 6.18 | rise delay at 1.5000e-9 s, 5.0000e-16 F: 148.87 ps against 194.87 ps |
| tt_tid3 | fa_1 | CIN to COUT, positive_unate | yes | 2 | A&!B | 2.32 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 449.79 ps against 501.91 ps |
| tt_tid3 | fa_1 | A to SUM, positive_unate | yes | 2 | B&CIN | 9.80 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 463.85 ps against 691.20 ps |
| tt_tid3 | fa_1 | A to SUM, negative_unate | yes | 2 | B&!CIN | 2.64 | fall delay at 1.5000e-9 s, 5.0000e-16 F: 432.97 ps against 490.22 ps |
| tt_tid3 | fa_1 | B to SUM, positive_unate | yes | 2 | !A&!CIN | 13.05 | rise delay at 1.5000e-9 s, 5.0000e-16 F: 92.25 ps against 152.45 ps |
| tt_tid3 | fa_1 | B to SUM, negative_unate | yes | 2 | A&!CIN | 4.93 | fall delay at 5.0000e-12 s, 5.0000e-16 F: 414.01 ps against 516.07 ps |
| tt_tid3 | fa_1 | CIN to SUM, positive_unate | yes | 2 | !A&!B | 22.37 | rise delay at 1.5000e-9 s, 5.0000e-16 F: 76.18 ps against 161.37 ps |
| tt_tid3 | fa_1 | CIN to SUM, negative_unate | yes | 2 | A&!B | 2.95 | fall transition at 5.7975e-10 s, 5.0000e-16 F: 72.78 ps against 83.52 ps |
| tt_tid3 | mux2i_2 | A0 to Y, negative_unate | yes | 2 | A1&!S | 10.08 | fall delay at 6.9478e-10 s, 5.0000e-16 F: -25.79 ps against -5.63 ps |
| tt_tid3 | mux2i_2 | A1 to Y, negative_unate | yes | 2 | A0&S | 11.31 | fall delay at 6.9478e-10 s, 5.0000e-16 F: -25.95 ps against -3.33 ps |

`cargo run --release -- check-groups` times each split arc through a one-instance design in OpenSTA at the grid point of each output edge where its states' delays lie farthest apart: with the conditional arcs' default on, unheld and with each state held by set_case_analysis; with `sta_cond_default_arcs_enabled 0` and each state held; and so again after read_sdf of the SDF file that OpenSTA wrote for that state, with the plain IOPATH ahead of the COND entries. Each arrival must equal the group's delay within 0.1% or 0.01 ps, and the slew the largest transition of the groups enabled. 640 cases, all passed.

| Corner | Cell | Run | Cases | Largest delay apart (ps) |
|---|---|---|---|---|
| tt | a21oi_1 | defaults | 8 | 0.0004 |
| tt | a21oi_1 | sdf | 6 | 0.0004 |
| tt | a21oi_1 | states | 6 | 0.0004 |
| tt | fa_1 | defaults | 48 | 0.0005 |
| tt | fa_1 | sdf | 32 | 0.0005 |
| tt | fa_1 | states | 32 | 0.0005 |
| tt | mux2i_2 | defaults | 12 | 0.0005 |
| tt | mux2i_2 | sdf | 8 | 0.0005 |
| tt | mux2i_2 | states | 8 | 0.0005 |
| tt_tid1 | a21oi_1 | defaults | 8 | 0.0004 |
| tt_tid1 | a21oi_1 | sdf | 6 | 0.0004 |
| tt_tid1 | a21oi_1 | states | 6 | 0.0004 |
| tt_tid1 | fa_1 | defaults | 48 | 0.0005 |
| tt_tid1 | fa_1 | sdf | 32 | 0.0005 |
| tt_tid1 | fa_1 | states | 32 | 0.0005 |
| tt_tid1 | mux2i_2 | defaults | 12 | 0.0003 |
| tt_tid1 | mux2i_2 | sdf | 8 | 0.0003 |
| tt_tid1 | mux2i_2 | states | 8 | 0.0003 |
| tt_tid2 | a21oi_1 | defaults | 8 | 0.0004 |
| tt_tid2 | a21oi_1 | sdf | 6 | 0.0004 |
| tt_tid2 | a21oi_1 | states | 6 | 0.0004 |
| tt_tid2 | fa_1 | defaults | 48 | 0.0005 |
| tt_tid2 | fa_1 | sdf | 32 | 0.0005 |
| tt_tid2 | fa_1 | states | 32 | 0.0005 |
| tt_tid2 | mux2i_2 | defaults | 12 | 0.0005 |
| tt_tid2 | mux2i_2 | sdf | 8 | 0.0005 |
| tt_tid2 | mux2i_2 | states | 8 | 0.0005 |
| tt_tid3 | a21oi_1 | defaults | 8 | 0.0004 |
| tt_tid3 | a21oi_1 | sdf | 6 | 0.0004 |
| tt_tid3 | a21oi_1 | states | 6 | 0.0004 |
| tt_tid3 | fa_1 | defaults | 48 | 0.0005 |
| tt_tid3 | fa_1 | sdf | 32 | 0.0005 |
| tt_tid3 | fa_1 | states | 32 | 0.0005 |
| tt_tid3 | mux2i_2 | defaults | 12 | 0.0004 |
| tt_tid3 | mux2i_2 | sdf | 8 | 0.0004 |
| tt_tid3 | mux2i_2 | states | 8 | 0.0004 |

## Capacitance checks

`cargo run --release -- check-capacitance` holds every written pin capacitance at tt and tt_tid3 to a charge run at ten times the slew (bound 1%), Z's driver-off capacitance also to an AC sweep (bound 4%), and every max_capacitance at every corner to the output slew at that load and the largest index_1 slew (within 5% of max_transition).

| Check | Worst error | Bound | Figure |
|---|---|---|---|
| charge | -0.46% | 1% | ebufn_4 at tt_tid3 pin Z rise |
| sweep | +1.99% | 4% | ebufn_4 at tt pin Z mean |
| max_capacitance | +0.23% | 5% | fa_1 at tt_tid3 pin SUM rise |


## Paths

`cargo run --release -- paths` timed each path in OpenSTA 3.1.0 (delay calculator dmp_ceff_elmore) on the corner's library and the path's SPEF, and at transistor level in ngspice from the expression-form extractions with the wires read back from the same SPEF. The figure is (STA - SPICE) / SPICE of the arrival at the end, which is the output port of P1, P2 and P4, the capture flop's D of P3 (max) and its SCD of P5 (min), and its bound is 10%. A launch named by a pin is timed through that pin's edge: the flop's Q of P3 and P5 after the clock's rising edge, and the bus driver's Z of P4 after TE_B falls. Tied is the gated figure, with the arcs from held inputs disabled. Plain is OpenSTA as it stands, whose slew merge from held inputs the tied figure removes, and it is not gated. The worst stage is the one whose delay lies farthest from its transistor-level delay.

| Path | Sides | Launch | Corner | STA tied (ps) | STA plain (ps) | SPICE (ps) | Tied | Plain | Worst stage |
|---|---|---|---|---|---|---|---|---|---|
| P1 | held | rise | tt | 474.5 | 475.2 | 478.2 | -0.77% | -0.61% | u2 a21oi_1 A1 to Y +2.40% |
| P1 | held | fall | tt | 594.6 | 598.8 | 585.7 | +1.52% | +2.25% | u3 mux2i_2 A0 to Y +3.44% |
| P1 | other | rise | tt | 449.4 | 450.1 | 458.7 | -2.02% | -1.86% | u4 buf_8 A to X -6.67% |
| P1 | other | fall | tt | 580.6 | 584.4 | 583.9 | -0.57% | +0.08% | u4 buf_8 A to X -9.46% |
| P2 | held | rise | tt | 771.6 | 771.6 | 795.7 | -3.02% | -3.02% | u4 buf_8 A to X -6.26% |
| P2 | held | fall | tt | 1482.7 | 1482.7 | 1466.6 | +1.10% | +1.10% | u3 fa_1 CIN to COUT +2.31% |
| P2 | other | rise | tt | 768.4 | 768.4 | 791.9 | -2.97% | -2.97% | u4 buf_8 A to X -6.12% |
| P2 | other | fall | tt | 1385.5 | 1385.5 | 1377.1 | +0.61% | +0.61% | u4 buf_8 A to X -2.32% |
| P3 | held | u1/Q rise | tt | 1149.2 | 1158.0 | 1148.6 | +0.06% | +0.82% | u2 a21oi_1 B1 to Y -3.44% |
| P3 | held | u1/Q fall | tt | 927.7 | 927.7 | 918.3 | +1.03% | +1.03% | u2 a21oi_1 B1 to Y +3.81% |
| P3 | other | u1/Q rise | tt | 992.2 | 1006.7 | 971.9 | +2.09% | +3.57% | u4 mux2i_2 S to Y +6.73% |
| P3 | other | u1/Q fall | tt | 833.7 | 833.7 | 809.0 | +3.06% | +3.06% | u3 fa_1 A to SUM +7.44% |
| P4 | held | u1/Z rise | tt | 276.9 | 276.9 | 284.5 | -2.69% | -2.69% | u1 ebufn_4 TE_B to Z -4.80% |
| P4 | held | u1/Z fall | tt | 271.7 | 271.7 | 274.0 | -0.85% | -0.85% | u1 ebufn_4 TE_B to Z -1.64% |
| P5 | held | u1/Q rise | tt | 316.6 | 316.6 | 316.4 | +0.06% | +0.06% | u1 sdfxtp_1 CLK to Q +0.07% |
| P5 | held | u1/Q fall | tt | 319.9 | 319.9 | 319.8 | +0.05% | +0.05% | u1 sdfxtp_1 CLK to Q +0.05% |
| P1 | held | rise | tt_tid1 | 503.6 | 504.4 | 509.5 | -1.15% | -1.00% | u3 mux2i_2 A0 to Y -2.76% |
| P1 | held | fall | tt_tid1 | 644.1 | 648.7 | 632.1 | +1.89% | +2.62% | u3 mux2i_2 A0 to Y +4.94% |
| P1 | other | rise | tt_tid1 | 473.9 | 474.6 | 482.2 | -1.74% | -1.58% | u4 buf_8 A to X -4.03% |
| P1 | other | fall | tt_tid1 | 629.9 | 634.0 | 632.8 | -0.45% | +0.19% | u4 buf_8 A to X -8.96% |
| P2 | held | rise | tt_tid1 | 822.1 | 822.1 | 846.0 | -2.83% | -2.83% | u4 buf_8 A to X -5.93% |
| P2 | held | fall | tt_tid1 | 1620.4 | 1621.4 | 1607.9 | +0.78% | +0.84% | u3 fa_1 CIN to COUT +1.93% |
| P2 | other | rise | tt_tid1 | 814.5 | 814.5 | 837.9 | -2.79% | -2.79% | u4 buf_8 A to X -5.84% |
| P2 | other | fall | tt_tid1 | 1496.4 | 1497.4 | 1489.0 | +0.50% | +0.57% | u4 buf_8 A to X -2.70% |
| P3 | held | u1/Q rise | tt_tid1 | 1263.5 | 1271.4 | 1260.6 | +0.22% | +0.85% | u2 a21oi_1 B1 to Y -1.57% |
| P3 | held | u1/Q fall | tt_tid1 | 992.2 | 992.2 | 981.1 | +1.13% | +1.13% | u2 a21oi_1 B1 to Y +3.52% |
| P3 | other | u1/Q rise | tt_tid1 | 1087.2 | 1101.2 | 1074.6 | +1.18% | +2.48% | u4 mux2i_2 S to Y +5.31% |
| P3 | other | u1/Q fall | tt_tid1 | 886.5 | 886.5 | 860.8 | +2.99% | +2.99% | u3 fa_1 A to SUM +6.80% |
| P4 | held | u1/Z rise | tt_tid1 | 301.0 | 301.0 | 311.5 | -3.37% | -3.37% | u1 ebufn_4 TE_B to Z -5.90% |
| P4 | held | u1/Z fall | tt_tid1 | 288.4 | 288.4 | 290.1 | -0.59% | -0.59% | u1 ebufn_4 TE_B to Z -1.11% |
| P5 | held | u1/Q rise | tt_tid1 | 338.4 | 338.4 | 339.0 | -0.19% | -0.19% | u1 sdfxtp_1 CLK to Q -0.18% |
| P5 | held | u1/Q fall | tt_tid1 | 338.3 | 338.3 | 338.1 | +0.04% | +0.04% | u1 sdfxtp_1 CLK to Q +0.05% |
| P1 | held | rise | tt_tid2 | 536.5 | 536.8 | 545.7 | -1.70% | -1.63% | u3 mux2i_2 A0 to Y -3.50% |
| P1 | held | fall | tt_tid2 | 700.3 | 704.6 | 685.1 | +2.23% | +2.85% | u3 mux2i_2 A0 to Y +6.70% |
| P1 | other | rise | tt_tid2 | 501.2 | 501.6 | 510.4 | -1.80% | -1.74% | u3 mux2i_2 A0 to Y -3.67% |
| P1 | other | fall | tt_tid2 | 686.3 | 690.0 | 688.2 | -0.27% | +0.27% | u4 buf_8 A to X -8.21% |
| P2 | held | rise | tt_tid2 | 879.3 | 879.3 | 902.9 | -2.61% | -2.61% | u4 buf_8 A to X -5.37% |
| P2 | held | fall | tt_tid2 | 1782.4 | 1787.1 | 1769.2 | +0.74% | +1.01% | u3 fa_1 CIN to COUT +1.93% |
| P2 | other | rise | tt_tid2 | 867.4 | 867.4 | 890.4 | -2.58% | -2.58% | u4 buf_8 A to X -5.35% |
| P2 | other | fall | tt_tid2 | 1634.3 | 1639.0 | 1619.6 | +0.90% | +1.20% | u3 fa_1 CIN to COUT +2.13% |
| P3 | held | u1/Q rise | tt_tid2 | 1394.7 | 1401.1 | 1390.1 | +0.33% | +0.79% | u2 a21oi_1 B1 to Y -0.48% |
| P3 | held | u1/Q fall | tt_tid2 | 1064.6 | 1064.6 | 1058.8 | +0.54% | +0.54% | u2 a21oi_1 B1 to Y +3.11% |
| P3 | other | u1/Q rise | tt_tid2 | 1197.8 | 1210.5 | 1180.4 | +1.47% | +2.54% | u4 mux2i_2 S to Y +6.32% |
| P3 | other | u1/Q fall | tt_tid2 | 944.6 | 944.6 | 920.0 | +2.67% | +2.67% | u3 fa_1 A to SUM +5.53% |
| P4 | held | u1/Z rise | tt_tid2 | 328.3 | 328.3 | 342.2 | -4.08% | -4.08% | u1 ebufn_4 TE_B to Z -7.01% |
| P4 | held | u1/Z fall | tt_tid2 | 307.0 | 307.0 | 308.2 | -0.39% | -0.39% | u1 ebufn_4 TE_B to Z -0.41% |
| P5 | held | u1/Q rise | tt_tid2 | 363.2 | 363.2 | 364.8 | -0.45% | -0.45% | u1 sdfxtp_1 CLK to Q -0.44% |
| P5 | held | u1/Q fall | tt_tid2 | 359.0 | 359.0 | 358.9 | +0.05% | +0.05% | u1 sdfxtp_1 CLK to Q +0.05% |
| P1 | held | rise | tt_tid3 | 616.5 | 616.5 | 636.2 | -3.10% | -3.09% | u3 mux2i_2 A0 to Y -5.01% |
| P1 | held | fall | tt_tid3 | 834.7 | 837.0 | 815.6 | +2.35% | +2.63% | u3 mux2i_2 A0 to Y +8.60% |
| P1 | other | rise | tt_tid3 | 566.9 | 567.0 | 585.4 | -3.16% | -3.15% | u3 mux2i_2 A0 to Y -5.21% |
| P1 | other | fall | tt_tid3 | 822.9 | 824.9 | 823.7 | -0.10% | +0.14% | u3 mux2i_2 A0 to Y +10.75% |
| P2 | held | rise | tt_tid3 | 1019.8 | 1019.8 | 1041.6 | -2.09% | -2.09% | u4 buf_8 A to X -4.25% |
| P2 | held | fall | tt_tid3 | 2177.7 | 2186.6 | 2161.5 | +0.75% | +1.16% | u4 buf_8 A to X -1.95% |
| P2 | other | rise | tt_tid3 | 1000.1 | 1000.1 | 1020.8 | -2.03% | -2.03% | u4 buf_8 A to X -4.29% |
| P2 | other | fall | tt_tid3 | 1987.7 | 1996.7 | 1957.4 | +1.55% | +2.01% | u3 fa_1 CIN to COUT +2.65% |
| P3 | held | u1/Q rise | tt_tid3 | 1718.4 | 1721.0 | 1684.7 | +2.00% | +2.15% | u3 fa_1 A to SUM +2.84% |
| P3 | held | u1/Q fall | tt_tid3 | 1240.1 | 1240.1 | 1235.8 | +0.35% | +0.35% | u2 a21oi_1 B1 to Y +2.41% |
| P3 | other | u1/Q rise | tt_tid3 | 1477.1 | 1485.2 | 1426.2 | +3.57% | +4.14% | u4 mux2i_2 S to Y +9.14% |
| P3 | other | u1/Q fall | tt_tid3 | 1080.3 | 1080.3 | 1074.6 | +0.53% | +0.53% | u2 a21oi_1 B1 to Y +2.04% |
| P4 | held | u1/Z rise | tt_tid3 | 388.5 | 388.5 | 417.3 | -6.91% | -6.91% | u1 ebufn_4 TE_B to Z -9.14% |
| P4 | held | u1/Z fall | tt_tid3 | 352.8 | 352.8 | 352.4 | +0.13% | +0.13% | u1 ebufn_4 TE_B to Z +0.94% |
| P5 | held | u1/Q rise | tt_tid3 | 428.0 | 428.0 | 428.6 | -0.14% | -0.14% | u1 sdfxtp_1 CLK to Q -0.13% |
| P5 | held | u1/Q fall | tt_tid3 | 409.9 | 409.9 | 409.4 | +0.10% | +0.10% | u1 sdfxtp_1 CLK to Q +0.10% |

The other sides were also timed with sta_cond_default_arcs_enabled off, where OpenSTA 3.1.0 drops the single group of an arc that the build did not split in a cell with split arcs:

| Path | Launch | Corner | STA (ps) | Figure |
|---|---|---|---|---|
| P1 | rise | tt | none | OpenSTA finds no path from the launch to the end (plain) |
| P1 | fall | tt | none | OpenSTA finds no path from the launch to the end (plain) |
| P2 | rise | tt | 768.4 | -2.97% |
| P2 | fall | tt | 1385.5 | +0.61% |
| P3 | u1/Q rise | tt | none | OpenSTA finds no path from the launch to the end (plain) |
| P3 | u1/Q fall | tt | none | OpenSTA finds no path from the launch to the end (plain) |
| P1 | rise | tt_tid1 | none | OpenSTA finds no path from the launch to the end (plain) |
| P1 | fall | tt_tid1 | none | OpenSTA finds no path from the launch to the end (plain) |
| P2 | rise | tt_tid1 | 814.5 | -2.79% |
| P2 | fall | tt_tid1 | 1496.4 | +0.50% |
| P3 | u1/Q rise | tt_tid1 | none | OpenSTA finds no path from the launch to the end (plain) |
| P3 | u1/Q fall | tt_tid1 | none | OpenSTA finds no path from the launch to the end (plain) |
| P1 | rise | tt_tid2 | none | OpenSTA finds no path from the launch to the end (plain) |
| P1 | fall | tt_tid2 | none | OpenSTA finds no path from the launch to the end (plain) |
| P2 | rise | tt_tid2 | 867.4 | -2.58% |
| P2 | fall | tt_tid2 | 1634.3 | +0.90% |
| P3 | u1/Q rise | tt_tid2 | none | OpenSTA finds no path from the launch to the end (plain) |
| P3 | u1/Q fall | tt_tid2 | none | OpenSTA finds no path from the launch to the end (plain) |
| P1 | rise | tt_tid3 | none | OpenSTA finds no path from the launch to the end (plain) |
| P1 | fall | tt_tid3 | none | OpenSTA finds no path from the launch to the end (plain) |
| P2 | rise | tt_tid3 | 1000.1 | -2.03% |
| P2 | fall | tt_tid3 | 1987.7 | +1.55% |
| P3 | u1/Q rise | tt_tid3 | none | OpenSTA finds no path from the launch to the end (plain) |
| P3 | u1/Q fall | tt_tid3 | none | OpenSTA finds no path from the launch to the end (plain) |

Shift of each path's arrival from tt, in STA (tied) and in SPICE:

| Path | Sides | Launch | tt_tid1 STA | tt_tid1 SPICE | tt_tid2 STA | tt_tid2 SPICE | tt_tid3 STA | tt_tid3 SPICE |
|---|---|---|---|---|---|---|---|---|
| P1 | held | rise | +6.1% | +6.5% | +13.1% | +14.1% | +29.9% | +33.0% |
| P1 | held | fall | +8.3% | +7.9% | +17.8% | +17.0% | +40.4% | +39.3% |
| P1 | other | rise | +5.4% | +5.1% | +11.5% | +11.3% | +26.1% | +27.6% |
| P1 | other | fall | +8.5% | +8.4% | +18.2% | +17.9% | +41.7% | +41.1% |
| P2 | held | rise | +6.5% | +6.3% | +14.0% | +13.5% | +32.2% | +30.9% |
| P2 | held | fall | +9.3% | +9.6% | +20.2% | +20.6% | +46.9% | +47.4% |
| P2 | other | rise | +6.0% | +5.8% | +12.9% | +12.4% | +30.1% | +28.9% |
| P2 | other | fall | +8.0% | +8.1% | +18.0% | +17.6% | +43.5% | +42.1% |
| P3 | held | u1/Q rise | +9.9% | +9.8% | +21.4% | +21.0% | +49.5% | +46.7% |
| P3 | held | u1/Q fall | +6.9% | +6.8% | +14.7% | +15.3% | +33.7% | +34.6% |
| P3 | other | u1/Q rise | +9.6% | +10.6% | +20.7% | +21.5% | +48.9% | +46.7% |
| P3 | other | u1/Q fall | +6.3% | +6.4% | +13.3% | +13.7% | +29.6% | +32.8% |
| P4 | held | u1/Z rise | +8.7% | +9.5% | +18.6% | +20.3% | +40.3% | +46.7% |
| P4 | held | u1/Z fall | +6.1% | +5.9% | +13.0% | +12.5% | +29.9% | +28.6% |
| P5 | held | u1/Q rise | +6.9% | +7.2% | +14.7% | +15.3% | +35.2% | +35.5% |
| P5 | held | u1/Q fall | +5.7% | +5.7% | +12.2% | +12.2% | +28.1% | +28.0% |

Second checks of the same run:

| Check | Cases | Passed | Farthest |
|---|---|---|---|
| gate source | 12 | 12 | 0.0000% |
| mulu0 | 12 | 12 | 0.0000% |
| sdf iopath | 40 | 40 | 0.0000% |
| spef capacitance | 51 | 51 | 0.0000% |
| spef resistance | 51 | 51 | 0.0000% |
| write_path_spice arrival | 1 | 1 | 0.0012% |

## Faults

No fault figures: build/faults holds none, because tests/faults/figures.sh was not run on this build.

## Error histograms

`cargo run --release -- report` bins the errors of the same run and draws each histogram as a PNG file in build/reports, copied beside this summary. Every histogram has the same bins in percent. A bin holds its lower edge and not its upper one, and the outer bins hold every error below -20% and every error of 20% and above. Each row gives the count in every bin, which adds up to its items.

### Paths and stages, STA against SPICE

| Corner | Figures | Items | < -20 | [-20, -10) | [-10, -5) | [-5, -2) | [-2, -1) | [-1, 1) | [1, 2) | [2, 5) | [5, 10) | [10, 20) | >= 20 | Picture |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | paths (tied) | 16 | 0 | 0 | 0 | 4 | 0 | 7 | 3 | 2 | 0 | 0 | 0 | paths_tt.png |
| tt | stages | 54 | 0 | 0 | 4 | 10 | 4 | 21 | 5 | 7 | 3 | 0 | 0 | paths_tt.png |
| tt_tid1 | paths (tied) | 16 | 0 | 0 | 0 | 3 | 2 | 7 | 3 | 1 | 0 | 0 | 0 | paths_tt_tid1.png |
| tt_tid1 | stages | 54 | 0 | 0 | 4 | 8 | 6 | 21 | 7 | 5 | 3 | 0 | 0 | paths_tt_tid1.png |
| tt_tid2 | paths (tied) | 16 | 0 | 0 | 0 | 3 | 2 | 8 | 1 | 2 | 0 | 0 | 0 | paths_tt_tid2.png |
| tt_tid2 | stages | 54 | 0 | 0 | 4 | 7 | 5 | 22 | 7 | 5 | 4 | 0 | 0 | paths_tt_tid2.png |
| tt_tid3 | paths (tied) | 16 | 0 | 0 | 1 | 4 | 0 | 7 | 2 | 2 | 0 | 0 | 0 | paths_tt_tid3.png |
| tt_tid3 | stages | 54 | 0 | 0 | 4 | 8 | 3 | 20 | 9 | 7 | 2 | 1 | 0 | paths_tt_tid3.png |

paths_tt.png: Paths: the tied figure of each path, side set and launch edge, the one that is gated at 10% (16 figures). The plain figures are not binned. Stages: the delay figure of every stage of those cases (54). From build/paths/tt.json. A bin holds its lower edge.

paths_tt_tid1.png: Paths: the tied figure of each path, side set and launch edge, the one that is gated at 10% (16 figures). The plain figures are not binned. Stages: the delay figure of every stage of those cases (54). From build/paths/tt_tid1.json. A bin holds its lower edge.

paths_tt_tid2.png: Paths: the tied figure of each path, side set and launch edge, the one that is gated at 10% (16 figures). The plain figures are not binned. Stages: the delay figure of every stage of those cases (54). From build/paths/tt_tid2.json. A bin holds its lower edge.

paths_tt_tid3.png: Paths: the tied figure of each path, side set and launch edge, the one that is gated at 10% (16 figures). The plain figures are not binned. Stages: the delay figure of every stage of those cases (54). From build/paths/tt_tid3.json. A bin holds its lower edge.

### Liberty against ngspice

| Corner | Figures | Items | < -20 | [-20, -10) | [-10, -5) | [-5, -2) | [-2, -1) | [-1, 1) | [1, 2) | [2, 5) | [5, 10) | [10, 20) | >= 20 | Picture |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | on grid points | 184 | 0 | 0 | 0 | 0 | 2 | 176 | 5 | 1 | 0 | 0 | 0 | liberty_tt.png |
| tt | between grid points | 184 | 0 | 0 | 0 | 0 | 13 | 164 | 4 | 3 | 0 | 0 | 0 | liberty_tt.png |
| tt_tid1 | on grid points | 184 | 0 | 0 | 0 | 0 | 0 | 177 | 3 | 4 | 0 | 0 | 0 | liberty_tt_tid1.png |
| tt_tid1 | between grid points | 184 | 0 | 0 | 0 | 0 | 9 | 169 | 3 | 3 | 0 | 0 | 0 | liberty_tt_tid1.png |
| tt_tid2 | on grid points | 184 | 0 | 0 | 0 | 0 | 2 | 177 | 3 | 2 | 0 | 0 | 0 | liberty_tt_tid2.png |
| tt_tid2 | between grid points | 184 | 0 | 0 | 0 | 0 | 10 | 169 | 2 | 3 | 0 | 0 | 0 | liberty_tt_tid2.png |
| tt_tid3 | on grid points | 184 | 0 | 0 | 0 | 0 | 1 | 177 | 1 | 5 | 0 | 0 | 0 | liberty_tt_tid3.png |
| tt_tid3 | between grid points | 184 | 0 | 0 | 0 | 4 | 6 | 168 | 4 | 2 | 0 | 0 | 0 | liberty_tt_tid3.png |

liberty_tt.png: Every delay and slew item of signoff's arcs check at tt, on grid points and between them. The 16 ebufn_4 items under 'tool:' rows of signoff/pending are binned with the stand-in ebufn_4_z's own figure at each item's slew and load, with the deck load of index_2 less C_Z. An item passes within 5% or 2 ps, so a short delay can pass at a large share. A bin holds its lower edge.

liberty_tt_tid1.png: Every delay and slew item of signoff's arcs check at tt_tid1, on grid points and between them. The 16 ebufn_4 items under 'tool:' rows of signoff/pending are binned with the stand-in ebufn_4_z's own figure at each item's slew and load, with the deck load of index_2 less C_Z. An item passes within 5% or 2 ps, so a short delay can pass at a large share. A bin holds its lower edge.

liberty_tt_tid2.png: Every delay and slew item of signoff's arcs check at tt_tid2, on grid points and between them. The 16 ebufn_4 items under 'tool:' rows of signoff/pending are binned with the stand-in ebufn_4_z's own figure at each item's slew and load, with the deck load of index_2 less C_Z. An item passes within 5% or 2 ps, so a short delay can pass at a large share. A bin holds its lower edge.

liberty_tt_tid3.png: Every delay and slew item of signoff's arcs check at tt_tid3, on grid points and between them. The 16 ebufn_4 items under 'tool:' rows of signoff/pending are binned with the stand-in ebufn_4_z's own figure at each item's slew and load, with the deck load of index_2 less C_Z. An item passes within 5% or 2 ps, so a short delay can pass at a large share. A bin holds its lower edge.

### tt against the kit

| Corner | Figures | Items | < -20 | [-20, -10) | [-10, -5) | [-5, -2) | [-2, -1) | [-1, 1) | [1, 2) | [2, 5) | [5, 10) | [10, 20) | >= 20 | Picture |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | delays and slews | 30484 | 990 | 4907 | 2849 | 2519 | 788 | 1586 | 1095 | 4057 | 6926 | 4138 | 629 | reference_tt.png |

reference_tt.png: Every delay and slew entry of build/signoff/dose-trace/models/reference.tt.csv (30484), whose median magnitude is 7.57%. The 518 setup, hold and pulse-width entries are left out, as signoff does not judge them. A bin holds its lower edge.

