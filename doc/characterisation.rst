Characterisation notes
======================

The build characterises every cell of config/cells.toml at every corner on the committed grids. A cell at a corner is one job of the worker pool, and it runs one ngspice process in pipe mode in its own run folder, which takes screening with pin capacitance, the max_capacitance search and the tables as three batches of runs (reference manual, Characterisation). Commits before 009a63d ran three processes, one for each batch. Each process is single-threaded (``OMP_NUM_THREADS=1``). Every table point takes two transient runs, one for each input edge, and each starts from its own DC operating point (reference manual, Characterisation). Unless a paragraph names another run, the figures below come from the CI script run on a clean clone of commit ee0162d on this machine, which has 8 cores, and from the commands named with each table, run afterwards in that clone.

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

mux2i_2 had ``drive_kohm = 6`` in that study. Commit dd100c0 set it to 7.5, its weaker-edge pull resistance from the tt tables (the slope of the slower transition at the smallest input slew over the last load interval, divided by 1.386), so its runs take larger steps. At 7.5, ``dose-trace converge --cell sky130_fd_sc_hd__mux2i_2`` gives a largest change of 0.053% for 0.00625 against 0.003125, and a restricted build of mux2i_2 (``dose-trace --jobs 4 build --cell sky130_fd_sc_hd__mux2i_2``) moved its table values by up to 0.21% against the build of a6ec4a0 (S to Y, positive unate, cell_fall at tt_tid3, 5 ps and 52.8 fF), more than the two extreme points of the study show. The other cells' ``drive_kohm`` lie at or above that figure (a21oi_1 15 against 15.0, buf_8 1.0 against 0.9, fa_1 12 against 7.6, inv_1 8 against 7.6, nand2_1 10 against 7.6), and were left as the study ran them.

0.00625 is the largest of these fractions at which halving moves no delay or slew by more than 0.2%, so config/cells.toml sets ``step_fraction = 0.00625``. The solver options are ``method=gear reltol=1e-3 klu``, because reltol 1e-4 moves no figure by more than 0.03%. The commands were ``dose-trace converge --step-fraction 0.025``, ``0.0125`` and ``0.00625``, and ``dose-trace converge --fine-options "method=gear reltol=1e-4 klu"``. The study covers only the two extreme grid points of each arc, and only at tt.

Numbers in decks
----------------

Every number in a deck has at most seven significant digits and no trailing zeros (``1.8e0``, ``1.44e0``, ``2e-11``). ngspice reads ``1.800000e0`` as 1.8 - 2.2e-16, while ``1.8`` and ``1.8e0`` read as 1.8 exactly. Commit 1e30397 printed the supplies as ``1.800000e0``, and in its CI build 15 values of fa_1's COUT tables at tt moved by more than 0.5% against the build of commit 3d3dc3d, by up to 3.1% (the fall transition from B at 0.58 ns and 8.4 fF, 113.44 ps against 110.04 ps), and the fall capacitance of its inputs by up to 0.42%. No value of another cell moved by more than 0.01 ps. A full build of commit 2cb500e (``cargo run --release -- --jobs 6 build``), which prints ``1.8e0``, gives every table value of 3d3dc3d within 0.001% or 0.03 ps.

The one-ulp supply did not move that point by itself, because runs in one ngspice process are not independent. Each run's DC operating point starts from the solution that the run before it left, and in the state A = 1, CIN = 0 two internal PMOS stack nodes of fa_1 (a_1163_413 and a_208_413) conduct so little that the solver accepts 0.72 V or 1.8 V for them. Run alone, the point gives 110.04 ps with either supply line. Run after the 98 runs that precede it in the tables deck of 1e30397 (lines 3029 to 4118 of build/runs/characterise/tt/sky130_fd_sc_hd__fa_1/tables.sp), it gives 113.44 ps with ``1.800000e0`` and 110.04 ps with ``1.8``, and the two operating points differ only at those two nodes. A table value can therefore depend on the runs before it in its process. The effect has been seen on fa_1 only, and from commit de76727 fa_1 rebuilds its circuit before each run (Operating points that follow the run before). fa_1's operating points often need ngspice's dynamic gmin stepping (its log says so), which may be where the earlier solution enters.

ngspice's ``reset`` before a run rebuilds the circuit from the parsed deck, and in the chain above it gave 110.04 ps with ``1.800000e0`` too. In scratch runs with ``ngspice -b``, one process at a time, it cost about 33 ms a run on fa_1 (99 resets added 3.2 s to the 25.1 s chain deck) and 7 ms on inv_1 (200 resets added 1.4 s to loading its circuit at tt), about 18% of a fa_1 run and a third of an inv_1 run at commit a6ec4a0 (model loading left out), so it was not adopted then. One process per cell and corner keeps each run's predecessor as it was, except at the first run of each batch, and the build of the one-process code wrote the same Liberty files as the three-process build (One process per cell and corner). Once the playback showed the dependence (Operating points that follow the run before), fa_1 took the reset. The first 200 table runs of fa_1 at tt from the build of de76727, replayed with ``ngspice -p`` on one core each, side by side, took 41.5 s with a reset before each run and 38.8 s without, about 7% more. The other cells take no reset.

One process per cell and corner
-------------------------------

Loading the sky130 models costs 3.3 to 4.0 s a process, so a small cell's three processes spent about two thirds of their time loading models. The pipe session loads them once: ngspice reads the circuit with ``source``, and each batch of runs ends with an echo of a numbered answer line that dose-trace reads up to.

A full build of the working tree between commits 7645af2 and 009a63d, which ran one process per cell and corner but still chose side states and run windows as 7645af2 did (``cargo run --release -- --jobs 6 build``), wrote four Liberty files byte for byte equal (``cmp``) to those of the CI build of the clean clone of 7645af2, which ran three processes; ``dose-trace compare`` found all 7,989 values of each corner equal, so the largest difference is zero. That build took 2,666 core-seconds against 2,903 in the CI build, which ran on two cores. The runs were the same, so the Liberty files cannot show whether a run's operating point follows the runs before it (Numbers in decks): each run still has the same predecessor, except the first run of each batch.

Side states by run
------------------

Each table point has two runs, the input rising and the input falling, and the two give the two output edges. From commit 009a63d screening keeps side states for each run on its own, and a state is kept alone only where both its delay and its slew are the largest at all five screening points. In a restricted build at tt of the working tree before that commit, which judged delay alone, mux2i_2 ran half its table runs, but its A0 to Y fall transition at 1.5 ns and 0.5 fF came out 177.7 ps, from A1 = 0, S = 0, whose fall delay was the larger at all five points, against 231.6 ps with A1 = 1, S = 0 (design review, case 3). Judged by delay and slew, mux2i_2 keeps both states in every run, as before, and fa_1 keeps 29 state runs a table point at tt instead of 32. A restricted build of commit 009a63d (``dose-trace --jobs 2 build --cell sky130_fd_sc_hd__fa_1 --cell sky130_fd_sc_hd__mux2i_2 --corner tt``) gave mux2i_2's tables equal to those of 7645af2 and raised 75 values of fa_1 by more than 0.1%, by up to 9.3% (SUM fall transition from A, negative unate, at 1.5 ns and 8.4 fF: 95.46 ps against 87.35 ps), and lowered none: 7645af2 had kept one state in those runs, and the state it dropped had the larger slew.

From commit de76727 every state runs on the whole grid and screening drops none (State groups).

State groups
------------

