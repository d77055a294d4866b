use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

use dose_trace::flow::build;
use dose_trace::flow::project::Project;

#[derive(Parser)]
#[command(name = "dose-trace", about = "Liberty models of sky130_fd_sc_hd cells after total ionising dose")]
struct Arguments {
    #[command(subcommand)]
    command: Option<Action>,
    /// workers, each running one single-threaded ngspice at a time
    #[arg(long, global = true)]
    jobs: Option<usize>,
    #[arg(long, global = true, default_value = "config/dose.toml")]
    dose: PathBuf,
    #[arg(long, global = true, default_value = "config/cells.toml")]
    cells: PathBuf,
}

#[derive(Subcommand)]
enum Action {
    /// characterise every cell at every corner and write the Liberty files (the default)
    Build {
        #[arg(long = "cell")]
        only_cells: Vec<String>,
        #[arg(long = "corner")]
        only_corners: Vec<String>,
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
}

fn main() -> Result<()> {
    let arguments = Arguments::parse();
    let root = std::env::current_dir()?;
    let workers = arguments.jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(2, |count| count.get()));
    let project = Project::open(&root, &arguments.dose, &arguments.cells)?;
    let every_cell: Vec<String> = project.cells.cell.keys().cloned().collect();
    let pick = |given: Vec<String>, all: Vec<String>| if given.is_empty() { all } else { given };
    match arguments.command.unwrap_or(Action::Build { only_cells: vec![], only_corners: vec![] }) {
        Action::Build { only_cells, only_corners } => {
            let corners = pick(only_corners, project.corners.iter().map(|corner| corner.name.clone()).collect());
            let outcomes = build::build(&project, &pick(only_cells, every_cell), &corners, workers)?;
            let failed = outcomes.iter().filter(|outcome| outcome.error.is_some()).count();
            eprintln!("{} cell-corner jobs, {failed} left out", outcomes.len());
        }
        Action::Grid { only_cells } => build::grid(&project, &pick(only_cells, every_cell), workers, &root.join("config/grids.toml"))?,
        Action::Refine { only_cells } => dose_trace::grid::refine::refine(&project, &pick(only_cells, every_cell), workers, &root.join("config/grids.toml"))?,
        Action::Converge { only_cells, step_fraction, fine_options } => {
            dose_trace::grid::converge::converge(&project, &pick(only_cells, every_cell), workers, step_fraction, fine_options)?
        }
        Action::Synth => {
            let corners: Vec<String> = project.corners.iter().map(|corner| corner.name.clone()).collect();
            dose_trace::flow::synth::map_corners(&project.build, &corners)?;
        }
        Action::Bench => dose_trace::flow::bench::bench(&project)?,
        Action::Report => dose_trace::flow::report::summary(&project)?,
    }
    Ok(())
}

