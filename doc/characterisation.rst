Characterisation notes
======================

The build characterises every cell of config/cells.toml at every corner on the committed grids. A cell at a corner is one job of the worker pool, and it runs three ngspice processes in its own run folder (screening with pin capacitance, the max_capacitance search and the tables). Each process is single-threaded (``OMP_NUM_THREADS=1``). Every table point takes two transient runs, one for each input edge, and each starts from its own DC operating point (reference manual, Characterisation). Unless a paragraph names another run, the figures below come from the CI script run on a clean clone of commit ee0162d on this machine, which has 8 cores, and from the commands named with each table, run afterwards in that clone.

Time step and solver
--------------------

The maximum step of a run is ``step_fraction`` times the estimated output edge of that table point, so a fast point gets a small step and a slow point a large one. ``dose-trace converge --step-fraction F`` runs the first and the last grid point (smallest slew and load, largest slew and load) of every arc at tt with F and with F/2, and prints the largest change of any delay or slew. ``--fine-options`` runs the second set with other solver options at the same step instead. The bound is 0.2%.

.. list-table::
   :header-rows: 1

   * - Comparison
     - a21oi_1
     - buf_8
     - fa_1
     - inv_1
     - mux2i_2
     - nand2_1
   * - 0.025 against 0.0125
     - 1.190%
     - 0.401%
     - 1.210%
     - 0.741%
     - 0.616%
     - 0.485%
   * - 0.0125 against 0.00625
     - 0.554%
     - 0.096%
     - 0.337%
     - 0.317%
     - 0.131%
     - 0.131%
   * - 0.00625 against 0.003125
     - 0.137%
     - 0.020%
     - 0.082%
     - 0.083%
     - 0.028%
     - 0.036%
   * - reltol 1e-3 against 1e-4 at 0.00625
     - 0.001%
     - 0.017%
     - 0.026%
     - 0.001%
     - 0.008%
     - 0.001%

0.00625 is the largest of these fractions at which halving moves no delay or slew by more than 0.2%, so config/cells.toml sets ``step_fraction = 0.00625``. The solver options are ``method=gear reltol=1e-3 klu``, because reltol 1e-4 moves no figure by more than 0.03%. The commands were ``dose-trace converge --step-fraction 0.025``, ``0.0125`` and ``0.00625``, and ``dose-trace converge --fine-options "method=gear reltol=1e-4 klu"``. The study covers only the two extreme grid points of each arc, and only at tt.

Numbers in decks
----------------

Every number in a deck has at most seven significant digits and no trailing zeros (``1.8e0``, ``1.44e0``, ``2e-11``). ngspice reads ``1.800000e0`` as 1.8 - 2.2e-16, while ``1.8`` and ``1.8e0`` read as 1.8 exactly. Commit 1e30397 printed the supplies as ``1.800000e0``, and in its CI build 15 values of fa_1's COUT tables at tt moved by more than 0.5% against the build of commit 3d3dc3d, by up to 3.1% (the fall transition from B at 0.58 ns and 8.4 fF, 113.44 ps against 110.04 ps), and the fall capacitance of its inputs by up to 0.42%. No value of another cell moved by more than 0.01 ps. A full build of commit 2cb500e (``cargo run --release -- --jobs 6 build``), which prints ``1.8e0``, gives every table value of 3d3dc3d within 0.001% or 0.03 ps.

The one-ulp supply did not move that point by itself, because runs in one ngspice process are not independent. Each run's DC operating point starts from the solution that the run before it left, and in the state A = 1, CIN = 0 two internal PMOS stack nodes of fa_1 (a_1163_413 and a_208_413) conduct so little that the solver accepts 0.72 V or 1.8 V for them. Run alone, the point gives 110.04 ps with either supply line. Run after the 98 runs that precede it in the tables deck of 1e30397 (lines 3029 to 4118 of build/runs/characterise/tt/sky130_fd_sc_hd__fa_1/tables.sp), it gives 113.44 ps with ``1.800000e0`` and 110.04 ps with ``1.8``, and the two operating points differ only at those two nodes. A table value can therefore depend on the runs before it in its process. The effect has been seen on fa_1 at tt only, and no fix is in place yet.

Edges from the operating point
------------------------------

The plan had both edges of a table point share one run, the input rising and then falling. On a21oi_1 at tt_tid1 (A2 to Y, 60 ps slew, 1.86 fF) the second edge of such a run gave a rise delay of 147.4 ps at commit 3120a2c, against 152.3 ps in signoff's arcs check, which starts from the operating point. With A1 high and B1 low, the falling output pulls the node between the A1 and A2 pair and the B1 device of the PMOS stack (a_113_297) towards ground through the B1 device, which nearly turns off on the way, so the node settles through subthreshold current for far longer than the run window. Over all arcs, the on-grid errors of signoff's check were up to 3.4% at commit 3120a2c. After each edge got its own run, at commit 3bb06a7, the same point gives 152.4 ps and the on-grid errors are at most 1.4%, as they are at ee0162d (reports/summary.md). The build of the five cells then took 2,260 core-seconds, against 2,121 with shared runs at 3120a2c, which lies within the variation between runs given under Run time.

