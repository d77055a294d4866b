dose-trace reference
====================

dose-trace writes one Liberty file per trap-density point for sky130_fd_sc_hd cells. Each cell's C-only extraction from ``signoff extract`` is copied for every point, the transistors in the copy are changed in place, and the copy is characterised with ngspice, one process per cell and corner. Characterisation uses the kit's ``libs.tech/combined`` models at the process corner of the point.

Dose model
----------

Every input is given for each sky130_fd_pr device type in config/dose.toml. A device type in a netlist with no entry is an error.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Meaning
   * - ``tox_nm``
     - nm
     - gate oxide thickness (the toxe of the kit's tt model card)
   * - ``alpha_cm2``
     - cm^2
     - mobility degradation coefficient
   * - ``dn_ot``
     - cm^-2
     - oxide-trapped charge density, per point
   * - ``dn_it``
     - cm^-2
     - interface-trap density, per point
   * - ``dn_sw``
     - cm^-2
     - trapped charge in the field oxide of the sidewall, per point
   * - ``sidewall.width_um``, ``sidewall.tox_field_nm``, ``sidewall.v_sw0``
     - um, nm, V
     - optional parallel edge transistor of an NMOS type

With C_ox = 3.9 eps_0 / t_ox the threshold shift is dV = -(q / C_ox) dN_ot and the mobility factor is 1 / (1 + alpha dN_it) (CMOS IC Radiation Hardening by Design, section 3.1, equations (2) and (3)). For t_ox = 4.148 nm and dN_ot = 1e12 cm^-2, dV = -0.1925 V. A negative density, a zero or negative thickness and a sidewall width outside the kit's model bins are refused when the dose file is read.

Thick oxide traps in proportion to its thickness (Total Dose Simulation for High Reliability Electronics, chapter 2, equations 2.7 and 2.8), so the dn_ot of nfet_g5v0d10v5 in the committed file is the thin-oxide value scaled by 11.6 / 4.148. The points are labels for sets of densities, and no file converts them to a dose.

Netlist modifier
----------------

For each kit transistor the modifier moves the gate onto an internal node ``tid_g_NAME``, adds ``vtid_NAME`` from the gate net to that node with V(internal) - V(gate) = -dV, and renames the device to ``sky130_fd_pr__TYPE__tid`` with ``mulu0`` set to the mobility factor. Where a device type has a sidewall entry, ``NAME_sw`` is added between the same drain, source and bulk with the drawn length, and its own source holds -(V_sw0 + dV_sw), where dV_sw uses the field oxide thickness and dn_sw. Every other line is kept. In the expression form the values are written as ``{-dv_TYPE}``, ``{mu_TYPE}`` and ``{-(vsw0_TYPE+dvsw_TYPE)}`` for a deck that evaluates the formulas itself.

The kit wraps each transistor in a subcircuit that does not pass ``mulu0`` on, so build/models/PROCESS/devices.spice holds a copy of each used subcircuit under the ``__tid`` name with one added parameter ``mulu0`` passed to its inner device. The file is written at run time and never committed.

Characterisation
----------------

config/cells.toml gives each cell's output functions, a rough pull resistance and, where needed, a rough inner delay, which size the run windows. The arcs follow from the functions: for every input and output, the side-input states under which the output follows the input, and the sense. Every state of every arc runs on the whole grid (Side states, below). Screening runs every state at the four corners and the centre of the grid, and gives only the run windows' reach and the max_capacitance guess.

Each table point takes two transient runs, one with a rising and one with a falling straight input ramp, and each run starts from its own DC operating point. An edge that follows an earlier edge in the same run starts from a different state, because an internal stack node left by the first edge settles through subthreshold current for far longer than the run. On a21oi_1 at tt_tid1 this made the A2 to Y rise delay at 60 ps and 1.86 fF 3.2% short of a run from the operating point, in the CI build of commit 3120a2c (characterisation notes, Edges from the operating point). Delays are taken 50% to 50% and slews 20% to 80% with slew_derate_from_library 1. The window of each run is the ramp plus 100 ps plus four times an estimated output edge, or eight times for the pin capacitance runs, whose charge keeps growing while the output settles. A cell whose inner stages are slow has an ``inner_delay_ps`` in config/cells.toml, and twice that is added to the window. A table run ends sooner where screening allows: after the ramp, 50 ps and twice the reach. The reach is the largest delay plus slew of that run over the side states, bilinear in slew and load through the four corner screening points, and scaled up by the ratio at the centre point where the centre lies above that plane. Every arc is screened for its reach, also one with a single side state. The maximum step is ``step_fraction`` times the estimated edge in either case, so a shorter window changes no step. A run whose output has not settled within 10% of its rail at the end of the window is an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - input capacitance
     - charge delivered by the input's source over the edge, divided by the swing, for the rising and the falling edge, at 50 ps slew and the smallest load
   * - max_capacitance
     - the load at which the slower output slew of any arc (its first side state) reaches 1.5 ns with a 1.5 ns input slew, by linear interpolation on a ladder of five loads from a guess / 1.2 to a guess * 1.2; the guess is the least load at which the line through an arc's screened slews at the last input slew and the first and last load reaches 1.5 ns. An output whose crossing lies outside that ladder, or that has no guess, gets a 13-point ladder from a quarter to four times an estimate from its drive, which ``dose-trace grid`` always uses
   * - grid
     - 7 slews from 5 ps to 1.5 ns and 7 loads from 0.5 fF to the tt max_capacitance, both geometric, with points added by ``dose-trace refine``

Side states
~~~~~~~~~~~

An arc with more than one side state, such as mux2i_2's A0 to Y with A1 low or high, or fa_1's A to SUM with B and CIN equal or apart, has every state run at every grid point. Its unconditional group takes at each point, for each output edge, the state with the largest delay there, and writes that state's delay, transition and ECSM waveform together; of two states with equal delays it takes the one with the larger transition. The group therefore holds one driver at each point, and its waveform agrees with its own transition table. The record keeps the state taken at each point and edge.

A state splits its arc where its delay or its transition lies more than the specification's arc bound (5% of the state's own value or 2 ps, whichever is larger) from the unconditional group's at any grid point, on either edge. A split arc is written as the unconditional group and one group per state with ``when`` and ``sdf_cond``, in the order of the states; an arc whose states all lie within the bound keeps its one group. ``when`` names every side input in the order of their names, a high one bare and a low one with ``!``, joined by ``&`` (``!A1&S``), and ``sdf_cond`` gives the same state as ``A1 == 1'b0 && S == 1'b1``. The writer refuses a condition on anything but a combinational group, one that names the related pin or a pin the cell lacks, and a state group without its unconditional twin. The build record lists each arc with several states (``side_states``): whether it was split, and for each state the largest difference from the unconditional group as a share of the bound, with its edge, figure, slew and load and both values.

OpenSTA with the conditional arcs' default on (its start-up setting) times an unheld arc by the largest delay over its groups, which is the unconditional group's, and keeps one slew a pin and edge, the largest transition over every group enabled in its graph. Case analysis on the side inputs gives the held state's delay, but does not take the other groups out of that slew (OpenSTA and the state groups, below).

