# Summary

The figures below come from `cargo run --release -- build`, `cargo run --release -- synth` and `signoff run signoff/dose-trace.toml` on commit 8b19799dba5c (the commit the build recorded), and were written by `cargo run --release -- report`. The sign-off verdict of that run was OPEN.

Arc errors are signoff's arcs items: the table against fresh ngspice runs at one grid point and one point between grid points for each arc and edge. An error is how far the table lies outside the span of ngspice values over the side states tried, so a value inside the span counts as zero. On the grid the table and signoff's run simulate the same point, so an on-grid error comes from how the two runs simulate and measure, not from interpolation.

The median error of the zero-dose corner tt against the kit's tt_025C_1v80 tables is 7.16% (bound 10%). The dose corners are not compared with the kit.

## Yosys mapping

synth/small.v (module adder_mux, a 4-bit adder feeding a multiplexer) mapped by `cargo run --release -- synth` with `abc -liberty` onto each written library; `stat -liberty` gives the cells and the area, and every cell comes from the library.

| Corner | Cells | Area (um^2) | Cells by kind |
|---|---|---|---|
| tt | 47 | 178.9216 | 2 a21oi_1, 16 inv_1, 29 nand2_1 |
| tt_tid1 | 47 | 178.9216 | 2 a21oi_1, 16 inv_1, 29 nand2_1 |
| tt_tid2 | 47 | 178.9216 | 2 a21oi_1, 16 inv_1, 29 nand2_1 |
| tt_tid3 | 47 | 178.9216 | 2 a21oi_1, 16 inv_1, 29 nand2_1 |

## tt

| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |
|---|---|---|---|
| nfet_01v8 | 0.000e0 | 0.000e0 | 0.000e0 |
| nfet_01v8_lvt | 0.000e0 | 0.000e0 | 0.000e0 |
| nfet_g5v0d10v5 | 0.000e0 | 0.000e0 | 0.000e0 |
| pfet_01v8_hvt | 0.000e0 | 0.000e0 | 0.000e0 |
| special_nfet_01v8 | 0.000e0 | 0.000e0 | 0.000e0 |

Cells: a21oi_1, buf_8, fa_1, inv_1, mux2i_2, nand2_1.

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

Cells: a21oi_1, buf_8, fa_1, inv_1, mux2i_2, nand2_1.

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

Cells: a21oi_1, buf_8, fa_1, inv_1, mux2i_2, nand2_1.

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

Cells: a21oi_1, buf_8, fa_1, inv_1, mux2i_2, nand2_1.

| Points | Items | Worst arc error | Item |
|---|---|---|---|
| on the grid | 86 | -0.53% (-0.22 ps) | sky130_fd_sc_hd__inv_1/tt_tid3/slew/A-Y/fall |
| between grid points | 80 | +2.99% (+0.73 ps) | sky130_fd_sc_hd__inv_1/tt_tid3/slew/A-Y/fall/between |

