Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases came later from reading the plan and the specification. Each finding below has a failing case, a severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet has its row in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 37 conditional tables of 64 points with 49 refinement midpoints each, at 0.67 s a point (``tran 1p 10n``), need about 370 core-minutes for four corners.
     - high
     - Stop time and maximum step follow each table point, one ngspice process per cell, corner and stage, unconditional arcs with screened side states, a 7 by 7 starting grid, refinement moved out of the build into ``dose-trace refine``.
     - ``dose-trace bench`` after each build, with the figures in characterisation.rst; the CI run time. The plan's shared run for both edges was dropped, because the second edge started from an unsettled stack node and came out up to 3% fast (characterisation.rst). Two runs a point cost about as much as the shared run.
   * - 2
     - Each fault rebuilt tt_tid3 for every path cell with refinement, about 43 core-minutes a fault.
     - high
     - A fault's command rebuilds only P2's arcs (fa_1 CIN to COUT and buf_8 A to X) at tt_tid3 on the committed grid with ``build --arc``, with no refinement, pin capacitance or max_capacitance search, and then times P2 alone (tests/faults/p2_at_tid3.sh).
     - signoff's faults check runs both [[fault]] entries in CI, each in a patched copy and once in a clean copy. In a copy of commit 0f68329 on a full build of 4bcdbc6 the command took 77 core-seconds clean (56 s on four cores) and printed "path error" on all four P2 cases under each patch, at +27.1% to +32.3% (nmos_dv_sign) and -32.3% to -34.9% (mobility_multiplied); reports/summary.md gives the figures.
   * - 3
     - 12 sdfxtp_1 tables with 24 bisection steps each, about 80 core-minutes a corner.
     - high
     - Bisection stops at 1 ps, the dose corners start from a bracket around the tt bound, and every search of a corner runs in lockstep in the cell's own ngspice process, one batch a step. Each run simulates the judged clock edge after one fast edge that stores the other level, because a latch started from the operating point alone can sit between its rails. The constraint runs take a 10 ps maximum step.
     - ``procedure::flip_flop::tests`` (a bound found to 1 ps on a synthetic store, the count limit, a bracket widened and then refused, pushout at exactly 10% and just past it, the worse side state in both orders, a garbled next_state) and ``flop_store::a_flop_that_never_stores_fails_clearly`` (a netlist whose Q never follows its latch). In CI ``dose-trace check-constraints`` runs every written constraint table at every corner at the bound plus and less 5% (or 2 ps), and signoff's arcs check runs each at its value and 30% short of it. sdfxtp_1 took 2,184 runs and 239.5 core-seconds at tt alone (characterisation notes, sdfxtp_1). The dose corners' tt seeds saved less than planned, because the bounds move by more than the 10% bracket and most searches widen once or twice.
   * - 4
     - OpenSTA adds the 5.2 fF driver-off capacitance of ebufn_4 Z to the table lookup, about 25 ps on a 140 ps stage.
     - high
     - index_2 of a pin with a capacitance includes it, and the deck load is index_2 less C_Z. C_Z of the project's extraction is 8.9 to 9.8 fF in the CI run of efdd9e2, not the kit's 5.2 fF, so Z's first index_2 is 11.23 fF.
     - ``procedure::three_state::tests::deck_load_is_index_2_less_the_pin_capacitance`` (a load just above C_Z by edge, and at or below it, which fails) and ``liberty::reader::tests::three_state_pins_that_cannot_be_written`` (a first index_2 at or below the pin's capacitance). In CI the stand-in ebufn_4_z runs every Z delay and slew table at every corner with the deck load read from the written file, and signoff's own points with index_2 alone, which must match signoff's ngspice within 1%. signoff's Z delay and slew items stand as 'tool:' rows (characterisation notes, ebufn_4).
   * - 5
     - A disabled ebufn_4 output stays at 1.91 V, so a 50% disable measure never triggers.
     - high
     - Disable delay to a 10% move from the driven level through a stated pull resistor (10 kohm), scalar transitions, an own second run.
     - ``procedure::three_state::tests::disable_measure_needs_a_tenth_of_the_swing`` (a stub output that moves 10.1% of the swing gives the hand delay, one that moves 9.9% fails the batch); ``dose-trace check-disable`` in CI at tt and tt_tid3 (a second deck within 5% or 2 ps, and the clamped driver's current within its lag bound), whose tests fail a swapped edge and a doubled and a halved value at the run's figures.
   * - 6
     - At 0.5 fF the receiver's own 2.3 fF moves the driver's slew from 25 ps to 40 ps, so playback misses by 23% whatever the waveform.
     - high
     - The reference driver carries the table load alone and a unity-gain source copies its output to the receiver.
     - ``cargo test --release --test ecsm_playback -- --nocapture`` at commit 5124272, on the kit's a21oi_1 from A1 at 10 ps into 0.5 fF: with the copy and its inv_1 receiver the driver's delays and slews agree with the cell alone within 0.5% (74.551 against 74.550 ps on the rising output), and with the inv_1 on the output itself the rising slew goes from 52.1 ps to 100.7 ps and the falling one from 26.5 ps to 39.5 ps. ``dose-trace playback`` in CI holds the reference driver at every table point of every delay table within 0.5% or 0.1 ps of its written waveform (at most 0.86 of that bound in the CI run of 5124272).
   * - 7
     - The sidewall source written as V_sw0 - dV_sw turns the edge further off as the density rises (2.19 V at 1e11 cm^-2).
     - high
     - The source holds V(internal) - V(gate) = -(V_sw0 + dV_sw).
     - Unit tests ``dose::sidewall_source_rises_with_density`` and ``netlist::sidewall_device_in_parallel``; ``device_physics::sidewall_threshold_follows_field_oxide_charge`` measures the threshold at tt and tt_tid3 and the rise of the off-current.
   * - 8
     - With mulu0 = 0.7576 applied, the tt_tid3 threshold shift of nfet_01v8 reads 178.6 mV instead of 192.4 mV, so a 2 mV check fails on a correct model.
     - medium
     - The threshold check runs with dn_it = 0 and the mobility check with dn_ot = 0.
     - ``device_physics`` threshold tests (2 mV) and mobility tests (0.5%).
   * - 9
     - The path deck could read the kit's shipped SPICE, which has no capacitors, while the Liberty files come from the C-only extraction.
     - medium
     - decks/path.sp instantiates build/extracted/CELL.spice in the expression form of the modifier, with the raw densities as .param lines and dV and mu written as expressions in the deck, and the wires read back from the written SPEF.
     - ``netlist::expression_form_names_parameters``; in CI ``dose-trace paths`` compares ngspice's own gate-source voltage and mulu0 of one transistor of each device type in the path decks at tt_tid3 with build/netlists within 0.1% (``path::truth::tests::the_second_route_catches_a_doubled_or_flipped_shift``), and OpenSTA's own write_path_spice deck of P1 with the characterised netlists agrees with the path run within 1% (0.001% in the run of 0f68329 on the libraries of 4bcdbc6).
   * - 15
     - The faults' commands ran the path comparison on build/restricted, which a clean copy of the tree does not hold, so the clean run of each [[fault]] entry failed; a clean run that printed "path error" anywhere was refused too.
     - high
     - The restricted build is part of the command (tests/faults/p2_at_tid3.sh), so the clean copy and the patched copies run the same thing, and only a path figure beyond 10% prints "path error".
     - signoff's faults check in CI; ``path::figure::tests::the_bound_on_both_sides``.
   * - 16
     - P4 timed on both launch edges: TE_B rising disables the driver, OpenSTA reports 0.2016 ns through the three_state_disable arc at tt_tid3, and at transistor level the bus floats near 1.9 V, so the measure never triggers. With A tied high, OpenSTA's worst arrival for TE_B falling also ran through a Z fall that A high cannot make (0.3491 ns against 0.3443 ns for the real Z rise, Design review of the plan, finding 16).
     - high
     - P4's two launches are enables, TE_B falling with A high (Z rises) and with A low (Z falls), each timed through its own Z edge with ``-rise_through`` or ``-fall_through`` on u1/Z. The disable arc is held by ``dose-trace check-disable``. The bus is shared with a disabled ebufn_4 on a SPEF branch, and at transistor level u1 drives the launch's final level and lets go, then u2 drives the other rail and lets go, before TE_B falls.
     - ``path::truth::tests::a_bus_that_floats_fails`` (a Z that never leaves mid-rail, and one that never crosses 50%, each of which fails) and ``path_truth::a_bus_whose_driver_floats_fails`` (both ebufn_4 with their enable gates held off, at transistor level on the kit's netlists, which fails at Z's level); ``path::config::tests`` of the launch through a pin. In CI ``dose-trace paths`` times both enables at every corner.
   * - 17
     - The tables held the slowest side state at each point, so one tie level per side input could not match them: mux2i_2 A0 to Y with A1 low takes 206 to 213 ps at transistor level at tt_tid3, while its table, taken with A1 high there, gives 262 ps, and fa_1 A to SUM took its rise table from B = CIN = 1 and its fall table from B = CIN = 0 (OpenSTA on the tt_tid3 library of the CI build of 234f854 against ngspice on the same netlists, Design review of the plan, finding 17).
     - high
     - Every state of every arc runs on the whole grid. An arc whose states lie more than 5% or 2 ps from the unconditional group anywhere on the grid is written as one group per state with ``when`` and ``sdf_cond`` beside the unconditional group (reference manual, Side states). config/paths.toml sets every side input per path and launch edge at two sets, held (the state each stage's unconditional group takes there) and other, and sta/paths.tcl times each stage from the group of its held state.
     - ``procedure::combinational::tests::states_split_past_five_percent_and_two_picoseconds``, ``cell::arcs::tests::conditions_of_every_split_cell_state`` and ``conditions_the_function_forbids_fail``, the writer, reader and comparison tests of state groups (``liberty::writer::tests::conditions_that_cannot_be_written`` among them), ``check::groups`` tests (a library whose first two ``when`` strings trade places fails in OpenSTA). In CI signoff's arcs check judges every group, and ``dose-trace check-groups`` times every split arc in OpenSTA with each state held, before and after read_sdf. ``dose-trace paths`` times P1 to P5 at every side set on both launch edges at every corner; the 64 gated figures lay between -6.9% and +3.3% in the CI run of 0e44478.
   * - 18
     - The budget summed to 84 core-minutes, about 47 minutes on two cores against the 45-minute aim, with ebufn_4 already over its share and the fault commands' clean build and the recompile of each patched copy not counted.
     - high
     - The fault commands rebuild P2's arcs alone (about 77 core-seconds clean). The five paths at four corners took 6.2 core-minutes in the CI run of 0e44478, against their share of 5 (pending row ``budget:paths``).
     - The CI run time and ``dose-trace bench``; doc/characterisation.rst (Paths) gives the runs and core-seconds. The build rows still over their shares stand in signoff/pending (``budget:*``).
   * - 19
     - 47 of the 64 ebufn_4 Z items of signoff's arcs check failed only by signoff's load convention in the CI runs of efdd9e2 and 0f68329 (in efdd9e2 -40.2% at tt_tid2 on the TE_B to Z enable fall slew, -31.2% at tt on its rise delay), so every histogram of Liberty against ngspice would show a tail of -30 to -40% that is not the model's (Design review of the plan, finding 19).
     - medium
     - ``report`` leaves the items under 'tool:' rows of signoff/pending out of the Liberty histogram of each corner and bins the stand-in ebufn_4_z's own figure at each item's slew and load instead, with the deck load of index_2 less C_Z (build/stand-ins/ebufn_4_z.json keeps every point it judged), and the note under the picture says so.
     - ``flow::histogram::tests::tool_rows_give_way_to_the_stand_in``. In the CI run of 0e44478, the 16 ebufn_4 Z items of each corner each took the stand-in's figure at their own point (reports/summary.md, Error histograms).
   * - 23
     - A restricted build replaced whole cells, so a fault build of fa_1's CIN to COUT arcs held no A to SUM arcs, P3 could not be timed, and signoff's faults check failed in the clean copy.
     - high
     - ``build --arc CELL/INPUT/OUTPUT`` replaces only the timing groups of the named arcs in a copy of the full build's library and keeps every other group, pin and figure as read; each fault command times P2 alone, since the main run judges the other paths.
     - ``liberty::model`` tests of the merge and ``build_flow`` (a restricted library differs from the full one only in the groups it ran); the fault commands in CI.
   * - 24
     - The unconditional group's transition kept the largest slew over the kept states while its waveform came from the state with the largest delay, so 982 of 14,376 waveform points differed from their own transition table by more than 5% and 2 ps at 10e8be1 (mux2i_2 A0 to Y falling at tt_tid3, 0.81 ns and 0.5 fF: 120.5 ps from the waveform, 170.6 ps in the table; a full build of 10e8be1, Design review of the plan, finding 24), and the playback played every kept state of an arc.
     - high
     - The unconditional group takes one state at each point, the one with the largest delay (the larger transition on equal delays), with its delay, transition and waveform. The build checks every written group at every point within 0.5% or 0.1 ps. The playback plays each group once, a state group in its own state and the unconditional group in the state it took, and does not play a point of the unconditional group again where it repeats one of a state group.
     - ``procedure::combinational::tests::the_unconditional_group_takes_the_slower_state_whole``, ``liberty::model::tests::a_waveform_holds_its_own_tables_within_half_a_percent_or_a_tenth_of_a_picosecond`` and ``the_worse_edge_of_a_group_in_either_order``, ``grid::refine::tests::the_unconditional_values_take_the_slower_state_whole``, ``procedure::ecsm::tests::the_unconditional_group_plays_the_states_it_took`` and ``a_garbled_record_of_states_taken_fails``; the build's waveform line in the CI log.
   * - 25
     - A cell's other output was loaded like the judged one in a table run. At fa_1's SUM at tt_tid3 (86.6 ps, 21.5 fF, B = 0, CIN = 1) the rise took 1133.7 ps with COUT at 21.5 fF, which the table held, and 1167.2 ps with COUT at 0.5 fF, so a path that leaves COUT lightly loaded is about 3% slower than the table (scratch runs on the netlists of 10e8be1, Design review of the plan, finding 25).
     - medium
     - Every other output carries the smallest load of its own grid in a table, screening or playback run; the max_capacitance search loads every output alike.
     - ``procedure::tests::the_other_output_carries_its_smallest_load`` (both outputs judged in turn, a search point, an output without a grid, which fails).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Status
     - Handling
   * - 1
     - By the plan's own scaling, fa_1 delay tables (49 core-minutes) and sdfxtp_1 constraints (52 core-minutes) alone exceed the budget.
     - built
     - fa_1 was timed before it joined the build. It cost 557 core-seconds at tt on its 7 by 7 grid at commit 3bb06a7, not the plan's 49 core-minutes for four corners, and about 400 core-seconds a corner after the window and solver changes, at commit ee0162d (characterisation.rst gives the commands). Its grids are now those of the refinement judged at every cell centre (10 by 9 for COUT and 12 by 10 for SUM, characterisation notes, Grid refinement and thinning), which about triple that. The budget of the six built cells is in characterisation.rst. sdfxtp_1 was timed alone at tt before it joined the build: 2,184 runs in 352.3 core-seconds with a 5 ps constraint step at commit 3028a19, and 239.5 core-seconds with the 10 ps step that the build uses, against the plan's 52 core-minutes for its constraints at four corners. In the CI run of ff257db, whose .ci/run took 37.5 minutes on two cores, sdfxtp_1 took 16.7 core-minutes at four corners, over its 14 (pending row ``budget:sdfxtp_1``, characterisation notes, sdfxtp_1).
   * - 2
     - Subtracting the load's CV^2 from both output edges writes about -162 fJ plus the true value on the falling edge at 50 fF. Swapped rise and fall tables are not caught, because signoff compares rise plus fall only roughly.
     - not built yet
     - No internal_power is written yet. The load energy is subtracted from the rising output edge only, and a second run at one loaded point compares rise and fall separately. Pending row ``power:internal``.
   * - 3
     - The ebufn_4 Z stand-in judged one grid point and one midpoint, so an 8% miss in a last load interval at tt_tid2 could ship.
     - built
     - ``dose-trace stand-in`` runs every Z delay and slew table of the A and TE_B enable arcs at every corner, on every grid point and at the centre of every grid cell, which covers the last interval of both axes, and fails CI on its worst error beyond 5% and 2 ps (``check::stand_in`` tests: the worst pick in both orders, a case just past and just inside the bound).
   * - 4
     - Playback at stored points never judges an interpolated waveform, and a waveform referenced to the start of the input ramp instead of its 50% point passes on receiver delay and slew.
     - built
     - ``dose-trace playback`` plays each delay table at its four corners and centre and at three points off the grid in both axes, one of them the middle of the last interval of both, and measures both receivers' arrival from the driver input's 50% point. In the CI run of 5124272 the worst point between grid points was 0.56 of the bound of 5% or 2 ps (mux2i_2 A1 to Y rise at tt_tid2), and the worst at table points 0.66 (ebufn_4 A to Z fall at tt_tid3). tests/cases/playback/time_origin.toml, played by ``build_flow::full_and_restricted_builds`` on its build of inv_1 and nand2_1: the written file passes, and the copy whose times run from the start of the input ramp fails.

Cases from trying the build
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With ngspice missing, ngspice exiting 1, its output cut in half, a function naming a pin the cell lacks or a window too short for the edge, ``build`` printed "FAILED, left out", exited 0 and deleted only that corner's Liberty file, while the other corners kept files of an earlier build. A restricted build replaced the full build's files, a killed build left new netlists beside old libraries, and ``report`` quoted a failed build.
     - A failed job fails the build, which writes no Liberty file, unless signoff/pending lists the cell or corner with its measured error. A full build removes its old libraries and record first. A restricted build writes to build/restricted/ and copies the full build's other cells. ``report`` and ``bench`` take only a whole, passing full build that signoff's report.json judged. Each job empties its run folder, and a measure that did not trigger names the window and the output level.
     - tests/build_flow.rs, on inv_1 and nand2_1 at tt with the cases of tests/cases/build: a fake ngspice that exits 1, one that prints half the measures, one that kills the build, a function naming a stranger, a window too short, a short cell name, and a real full build followed by restricted builds (unchanged full files, a listed cell left out with exit 0, the same cell unlisted failing). ``yosys_map::synth_in_a_copied_tree_maps_that_tree_design``.
   * - 2
     - .ci/run let any row of signoff/pending that contained 'not built yet' or 'tool:' stand, so an accuracy gate could pass CI whatever it listed.
     - ``dose-trace pending`` lets 'not built yet' stand only for a part that the build does not write, and an accuracy gate only as a 'tool:' row whose stand-in passed on the same build.
     - Unit tests of flow::pending; the CI run.

   * - 3
     - Side states kept for each run by delay alone dropped the state with the larger slew: in a restricted build at tt of the working tree after commit 7645af2, mux2i_2's A0 to Y fall transition at 1.5 ns and 0.5 fF came out 177.7 ps, from A1 = 0, S = 0, whose fall delay was the larger at all five screening points, against 231.6 ps with A1 = 1, S = 0 in the full build of 7645af2, which characterised both states. signoff's arcs check takes any value within the span of the side states, so it would not have failed.
     - Screening kept a state alone in a run only where its delay and its slew were both the largest at all five points. Since finding 17's fix every state runs on the whole grid and screening drops none.
     - ``procedure::combinational::tests::the_unconditional_group_takes_the_slower_state_whole`` (in either order of the states, the state with the larger delay at a point gives that point's delay, transition and waveform), and the split rule's test; signoff's arcs check and the state groups in CI.
   * - 4
     - A dying ngspice process, or one whose output ends or answers the wrong batch, must fail its job rather than give a value, now that one process runs every stage of a cell.
     - The pipe session reads up to a numbered answer line per batch, fails on the end of the output, another batch's answer or a line count past the batch's limit, stops a process that is still running after such an answer, and reports the exit status with the deck, the command file and the log.
     - ``spice::session::tests`` (truncated and garbled answers); ``build_flow::ngspice_dying_mid_cell_fails_its_job_with_its_log`` (a fake ngspice that hands the first two batches to the real one and then kills itself); ``build_flow::ngspice_printing_without_end_fails_by_its_line_count`` (a fake that prints one line without end and is stopped). A process that hangs without printing is not caught, because no stop condition is a time-out.
   * - 5
     - The stand-in, started as signoff starts an enable (Z drives its final level, is turned off, pulled to the other rail and let go), found the TE_B to Z enable tables up to 9.65% fast (``dose-trace stand-in`` on the restricted ebufn_4 build of the working tree after 5e95883, rise_transition at tt, 1.5 ns and 11.23 fF: 174.5 ps in the table against 193.1 ps), because the characteriser started the enable from an operating point with Z held at the other rail, which leaves the inner nodes elsewhere.
     - The characteriser's enable runs start from the same history: Z drives its final level, TE_B turns it off, and the hold pulls Z to the other rail for max_transition before it lets go.
     - ``procedure::three_state::tests::enable_and_disable_runs_start_where_they_must``; the stand-in in CI.
   * - 6
     - ``dose-trace check-capacitance`` found ebufn_4's driver-off fall capacitance at tt 1.21% above the written value with a ten times slower ramp (on the restricted ebufn_4 build of the working tree after 5e95883), because the node behind the output's inner device keeps leaking into Z for nanoseconds, so the charge grew with the run's length (8.95 fF 1 ns after the ramp, 9.24 fF at 8 ns).
     - The driver-off charge is taken up to max_transition after the ramp in the characteriser and in the check, and the check records its tail instead of requiring a settled pin.
     - The capacitance check in CI (charge of Z within 1% at tt and tt_tid3); ``check::capacitance`` tests.
   * - 7
     - A new user's first run on a clean clone of 234f854, with 38 cases of bad input each on its own copy of the tree, found six that were not refused cleanly. A full build with an unknown cell, PDK_ROOT unset or empty, no ngspice on PATH or a dose point missing failed, but only after it had deleted the last full build's Liberty files and record. A device type that the kit lacks (nokit) was written into the Liberty header, ``--jobs 0`` ran one worker and recorded none, two restricted builds ran into the same folder, the hint for a kit cell outside config/cells.toml doubled the library prefix, and ``compare`` refused the kit's library for its capacitive_load_unit of 1.0000000000 pf, and a file cut short was said to end after line 0. The stand-in ran ngspice for 87 s before it found signoff's report missing, and a restricted build moved other cells' pin capacitance in the seventh digit.
     - A build checks every input and tool and renders its netlists and device models in memory before it removes anything, refuses a device type of the dose file that the kit's models lack, and holds build/build.lock with its process id, which the next build takes over once that process no longer runs. ``--jobs`` must be at least 1. The stand-in checks its inputs before its first run. ``compare`` reads the unit as a number and a unit, reads the cells both files hold, the kit's library among them, and names the last line of a cut file. Pin capacitance is written as the mean of the written rise and fall values, so a library read back and written again is unchanged.
     - ``build_flow``: ``a_build_without_pdk_root_keeps_the_last_one``, ``a_build_with_an_empty_pdk_root_keeps_the_last_one``, ``a_build_without_ngspice_keeps_the_last_one``, ``a_build_missing_a_dose_point_keeps_the_last_one``, ``extraction_failure_shows_its_reason``, ``a_device_type_the_kit_lacks_is_refused``, ``no_workers_is_refused``, ``a_second_build_in_the_tree_is_refused_while_the_first_runs``, ``a_kit_cell_outside_the_cell_file_is_named_once``, each of which fails on 234f854; ``liberty_read::compare_with_the_kit`` and ``liberty::reader::tests::capacitance_unit_reads_as_number_and_unit`` and ``cut_files_name_their_last_line``; ``tests/check_inputs.rs``, whose five cases fail with the stand-in of 1705688; ``liberty::writer::tests::written_text_reads_back_to_itself``; ``flow::lock`` tests.
   * - 8
     - Tables missed direct runs between grid points at dose corners, up to 2.56 times the bound (inv_1, tt_tid3, 1.27 ns, 11.64 fF).
     - built
     - ``refine`` judges cell centres and ECSM times at every corner; ``check-between`` runs such points in CI.
   * - 9
     - Constraint runs gave the master latch 400 ps of low clock, so sdfxtp_1's bounds followed that phase, up to 119 ps at tt_tid3.
     - 1.5 ns phases and a 7 by 6 grid.
     - ``check-constraint-points`` doubles them in CI.