Every side state of every arc now runs on the whole grid, the unconditional group takes the state with the largest delay at each point (reference manual, Side states), and every other output carries the smallest load of its grid. In a full build of the working tree that became commit de76727, before fa_1's reset below (``dose-trace --jobs 7 build``, seven workers on the eight cores of this machine), every arc with more than one state but fa_1's A to COUT was split at every corner: a21oi_1 B1 to Y (three states), mux2i_2 A0 and A1 to Y, and fa_1's six arcs into SUM and its B and CIN to COUT. The farthest state of each split arc lay between 1.86 and 30.42 times the arc bound from its unconditional group: from fa_1 CIN to SUM negative unate with A = 1, B = 0 at tt, fall delay at 5 ps and 0.5 fF, 344.5 ps against 376.6 ps, to mux2i_2 A1 to Y with A0 = 1 and S = 1 at tt, fall delay at 1.5 ns and 0.5 fF, 36.3 ps against 97.1 ps. fa_1's A to COUT keeps its one group: its two states, B high with CIN low and the other way round, lie at most 0.96 of the bound from the unconditional group (B = 1, CIN = 0 at tt_tid3, fall transition at 5 ps and 3.28 fF). The build's waveform check held 25,984 points of the written groups, the farthest at 0.003 of its bound of 0.5% or 0.1 ps.

That build ran 31,230 runs in 4,283 core-seconds with seven workers: fa_1 6,864 runs (1,716 a corner), mux2i_2 5,704, sdfxtp_1 7,598, a21oi_1 5,184, ebufn_4 2,144, nand2_1 2,096, inv_1 1,048 and buf_8 592. Seven workers on eight cores run slower a core than two on two: ebufn_4, whose runs did not change, took 365.5 core-seconds there against 290.7 in the CI run of efdd9e2. The CI figures are under Run time.

With the other outputs at the smallest load of their grids, fa_1 A falling to SUM rising at tt_tid3 with B = 0 and CIN = 1, at 86.6 ps and 21.5 fF, is 1167.1 ps in the table of that build (``when : "!B&CIN"`` and the unconditional group), against 1133.6 ps in the build of 10e8be1 run beside the CI run below (``taskset -c 4-7 dose-trace --jobs 4 build``), whose run loaded COUT with 21.5 fF too. signoff's arcs check passed on every item but ebufn_4's 'tool:' rows on that build (``signoff run signoff/dose-trace.toml``: 1,587 of 1,634 items, the 47 that fail all ebufn_4 Z items).

Operating points that follow the run before
-------------------------------------------