During a table run, a screening run and the playback, each output that is not judged carries the smallest load of its own grid. A lightly loaded output beside the judged one makes the judged one slower: fa_1 at tt_tid3, A falling to SUM rising with B = 0 and CIN = 1, 86.6 ps input slew and 21.5 fF on SUM, is 1133.6 ps in a build of commit 10e8be1, which loaded COUT with 21.5 fF too (``taskset -c 4-7 dose-trace --jobs 4 build``), and 1167.1 ps, 3.0% more, in a build of commit de76727 with COUT at 0.5 fF (``dose-trace --jobs 7 build``). The design review's scratch runs on the netlists of 10e8be1 (Design review of the plan, finding 25) found CIN to COUT unmoved by SUM's load. A design that leaves an output lightly loaded is then no faster than the table, and signoff's arcs check, which tries the other outputs unloaded before it fails a table, sees the same driver. The max_capacitance search loads every output alike, as ``check-capacitance`` does.

Every group that the build writes is checked at every point before the cell's job ends: the waveform's 50% time must equal the delay, and its time from the 0.2 to the 0.8 threshold the transition (slew_derate_from_library 1), within 0.5% or 0.1 ps. A miss fails the job with the arc, group, point and both values. The build prints the points checked and the closest of them to that bound, and each split arc with its farthest state.

Three-state outputs
~~~~~~~~~~~~~~~~~~~

