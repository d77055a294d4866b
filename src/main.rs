use std::path::{Path, PathBuf};

use anyhow::Result;
use clap::{Parser, Subcommand};

use dose_trace::flow::build::{self, ArcName};
use dose_trace::flow::pending::{self, PENDING, Pending, Written};
use dose_trace::flow::project::{CONFIG, Project};
use dose_trace::flow::record::Status;

#[derive(Parser)]
#[command(name = "dose-trace", about = "Liberty models of sky130_fd_sc_hd cells after total ionising dose")]
struct Arguments {
    #[command(subcommand)]
    command: Option<Action>,
    /// workers, each running one single-threaded ngspice at a time
    #[arg(long, global = true, value_parser = workers)]
    jobs: Option<usize>,
    #[arg(long, global = true, default_value = "config/dose.toml")]
    dose: PathBuf,
    #[arg(long, global = true, default_value = "config/cells.toml")]
    cells: PathBuf,
}

#[derive(Subcommand)]
enum Action {
    /// characterise every cell at every corner and write the Liberty files (the default); --cell,
    /// --corner and --arc restrict the build, which then writes into build/restricted/
    Build {
        #[arg(long = "cell")]
        only_cells: Vec<String>,
        #[arg(long = "corner")]
        only_corners: Vec<String>,
        /// CELL/INPUT/OUTPUT, repeatable: run only these arcs' timing tables of a combinational
        /// cell, and replace their timing groups in the full build's library of each corner
        #[arg(long = "arc", value_name = "CELL/INPUT/OUTPUT", conflicts_with = "only_cells")]
        arcs: Vec<ArcName>,
    },
    /// measure max_capacitance at tt and write the starting grids to config/grids.toml
    Grid {
        #[arg(long = "cell")]
        only_cells: Vec<String>,
    },
    /// add grid points where interpolation between points misses at any corner
    Refine {
        #[arg(long = "cell")]
        only_cells: Vec<String>,
        /// first read back the points of build/refine/cache.jsonl, which a run stopped on the same netlists and decks left
        #[arg(long)]
        resume: bool,
        /// judge the grids as they stand, split nothing, and fail where one misses
        #[arg(long)]
        judge_only: bool,
    },
    /// drop grid points that the full build's tables at every corner interpolate within the aim
    Thin {
        #[arg(long = "cell")]
        only_cells: Vec<String>,
    },
    /// the largest difference between two Liberty files: table values at the grid points both hold, capacitances and max_capacitance
    Compare {
        first: std::path::PathBuf,
        second: std::path::PathBuf,
    },
    /// the fastest and slowest point of every arc at tt, with the maximum step and with half of it, or with other solver options
    Converge {
        #[arg(long = "cell")]
        only_cells: Vec<String>,
        /// the maximum step as a share of the run window, in place of the configured one
        #[arg(long)]
        step_fraction: Option<f64>,
        /// compare with these ngspice options at the same step, instead of with half the step
        #[arg(long)]
        fine_options: Option<String>,
    },
    /// map synth/small.v with the Liberty file of every corner and record cell count and area
    Synth,
    /// print the runs and core-seconds of the last build
    Bench,
    /// write reports/summary.md from the last build and signoff's report.json
    Report,
    /// second runs of every pin capacitance at tt and tt_tid3 and of every max_capacitance, on the
    /// last full build's Liberty files; writes build/checks/capacitance.json
    CheckCapacitance,
    /// refuse rows of signoff/pending that may not stand: a part said to be not built yet that the
    /// build writes, and an accuracy gate other than a 'tool:' row whose stand-in passed
    Pending,
    /// the second run of every three_state_disable arc at one point of each edge, into build/checks/disable.json
    CheckDisable {
        #[arg(long = "corner")]
        only_corners: Vec<String>,
    },
    /// second runs of every written setup, hold and min_pulse_width table at every corner, at one
    /// point each; writes build/checks/constraints.json
    CheckConstraints,
    /// bounds of flop constraint tables at the points of config/constraint_points.toml, found with the master latch's low phase and kept-level time doubled, against the full build's tables; writes build/checks/constraint_points.json
    CheckConstraintPoints {
        /// the points to run, in the form of config/constraint_points.toml
        #[arg(long, default_value = "config/constraint_points.toml")]
        points: std::path::PathBuf,
    },
    /// direct runs at the points of config/between.toml, between grid points, against interpolation of the full build's tables; writes build/checks/between.json
    CheckBetween {
        /// the points to run, in the form of config/between.toml
        #[arg(long, default_value = "config/between.toml")]
        points: std::path::PathBuf,
    },
    /// the ECSM playback: every delay table's waveforms at its corners, centre and three points
    /// between, against the receiver of a copied driver output; writes build/checks/playback.json
    Playback {
        #[arg(long = "cell")]
        only_cells: Vec<String>,
        #[arg(long = "corner")]
        only_corners: Vec<String>,
        /// a Liberty file played in place of the build's, at one corner, with no report
        #[arg(long)]
        library: Option<PathBuf>,
    },
    /// OpenSTA through every split arc of the last full build's Liberty files: the unconditional
    /// group and each state group at one point of each edge, and their SDF conditions written and
    /// read back; writes build/checks/groups.json
    CheckGroups,
    /// time the paths of config/paths.toml in OpenSTA and at transistor level at every corner,
    /// with the SPEF, SDF and dose-value checks; writes build/paths/CORNER.json and prints
    /// "path error" for every figure beyond the bound
    Paths {
        #[arg(long = "path")]
        only_paths: Vec<String>,
        #[arg(long = "corner")]
        only_corners: Vec<String>,
        /// time the restricted build's libraries, into build/restricted/paths, without the checks
        #[arg(long)]
        restricted: bool,
    },
    /// OpenSTA reads every Liberty file of the full build, its samples, and the paths' Verilog,
    /// SPEF and SDF files, and fails on any warning or error
    ReadCheck,
    /// the ebufn_4 Z stand-in: every Z delay and slew table at every corner, on and between grid
    /// points, with the deck load index_2 less the pin's own capacitance, and signoff's points
    StandIn,
}