Once every state of fa_1 ran in its own group, the playback of the build above (``dose-trace --jobs 4 playback``) failed at tt on ten table points of two states, with A high and CIN low on B to SUM and with A and B high or A high and B low on CIN to SUM: the reference driver's own edge lay 5.0 to 12.5 ps from the written waveform, up to 7.8 times the isolation bound of 0.5% or 0.1 ps. At B to SUM, negative unate, rise at 5 ps and 0.5 fF with A = 1 and CIN = 0 (the playback's run e19_1_0_2), the table run gave 492.49 ps, the playback deck 503.82 ps. Both decks give 492.48 ps for that run alone in a fresh process (``ngspice -p`` on the run folder's circuit with that one run), and so does the chain of the playback's first 206 runs up to it with ``reset`` before each run; without it, the chain gives 503.82 ps. It is the dependence of Numbers in decks: in these states inner stack nodes of fa_1 conduct so little that the operating point follows the solution of the run before. config/cells.toml sets ``reset = true`` for fa_1, and decks/runs.cmd then rebuilds the circuit before each of its runs. A full build with it (the same command) wrote every value of all four corners equal to the build before it (``dose-trace compare``, 13,319 values a corner), fa_1 took 1,748.7 core-seconds against 1,718.0, within the spread between runs, and the playback passed at every point (``dose-trace --jobs 6 playback``): fa_1's driver at that point lies 0.0004 ps from the written waveform. The other cells take no reset, and their decks are as before.

Edges from the operating point
------------------------------

The plan had both edges of a table point share one run, the input rising and then falling. On a21oi_1 at tt_tid1 (A2 to Y, 60 ps slew, 1.86 fF) the second edge of such a run gave a rise delay of 147.4 ps at commit 3120a2c, against 152.3 ps in signoff's arcs check, which starts from the operating point. With A1 high and B1 low, the falling output pulls the node between the A1 and A2 pair and the B1 device of the PMOS stack (a_113_297) towards ground through the B1 device, which nearly turns off on the way, so the node settles through subthreshold current for far longer than the run window. Over all arcs, the on-grid errors of signoff's check were up to 3.4% at commit 3120a2c. After each edge got its own run, at commit 3bb06a7, the same point gives 152.4 ps and the on-grid errors are at most 1.4%, as they are at ee0162d (reports/summary.md). The build of the five cells then took 2,260 core-seconds, against 2,121 with shared runs at 3120a2c, which lies within the variation between runs given under Run time.

Run windows
-----------

A run ends four estimated output edges after the input ramp and 100 ps, or eight for the pin capacitance runs, because the pin charge keeps growing while the output settles. A run whose output is not within 10% of its rail at the end is an error, so a window that is too short fails the build and never gives a value. At commit 3bb06a7 every run had eight edges. A build of tt_tid3 from that commit with the factor changed to four (``dose-trace build --corner tt_tid3``) gave the same delay and slew tables to the last printed digit for the five cells built then, while the fall capacitance of some pins was up to 1.7% lower, so the capacitance runs kept eight. With four edges, fa_1 failed at commit 3b65668, because its output had not crossed 50% by the end of some screening runs. Its COUT fall from A takes about 400 ps at the smallest load, far more than its output stage suggests. It has ``inner_delay_ps = 400``, which adds 800 ps to its windows.

A table run ends two reaches after the ramp and 50 ps, where the reach is the run's largest delay plus slew over the side states, bilinear in slew and load through the corner screening points and scaled up where the centre point lies above that plane, or at the planned window if that is sooner. Every arc is screened for it, also an arc with one side state, at ten runs an arc. The maximum step stays ``step_fraction`` times the estimated edge, so only the quiet end of a run gets shorter. The tables deck of fa_1 at tt from the CI build of 7645af2 (1,568 runs) was run in scratch runs with ``ngspice -b``, each run's window cut by its own measured delay and slew, one process at a time. With two reaches and 50 ps it gave all 3,136 delays and slews equal to the last printed digit, every output within 0.0152 V of its rail at the end (the check allows 0.18 V), and took 216 s, against 289 s with three reaches and 100 ps, run beside it, and 356 s for the deck as built, run earlier on a busier machine.

Shorter windows save less than their length suggests, which fits a quiet stretch of a run needing fewer Newton iterations a step than the edge itself; that was not measured. A trial that screened fa_1 without its inner delay and ran again, with it, only the runs that did not settle (9 of 180 at tt) took 259 core-seconds for fa_1 at tt against 248 without it, and was not kept.

The decks save only the vectors that the measures read. On the first 161 runs of that tables deck, in scratch runs with ``ngspice -b``, this took 39.7 s against 41.4 s with every vector saved, run side by side, with equal measures.

max_capacitance
---------------

Until commit a6ec4a0 max_capacitance came from a 13-point load ladder from a quarter to four times an estimate from ``drive_kohm``, 26 runs an arc at the largest input slew. It now starts from the screened slews at the largest input slew and the first and last grid load: the line through them gives the load where the slew reaches 1.5 ns, and a ladder of five loads from that guess / 1.2 to guess * 1.2 (10 runs an arc) brackets it. An output whose crossing falls outside that ladder gets the 13-point ladder as before. A restricted build at tt of the working tree just before commit a6ec4a0, with this search and the saved vectors of that commit (``dose-trace --jobs 8 build --corner tt``), found every cell's crossing within its narrow ladder and gave max_capacitance within 0.10% of the 13-point ladder's in the build of the same grids before it (mux2i_2 Y: 0.1339911 pF against 0.1338565 pF), with every table value equal (``dose-trace compare``).

Run time
--------

``dose-trace bench`` prints the runs and core-seconds of the last build, where a core-second is the wall time of an ngspice process that has one core to itself. The tables below come from the CI script on clean clones, with two workers on two cores (``taskset -c 0,1``): before, commit 7645af2, with three processes per cell and corner, side states chosen on both edges together, windows from the drive estimate, a 13-point max_capacitance ladder, and the grids of 57bf90d with fa_1 at 7 by 7; after, commit dd100c0, with one process, side states by run, screened windows, the narrow ladder and the thinned grids.

Before, commit 7645af2:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt runs, core-s
     - tt_tid1 runs, core-s
     - tt_tid2 runs, core-s
     - tt_tid3 runs, core-s
     - Total core-s
   * - a21oi_1
     - 978, 44.3
     - 978, 47.1
     - 978, 44.5
     - 978, 45.1
     - 181.0
   * - buf_8
     - 244, 48.7
     - 244, 48.4
     - 244, 47.6
     - 244, 48.2
     - 192.8
   * - fa_1
     - 1,988, 425.3
     - 1,890, 385.2
     - 1,792, 371.8
     - 1,694, 359.5
     - 1,541.7
   * - inv_1
     - 316, 16.4
     - 316, 16.3
     - 316, 16.4
     - 316, 16.9
     - 66.0
   * - mux2i_2
     - 1,878, 199.2
     - 1,878, 197.9
     - 1,878, 203.6
     - 1,878, 214.1
     - 814.7
   * - nand2_1
     - 632, 28.5
     - 632, 27.2
     - 632, 26.0
     - 632, 25.6
     - 107.2
   * - all
     - 6,036, 762.3
     - 5,938, 722.0
     - 5,840, 709.8
     - 5,742, 709.4
     - 2,903.5

After, commit dd100c0:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt runs, core-s
     - tt_tid1 runs, core-s
     - tt_tid2 runs, core-s
     - tt_tid3 runs, core-s
     - Total core-s
   * - a21oi_1
     - 812, 26.6
     - 812, 27.2
     - 812, 30.4
     - 812, 33.5
     - 117.7
   * - buf_8
     - 148, 26.0
     - 148, 24.8
     - 148, 24.9
     - 148, 27.4
     - 103.1
   * - fa_1
     - 1,422, 256.6
     - 1,422, 244.8
     - 1,350, 239.9
     - 1,386, 254.9
     - 996.3
   * - inv_1
     - 262, 7.5
     - 262, 7.6
     - 262, 7.4
     - 262, 7.4
     - 29.8
   * - mux2i_2
     - 1,426, 138.0
     - 1,426, 130.8
     - 1,426, 129.4
     - 1,426, 129.8
     - 527.9
   * - nand2_1
     - 524, 16.0
     - 524, 16.6
     - 524, 15.0
     - 524, 15.3
     - 62.9
   * - all
     - 4,594, 470.7
     - 4,594, 451.7
     - 4,522, 446.9
     - 4,558, 468.3
     - 1,837.7

The runs fell from 23,556 to 18,268 and the core-seconds from 2,903 to 1,838, or from 48.4 to 30.6 core-minutes, 2% over the about 30 core-minutes that the architecture leaves the delay arcs (Budgets). A build of the same commit with six workers on six cores (``taskset -c 2-7 dose-trace --jobs 6 build``), run beside that CI script, took 1,780 core-seconds, or 29.7 core-minutes. Core-seconds of one build vary by about 20% between runs here, so the delay arcs sit at their budget, not under it, and signoff/pending lists the figure. Of fa_1's 256.6 core-seconds at tt in the CI run, the tables took 182 (1,146 runs), screening with pin capacitance 58 (186 runs) and the max_capacitance search 12 (90 runs), by the batch times of the build record. Each run's DC operating point costs about 34 ms on fa_1, half of them with dynamic gmin stepping (in a scratch run, ``ngspice -p`` on the first 200 table runs of fa_1 at tt from the six-worker build of dd100c0, each cut to 1 ps and without measures, took 10.3 s with about 3.5 s of model loading).

fa_1 and mux2i_2 cost most. Their arcs keep two side states in most runs, because the state with the larger delay is not the one with the larger slew at all five screening points, the SUM output of fa_1 and the S input of mux2i_2 have an arc in each sense, and a run of either cell takes longer than a run of the smaller cells (about 0.16 s on fa_1 and 0.09 s on mux2i_2 in the tables, against 0.014 s on inv_1).

.ci/run on the clean clone of dd100c0 took 1,046 s (17.4 minutes) on two cores, with exit 0: ``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run``, where EMPTY is an empty folder.

Before fa_1 joined the build, it was timed alone at commit 3bb06a7, with eight-edge windows and reltol 1e-4, by ``dose-trace --cells config/fa_1-timing.toml build --corner tt``: 1,988 runs in 556.5 core-seconds. That commit's config/fa_1-timing.toml held the method of config/cells.toml and fa_1 alone.

The five cells built before fa_1 took 2,260 core-seconds at commit 3bb06a7, with eight-edge windows and reltol 1e-4, and 1,423 core-seconds in the CI run of ee0162d. The same five cells took 1,765 core-seconds at commit 2c279ee, whose run settings are those of ee0162d, so core-seconds vary by about 20% between runs on this machine.

Job order
---------

A full build on two workers used to start the flop's tt job first and then the other jobs from the smallest netlist up, so sdfxtp_1's three dose corners and fa_1's four jobs, each 210 to 260 core-seconds, ran last, and one core sat idle while the last of them finished. The jobs now start in the order of a list schedule of their expected core-seconds (reference manual, Characterisation): those of the last full build's record, or, in a tree with no record such as a CI clone, the extracted netlist size, which puts the cells in nearly the record's order (sdfxtp_1 above fa_1 and buf_8 above a21oi_1, where the record has them close or the other way round).

Each build below ran alone on cores 0 and 1 in a fresh clone with no build folder (``env PDK_ROOT=/opt/pdk PDK=sky130A taskset -c 0,1 dose-trace build``, two workers by default), so the new order came from the netlist sizes:

.. list-table::
   :header-rows: 1

   * - Commit
     - Core-seconds
     - Half of them
     - Wall time
   * - 1705688, before
     - 3,022.7
     - 1,511.4
     - 1,612 s
   * - b334fc5, after
     - 2,999.5
     - 1,499.7
     - 1,507 s
   * - b334fc5, record of 1705688's build
     - 2,995.1
     - 1,497.6
     - 1,498 s

The last job of b334fc5 ended 1,504 s after the first started, 4 s after half the core-seconds, against about 100 s at 1705688, so the new order saves about 100 s of a build on two cores at equal work. The third row is the same command on cores 2 and 3, run beside the second, in a clone holding the build folder of the first, so that its order came from that build's record. Its last job ended 1,498 s after the first started, within a second of half its core-seconds.

.ci/run on a clean clone of e91b702 took 2,070 s (34.5 minutes) on two cores with exit 0 (``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run``), against 2,302 s on 1705688 with the same command. Its build took 2,862.8 core-seconds, and its last job ended 1,434 s after the first started, 3 s after half of them. Core-seconds vary by about 20% between runs here, so most of the difference between the two CI runs is that spread, and about 100 s of it is the order.

.ci/run on a clean clone of 72bff84, the first with every side state on the whole grid and the state groups, took 2,860 s (47.7 minutes) on two cores with exit 0 (the command above), over the 45-minute aim of the architecture (Budgets) and within the 60 minutes that CI allows. A build of 10e8be1 (``taskset -c 4-7 dose-trace --jobs 4 build``) and its playback ran on four of the machine's other cores during most of it, and the cores it used ran slower for it: ebufn_4, whose 536 runs a corner did not change, took 373.3 core-seconds against 290.7 in the CI run of efdd9e2. The build took 3,942.9 core-seconds (``dose-trace bench`` in that run), against 2,990.7 in the CI run of 10e8be1 (architecture, Budgets). Runs by cell over the four corners, before from the build of 10e8be1 beside it and after from the CI run:

.ci/run on a clean clone of 0e44478, the first with P3 to P5 and the error histograms, took 4,199 s (70.0 minutes) on two cores with exit 0 (the command above), past the 60 minutes that CI must keep and the 45-minute aim (pending row ``budget:ci``). Its build took 5,142.5 core-seconds. The build's work is that of 0f68329, whose CI run took 2,668 s with a build of 3,428.7 core-seconds, and that of d81c5c2, whose CI run took 3,768 s with a build of 4,578.5 core-seconds while path runs of this change used six other cores. In its first 15 minutes a stand-in and path run of this change used two other cores, and after that the machine's other cores were idle, yet its cells still ran slower than in the run of 0f68329 for the same runs: mux2i_2 at tt took 174.7 core-seconds against 117.7, and a21oi_1 at tt 63.0 against 41.1. The paths add 187 s on two cores, the tests of this change about 35 s. The CI run of d333404, with the same work and the machine otherwise idle, took 3,607 s (60.1 minutes) with a build of 4,180.4 core-seconds (mux2i_2 at tt: 140.5 core-seconds).

.. list-table::
   :header-rows: 1

   * - Cell
     - Runs at 10e8be1
     - Runs at 72bff84
     - Core-seconds at 72bff84
   * - a21oi_1
     - 3,248
     - 5,184
     - 201.8
   * - buf_8
     - 592
     - 592
     - 101.5
   * - ebufn_4
     - 2,144
     - 2,144
     - 373.3
   * - fa_1
     - 5,580
     - 6,864
     - 1,572.0
   * - inv_1
     - 1,048
     - 1,048
     - 46.8
   * - mux2i_2
     - 5,704
     - 5,704
     - 564.8
   * - nand2_1
     - 2,096
     - 2,096
     - 73.6
   * - sdfxtp_1
     - 7,598
     - 7,598
     - 1,009.3
   * - Total
     - 28,010
     - 31,230
     - 3,942.9

The state groups added 3,220 runs, in a21oi_1, whose B1 to Y screening had kept one of its three states, and in fa_1, which now runs both states of every arc on the grid (1,716 runs a corner against 1,350 to 1,422). mux2i_2 already ran both states of every arc. The six combinational cells took 42.7 core-minutes, against the 22 core-minutes of the delay arcs and the 8 of the state-dependent arcs that the architecture leaves them (Budgets), and signoff/pending keeps the row ``brief:budget:delay_arcs``. The split rule was not narrowed: every arc of these cells with more than one state but fa_1's A to COUT splits, most of them by several times the bound, so a narrower rule would leave the runs as they are, and the architecture runs every state of a split arc on the whole grid whatever the rule (Arcs and side states).

The same command on a clean clone of d10a586, whose code is that of 72bff84, with nothing else running on the machine, took 2,677 s (44.6 minutes) with exit 0, within the 45-minute aim by 20 s. Its build took 3,722.0 core-seconds (ebufn_4 324.9), the six combinational cells 41.0 core-minutes, and the playback 10.8 core-minutes.

Grid refinement and thinning
----------------------------

Between grid points a table value differs from signoff's ngspice run by the interpolation error and by how the two runs simulate and measure the same point. signoff's on-grid items show the second part alone, and they were at most 1.39% at any corner in the ee0162d run (nand2_1 fall delay from A at tt_tid2, 0.17 ps; reports/summary.md of that commit). The aim of ``refine`` and ``thin`` is therefore 3.5% or 1.4 ps: 1.5 points under the specification's 5%, and 0.6 ps, which is 1.5% of the 40 ps where 5% and 2 ps meet, under its 2 ps. refine judges every value of every table (delay, transition and the nine ECSM threshold times of both edges, every state group and the unconditional group) at every interval midpoint and every cell centre at every corner; thin judges only the points it drops, so refine runs after it.

The grids of config/grids.toml come from ``dose-trace --jobs 8 refine`` on the tree of commit b9545ce, started from the grids of 610ec63 and resumed twice with ``--resume`` after a failed fa_1 job, and then ``dose-trace refine --resume --judge-only``, which judged them from the cache without a run. Together the runs simulated 132,438 points (120,396 distinct, two runs each) in 43,709 core-seconds on eight cores. fa_1's points of the first two invocations ran with KLU and those of the last with ngspice's own sparse solver (config/cells.toml); at the grid points of the check-between runs the two solvers gave the same values to 0.001 ps. In the first round every output but sdfxtp_1's Q missed, most of all in the ECSM times of the dose corners at slow input slews:

.. list-table::
   :header-rows: 1

   * - Output
     - Grid before (slews by loads)
     - Worst share of the aim in the first round
     - Grid after
     - Worst share of the aim on it
   * - a21oi_1 Y
     - 11 by 11
     - 3.18 (tt_tid3, fall waveform at 10%, 1.27 ns, 39.8 fF)
     - 16 by 20
     - 0.94
   * - buf_8 X
     - 9 by 7
     - 2.10 (tt_tid3, rise waveform at 10%, 1.385 ns, 55.1 fF)
     - 9 by 11
     - 0.98
   * - ebufn_4 Z
     - 9 by 9
     - 1.26 (tt, TE_B to Z fall delay, 0.49 ns, 76.5 fF)
     - 10 by 11
     - 0.96
   * - fa_1 COUT
     - 6 by 6
     - 1.33 (tt_tid3, fall transition, 1.27 ns, 0.5 fF)
     - 10 by 9
     - 1.24
   * - fa_1 SUM
     - 7 by 6
     - 1.69 (tt, rise transition, 1.27 ns, 0.5 fF)
     - 12 by 10
     - 1.77
   * - inv_1 Y
     - 10 by 12
     - 4.59 (tt_tid3, fall waveform at 10%, 1.27 ns, 76.2 fF)
     - 15 by 22
     - 0.92
   * - mux2i_2 Y
     - 10 by 11
     - 3.81 (tt_tid3, A1 to Y fall waveform at 10%, 1.27 ns, 73.2 fF)
     - 16 by 19
     - 0.89
   * - nand2_1 Y
     - 10 by 12
     - 3.45 (tt_tid3, fall waveform at 40%, 1.27 ns, 11.6 fF)
     - 15 by 22
     - 0.91
   * - sdfxtp_1 Q
     - 7 by 7
     - 0.77
     - 7 by 7
     - 0.77

Every output meets the aim at every midpoint and cell centre but fa_1's two. Their worst places are unconditional groups of split arcs: A to SUM (negative_unate) rise_transition at tt, 1.097 ns and 0.5 fF, 36.09 ps simulated against 38.57 ps interpolated (1.24 of the specification's bound), and CIN to COUT rise_transition at tt_tid1, 1.5 ns and 2.24 fF (0.87 of the bound). At the first (values of the refine run above, read from its build/refine/cache.jsonl), the two side states' rise delays cross near 1.155 ns (952.09 ps both, and within 0.61 ps of each other from 0.81 to 1.21 ns), while their rise transitions there are 41.19 and 36.17 ps, and the unconditional group takes the state with the larger delay whole, so its rise_transition steps by 5 ps there and no grid interpolates the step. More points do not help, so those grids were judged as they stand, and config/between.toml lists the point as a known miss.