Run windows
-----------

A run ends four estimated output edges after the input ramp and 100 ps, or eight for the pin capacitance runs, because the pin charge keeps growing while the output settles. A run whose output is not within 10% of its rail at the end is an error, so a window that is too short fails the build and never gives a value. At commit 3bb06a7 every run had eight edges. A build of tt_tid3 from that commit with the factor changed to four (``dose-trace build --corner tt_tid3``) gave the same delay and slew tables to the last printed digit for the five cells built then, while the fall capacitance of some pins was up to 1.7% lower, so the capacitance runs kept eight. With four edges, fa_1 failed at commit 3b65668, because its output had not crossed 50% by the end of some screening runs. Its COUT fall from A takes about 400 ps at the smallest load, far more than its output stage suggests. It has ``inner_delay_ps = 400``, which adds 800 ps to its windows.

Run time
--------

``dose-trace bench`` prints the runs and core-seconds of the last build, where a core-second is the wall time of an ngspice process that has one core to itself. The table below is that of the build in the CI script, with 8 workers on 8 cores. Runs differ between corners because screening keeps fewer side states at the dose corners for fa_1.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt runs, core-s
     - tt_tid1 runs, core-s
     - tt_tid2 runs, core-s
     - tt_tid3 runs, core-s
     - Total core-s
   * - a21oi_1
     - 978, 45.4
     - 978, 46.3
     - 978, 47.6
     - 978, 49.0
     - 188.3
   * - buf_8
     - 244, 45.5
     - 244, 46.5
     - 244, 48.8
     - 244, 48.5
     - 189.3
   * - fa_1
     - 1988, 405.1
     - 1890, 395.0
     - 1792, 365.5
     - 1694, 361.0
     - 1526.6
   * - inv_1
     - 316, 16.6
     - 316, 16.3
     - 316, 17.7
     - 316, 16.8
     - 67.4
   * - mux2i_2
     - 1878, 220.9
     - 1878, 211.9
     - 1878, 214.1
     - 1878, 218.2
     - 865.1
   * - nand2_1
     - 632, 27.8
     - 632, 27.5
     - 632, 29.0
     - 632, 28.4
     - 112.7
   * - all
     - 761.3
     - 743.5
     - 722.7
     - 721.9
     - 2949.4

Before fa_1 joined the build, it was timed alone at commit 3bb06a7, with eight-edge windows and reltol 1e-4, by ``dose-trace --cells config/fa_1-timing.toml build --corner tt``: 1,988 runs in 556.5 core-seconds. That commit's config/fa_1-timing.toml held the method of config/cells.toml and fa_1 alone.

CI has two cores, so the build takes about 25 minutes of its 60, besides compiling, the tests, the mapping and sign-off. fa_1 and mux2i_2 cost most, because their inputs keep two side states wherever neither state was slowest at all five screening points, and because the SUM output of fa_1 and the S input of mux2i_2 have an arc in each sense.

The five cells built before fa_1 took 2,260 core-seconds at commit 3bb06a7, with eight-edge windows and reltol 1e-4, and 1,423 core-seconds in the run above. The same five cells took 1,765 core-seconds at commit 2c279ee, whose run settings are those of ee0162d, so core-seconds vary by about 20% between runs on this machine.

Grid refinement
---------------

``dose-trace refine`` checks the midpoint of every interval against bilinear interpolation and adds the midpoint where the delay or slew of any arc misses by more than 2% or 1 ps, up to 12 points on an axis. It runs at all four corners rather than at tt and tt_tid3 alone, because refining on those two corners left between-point misses at tt_tid1 and tt_tid2 in signoff's arcs check. config/grids.toml was written after the third of at most four rounds. The run was stopped there, with a21oi_1, inv_1, mux2i_2 and nand2_1 at 12 points on both axes and buf_8 at 12 slews and 9 loads, so some intervals still miss the 2% or 1 ps aim of refine itself. The refinement ran with shared runs, before each edge got its own run, and its grids were committed with 57bf90d.

fa_1 keeps its 7 by 7 starting grid, and refine has not been run on it. A grid refined to 12 points on both axes would about triple its 1,527 core-seconds and leave the CI build over its budget. Signoff's check between grid points, whose bound is wider than the aim of refine, passes for fa_1 and every other cell at every corner (reports/summary.md).