An output with a ``three_state`` condition in config/cells.toml (ebufn_4's Z floats while TE_B is high) is characterised from decks/three_state.sp, which adds a hold element to the pin: a conductance of v(hold_g) siemens from the pin to the voltage v(hold_rail), both reshaped before each run. Its arcs are the combinational arcs under side states that leave the output driven, and from each input of the condition an enable and a disable arc. The enabling edge gives the enable arc's sense, negative_unate for TE_B, and the disable arc takes the other sense, as Liberty reads them. Each output level must come from exactly one side state (A high or A low).

.. list-table::
   :header-rows: 1

   * - Run
     - Hold
     - Measured
   * - combinational (A to Z, TE_B low)
     - open
     - as for any combinational arc
   * - three_state_enable (TE_B falls)
     - open while Z drives its final level and TE_B turns it off (at 20 ps, 50 ps slew), then pulls Z to the other rail through 10 mS for max_transition (1.5 ns) from 200 ps, and opens 70 ps before TE_B falls
     - cell_rise and rise_transition with A high, cell_fall and fall_transition with A low
   * - three_state_disable (TE_B rises)
     - the pull resistor (``pull_kohm``) to the rail opposite the driven level
     - cell_rise (0 to Z, A low) and cell_fall (1 to Z, A high)
   * - driver-off capacitance (TE_B high)
     - a 1 S source that ramps Z in 50 ps, with no load capacitor
     - charge through the hold until max_transition after the ramp, over the swing, for the rising and the falling Z at both levels of A

An enabled output starts at the other rail, and its inner nodes start where a bus leaves them: the output last drove the level it is enabled to, and another driver then pulled the net to the other rail. Started instead from an operating point with the output held at the other rail, the enable's rise transition came out up to 9.7% fast (characterisation notes, ebufn_4). That holds for the rise transition alone. An enable after a long-idle bus, which starts from the steady state with Z at the other rail and is then let go, was seen to arrive later than the table, by more than the specification's bound, at tt with Z rising. The enable tables therefore hold for the bus history that they state, and not for an idle bus. The driver-off charge is taken up to max_transition after the ramp, because the node behind the inner device of the output keeps leaking into Z for nanoseconds, and an edge on the net lasts at most that long.

The three_state_disable delay runs from the input's 50% point until the output has moved 10% of the swing from its driven level towards the other rail, through the pull resistor. The driven level is the output's level against the pull resistor with the input held, from a run without an edge in the first batch (at tt 0.1255 V driven low and 1.4168 V driven high with 10 kohm, in the build record of the CI run of efdd9e2). A floating output never reaches a 50% crossing, so a 50% measure cannot serve. The transitions of a disable arc are scalar and zero, because a released output has no edge of its own.

The driver-off capacitance of Z is written as its rise_capacitance and fall_capacitance (the larger of the two levels of A for each edge) and their mean as capacitance. OpenSTA adds a driver pin's own capacitance to total_output_net_capacitance before it looks a table up, so every index_2 of Z is a total that includes it, and each run's load capacitor is index_2 less the rise capacitance for a rising Z or the fall capacitance for a falling one. A table load at or below the pin's capacitance is an error, and so is a grid whose first load does not lie above the driver-off capacitance measured at that corner. ``dose-trace grid`` starts such an axis at 1.1 times the tt capacitance plus 0.5 fF, because the dose corners can raise it. max_capacitance of Z is a total in the same way.

Flip-flops
~~~~~~~~~~

A cell with an ``ff`` entry in config/cells.toml (sdfxtp_1: state IQ and IQ_N, clocked_on CLK, next_state ``(D&!SCE) | (SCD&SCE)``) is characterised from decks/flip_flop.sp. Its outputs name the state, and its Liberty file carries the ff group, ``clock : "true"`` on the pin of clocked_on, each data input's ``nextstate_type`` (data, scan_in or scan_enable) and the constraint groups. A latch started from the operating point alone can settle anywhere between its rails, so every run first gives the clock a fast edge (20 ps ramp at 20 ps) that stores the level the judged edge must leave. The data inputs move to their judged levels at 200 ps while the clock is high, and the clock falls in 20 ps once the output has settled at its load (at 600 ps, or twice the estimated clock to Q). The judged rise starts at least 1.5 ns after the fall has ended, and a constrained data edge also starts at least 1.5 ns after it, so the master latch has held the level before that edge that long: the level that a setup edge replaces, or the level that a hold edge must leave stored. Both phases are ``flip_flop::PHASES``. The master latch of sdfxtp_1 takes more than a nanosecond to settle, so shorter phases move the bounds (characterisation notes, sdfxtp_1). The output must lie within 10% of the level it leaves just before the judged ramp, or the job fails.

The rising_edge arc from CLK to Q is non_unate. cell_rise and rise_transition come from the runs that store 1, cell_fall and fall_transition from those that store 0, through the data path: scan_enable inputs low, data inputs at the stored level and scan inputs at the other. Its grid of clock slew and Q load is screened like any other, and ``dose-trace refine`` and ``thin`` treat it as they treat the others, and the input capacitances come from charge runs in which one input turns over with the clock low after the edge before, or, for the clock, its judged rise and a fall from high.

.. list-table::
   :header-rows: 1

   * - Table
     - Constrained edge (rise_constraint, fall_constraint)
     - Side states
   * - setup_rising of D, SCD, SCE
     - the pin's edge before the clock stores its new level
     - the pin decides the stored level; the other data input holds the level that must not be stored, and SCE is judged storing either level
   * - hold_rising of D, SCD, SCE
     - the pin's edge after the clock would store the other level; the pin holds its judged level from 200 ps
     - as for setup
   * - min_pulse_width of CLK
     - a high pulse from the judged rise (rise_constraint) or a low pulse before it (fall_constraint), both edges at the table's clock slew
     - storing 1 and storing 0

A constraint is the data to clock offset (50% to 50%), or the clock pulse width at 50%, at which the clock to Q has grown 10% over its settled value or the flop fails to store, whichever comes first (``violation_delay_degrade_pct : 10``). A run passes where the output crosses 50% within 1.1 times the settled clock to Q and ends within 10% of the stored level, 300 ps after that deadline. The settled value comes from a run of the same clock slew, stored level and data path with no constrained edge, which must store. Setup and hold tables are 7 by 6: clock slew (index_1, related_pin_transition) at 0.01, 0.1, 0.25, 0.45, 0.6, 1.0 and 1.5 ns (``related_pin_transition_ns``) by data slew (index_2, constrained_pin_transition) at 0.01, 0.1, 0.25, 0.6, 1.0 and 1.5 ns (``constrained_pin_transition_ns``). min_pulse_width tables have the clock slews alone, and each point holds the greatest bound over its side states. The output carries the first load of its grid, and the constraint runs take a maximum step of ``constraint_step_ps`` (10 ps). Where a pulse is narrower than its ramps, its edges meet at the same slope short of the rail, so its width at 50% is still the one asked for.

Each bound is found by bisection of the offset. The ends of the bracket run first, then the midpoint until the bracket is 1 ps wide, and the bound is its passing end. At tt the brackets are 2 ns wide (setup -0.3 to 1.7 ns, hold -1.7 to 0.3 ns, pulse width 0 to 2 ns). A dose corner starts from the tt bound of the same search, plus and less the larger of 10% of it and 10 ps, where tt runs in the same build. An end on the wrong side moves the bracket beyond it at twice the width, at most four times, and a search that takes more than 40 runs is an error. A pulse that stores at zero width gives a bound of zero, because no pulse is narrower at 50%: with a slow clock, edges that meet at 50% can already store (tt_tid3, a high pulse at 1.5 ns storing 0, whose bound is 0 in the build record of the CI run of bf35896). Every search of a corner runs in lockstep, one batch a step, in the cell's own ngspice process.

``dose-trace check-constraints`` reads every constraint table from the full build's Liberty files and runs each at its centre point (0.45 ns clock slew, and 0.6 ns data slew) at the written bound plus and less the specification's arc bound (5% or 2 ps, whichever is larger), with its own settled runs. Every side state must store within the 10% pushout above the bound, and at least one must fail or push out past it below. Its figures go to build/checks/constraints.json.

``dose-trace check-constraint-points`` finds the bound at each point of config/constraint_points.toml with the characteriser's own settled runs and bisection, but with both phases doubled (3 ns), and holds the written table to it within the specification's bound (5% or 2 ps), bilinear between grid points as OpenSTA reads it and linear in the clock slew for min_pulse_width. A miss at a grid point shows a bound that moves with the phases, and a miss between grid points shows that or a grid too coarse. A point with ``listed_miss`` is printed and reported with its reason and does not fail the command. Its figures go to build/checks/constraint_points.json.

One ngspice process in pipe mode (``ngspice -p``) characterises one cell at one corner, so the models load once. The circuit deck is rendered from decks/combinational.sp, saves only the vectors that the measures read (``.save``), and is loaded with ``source``, and each stage is a batch of runs rendered from decks/runs.cmd and sent through the pipe: screening with pin capacitance, the max_capacitance search, then the tables, whose side states and windows follow from the screening measures. Each batch ends with ``echo dose-trace answered batch N``, and dose-trace reads ngspice's output, stdout and stderr in one pipe, up to that line. Output that ends first, the answer of another batch, or more lines than a count allowed for the batch (2,000 plus 400 a run) fails the job, a process still running then is stopped, and a process that dies fails the job with its exit status. A process that hangs without printing is waited for, because no stop condition is a time-out. The run folder build/runs/characterise/CORNER/CELL holds cell.sp (the circuit), cell.cmd (every command sent, starting with ``source cell.sp``) and cell.out (everything ngspice printed), and ``ngspice -p < cell.cmd`` in that folder replays the session. A fixed pool of workers runs these jobs, one run folder a job and one thread an ngspice process, and each job empties its run folder before it starts. The jobs start in the order of a list schedule of their core-seconds in the last full build's record (a job that record lacks is rated by its cell's extracted netlist size), in which a free worker takes the costliest job that may start and a flop's dose corner waits for the expected end of its tt job, so the longest jobs start first. Each job prints a line when it starts and when it ends, with its number of the whole and the seconds since the build started. No run has a time-out, and every search has a count limit. ngspice keeps a history of its commands in $HOME/.ngspice_history unless its variable ``history`` is 0, which the .spiceinit of every run folder sets. Every number in a deck is printed with seven significant digits.

A run that fails, a measure that does not trigger and an output that does not settle are errors of the job. A measure that did not trigger is reported with the run's window and the output's level at its end, so a window that ended before the edge is told apart from an output that arrived and was missed. A failed job fails the build, which writes its record but no Liberty file. A cell whose model misses is left out with exit 0 only while signoff/pending lists it by name (``dose-trace:liberty:CELL/CORNER/present``) with its measured error, and a corner where no cell passed is an error unless the list holds ``dose-trace:liberty:CORNER/present``.

Build record
------------

build/characterisation.json holds the build's id (start time and process), commit, workers and cores, whether it was restricted, the arcs of a build restricted with ``--arc``, its cells and corners, and one entry per job with its status (``passed``, ``left_out`` or ``failed``), its error, the pending row that lists it, its runs, processes and core-seconds, the side states of each arc (Side states), the waveform points checked against their tables with the closest to the bound, and the max_capacitance found. ``bench`` and ``report`` read it only when no job failed and the build was not restricted, and only against a report.json of signoff whose inputs are exactly the build's Liberty files (by sha256) and netlists, because report.json names no commit.

``report`` also draws the error histograms as PNG files in build/reports, copied beside reports/summary.md, which gives the count in every bin: paths_CORNER.png (the tied path figures and the stage delays of build/paths/CORNER.json), liberty_CORNER.png (signoff's arcs items on and between grid points, with each item under a 'tool:' row replaced by the stand-in's own figure at the item's slew and load) and reference_tt.png (signoff's tt delay and slew entries against the kit). The bin edges are -20, -10, -5, -2, -1, 1, 2, 5, 10 and 20%, and each bin holds its lower edge. A missing or unreadable input fails the command, and so does a missing font (fonts-dejavu-core).

A build restricted with ``--cell`` or ``--corner`` writes everything to build/restricted/. Its Liberty file at a corner is the last full build's library at that corner, read back with the project's Liberty reader, in which the cells it ran replace their earlier models and the cells it left out are dropped. The reader takes the subset of Liberty that the writer writes and reads every cell, pin and timing group of it. Written, read and written again, a library is unchanged, because the pin capacitance is printed as the mean of the printed rise and fall values.

``--arc CELL/INPUT/OUTPUT`` restricts a build to single arcs of combinational cells, and may be given more than once (``dose-trace build --arc sky130_fd_sc_hd__fa_1/CIN/COUT --corner tt_tid3``). The cells are those the arcs name, so ``--cell`` is refused beside it. A job runs the side-state screening and the table runs of its cell's named arcs in one ngspice process, every side state on the grid of config/grids.toml, and builds their groups as a full build does, with the state groups where the arc is split and the waveform check. It runs no pin capacitance or max_capacitance search. In the full build's model of the cell, every timing group whose related_pin is INPUT on pin OUTPUT (every sense, every ``when`` group and the unconditional group) is removed, and the new groups take the place of the first of them. Every other group, pin and figure is kept as read. The build is refused before any run when the full build's library of a corner is missing or cannot be read, when the cell is a flop or has a three-state output, and when the arc is not in the cell's functions or not in that library. The record lists the arcs.

``dose-trace compare A.lib B.lib`` compares the cells that both files hold and prints how many cells of each it left out, and it fails when they share none. Within a cell the pins must match, and arcs are paired by related pin, timing sense and timing type, so their order does not matter. Values are compared at the grid points that both tables hold, and a table that shares no point with its pair stops the comparison with its name. Either file may be the kit's own library (sky130_fd_sc_hd__tt_025C_1v80). Its waveform sets are not read, because it declares no ``ecsm_thresholds`` template, its three-state outputs give ``capacitance`` alone for both edges, and its cells that the reader cannot model (latches, and flops with clear, preset or falling-edge constraints) stop the comparison only where the other file holds them. Both files must have ``time_unit : "1ns"`` and a capacitive_load_unit of 1 pf, read as a number and a unit (``(1, "pf")`` and ``(1.0000000000, "pf")`` alike), and any other unit is refused with its value. A file cut short names the line where it ends. Near zero, or where the two values differ in sign, a relative difference says little, and against the kit it can exceed 100% (inv_1 cell_fall at 1.5 ns and 0.5 fF: 31.7 ps in the kit, -22.4 ps in the restricted build ``dose-trace --jobs 2 build --cell sky130_fd_sc_hd__inv_1 --corner tt`` of commit 1705688 with this reader).

A build checks what it needs before it removes anything: ngspice on PATH, the kit's model library and cell LEF under PDK_ROOT, every cell in config/cells.toml, in the kit's LEF and extracted (``signoff extract`` runs for a cell not yet extracted), a grid for every cell, every dose point of its corners, and every device type of the dose file in the kit's models at each process. The netlists and device models are rendered in memory first, so a build refused for its inputs leaves the last full build's Liberty files, record and netlists as they were. Only then does a full build remove its Liberty files, record and samples and write the new netlists. One build runs in a tree at a time. build/build.lock holds the process id of the build that runs, and a second build is refused with that id, while a lock whose process no longer runs, left by a killed build, is removed by the next one.

Disable second run
------------------

signoff does not simulate three_state_disable entries, so ``dose-trace check-disable`` runs its own second simulation of every disable arc in the build's Liberty files, at tt and tt_tid3 unless ``--corner`` names others. cell_rise is the 0 to Z edge (Z driven low and pulled up) and cell_fall the 1 to Z edge, as OpenSTA reads a disable arc. The enable pin, the data level that drives Z low or high, Z's capacitance of each edge and the table values are read from the Liberty file, and only pull_kohm from config/cells.toml. Each edge is checked at one grid point: the least index_2, where the clamp's allowance below is least, and there the slew whose table value lies farthest from zero, which a factor of 2 moves most. Ties take the first point.

One ngspice process per corner runs one transient run per edge from decks/disable.sp, at reltol 1e-4 and a 1 ps maximum step. The deck holds three copies of the cell. The first is loaded as the table is defined, with pull_kohm to the other rail and a capacitor of index_2 less Z's capacitance. The second has its enable held where it drives, so its Z gives the driven level in the same run. The third has Z held by a source at the driven level moved by 10% of the swing, beside its own pull resistor. The current of that source changes sign at the instant the driver alone can no longer hold Z at the moved level, which is the table's definition with no capacitance to move. Both figures are timed from the enable at 50%, and both bounds must hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - Reason
   * - pull run
     - the table within 5% of it or 2 ps, whichever is larger
     - the specification's bound on a table against a direct transistor-level run, which signoff holds every other table to (arc_error_pct and arc_error_ps of signoff/dose-trace.limits.toml)
   * - clamp
     - the table no earlier than the clamp's time and no later than pull_kohm times index_2 after it
     - Z cannot pass the moved level while the driver still holds it there, and after that instant Z and the cell's nodes follow through a time constant of at most R times their capacitance

The pull run shares the definition, so it catches an error of the writer, the load or the edge assignment. The clamp needs neither the resistor run nor its capacitance and so also tests the definition, but its allowance of 112 ps at the least index_2 is wide: a halved cell_rise at tt_tid3 lies within it, and only the pull run fails that case. A miss or a failed run fails the command. build/checks/disable.json holds the build's id, the limits, every figure with its margin, and the runs and core-seconds of each corner.

Grid refinement
---------------

``dose-trace refine`` simulates every output's tables at every corner on the grid with each axis's interval midpoints added: at every midpoint of a slew interval at every grid load, at every midpoint of a load interval at every grid slew, and at every cell centre, where both are midpoints. Each value there (delay, transition and the time of every ECSM threshold, of both edges, of every side state's group and of the unconditional group) is compared with bilinear interpolation from the grid points, which is how OpenSTA looks up NLDM tables and how a waveform is interpolated between points. A midpoint that misses by more than the aim, 3.5% or 1.4 ps, marks its interval. A cell centre's error is about the sum of the errors of its slew midpoints and of its load midpoints, so a cell centre that misses marks the one of its two intervals whose midpoints on the cell's sides err more on average (the slew interval where they err alike), and the next round judges the centre again. Each marked interval gets its midpoint as a new grid point, worst first, up to 24 points on an axis and in at most six rounds, and a round judges only the cells whose grids changed. ``--judge-only`` runs one round that judges the grids as they stand and splits nothing. It runs at most 600 points in one ngspice process, so a large cell's corner is shared among workers. Every simulated point is appended to build/refine/cache.jsonl, also those of the other jobs of a round in which a job failed, and ``--resume`` reads that file back before the first round, for a run that stopped on the same netlists and decks. An interval still marked when an axis holds 24 points, or a grid split in the last round, is named in the header of config/grids.toml and fails the command.

``dose-trace thin`` reads the full build's Liberty files and drops grid points that the tables do not need. A candidate is an inner point of an axis. Each round drops the candidate whose loss misses least, while the worst miss of bilinear interpolation from the points that remain, over every table of the output (every arc, delay and slew of both edges, every corner) and over that point and every point dropped before it, is within the same aim. The simulated values are the test, so thinning needs no run. It fails on a build that was restricted or failed, and on a library whose tables are not on the grids of config/grids.toml. The first and last point of an axis stay, so no axis goes below two points. Thinning judges no midpoint or cell centre, so ``refine`` runs after it. The aim is a margin under the specification's 5% or 2 ps (characterisation notes, Grid refinement). ``grid``, ``refine`` and ``thin`` write config/grids.toml, which is committed, so the build neither refines nor thins, and the last of them to write it says in the file's header what it did.

``dose-trace check-between`` holds the full build's tables to direct transistor-level runs at the points of config/between.toml (``--points FILE`` for another file of that form). A point names a cell, corner, input, output, slew and load, and a state group by its ``when`` condition or none for the unconditional group (``sense`` where the input has arcs of both senses). The runs are the table runs of the build at that point, on the build's netlists: every side state of the group, and for the unconditional group at each edge the state with the largest delay. Each value (delay, transition and the nine ECSM threshold times of both edges) is compared with bilinear interpolation of the written table, and must lie within 5% of the direct run or 2 ps (arc_error_pct and arc_error_ps of the locked limits file). The same runs at the grid point below the point in both axes must give the written values within 0.1% or 0.05 ps, so that a miss between points is one of interpolation. The points of one cell and corner share one ngspice process. A point may carry ``listed_miss`` with the reason it is known to miss: its miss is printed as a listed miss and kept in the report, and does not fail the command, while its grid-point runs must still agree. The command prints each point's worst value, writes build/checks/between.json, and exits non-zero on any other miss.

Liberty files
-------------

build/lib/dose_trace__CORNER.lib holds the library ``dose_trace__CORNER`` with time in ns, capacitance in pF, 50% delay thresholds, 20% and 80% slew thresholds, slew_derate_from_library 1, the voltage_map of VPWR, VGND, VPB and VNB, operating conditions of 1.8 V and 25 C, and the one set of ECSM thresholds (below). The trap densities of every device type are in a comment and in ``define``\ d library attributes (``dn_ot_nfet_01v8`` and so on). A delay may be negative where a slow input crosses 50% after a lightly loaded output has already switched. A transition, capacitance or index may not be.

A full build also writes build/lib/sample/CELL__CORNER.lib, one library for each cell and corner of the ``[sample]`` of config/cells.toml, with the full library's header and that cell alone, under a first comment that names its generator. lib/ holds committed copies, and signoff's rebuilt check compares them with the ones just built, within 1% or 0.5 ps. After a change that moves the sample, the new files are copied from build/lib/sample/ to lib/ and committed.

ECSM waveforms
--------------

The header defines one set of ECSM thresholds, once, as the lu_table_template ``ecsm_thresholds`` with ``variable_1 : normalized_voltage`` and index_1 0.1, 0.2, ... 0.9. A threshold is the share of the swing that the output has travelled from its starting rail, so the crossing times rise for either edge: at 1.8 V the 0.1 threshold lies at 0.18 V on a rising output and at 1.62 V on a falling one. Every rise_transition and fall_transition table of a combinational, three_state_enable or rising_edge arc holds one ``ecsm_waveform_set ("ecsm_thresholds")`` group after its values. Its values hold one string a table point, in the order of the table's values (index_1 outer), each with the nine times in ns at which the output crosses the thresholds, measured from the input's 50% point. A three_state_disable arc's scalar transitions carry none, since the released output has no edge of its own. OpenSTA and Yosys read the groups without warning and use none of them.

The times are measured with .measure in the table runs themselves: each threshold but 50% is a measure with the delay's trigger and the output's crossing as its target, and the 50% time is the delay. A flop's runs trigger at the judged clock edge's 50% point and search for the crossings after its ramp starts, past the edge that prepared the stored level. Each group's delay, transition and waveform at a point come from one run, so the 50% time is the written delay and the 0.2 to 0.8 time the written transition (Side states). A crossing that does not trigger, and crossing times that do not rise, fail the cell's job. The reader fails a set with another template's name, a row short of a threshold or of a table point, a time that is no number, times that do not rise, a set missing from a delay arc or present on a disable arc, and a header whose thresholds are not these nine.

Between table points a waveform is interpolated threshold by threshold: each of the nine times is interpolated bilinearly in index_1 and index_2 from the four points around it, as OpenSTA interpolates an NLDM table. The times at each of the four points rise, so their weighted sums rise too.

ECSM playback
-------------

``dose-trace playback`` reads the last full build's Liberty files and build record and plays the waveforms of every delay table back in ngspice, one process per cell and corner from decks/ecsm.sp with the batch template decks/runs.cmd. The played points of a table are its four corners and centre, where the waveform is the stored one, and three points between grid points: the middles of the last interval of index_1 and of index_2 together, of the first index_1 interval and a middle index_2 interval, and of a middle index_1 interval and the first index_2 interval. A table with two points on an axis plays fewer, as these coincide.

The receiver is named in ``[playback]`` of config/cells.toml, with its load: an inv_1 carrying 2.4 fF, one more inv_1 input. Each played point is one transient run of a circuit with two halves that share only the supplies. In the reference half the cell is driven exactly as in its table run (the same sources, side state, history, maximum step and load capacitor, with a three-state output's own capacitance, read from the written file, taken off index_2), and a unity-gain voltage-controlled source copies each output to a receiver, so the receiver does not load the driver. The run's window is the table run's rule with the written delay plus slew at the point as its reach, lengthened to hold the played edge, plus 50 ps and three times the receiver's estimated edge. In the playback half a PWL source drives an identical receiver with the waveform read back from the written file, placed from the driver input's 50% point. The PWL leaves its starting rail one threshold step before the 10% crossing, on the line of the first segment, passes through the nine crossings, and past the 90% crossing leaves with the slope at that crossing of the parabola through the last three crossings and closes on the other rail exponentially with the time constant that slope gives (ten percent of the swing over the slope), to the run's stop.

Both receivers' 50% output arrival is measured from the driver input's 50% point, and their 20% to 80% slews are measured after the input's ramp starts. Every group that carries waveforms is played, a state group with its own side state. An arc with one state plays its one group. The unconditional group of an arc with several states plays, at a table point, the state that the build record says it took there, and between points the state that its four surrounding points took where they agree; where they took different states, every state is run and the one with the largest driver delay is judged. Where the arc is split, a point of the unconditional group that repeats one of a state group (a table point, or a point between four that took one state) is not played again. Both arrivals and both slews must agree within 5% of the reference or 2 ps, and both receivers must end within 10% of their rail. At a table point the reference driver's own 50% time and 20% to 80% slew must also lie within 0.5% or 0.1 ps of the written waveform's, which holds the copy's isolation on every stored point. The command prints each cell and corner's worst point at table points and between them, writes build/checks/playback.json with every point's figures and the worst of each corner, and exits non-zero on any miss. ``--library FILE --corner NAME`` plays a Liberty file in place of the build's at one corner, with ``--cell`` to choose cells, and writes no report. A waveform measured from the start of the input ramp instead of its 50% point lands half a ramp late and fails (tests/cases/playback/time_origin.toml).

OpenSTA and the state groups
----------------------------

``dose-trace check-groups`` reads the last full build's Liberty files and times every split arc in OpenSTA (``sta``) through a design of one instance of its cell, with sta/groups.tcl. For each output edge it takes the grid point where the state groups' delays lie farthest apart (the first of equal spreads), sets that slew with set_input_transition and that load with set_load, disables the arcs of every other input to the output so that the slew at the output comes from the input judged, and reads the arrival from the input edge that the arc's sense gives (``-rise_from`` or ``-fall_from``, since fa_1's A and SUM have an arc of each sense) and the slew at the output port. An arc whose states lie within ten times the check's tolerance at both points fails, because no arrival there could tell the groups apart. Three runs:

- with the conditional arcs' default on: the arc unheld must give the unconditional group's delay, and each state held by set_case_analysis that state's delay; each case with a state writes an SDF file, which must hold ``(COND sdf_cond (IOPATH ...))`` for every state group of the cell;
- with ``sta_cond_default_arcs_enabled 0``: each state held must give that state's delay;
- as the second, after read_sdf of the SDF file written for the same case, which must read with no warning or error: each state held must give that state's delay.

OpenSTA 3.1.0 writes an arc's plain IOPATH after its COND entries, and an SDF entry applies over the ones before it, so its read_sdf of its own file gives every state group the unconditional delay: in a scratch run of sta/groups.tcl from the working tree that became commit 2047d64, on the made-up a21oi_1 library of the check's own test (liberty::sample::split), reading each file as OpenSTA wrote it, every state of B1 to Y rising gave 7,008 ps, the unconditional group's delay, against 4,005 ps in the group of the state A1 = A2 = 0 held. The check therefore reads each file with the plain IOPATH of each pin pair moved ahead of its COND entries. Everywhere the slew must be the largest transition of the groups enabled between the two pins, of both senses: of every group in the first run, of the state groups in the other two. Delays and slews must agree within 0.1% or 0.01 ps. The arrival is read rather than report_dcalc, which prints every group between the two pins whether its state is held or not, to two digits: on the tt library of the build of de76727, with mux2i_2's A1 and S held at 0 and the conditional defaults off, it printed the unconditional group and both state groups of A0 to Y (``report_dcalc -from u/A0 -to u/Y`` in a scratch run). Anything else OpenSTA prints, a case it does not answer, and a run that stops before its last line fail the check. It prints every case, writes build/checks/groups.json, and exits non-zero on any miss.

Capacitance checks
------------------

signoff compares pin capacitance only within a factor of 1.35 and never simulates max_capacitance, so ``dose-trace check-capacitance`` holds both to second runs of its own. It reads the Liberty files and build record in build/, checks every cell of the libraries (a restricted build too, whose files are whole libraries, and its report says so), and refuses a build with a failed job. The cells of a corner share ngspice processes in pipe mode. They are packed, largest first, into decks of at most 42 transistors of their netlists, because every transistor of a deck is evaluated at every step of every run, so a small cell beside fa_1 costs as much a step as fa_1 does. The circuit from decks/capacitance_check.sp includes the netlist of every cell in the deck, and each node and source of a cell is named from the cell's name after the library's ``__`` (for example ``inv_1_A``, ``vinv_1_A`` and ``cload_inv_1_Y``). A deck in which two cells would share a name is refused. Each cell has its own batch of runs from decks/capacitance_check.cmd, which alters only that cell's sources, loads and drives and at its end sets its sources back to 0 V and its drives off, so the other cells hold a DC level while it runs. The run folder of a process is build/checks/CORNER/CELL, named after the largest cell of its deck (check.sp, check.cmd, check.out), and build/checks/CORNER is emptied first. ``--jobs`` sets the workers, at most one a deck. The command prints one line per figure and the worst margin of each check, writes build/checks/capacitance.json, and exits non-zero on any miss or failed job.

.. list-table::
   :header-rows: 1

   * - Check
     - Figures
     - Corners
     - Second run
     - Bound
   * - charge
     - rise_capacitance and fall_capacitance of every input pin, and of a three-state output with its driver off
     - tt, tt_tid3
     - charge over swing with a ten times slower ramp (500 ps), the same side state and the outputs at their first index_2
     - 1% per edge
   * - sweep
     - capacitance of a three-state output with its driver off
     - tt, tt_tid3
     - the imaginary part of the pin's admittance at 1 MHz at 37 bias points from 0 V to 1.8 V, averaged by the trapezoid rule
     - 4% of the mean
   * - max_capacitance
     - every output
     - all four
     - the largest 20% to 80% output slew over the output's arcs, side states and both edges, with the largest index_1 slew and max_capacitance as load
     - 5% of default_max_transition

The charge between two settled states does not depend on the edge that joins them, so the slower ramp must give the written value edge by edge. The part that moves with the edge rate is charge left on stack nodes that settle through subthreshold current, which moved fa_1's pins by at most 0.3% between 10 ps and 500 ps at tt and tt_tid3, and the bound of 1% leaves room for that. A run whose last tenth carries more than 0.2% of its charge has not settled and fails. A three-state output's driver-off charge is the exception: it is defined up to max_transition after the ramp, in the characteriser and here, because the node behind the output's inner device keeps leaking into the pin for nanoseconds, so the check compares that window and prints the share of its last tenth. An input pin is held at the side state of its first arc, as the characteriser holds it. An input that sensitises no output edge (TE_B of ebufn_4) is held at the side state under which its three-state output is driven high. A flop's inputs are held at the data levels that store 0 with the clock low. Its clock is the exception, because a latch started from the operating point alone can sit anywhere between its rails: the clock first stores that level with a fast edge at 20 ps, and the judged ramp starts after a low phase, as in the characteriser. At tt_tid3 a clock rise from the operating point instead gave 1.42% more charge than the written value (``dose-trace check-capacitance`` at commit ed74f29 on the libraries of the restricted sdfxtp_1 build of 3028a19). A flop's output is held at max_capacitance through its clock's rising edge after an edge that stores the other level, with the data moving to the stored level while the clock is high. A three-state output is driven by its own source through 1 ohm with its load capacitor out, under every assignment of the inputs that makes its three_state condition true, and each edge takes the largest charge over those states, as the characteriser writes it.

The AC sweep is not used on input pins. The Miller charge of an output that switches during the edge is in the written value, and a small-signal sweep gathers it only through the narrow high-gain region at the switching threshold. On fa_1 A at tt the average was 7.01 fF at 10 mV steps and 6.29 fF at 20 mV against a written 7.59 fF. A three-state output with its driver off switches nothing, so the average approximates charge over swing there. Its bias points hold the nodes behind the off enable transistors at their leakage level, which an edge never reaches, and on ebufn_4 at tt this moved the average from the mean charge by 0.01% with A low and 2.0% with A high (``dose-trace check-capacitance`` on the restricted ebufn_4 build of the working tree after 5e95883). The bound is 4%, and the largest average over the driver-off states is compared with the written ``capacitance``.

index_2 and max_capacitance of a pin with a capacitance attribute are totals that include the pin's own capacitance, so its deck load is max_capacitance less the pin's rise_capacitance for a rising output and less its fall_capacitance for a falling one. Every other output is loaded with its own max_capacitance at the same time. The arcs are the driven arcs of the Liberty function and three_state condition, so enable and disable arcs are not part of this check. The window is the ramp plus the largest delay and transition of the output's tables plus default_max_transition, the maximum step is a hundredth of default_max_transition, and an output that does not end within 10% of its rail fails.

Each bound fails a factor of two. A rise and fall written the wrong way round fails the charge check only where the two edges differ by more than 2%, as on ebufn_4's Z, and the input pins of the six combinational cells differ by at most 0.8%. The unit tests hold the measures to hand values through the same decks and pipe session, without the kit: plain capacitors of 3, 2 and 5 fF read back within 0.1% by charge and by the sweep, a 3 fF pin with 1 Mohm to ground reads back its two unequal edges, and a unity-gain follower reads back the 1.5 ns input slew.

Z stand-in of ebufn_4
---------------------

OpenSTA adds a driver pin's own capacitance to total_output_net_capacitance before it looks a table up, so every Z table of ebufn_4 has the total output capacitance as index_2, including the driver-off capacitance C_Z that the Z pin carries as rise_capacitance and fall_capacitance. A deck must therefore load Z with index_2 less C_Z, the rise capacitance for a rising Z and the fall capacitance for a falling one. signoff's arcs check loads Z with index_2 alone, and at the smallest loads a correct table differs from its run by about a quarter of the delay. ``dose-trace stand-in`` is the project's own check of those items and writes the verdict ``ebufn_4_z``.

The stand-in reads the build record for the build's id and corners and the written Liberty file of every corner, never the characteriser's code or configuration. At every corner it runs every delay and slew table of Z from the combinational arc of A and from the three_state_enable arc of TE_B, at every grid point and at the centre of every grid cell, which lies off the grid in both axes and includes the last interval of each axis. The deck load is index_2 less the pin's capacitance as written, and an index_2 at or below it fails. Each run is compared with bilinear interpolation of the table, as OpenSTA does it. three_state_disable tables are not run here.

The circuit deck is decks/stand_in.sp and each batch of runs is rendered from decks/stand_in.cmd, with the kit's combined models at the corner's process, build/models/PROCESS/devices.spice and build/netlists/CORNER/sky130_fd_sc_hd__ebufn_4.sp. The conditions of each corner come from the locked limits file. The input is a straight ramp lasting slew / 0.6, delays are taken from the input's 50% to Z's 50%, and slews from 20% to 80% with slew_derate_from_library 1. An A to Z run holds TE_B low and starts from its DC operating point. A TE_B to Z run holds A high for a rising Z and low for a falling Z, and it first drives Z to its final level and then pulls it to the other rail, as signoff does, so the inner nodes start from a driver that has just been disabled:

.. list-table::
   :header-rows: 1

   * - Time
     - TE_B to Z run
   * - 0
     - TE_B low, Z at its final level (DC operating point)
   * - 20 ps
     - TE_B rises with a 50 ps slew
   * - 200 ps to 230 ps
     - a 10 mS hold to the rail opposite the final level turns on
   * - 1700 ps to 1730 ps
     - the hold is released, and Z floats at that rail
   * - 1800 ps
     - TE_B falls with the table's slew

The window after the measured ramp is 100 ps plus four times the table's delay plus slew at that point, and the maximum step is the smaller of the window / 400 and the table's slew / 20. A run whose Z has not settled within 10% of its rail at the end of the window fails, and so does a measure that does not trigger.

An error is the table value less ngspice. A value passes within 5% of ngspice or within 2 ps (arc_error_pct and arc_error_ps of the locked limits file, which the stand-in reads), as signoff judges arcs, and the worst error is the one with the largest share of the looser of these two bars. The stand-in prints the worst error with its table, corner and point, the worst on and between the grid at each corner, the runs and the core-seconds, and exits non-zero on any error beyond both bars.

It also runs signoff's own ebufn_4 points from build/signoff/dose-trace/report.json with the deck load of index_2 alone. These are the arcs items named ``CELL/CORNER/delay/FROM-TO/EDGE`` or ``.../slew/...``, with an optional ``/between`` or ``/bendN`` and a sense after the pins (``TE_B-Z~neg``), whose text gives the slew and the load. Each own value must lie within 1% of the span of the item's ngspice_ps, counted from its nearer end, which shows that the stand-in's deck and signoff's are the same apart from the load. A report.json that does not hash this build's Liberty file and ebufn_4 netlist of every corner, one without an ebufn_4 delay or slew item at a corner, and an item that cannot be read all fail this part.

One ngspice process runs each corner in build/stand-ins/ebufn_4_z/CORNER/, on the workers of ``--jobs`` (at most one a corner). Before any run starts, the stand-in checks its inputs: signoff's report.json must read, hold the hash of every corner's Liberty file and ebufn_4 netlist as they are, and hold an ebufn_4 delay or slew item at every corner, and every corner's Liberty file, netlist, device models, decks and the kit's model library must be there. A missing or garbled input fails the command at once with its reason, and no verdict is written. The verdict build/stand-ins/ebufn_4_z.json holds the build's id, ``passed``, the bars, the worst error, the worst match with signoff, the worst of every table at every corner, the runs and core-seconds, and every failure. Any earlier verdict is removed first, and runs that fail write ``passed`` false with their reasons, so ``dose-trace pending`` never reads a verdict of another build. The stand-in must run after ``signoff run`` and before ``dose-trace pending``.

Paths
-----

Each path is a structural Verilog module in paths/, with every side input a port of its own that OpenSTA holds with set_case_analysis and the transistor-level run holds with a source. config/paths.toml gives, for each path, its stages in order, a wire for every net, and for each launch the start slew, the end load and the side levels. The held set puts each stage in the state that its unconditional group takes at the path's slews and loads, and the other set puts each stage with several states in another one. A path whose stages have one state each (P4 and P5) has the held set alone. Open outputs (every SUM of P2, COUT of P3, Q of each capture flop) end in nodes of their own.

.. list-table::
   :header-rows: 1

   * - Path
     - Stages
     - End and timing
     - Launches
   * - P1
     - u1 buf_8 A to X, u2 a21oi_1 A1 to Y, u3 mux2i_2 A0 to Y, u4 buf_8 A to X
     - port out, max
     - in rising and falling
   * - P2
     - u1, u2, u3 fa_1 CIN to COUT, u4 buf_8 A to X
     - port out, max
     - in rising and falling
   * - P3
     - u1 sdfxtp_1 CLK to Q, u2 a21oi_1 B1 to Y, u3 fa_1 A to SUM, u4 mux2i_2 S to Y
     - u5/D of a second sdfxtp_1, max
     - clk rising, through u1/Q rising and through u1/Q falling
   * - P4
     - u1 ebufn_4 TE_B to Z onto the bus, u3 buf_8 A to X
     - port out, max
     - te_b falling, through u1/Z rising (u1_A = 1) and through u1/Z falling (u1_A = 0)
   * - P5
     - u1 sdfxtp_1 CLK to Q
     - u2/SCD of a second sdfxtp_1 with SCE high, min
     - clk rising, through u1/Q rising and through u1/Q falling

.. list-table:: Held side levels
   :header-rows: 1

   * - Path
     - Rising launch
     - Falling launch
   * - P1
     - u2_A2 = 1, u2_B1 = 0, u3_S = 0, u3_A1 = 1
     - u2_A2 = 1, u2_B1 = 0, u3_S = 0, u3_A1 = 0
   * - P2
     - A = 0 and B = 1 on u1 to u3
     - A = 0 and B = 1 on u1 to u3
   * - P3
     - u2_A1 = 1, u2_A2 = 0, u3_B = u3_CIN = 0
     - u2_A1 = 1, u2_A2 = 0, u3_B = u3_CIN = 1
   * - P4
     - u2_A = 0, u2_TE_B = 1
     - u2_A = 1, u2_TE_B = 1
   * - P5
     - u2_D = 0, u2_SCE = 1
     - u2_D = 0, u2_SCE = 1

The other set flips u3_A1 on P1, takes A = 1 and B = 0 on P2, and on P3 takes u2_A1 = u2_A2 = 0 and the other pair of equal levels on u3_B and u3_CIN. On P3 u4_A0 = 0 and u4_A1 = 1 in both sets, and both flops of P3 and P5 have SCE = 0 and SCD = 0 apart from P5's capture flop. Every wire is 0.14 um wide. Every launch starts with a 50 ps slew, and P1, P2 and P4 end on 10 fF. The held levels are those with which OpenSTA's end arrival is the later one. For P1 and P2 that holds on both edges and at every corner (reports/summary.md). For P3 every state of a21oi_1 B1 and every pair of levels on fa_1's B and CIN were tried with a scratch OpenSTA script with the tied handling on the tt and tt_tid3 libraries of the build of 4bcdbc6, without wires. Whether each stage sits in the state that its unconditional group takes at that stage's own slew and load is not checked stage by stage.

The flop paths launch from a clock port (clk) with a clock wire to u1/CLK. The capture flop has a clock port of its own (clk_capture), which OpenSTA clocks with the same clock and the transistor-level run holds low, so its master latch is open as it is before a capture edge. Neither clock port is a side input.

A launch through a pin names the edge at that pin where the start edge gives both: the clock's rising edge gives Q both edges, and OpenSTA times the enable arc TE_B to Z with both Z edges whatever level A holds (with A high, OpenSTA's worst arrival ran through a Z fall that A high cannot make, Design review of the plan, finding 16). A disable launch of P4 is not timed, because the bus then floats and has no 50% point. ``dose-trace check-disable`` holds that arc with its own second run.

Wires
~~~~~

``dose-trace paths`` writes build/paths/spef/PATH.spef from config/paths.toml and the routing layers of the kit's nominal tech LEF (sky130_fd_sc_hd__nom.tlef). A wire of length L and width W on a layer has R = RPERSQ L / W and C = CPERSQDIST W L + EDGECAPACITANCE 2 (W + L) (LEF/DEF Language Reference, LEF Syntax, Layer (Routing), EDGECAPACITANCE). It is written as a ladder of 5 um segments from its driver to its one sink, each segment's resistance in series and half its capacitance on each of its two nodes. On P4's bus the path's own driver u1/Z starts the ladder to u3/A, and the disabled driver u2/Z hangs on a second ladder of branch_um (30 um) from u1/Z, so OpenSTA adds u2's Z capacitance and the branch to the net. The sink's resistance by hand is that of the trunk, each branch's that of its own length, and the capacitance that of both. *NAME_MAP and *CONN use the Verilog's names (``u1:A``, ``in``), and inner nodes are ``NET:K``. The file is read back, and every net's total R and C must lie within 1% of the figures by hand.

Static timing
~~~~~~~~~~~~~

sta/paths.tcl times one launch: it reads the corner's library, the Verilog and the SPEF, names the delay calculator (dmp_ceff_elmore, OpenSTA's default), sets the start slew with set_input_transition, the end load with set_load, and every side level with set_case_analysis. A combinational launch has an input delay on its start edge alone. A flop path defines the clock on both clock ports and propagates it, so the clock wire's delay is part of the arrival. The script finds one timed path with find_timing_paths (``-path_delay max`` or ``min``, from the start edge or, for a flop, from its clock, through the named pin edge where there is one, to the end port or pin) and prints the arrival and slew of every pin of the path on the edge that the path takes there. The arrival is the path point's own, and the pins ahead of the path's first data pin (a clock port and the flop's CLK) take the clock's arrival. It writes build/paths/sdf/PATH__CORNER__SIDES_LAUNCH.sdf with write_sdf. A run's output must hold exactly the script's lines, and a run in which OpenSTA finds no path fails.