The build on these grids took 8,943.7 core-seconds with eight workers on eight cores (``dose-trace --jobs 8 build`` on 046288c) and 7,888.4 with six workers on six cores in the CI run of 3f59986 (``.ci/run`` on a clean clone under ``taskset -c 0-5``, 2,102 s, exit 0), against 5,010.8 for the grids of 610ec63 with eight workers on the same machine. fa_1 took 4,134.3 core-seconds of the CI run's build. In that run ``check-between`` passed its 15 gated points (worst 0.56 of the bound, inv_1 at tt_tid3, 1.385 ns and 13.27 fF) and printed the fa_1 point as its listed miss.

With the old grids, ``dose-trace check-between`` on the full build of 610ec63 failed at every point of config/between.toml, by up to 2.56 times the bound (inv_1 A to Y fall delay at tt_tid3, 1.27 ns and 11.64 fF: 25.25 ps direct, 20.13 ps in the table), with every run at a grid point 0.000 ps from the written value.

ebufn_4
-------

ebufn_4 is characterised in one process a corner like the other cells, from decks/three_state.sp, in four batches: the driver-off capacitance of Z and its levels before a disable edge (6 runs), screening with pin capacitance (34), the max_capacitance search (10) and the tables (660 on the 10 by 11 grid). The A to Z arc has one side state (TE_B low), and the enable and disable arcs take A high for one edge and A low for the other, so nothing is left to screen out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Z rise, fall capacitance (fF)
     - Z driven low, high against 10 kohm (V)
     - max_capacitance (fF)
   * - tt
     - 9.754, 8.971
     - 0.1255, 1.4168
     - 283.2
   * - tt_tid1
     - 9.530, 8.968
     - 0.1293, 1.3700
     - 248.2
   * - tt_tid2
     - 9.306, 9.105
     - 0.1329, 1.3105
     - 216.5
   * - tt_tid3
     - 8.908, 9.335
     - 0.1399, 1.1147
     - 161.5

