# dose-trace

dose-trace tells how far sign-off timing of sky130_fd_sc_hd cells moves after total ionising dose. Each cell's C-only extraction is copied once for every trap-density point, and every transistor in the copy gets a DC source in series with its gate for the threshold shift of oxide-trapped charge, dV = -(q/C_ox) dN_ot, and a mobility factor 1/(1 + alpha dN_it) through BSIM4's `mulu0`. An NMOS type can also get a parallel STI sidewall transistor of the same length. The copies are characterised with ngspice from the deck templates in decks/, one ngspice process in pipe mode for each cell and corner, and each trap-density point gets its own Liberty file with NLDM tables and ECSM voltage waveforms, which `dose-trace playback` plays back in ngspice. Dose points are labelled by their trap densities, never by a dose.

| Corner | Meaning |
|---|---|
| tt | zero dose, the baseline against the kit's tt_025C_1v80 tables |
| tt_tid1, tt_tid2, tt_tid3 | rising trap densities, set in config/dose.toml |

The method follows CMOS IC Radiation Hardening by Design, section 3.1, equations (2) and (3), and the netlist modifier of the Study of radiation effects on 65 nm circuits. doc/ holds the reference manual, the characterisation notes and the design review.

## Set-up and use

The machine must have Rust, ngspice, OpenSTA (`sta`), Yosys, Magic, the sky130A kit under `$PDK_ROOT` and the sign-off command `signoff` (below), whose `signoff extract` the build calls for Magic's extraction. Two commands do all the set-up:

    cargo run --release          # the main job: extract, modify, characterise and write build/lib/dose_trace__CORNER.lib
    cargo test --release         # the tests

Options of dose-trace follow a `--`, as in `cargo run --release -- --jobs 2`. With an empty HOME, cargo finds the machine's toolchain only when RUSTUP_HOME names it (RUSTUP_HOME=/root/.rustup here, as .ci/run sets it, with CARGO_HOME in the clone).

A build characterises every cell of config/cells.toml at every corner. A cell-corner job that fails (ngspice fails, a measure does not trigger, an output does not settle, a function names a pin the cell lacks) fails the whole build, which then writes no Liberty file and exits non-zero, naming the deck and log of each failure. A cell or corner whose model misses may be left out with exit 0 only while signoff/pending lists it by name with its measured error (`dose-trace:liberty:CELL/CORNER/present` or `dose-trace:liberty:CORNER/present`), and the build prints it as left out. A build first checks every input and tool it needs (ngspice on PATH, the kit under PDK_ROOT, the cells, grids, dose points and device types) and renders its netlists in memory, so a build refused for its inputs leaves the last full build as it was. Only then does a full build remove the Liberty files and the record of the last one, so a build that stops halfway leaves no library beside its new netlists. One build runs in a tree at a time: build/build.lock holds its process id, a second build is refused with that id, and a lock left by a killed build is removed by the next one. Each job prints a line when it starts and when it ends, with "k of N" and the seconds since the build started, and the longest jobs of the last full build's record start first (with no record, the cells with the largest extracted netlists).

`--cell NAME` (a full library name, such as sky130_fd_sc_hd__inv_1) and `--corner NAME` restrict a build. A restricted build never changes what a full build wrote. It keeps its netlists, device models, run folders, record and Liberty files in build/restricted/, and each of its Liberty files is a copy of the last full build's library at that corner in which the cells it ran replace their earlier models, so a fault build or a quick rerun still gives every path a whole library. The cells it did not run are carried over exactly, because a library read back and written again is the same to the last digit.

`--arc CELL/INPUT/OUTPUT`, which may be repeated, restricts a build to single arcs of combinational cells, as in `--arc sky130_fd_sc_hd__fa_1/CIN/COUT --arc sky130_fd_sc_hd__buf_8/A/X --corner tt_tid3`. Each named cell runs only the side-state screening and the table runs of its named arcs, every side state on the committed grid, with the state groups and the waveform check of a full build, and no pin capacitance or max_capacitance runs. In the full build's library every timing group from INPUT on pin OUTPUT (every sense, every `when` group and the unconditional group) is replaced by the new groups in the same place, and everything else is kept as read. Such a build therefore refuses to run when the full build's library of a corner is missing or cannot be read, and it refuses an arc that the cell does not have, a flop and a cell with a three-state output. `--arc` cannot be combined with `--cell`.