fn workers(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("at least one worker is needed".into()),
        Ok(count) => Ok(count),
        Err(error) => Err(format!("not a count of workers: {error}")),
    }
}

fn main() -> Result<()> {
    let arguments = Arguments::parse();
    let root = std::env::current_dir()?;
    let workers = arguments.jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(2, |count| count.get()));
    let project = Project::open(&root, &arguments.dose, &arguments.cells)?;
    match arguments.command.unwrap_or(Action::Build { only_cells: vec![], only_corners: vec![], arcs: vec![] }) {
        Action::Build { only_cells, only_corners, mut arcs } => {
            let restricted = !(only_cells.is_empty() && only_corners.is_empty() && arcs.is_empty());
            arcs.sort();
            arcs.dedup();
            let named: Vec<String> = arcs.iter().map(|arc| arc.cell.clone()).collect();
            let cells = project.cell_names(if arcs.is_empty() { &only_cells } else { &named })?;
            let corners = project.corner_names(&only_corners)?;
            let project = if restricted { project.within("restricted") } else { project };
            let record = build::build(&project, &cells, &corners, workers, restricted, &arcs)?;
            let left_out = record.jobs.iter().filter(|job| job.status == Status::LeftOut).count();
            eprintln!("{} cell-corner jobs, {left_out} left out as signoff/pending lists them; Liberty files in {}", record.jobs.len(), project.out.join("lib").display());
        }
        Action::Grid { only_cells } => {
            let cells = project.cell_names(&only_cells)?;
            build::grid(&project.within("grid"), &cells, workers, &root.join("config/grids.toml"))?
        }
        Action::Refine { only_cells, resume, judge_only } => {
            let cells = project.cell_names(&only_cells)?;
            dose_trace::grid::refine::refine(&project.within("refine"), &cells, workers, &root.join("config/grids.toml"), resume, judge_only)?
        }
        Action::Thin { only_cells } => {
            let cells = project.cell_names(&only_cells)?;
            dose_trace::grid::thin::thin_grids(&project, &cells, &root.join("config/grids.toml"))?
        }
        Action::Compare { first, second } => {
            let found = dose_trace::liberty::compare::compare_files(&first, &second)?;
            println!("{found}");
        }
        Action::Converge { only_cells, step_fraction, fine_options } => {
            let cells = project.cell_names(&only_cells)?;
            dose_trace::grid::converge::converge(&project.within("converge"), &cells, workers, step_fraction, fine_options)?
        }
        Action::Synth => {
            let corners = project.corner_names(&[])?;
            dose_trace::flow::synth::map_corners(&root.join("synth"), &project.build, &corners)?;
        }
        Action::Bench => dose_trace::flow::bench::bench(&project)?,
        Action::Report => dose_trace::flow::report::summary(&project)?,
        Action::CheckCapacitance => dose_trace::check::capacitance::check_capacitance(&project, workers)?,
        Action::Pending => {
            let pending = Pending::read(&root.join(PENDING))?;
            let written = Written::read(&root, &project.build, Path::new(CONFIG))?;
            pending::check(&pending, &written)?;
            eprintln!("every row of {PENDING} may stand");
        }
        Action::CheckDisable { only_corners } => {
            let given = if only_corners.is_empty() { dose_trace::check::disable::DEFAULT_CORNERS.map(String::from).to_vec() } else { only_corners };
            dose_trace::check::disable::check(&project, &project.corner_names(&given)?)?
        }
        Action::CheckConstraints => dose_trace::check::constraints::check(&project, workers)?,
        Action::CheckConstraintPoints { points } => dose_trace::check::constraint_points::check(&project, workers, &points)?,
        Action::CheckBetween { points } => dose_trace::check::between::check(&project, workers, &points)?,
        Action::Playback { only_cells, only_corners, library } => {
            dose_trace::procedure::ecsm::check(&project, workers, &only_cells, &only_corners, library.as_deref())?
        }
        Action::CheckGroups => dose_trace::check::groups::check(&project)?,
        Action::Paths { only_paths, only_corners, restricted } => {
            let selection = dose_trace::flow::paths::Selection { paths: only_paths, corners: only_corners, restricted };
            dose_trace::flow::paths::run(&project, &selection, workers)?
        }
        Action::ReadCheck => dose_trace::flow::paths::read_check(&project)?,
        Action::StandIn => {
            dose_trace::check::stand_in::stand_in(&root, workers)?;
        }
    }
    Ok(())
}