OpenSTA 3.1.0 merges into an output's slew the slews of arcs whose input is held constant (the upstream pull request "dcalc: no slew merge for constant disabled arcs" fixes this). On P1 at tt_tid3 with the fall launch this made the end arrival 1.8 ps later, and on P3 up to 14.4 ps later (other sides, Q rising, tt, in the CI run of 0e44478). The script therefore prints each pin twice: first as OpenSTA times the design (plain), then after set_disable_timing of every arc from a held input of each stage to its output (tied). The tied figure is the gated one, and the report gives both. The handling disables ebufn_4's A to Z arcs on P4 as well, where the plain and tied figures came out equal at every corner in the CI run of 0e44478.

Both sets are timed with the conditional defaults on (OpenSTA's start-up setting), because case analysis then gives each held state its own group's delay (OpenSTA and the state groups). The other set is timed once more with ``sta_cond_default_arcs_enabled 0``, which is not gated. OpenSTA 3.1.0 then also drops the one group of an arc that the build did not split in a cell that has split arcs, so P1 finds no path through a21oi_1's A1 (beside its split B1 arcs) and P3 none through mux2i_2's S (beside its split A0 and A1 arcs), and the report says so.

Transistor-level runs
~~~~~~~~~~~~~~~~~~~~~

decks/path.sp instantiates every cell from build/extracted/CELL.spice modified in the expression form, written to build/paths/netlists/CORNER/. The raw densities, oxide thicknesses and alpha of every device type are .param lines, and dV = -q dN_ot t_ox / (3.9 eps_0) and mu / mu0 = 1 / (1 + alpha dN_it) are expressions of the deck, so ngspice evaluates them and no dose number comes from the Rust dose model. The devices are the copies of build/models/PROCESS/devices.spice, which pass mulu0 on. The wires are the resistors and capacitors read back from the written SPEF. One ngspice process runs every case of a path at a corner, each rebuilt from its own operating point (``reset``), with a straight ramp at the start port, a capacitor of the end load where the end is a port, a 1 ps maximum step and the characterisation's solver options.

A launch of P3, P4 or P5 is preceded by history phases (config/paths.toml, ``history``), each history_ns long, in which the named ports move to their levels with the start slew. The launch levels are set when the history ends, and the start edge follows one phase later.

.. list-table::
   :header-rows: 1

   * - Path
     - Phase
     - History
   * - P3, P5
     - 0.5 ns
     - the clock low with D at the old level, a clock edge that stores it, D moved to the new level while the clock is high and the master latch closed (as in the flop procedure), the clock low, then the launch edge
   * - P4
     - 1 ns
     - u1 drives the bus to the launch's final level and is disabled, u2 drives it to the other rail and is disabled, then TE_B of u1 falls, so the bus starts with a bus's history as in the three-state procedure

Every crossing is searched for from the launch edge on. The arrival at each pin is measured 50% to 50% from the start port's 50% point on the edge that OpenSTA gives there, and the slew 20% to 80%. Every pin of the path must lie within 10% of the swing of the rail that its edge leaves when the launch starts, and of the rail it reaches at the end of the run. A flop output that ends short of its rail fails with the message that the launch clock edge did not store a new level, and a bus that floats fails at Z's end level. A measure that does not trigger, or an arrival not after the launch, fails the command, so a missing crossing never counts as zero.

The path figure is (STA - SPICE) / SPICE of the arrival at the end, and must lie within 10% (the specification's bound) for every path, side set, launch edge and corner. Only a figure beyond it is printed, as "path error", and the command then exits non-zero. build/paths/CORNER.json holds every pin, every stage's delay and slew from both sides, and the checks.

Second checks
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - How
   * - dose values
     - 0.1%
     - at tt_tid3, after an operating point, ngspice's own ``@v.xINST.vtid_NAME[dc]`` and ``@m.xINST.NAME.msky130_fd_pr__TYPE[mulu0]`` of one transistor of each device type in the path's netlists, against the gate source and mulu0 written in build/netlists/tt_tid3
   * - second simulation
     - 1%
     - P1, rising launch, held sides, at tt_tid3: OpenSTA's write_path_spice deck (sta/path_spice.tcl) against the project's own run of the same case
   * - SDF
     - 0.1%
     - one IOPATH of each path and corner in the held SDF file of its rising launch, against report_dcalc of the same arc: buf_8 A to X on P1, P2 and P4, sdfxtp_1 CLK to Q (``(posedge CLK)``) on P3 and P5
   * - SPEF
     - 1%
     - every net's read-back total R and C against the figures by hand

OpenSTA 3.1.0's subckt reader takes the last token of every instance line other than M, R and C as a subcircuit name, so it refuses the kit's netlists and the modified ones. sta/path_spice.tcl therefore gives write_path_spice a file of the cells' ``.subckt`` port lines only, and the deck it writes has that include replaced by the corner's modified netlists of build/netlists, the device copies and the kit's library section, with the end load and a 50% measure added. Its net resistors of 1e-4 ohm are raised to 1 ohm: 1 ohm and 0.1 ohm gave P1's arrival at tt_tid3 within 0.004% of each other on both edges. Its deck drives the side pins of each cell with their own DC sources and carries the SPEF's RC.

Reading every file
~~~~~~~~~~~~~~~~~~

``dose-trace read-check`` runs sta/reads.tcl once for each corner's library, with every path's Verilog, SPEF and SDF files of that corner, and once for each sample library alone, and fails on any line that is not the script's, so on any warning or error. The SDF files of ``check-groups`` are read by that command itself.

Faults
~~~~~~

The path truth evaluates the dose formulas in ngspice, so a wrong formula in the Rust dose model moves the libraries and not the truth. tests/faults/nmos_dv_sign.patch makes every NMOS gate source hold dV instead of -dV, and tests/faults/mobility_multiplied.patch makes the mobility factor 1 + alpha dN_it. Each is a [[fault]] entry of signoff/dose-trace.toml whose command, tests/faults/p2_at_tid3.sh, rebuilds P2's arcs at tt_tid3 with ``build --arc`` into build/restricted and then runs ``paths --restricted --path P2 --corner tt_tid3`` on that library, which must print "path error". signoff runs it in a copy with each patch and once in a clean copy, where it must pass. tests/faults/figures.sh runs each patched command on a copy of the tree and its build and keeps its figures in build/faults for the report.