The figures are those of the build in the CI run of efdd9e2 (``.ci/run`` on a clean clone with two cores), and the full build of 7c6d47d (``dose-trace --jobs 5 build``) gave the same. The driver-off capacitance of the project's C-only extraction is 8.9 to 9.8 fF, against the kit's 5.2 fF, so Z's first index_2 is 11.23 fF, 1.1 times the rise capacitance at tt plus 0.5 fF. With a pull resistor of 2, 5, 10, 20 and 50 kohm, scratch decks that are not kept in the project, on the tt netlist of the restricted build of the working tree after 5e95883, put Z driven high at 0.46, 1.03, 1.42, 1.61 and 1.72 V at tt, and driven low at 0.63, 0.25, 0.13, 0.063 and 0.025 V. 10 kohm keeps Z within a quarter of the swing of its rail at tt, while a tenth of the swing still marks the driver letting go rather than the pull resistor's RC time alone.

The grid started at 7 by 7 (``dose-trace grid --cell sky130_fd_sc_hd__ebufn_4``) with loads from 11.23 fF to the tt max_capacitance of 283.2 fF, and is now the 10 by 11 grid of the refinement in Grid refinement and thinning, on which every Z value meets the aim at every midpoint and cell centre at every corner (0.96 at worst).

``dose-trace --jobs 2 converge --cell sky130_fd_sc_hd__ebufn_4`` on commit 441e17e moved the TE_B to Z fall delay at the last grid point by 0.226% (909.6 ps against 907.5 ps) when the step was halved with drive_kohm 5, beyond the 0.2% bound. drive_kohm 3.9 is the measured weaker-edge resistance (the slope of rise_transition at the smallest input slew over the last load interval at tt, 5.367 kohm, over 1.386), and with it, on the tree that became commit 256fef5, the largest change is 0.147%, at the same point.

The stand-in found the enable tables up to 9.65% fast while the characteriser started the enable from an operating point with Z held at the other rail (rise_transition at tt, 1.5 ns and 11.23 fF: 174.5 ps against 193.1 ps, in the restricted build of the working tree after 5e95883). An enable now starts where a bus leaves the driver, and in the CI run of efdd9e2 every Z table value on the grid lies within 0.42% of the stand-in's runs.

In the CI run of efdd9e2, ``.ci/run`` on a clean clone of commit efdd9e2 with two cores (``taskset -c 0,1``), ebufn_4 took 536 runs a corner and 72.2, 73.5, 71.3 and 73.7 core-seconds at tt, tt_tid1, tt_tid2 and tt_tid3, 290.7 in all, of which the tables take about four fifths. Its checks in the same run took 173.1 core-seconds for the stand-in (2,352 runs), 12.3 for the disable second run (4 runs) and 90.9 for the capacitance checks of all seven cells (488 runs in 12 processes), so ebufn_4 and the checks took 567 core-seconds or 9.5 core-minutes, against the 8 core-minutes of the architecture (Budgets). The six combinational cells took 1,681 core-seconds (28.0 core-minutes) in that run, and the whole script took 1,288 s (21.5 minutes) with exit 0.

sdfxtp_1
--------

sdfxtp_1 is characterised in one process a corner from decks/flip_flop.sp: screening with pin capacitance (18 runs), the max_capacitance search (10), the clock to Q tables (98 on the 7 by 7 grid), the settled clock to Q of every constraint scene (70), and the constraint searches in lockstep, one batch a step. There are 700 searches a corner: setup and hold of D, SCD and SCE, each edge, on the 7 by 6 grid, with SCE's two stored levels searched apart, and min_pulse_width high and low at seven clock slews, each storing 1 and 0. At tt every search starts from a 2 ns bracket, so each takes 13 runs (both ends and 11 halvings). In the CI run of 02b779a on six cores (``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 2-7 bash .ci/run`` on a clean clone, beside the same command on cores 0 and 1), sdfxtp_1 took 9,296 runs and 1,630.5 core-seconds at tt, 1,055.1 at tt_tid1, 1,139.4 at tt_tid2 and 1,335.2 at tt_tid3, 5,160.1 in all, of which the constraint searches took 4,433.8, and the whole build took 15,269.8 core-seconds. In that run fa_1, whose work did not change, took 6,263.2 core-seconds, 43% more than the 4,375.4 of the two-core CI run of bf35896, in which sdfxtp_1 took 3,594.2 with the 6 by 6 grid; the grid raised sdfxtp_1's runs at tt by 16%, from 7,986. The Q grid is the one ``dose-trace grid --cell sky130_fd_sc_hd__sdfxtp_1`` wrote (7 by 7 up to the tt max_capacitance of 141.6 fF). The refinement in Grid refinement and thinning judged it and added no point: its worst value between points is 0.77 of the aim (tt_tid3, rise waveform at 10%, 1.04 ns).

sdfxtp_1 was timed alone at tt before it joined the build, by ``dose-trace build --cell sky130_fd_sc_hd__sdfxtp_1 --corner tt --jobs 1`` on the working tree of the commits named in the table.

.. list-table::
   :header-rows: 1

   * - Constraint step
     - Commit
     - tt runs
     - core-s
     - of which constraint searches
   * - 5 ps
     - 3028a19
     - 2,184
     - 352.3
     - 285 (2,028 runs)
   * - 10 ps
     - bbc0532
     - 2,184
     - 239.5
     - 158 (2,028 runs)

The clock to Q tables took 56 s of each. With the step at 10 ps, no tt bound moved by more than 1.95 ps from its value at 5 ps, and 6 of the 156 by more than 1 ps, the search's resolution, so ``constraint_step_ps`` is 10. The clock to Q of one setup run moved by 0.01% from 2 ps to 10 ps and by 0.46% at 20 ps (a scratch deck on the kit's models at tt, not kept).