| Command | Does |
|---|---|
| `build` | the main job, as above (the default) |
| `synth` | maps synth/small.v with Yosys onto each library of the full build, and fails on any error or unmapped cell (synth/map.ys maps the three-state buffers of the bus onto sky130_fd_sc_hd__ebufn_4 with an inverter on TE_B and the register onto sky130_fd_sc_hd__sdfxtp_1 with SCE and SCD tied low, and leaves the rest to `abc -liberty`) |
| `grid`, `refine`, `thin` | rewrite config/grids.toml, which is committed: starting grids, points added where interpolation misses at an interval midpoint or cell centre at any corner, points dropped where the full build's tables do not need them (refine runs after thin) |
| `compare A.lib B.lib` | the largest difference between two Liberty files at the grid points both hold, over the cells both hold, pairing arcs by related pin, sense and type; either file may be the kit's own library |
| `converge` | the time-step study of doc/characterisation.rst |
| `bench` | runs and core-seconds of the last full build |
| `report` | reports/summary.md from the last full build, mapping and sign-off, with the error histograms as PNG files in build/reports, copied beside it |
| `check-capacitance` | holds every written pin capacitance, and Z's with its driver off, to a second route at tt and tt_tid3, and every max_capacitance to its slew at every corner |
| `check-disable` | holds ebufn_4's three_state_disable tables to a second run at tt and tt_tid3 |
| `check-constraints` | holds every written setup, hold and min_pulse_width table of sdfxtp_1 at every corner to second runs at one point, the bound plus and less 5% (or 2 ps) |
| `check-constraint-points` | finds sdfxtp_1's setup, hold and min_pulse_width bounds at the points of config/constraint_points.toml with the master latch's low phase and kept-level time doubled, and holds the written tables to them within 5% or 2 ps, bilinear between grid points (build/checks/constraint_points.json) |
| `check-between` | holds the written delay, transition and ECSM tables at the points of config/between.toml, between grid points, to direct runs within 5% or 2 ps, and the same runs at the grid point below to the written values (build/checks/between.json) |
| `playback` | plays every delay table's ECSM waveforms back in ngspice at its corners, centre and three points between grid points, and fails when a receiver's arrival or slew misses the copied driver's by more than 5% or 2 ps (build/checks/playback.json); `--library FILE --corner NAME` plays a Liberty file in place of the build's |
| `check-groups` | times every arc that the build split into side-state groups in OpenSTA through a one-instance design, with the conditional arcs' default on and off, each state held by set_case_analysis, and after read_sdf of OpenSTA's own SDF file, and fails when an arrival is not its group's delay within 0.1% or 0.01 ps (build/checks/groups.json); needs `sta` |
| `paths` | times P1 to P5 of config/paths.toml (Verilog in paths/) at every corner in OpenSTA on the full build's libraries and the SPEF written from the kit's nominal tech LEF, and in ngspice from decks/path.sp, with dV and mu evaluated by ngspice from the raw densities; prints "path error" and fails for every figure beyond 10%, and also checks the SPEF by hand, one SDF IOPATH a path against report_dcalc, ngspice's dose values against build/netlists and OpenSTA's write_path_spice deck of P1 (build/paths/CORNER.json); `--path`, `--corner`, and `--restricted` for the libraries of build/restricted without the checks; needs `sta` |
| `read-check` | OpenSTA reads every Liberty file of the full build and its samples, with the paths' Verilog, SPEF and SDF files, and fails on any warning |
| `stand-in` | the stand-in ebufn_4_z: every Z delay and slew table at every corner with the deck load of index_2 less Z's own capacitance, and signoff's own Z points with index_2 alone (below); it checks signoff's report.json and its other inputs before any run |
| `pending` | refuses rows of signoff/pending that may not stand (below) |

`bench` and `report` refuse a build in which any job failed, a restricted build, and a report.json of signoff that did not judge exactly the full build's files. Every command reads the project's files from the folder it runs in. `--jobs N` (at least 1, by default the cores available) sets the number of workers of every command that runs ngspice but `check-disable`, which runs its corners one after the other, each worker running one single-threaded ngspice at a time. ngspice writes every command it reads into $HOME/.ngspice_history (in pipe mode too) unless its variable `history` is 0, so the .spiceinit of every run folder sets `history=0`, and ngspice then leaves HOME alone. An empty or unset HOME does not stop it: ngspice falls back to the password file's home folder, or writes /.ngspice_history. Yosys makes an empty $XDG_STATE_HOME/yosys/history (by default under $HOME/.local/state), so `synth` gives it its run folder as XDG_STATE_HOME. signoff's own Yosys runs still make that file in HOME. `grid`, `refine` and `converge` keep their run folders in build/grid, build/refine and build/converge. A run folder holds the circuit deck cell.sp, every command sent to ngspice in cell.cmd and everything it printed in cell.out; `ngspice -p < cell.cmd` in the folder replays the session.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. It judges the written Liberty files against fresh ngspice runs and the kit's tables:

    signoff run signoff/dose-trace.toml

Its last line decides. Only SIGNOFF PASS is signed off. Its faults check applies each patch of tests/faults to a copy of the tree and its build and runs tests/faults/p2_at_tid3.sh there, which rebuilds P2's arcs at tt_tid3 and times P2, and which must print "path error" under each patch and pass in a clean copy; it needs `patch` on the machine. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which also names every part of the specification that is not built yet. signoff/dose-trace.limits.toml is a locked copy and is not edited here.

A row of signoff/pending whose reason begins with "not built yet" may only list a part that the build does not write, and an accuracy gate (kit median, points between the grid, ECSM playback, timed paths) may stand there only as a row whose reason begins with "tool:" and names, as "stand-in NAME", an own check whose verdict in build/stand-ins/NAME.json passed on the same build. `dose-trace pending` holds every row to these rules and fails on any other, including a row whose part it cannot tell.

ebufn_4's Z pin has its own capacitance, which OpenSTA adds to the net before it looks a table up, so every Z index_2 includes it and the characteriser's deck loads Z with index_2 less that capacitance. signoff's arcs deck loads Z with index_2 alone, so its Z delay and slew items stand in signoff/pending as 'tool:' rows, and `dose-trace stand-in` must pass in the same CI run for them to stand.

The samples in lib/ (ebufn_4, mux2i_2 and sdfxtp_1, each alone in a library at tt and tt_tid3) are written by the build into build/lib/sample/, and after a change that moves them the new files are copied to lib/ and committed; signoff's rebuilt check compares the two.

CI runs .ci/run, which runs the tests, builds everything afresh, maps the small design, times the paths, reads every written file in OpenSTA, runs the capacitance, disable and constraint checks, the direct runs between grid points, the ECSM playback and the OpenSTA check of the state groups, runs `signoff run` whole and the stand-in, prints signoff/pending, runs `dose-trace pending` and prints the bench.

## Crates

| Crate | Used for |
|---|---|
| clap | the command line |
| serde, toml | config/*.toml and the locked limits file |
| serde_json | the build record and signoff's report.json |
| anyhow | errors with their context, so a failed run names its deck and log |
| minijinja | the SPICE deck templates in decks/ |

## Layout

| Folder | Holds |
|---|---|
| src/dose/ | dose model, netlist modifier, device model copies |
| src/spice/ | deck rendering, the ngspice pipe session, measure parsing |
| src/cell/ | config/cells.toml, Liberty functions, arcs and side states |
| src/procedure/ | one module per characterisation procedure (combinational, three-state, flip-flop, capacitance) and the ECSM playback (ecsm) |
| src/check/ | the own checks run after the build: capacitance, disable and constraint second runs, OpenSTA through the state groups, the ebufn_4 Z stand-in |
| src/grid/ | grids, interpolation, refinement, thinning and the time-step study |
| src/liberty/ | the Liberty model, writer, reader and comparison |
| src/path/ | path Verilog and config/paths.toml, the tech LEF, SPEF writing and reading, OpenSTA runs of sta/paths.tcl, transistor-level path runs of decks/path.sp, path figures, and OpenSTA's write_path_spice deck |
| sta/ | Tcl for OpenSTA: groups.tcl of `check-groups` |
| src/flow/ | project, worker pool, build, build record, pending list, mapping, reports and bench |
| decks/ | SPICE deck templates: the circuits (combinational.sp, three_state.sp with the hold element of a three-state output, flip_flop.sp), a batch of runs (runs.cmd), the playback's two halves (ecsm.sp) and the checks' decks |
| lib/ | committed Liberty samples written by the build |
| config/ | dose.toml, cells.toml, grids.toml (generated), paths.toml, between.toml (the points of `check-between`) |
| signoff/ | sign-off configuration, the locked limits file and the pending list |
| tests/ | tests; tests/cases holds inputs written here, tests/fixtures files taken from elsewhere |
| doc/ | reference manual, characterisation notes, design review |