The dose corners start from the tt bounds, plus and less 10% or 10 ps. The bounds move further than that with dose, so most brackets were widened once or twice: in the restricted build ``dose-trace build --cell sky130_fd_sc_hd__sdfxtp_1 --jobs 2`` of commit 3028a19 (5 ps step), tt_tid1 took 1,670 runs and 292 core-seconds with 133 widenings, tt_tid2 1,778 runs and 315 core-seconds with 187, and tt_tid3 1,964 runs with 281 widenings. Bounds at tt_tid3 lay a median 1.63 times their tt value, so a share of the tt bound does not seed them better. signoff (``signoff run`` on a configuration that pointed at that build's files) judged all 104 of sdfxtp_1's arcs items at four corners as passed, setup, hold and min_pulse_width included, and gave a median constraint error at tt against the kit of 15.6%, which it does not judge.

.ci/run on a clean clone of ff257db, the first commit whose build holds sdfxtp_1, took 2,248 s (37.5 minutes) on two cores with exit 0 (``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run``), within the 45-minute aim of the architecture (Budgets). Its build took 3,468 core-seconds for eight cells at four corners, of which sdfxtp_1 took 1,004.6 (tt 279.1, tt_tid1 208.8, tt_tid2 247.1, tt_tid3 269.6), or 16.7 core-minutes against the 14 that the design leaves it with its second runs. The full build of 4ddd778 with two workers, run alone on the machine, took 2,866 core-seconds, with 892.3 for sdfxtp_1 (14.9 core-minutes), so this run was about 20% slow throughout. ``dose-trace check-constraints`` took about 30 core-seconds in each. signoff/pending keeps the row ``brief:budget:sdfxtp_1`` with these figures. The budgets of the work still to come (ECSM playback, paths, faults and state-dependent arcs, 24 core-minutes) would take a run as slow as this one to about 50 minutes.

The clock edge before the judged one stores the other level with a fast edge, and the clock falls once Q has settled at its load. With the fall at a fixed 600 ps, Q at 141.6 fF had not finished its first edge when the judged edge came (``dose-trace build --cell sky130_fd_sc_hd__sdfxtp_1 --corner tt`` on the working tree of 9e51289, where a screening run's Q fall at that load did not trigger). In the same build KLU stopped one clock to Q run at tt on "timestep too small" at the fast clock fall, at a maximum step of 1.43 ps. That run alone, replayed with ``ngspice -p`` from its run folder, stopped again at 1.43 ps but not at 1 or 2 ps, and ngspice's own sparse solver ran it, so sdfxtp_1's decks use ``method=gear reltol=1e-3`` without ``klu`` (config/cells.toml, ``options``). A hold edge starts only after the phase that brings the kept level into the master latch (below). Started 200 ps after the clock edge before instead, the D hold at 10 ps clock and 0.5 ns data slew came out -14 ps in the same restricted tt build on the working tree just before 3028a19, where a scratch sweep of that offset on the kit's models (not kept) still stored at -140 ps, because the master never held the kept level.

The master latch's phases are 1.5 ns: the judged rise starts 1.5 ns after the clock fall has ended, and a constrained edge starts at least 1.5 ns after it. ``dose-trace check-constraint-points`` at the first seven points of config/constraint_points.toml, on the full build of 046288c, with the working tree of b3a8b29 in which ``LOW_NS`` and ``KEPT_NS`` of src/procedure/flip_flop.rs were set to half of each length below (0.4 ns as committed for the first row), so that the check ran at that length, gave these bounds in ps. From 1.5 ns on no bound moves by more than the search's resolution of 1 ps, so the phases are 1.5 ns and the check runs at 3 ns.

.. list-table::
   :header-rows: 1

   * - Phases (ns)
     - D setup fall, tt_tid3, 0.01/0.01 ns
     - D hold rise, tt_tid3, 0.01/0.01 ns
     - D hold rise, tt_tid3, 0.5/0.5 ns
     - D hold rise, tt, 0.01/0.01 ns
     - SCD hold rise, tt_tid3, 0.5/0.5 ns
     - SCE hold rise, tt_tid3, 0.5/0.5 ns
     - D hold fall, tt, 0.255/0.255 ns
   * - 0.8
     - 329.9
     - -67.2
     - -141.4
     - -75.0
     - -155.1
     - -156.1
     - -134.6
   * - 1.0
     - 329.9
     - -74.0
     - -145.3
     - -76.0
     - -159.0
     - -160.0
     - -134.6
   * - 1.5, 2 and 3
     - 329.9
     - -77.9
     - -147.3
     - -77.0
     - -160.9
     - -161.9
     - -134.6
   * - 4, 6 and 8
     - 329.9
     - -77.9
     - -148.2
     - -77.0
     - -161.9
     - -161.9
     - -134.6

The constraint grid comes from two studies by ``dose-trace check-constraint-points --points FILE``, whose points files are not kept. The first, on the working tree of b3a8b29 with ``LOW_NS`` and ``KEPT_NS`` set to 2 ns, so run at 4 ns, and on the full build of 046288c, found the bounds of every setup and hold table at 0.01, 0.1, 0.25, 0.5, 1.0 and 1.5 ns of clock and data slew, and of min_pulse_width at those clock slews, at tt and tt_tid3 (888 points). tt_tid3's min_pulse_width low and its high pulse at 1.5 ns came from a second run of seven points, because a high pulse storing 0 at 1.5 ns still stored at zero width, which the search then refused (Flip-flops in the reference manual now gives it a bound of zero). The 3 by 3 grid at 0.01, 0.5 and 1.5 ns interpolates 253 of the other 660 points beyond the bound, worst 7.09 times (tt, D setup rise at 0.25 ns clock and 0.01 ns data slew: 71.1 ps, against 96.3 ps interpolated). A cubic spline through those bounds along each axis, taken in place of the bound between them (a scratch script, not kept), chose 0.01, 0.1, 0.25, 0.6, 1.0 and 1.5 ns for both axes.

The second study, ``dose-trace check-constraint-points --points FILE`` as committed at f1caa99 (the committed phases doubled, 3 ns), on the full build of f1caa99 (``cargo run --release -- build``), found 720 bounds at 0.25, 0.3, 0.325, 0.35, 0.4, 0.45, 0.5, 0.55 and 0.6 ns of clock slew and 0.01, 0.055 and 0.1 ns of data slew, of the setup rise and hold fall tables of D, SCD and SCE and of both min_pulse_width tables, at all four corners, in 14,112 runs and 6,783.7 core-seconds. Interpolated from its own bounds at 0.25 and 0.6 ns, 26 of its 560 points between those clock slews lay beyond the bound, worst 2.09 times (tt, D hold fall at 0.45 ns clock and 0.055 ns data slew: -27.1 ps, against -31.3 ps). With one more clock point, the 480 points left between grid points gave:

.. list-table::
   :header-rows: 1

   * - Added clock slew
     - Beyond the bound
     - Worst share of the bound
   * - 0.35 ns
     - 1
     - 1.46 (tt, D hold fall, 0.45/0.055 ns)
   * - 0.4 ns
     - 1
     - 1.28 (tt, D hold fall, 0.45/0.055 ns)
   * - 0.45 ns
     - 0
     - 0.73 (tt, SCE hold fall, 0.5/0.055 ns)

So the clock slews (index_1, ``related_pin_transition_ns``) are 0.01, 0.1, 0.25, 0.45, 0.6, 1.0 and 1.5 ns, and the data slews (index_2, ``constrained_pin_transition_ns``) keep the six points, 700 searches a corner, 17% more than the 6 by 6 grid's 600.

On the full build of 0e78146, which brought this grid, the same command with the committed phases doubled found the bounds at 808 points between its grid points at all four corners, in 15,456 runs and 7,441.2 core-seconds: every setup and hold table at clock slews of 0.3, 0.35, 0.4, 0.5 and 0.55 ns with data slews of 0.01 and 0.055 ns, at 0.35 and 0.5 ns with 0.1 and 0.175 ns, and at 0.45 ns with 0.055 and 0.175 ns, and both min_pulse_width tables at those five clock slews. All lay within the bound, worst 0.78 of it (tt_tid1, D hold rise at 0.35 ns clock and 0.01 ns data slew: -42.8 ps direct, -44.4 ps written), and 17 beyond half of it. Outside the clock slews of 0.25 to 0.6 ns and the data slews up to 0.25 ns the grid keeps the intervals of the 6 by 6 grid, which the first study's spline judged; there no direct run between grid points was made but those of config/constraint_points.toml. Its points between grid points are fourteen of the spline's worst places for the 6 by 6 grid and the nine worst of the 808, two or three a corner, each in a different table. ``dose-trace check-constraint-points`` on the same build, with the binary and points file of 02b779a, puts all 30 within the bound, worst 0.78, and the first seven within 0.39; the CI runs of 02b779a on six and on two cores passed it at all 30.

ECSM playback
-------------

The waveforms cost no runs of their own: each table run of a delay arc carries eight more measures, one for each threshold but 50%. Replaying the runs of a21oi_1 at tt from the run folder of the local build below with ``ngspice -p < cell.cmd`` took 50.7 s with those measures and 50.2 s with them cut from cell.cmd, on one core each, side by side. The six-worker local build of the working tree just before 5124272 (``taskset -c 2-7 dose-trace build --jobs 6``), which wrote the samples in lib/, took 3,382 core-seconds, and the same command on fa522a3 took 2,933; by the replay the measures account for about 1% of that, and the rest lies within the spread of about 20% between runs of one build here.

``dose-trace playback`` ran 1,928 runs for 1,472 played points in 564.5 core-seconds (9.4 core-minutes) in the CI run of 5124272 on two cores (``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run``): 156.2 at tt, 153.0 at tt_tid1, 124.2 at tt_tid2 and 131.0 at tt_tid3. By cell over the four corners: fa_1 277.7, sdfxtp_1 72.4, mux2i_2 70.5, ebufn_4 37.1, buf_8 32.3, a21oi_1 30.5, nand2_1 24.5 and inv_1 19.4. fa_1 and mux2i_2 keep two side states on most edges, and each kept state is played at every point, so fa_1 takes 232 runs a corner for 144 points. The architecture leaves the playback 6 core-minutes (Budgets), and signoff/pending keeps the row ``brief:budget:ecsm_playback``. Each process loads the models once, about 3.5 s, so the 32 processes spend about 110 core-seconds on loading alone. That CI run took 2,600 s (43.3 minutes) with exit 0, under the 45-minute aim of the architecture (Budgets) but within a tenth of it; its build took 3,485.5 core-seconds, of which sdfxtp_1 took 989.5.

Worst points of that run, as a share of the bound of 5% or 2 ps (the larger error of arrival and slew):

.. list-table::
   :header-rows: 1

   * - Corner
     - At table points
     - Between points
   * - tt
     - 0.33: ebufn_4 A to Z fall at 5 ps, 11.23 fF, slew 41.34 against 42.03 ps
     - 0.48: fa_1 CIN to SUM positive rise at 401.9 ps, 1.89 fF, arrival 285.54 against 292.49 ps
   * - tt_tid1
     - 0.41: ebufn_4 A to Z fall at 5 ps, 11.23 fF, slew 46.23 against 47.20 ps
     - 0.50: fa_1 CIN to SUM positive rise at 401.9 ps, 1.89 fF, arrival 280.43 against 287.57 ps
   * - tt_tid2
     - 0.51: ebufn_4 A to Z fall at 5 ps, 11.23 fF, slew 51.97 against 53.32 ps
     - 0.56: mux2i_2 A1 to Y rise at 313.0 ps, 1.86 fF, slew 37.21 against 36.10 ps
   * - tt_tid3
     - 0.66: ebufn_4 A to Z fall at 5 ps, 11.23 fF, slew 67.31 against 69.60 ps
     - 0.55: fa_1 CIN to SUM positive rise at 401.9 ps, 1.89 fF, arrival 268.70 against 276.28 ps

At table points the reference driver's own edge moved at most 2.23 ps in its 50% time (fa_1 SUM rise at the largest load, about 0.1%) and 0.63 ps in its slew from the written waveform; the closest to the isolation bound of 0.5% or 0.1 ps was sdfxtp_1's Q fall at 1.5 ns and 0.5 fF at tt, whose slew moved by 0.086 ps (0.86 of the bound). The two runs differ there only in their windows, which the playback takes from the written delay and slew and the table runs from the screened reach.

How the played edge closes on its rail past the 90% crossing decides the receiver's slew where the receiver switches late in its input's edge. Three rules were played on the full local build of the working tree on top of fa522a3, before commit 5124272:

- a straight line to the rail one threshold step after the 90% crossing: inv_1 alone at tt (``dose-trace playback --cell sky130_fd_sc_hd__inv_1 --corner tt``) missed at A to Y fall at 19.2 ps and 11.64 fF between points, 1.00 of the bound (receiver slew 43.72 against 46.03 ps), and was 0.88 at a table point, the played tail reaching the rail early;
- an exponential tail with the time constant of the last segment taken as an RC edge's (its time over ln 2): every cell and corner passed (``taskset -c 2-7 dose-trace playback --jobs 6``), with inv_1 A to Y fall at 1.5 ns and 0.5 fF at tt_tid3 at 0.999 of the bound (receiver slew 75.99 against 72.37 ps), its tail now late: at that point the driver's output goes from 10% to 2% of the swing left in about 31 ps, where such a tail takes 52 (a replay of that run from its run folder with the copied output written out);
- the exponential tail that leaves the 90% crossing with the slope of the parabola through the last three crossings, which is the rule the command uses: the same command gave the figures of the CI run above to the digits shown.

The isolation test (``cargo test --release --test ecsm_playback -- --nocapture``, which prints these figures, at commit 5124272) drives the kit's a21oi_1 from A1 at 10 ps into 0.5 fF, design review finding 6. Alone the rising output takes 74.550 ps with a 52.062 ps slew and the falling one 30.300 ps with 26.453 ps; with the copy and its inv_1 receiver they are 74.551, 52.062, 30.300 and 26.453 ps; with the same inv_1 on the output itself 105.229, 100.659, 40.497 and 39.460 ps.

In the CI run of 72bff84 the playback ran 2,257 runs for 2,247 played points in 678.4 core-seconds (11.3 core-minutes), against 1,928 runs for 1,472 points at 10e8be1 (``taskset -c 4-7 dose-trace --jobs 4 playback`` on its build, beside that CI run). Each state group is now played at its own points, and the unconditional group of a split arc only where the four points around a point between took different states, so fa_1 plays 1,095 points in 1,105 runs at four corners (377.9 core-seconds), against 576 points in 904 runs, and mux2i_2 384 points in 384 runs, against 256 in 384. Every point passed; the worst, as a share of the bound, was 0.66 at table points (ebufn_4 A to Z fall at tt_tid3, 5 ps and 11.23 fF, as before) and 0.56 between points (mux2i_2 A1 to Y rise at tt_tid3, 313.0 ps and 1.86 fF), and the reference driver came closest to its isolation bound at tt, 0.86 of it. signoff/pending keeps the row ``brief:budget:ecsm_playback``.

Disable second run
------------------

``dose-trace check-disable`` ran in the CI run of efdd9e2 (``.ci/run`` on a clean clone of commit efdd9e2 with two cores (``taskset -c 0,1``)) on that run's build. Every figure passed. The least index_2 is 11.23 fF at both corners, so the clamp's allowance is 112.32 ps.

.. list-table::
   :header-rows: 1

   * - Corner and table
     - Slew
     - Table
     - Second run (margin)
     - Clamp (lag)
   * - tt cell_rise
     - 0.810 ns
     - 118.15 ps
     - 118.14 ps (5.90 of 5.91 ps)
     - 98.02 ps (20.14 ps)
   * - tt cell_fall
     - 1.5 ns
     - -611.42 ps
     - -611.43 ps (30.56 of 30.57 ps)
     - -661.90 ps (50.48 ps)
   * - tt_tid3 cell_rise
     - 1.5 ns
     - -96.62 ps
     - -96.62 ps (4.82 of 4.83 ps)
     - -121.68 ps (25.06 ps)
   * - tt_tid3 cell_fall
     - 1.5 ns
     - -892.65 ps
     - -892.66 ps (44.62 of 44.63 ps)
     - -944.94 ps (52.29 ps)

The two corners took 4 runs in 12.3 core-seconds, most of it the loading of the kit's models. At the moved level the pull resistor's current is 0.41 (0 to Z) and 0.68 (1 to Z) of the driver's current before the edge at tt, and 0.43 and 0.80 at tt_tid3.

Scratch decks that are not kept in the project chose the bounds, on the restricted 7 by 7 build of the working tree after 5e95883. The same second run at all 7 slews, at the least and the largest index_2 of both corners, agreed with the tables within 0.01 ps. The clamp at all 7 slews gave lags of 17 to 25 ps for cell_rise and 24 to 52 ps for cell_fall at the least index_2, all within the 112 ps allowance. Every cell_rise value of tt_tid3 at that index_2 lies within 97 ps of zero, so no point there lets the clamp alone catch both a doubled and a halved value, and the second run is needed for that case. With the 1 ps step the four figures at tt moved by less than 0.005 ps from a 0.25 ps step, and by up to 0.03 ps with 2 ps.

Capacitance checks
------------------

``dose-trace check-capacitance`` ran in the CI run of efdd9e2 (``.ci/run`` on a clean clone of commit efdd9e2 with two cores (``taskset -c 0,1``)) on that run's build, with two workers. All 98 figures passed.

.. list-table::
   :header-rows: 1

   * - Check
     - Figures
     - Largest error
     - Bound
   * - charge
     - 64
     - -0.46%, ebufn_4 Z rise with the driver off at tt_tid3
     - 1%
   * - sweep
     - 2
     - +1.99%, ebufn_4 Z at tt
     - 4%
   * - max_capacitance
     - 32
     - +0.23%, fa_1 SUM rise at tt_tid3
     - 5%

It took 488 runs (each AC bias point counted as a run) in 12 processes and 90.9 core-seconds. Loading the kit's models costs 4 to 5 s a process, so the cells of a corner share processes: decks of at most 42 transistors give fa_1 with a21oi_1, nand2_1 and inv_1, buf_8 with ebufn_4, and mux2i_2 alone. On the build 1798008841972-7946 (a restricted build of ebufn_4 on the working tree after 712ccbb), one process for each cell and corner took 206.2 core-seconds, one process for each corner with all seven cells 193.9 and 160.3 in two runs, because a cell's runs then evaluate every cell's transistors at every step (fa_1's batch at tt took 25.6 s there against 4.3 s alone), and the packed decks 116.9, 111.6 and 119.1. Their figures agree with one process a cell within 0.0003%.

The check found ebufn_4's driver-off fall capacitance at tt 1.21% above the written value (9.08 fF against 8.97 fF) while the characteriser took the charge over its usual window and the check over a longer one. With A high, Z falls onto the node between the inner and the enable PMOS, which leaks on into Z through the inner PMOS once Z is below its threshold, so the charge grows with the window: 8.95 fF 1 ns after a 50 ps ramp, 9.13 fF at 3.59 ns and 9.24 fF at 8 ns in scratch runs of the check deck, and 9.13 fF against 9.08 fF for the 50 ps and 500 ps ramps at the same window. Both now take the driver-off charge up to max_transition after the ramp, and the check records the share of its last tenth (0.20% for that edge) instead of requiring a settled pin.

ebufn_4 Z stand-in
------------------

``dose-trace stand-in`` ran in the CI run of efdd9e2 (``.ci/run`` on a clean clone of commit efdd9e2 with two cores (``taskset -c 0,1``)) on that run's build and signoff's report of it. Every corner has 1,160 table values (81 grid points and 64 cell centres of eight tables) and signoff's 16 points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst on the grid
     - Worst between grid points
   * - tt
     - -0.25% (-0.41 ps), TE_B to Z rise_transition
     - -2.45% (-8.13 ps), TE_B to Z cell_rise at 1.27 ns and 15.23 fF
   * - tt_tid1
     - +0.27% (+3.71 ps), A to Z cell_rise
     - +2.08% (+1.52 ps), TE_B to Z rise_transition
   * - tt_tid2
     - +0.32% (+2.22 ps), TE_B to Z cell_rise
     - +2.14% (+1.75 ps), TE_B to Z rise_transition
   * - tt_tid3
     - +0.42% (+3.96 ps), TE_B to Z cell_rise
     - +1.81% (+0.70 ps), TE_B to Z fall_transition

Each corner's worst is the value nearest its bound of 5% or 2 ps. signoff's 64 points match signoff's ngspice within 0.32% (tt_tid3 TE_B to Z enable rise delay, 466.96 ps against 468.47 ps). The four corners took 2,352 runs in 173.1 core-seconds, 87.5 s on two workers.

The first version of the stand-in, on the restricted 7 by 7 build of the working tree after 5e95883, held Z at the other rail with 1 S from the DC operating point with TE_B high, as the characteriser then did. Every table value on the grid lay within 0.38% of it, but 12 of signoff's 32 enable items lay 1.25% to 3.29% from signoff's values (tt TE_B to Z rise delay at 86.6 ps and 11.23 fF, 123.95 ps against 120.0 ps). signoff drives Z to its final level, disables it and pulls it to the other rail before the enable edge, and with that history the stand-in found the enable tables of that build up to 9.65% fast. The characteriser now starts an enable the same way (ebufn_4, above).

The maximum step was taken from a scratch study on the grid points of both arcs at tt, with the earlier deck and tables filled from the stand-in's own runs into a Liberty file written by the project's writer. Against the window / 1600 and the slew / 80, the window / 400 and the slew / 20 move no delay by more than 0.34% and no slew by more than 0.31%, and the window / 800 and the slew / 40 by 0.13% and 0.06%. The first costs about a third of the last. The same deck was run in a scratch program on signoff's 94 buf_8 and inv_1 points of the 8b19799 build with their index_2 as the load, and it matched within 0.52% except for the inv_1 A to Y fall delay at tt_tid1, 9.08 ps against 8.98 ps (1.08%).


Paths
-----

The CI script on a clean clone of commit 0e44478 (``taskset -c 0,1``, empty HOME) timed P1 to P5 at four corners with ``dose-trace paths`` in 187 s on two workers: 88 OpenSTA runs (64 cases and the 24 other-set runs with the conditional defaults off) and 64 transistor-level runs in 20 ngspice processes, 373.7 core-seconds in all. By path the jobs took 69 (P1), 77 (P2), 131 (P3), 52 (P4) and 45 (P5) seconds at the four corners together. Each ngspice process spends about 5.6 s loading the kit's models before its first run, so the 20 processes hold about 110 core-seconds of loading. The 64 gated figures lay between -6.91% (P4, Z rising, tt_tid3) and +3.33% (P3, other sides, Q rising, tt_tid3), and the plain figures between -6.91% and +3.89%. The stage figures, which are not gated, lay between -9.49% (P1 u4 buf_8, other sides, falling launch, tt) and +10.69% (P1 u3 mux2i_2 A0 to Y, other sides, falling launch, tt_tid3). All 167 second checks passed, and ``dose-trace read-check`` read every Liberty, Verilog, SPEF and SDF file with no warning.

The share of the paths in the plan's budget is 5 core-minutes, and the run above took 6.2 (pending row ``budget:paths``). A 2 ps maximum step in place of 1 ps moved no end arrival by more than 0.012% (P1, held sides, rising launch, tt) and saved only 6% of the core-seconds, because the model loading does not shrink (``dose-trace paths --jobs 6`` with the code of ec6ee2e, on the libraries of the full build of 4bcdbc6).

The history phases of the flop paths are 0.5 ns long, with D moved while the clock is high. With 1 ns phases and D moved 1 ns before the launch edge with the clock low, P3's end arrivals at tt_tid3 lay within 3.0 ps (0.18%, held sides, Q rising) of those with 0.5 ns phases. With 0.5 ns phases and D moved 0.5 ns before the launch edge with the clock low, P5's Q falling arrival at tt_tid3 came 3.3 ps (0.8%) early, so D now moves while the master latch is closed, as in the flop procedure (``dose-trace paths --path P3 --path P5 --corner tt_tid3`` with each history in config/paths.toml, on the libraries of 4bcdbc6).

P1 and P2 alone, in the CI run of 0f68329, took 84.5 core-seconds in 46 s on two workers, with 32 gated figures between -3.22% and +2.76%. signoff's faults check took 204 s there for the two patched copies and the clean one.

The maximum step of the path runs is 1 ps. ``dose-trace --jobs 6 paths`` with 0.5 ps, on the libraries of a full build of 4bcdbc6 with the code of 0f68329, moved no end arrival by more than 0.003% (P1, other sides, rising launch, tt: 458.685 ps and 458.672 ps) and took 143.9 core-seconds against 91.5 with 1 ps.

The fault command rebuilds two arcs: fa_1 CIN to COUT took 164 runs (20 screening, 144 table) and 42.6 core-seconds at tt_tid3, and buf_8 A to X 136 runs and 25.7 core-seconds, against 1,716 runs and 385.0 core-seconds for the whole fa_1 job of the full build. The library it wrote from a clean tree was equal to the full build's at every value (``dose-trace compare``: 13,319 values). With the timing of P2 the clean command took 77 core-seconds (56 s on four cores, in a copy of 0f68329 on a full build of 4bcdbc6).
