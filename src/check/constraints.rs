use std::collections::BTreeMap;

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;

use super::Limits;
use crate::flow::pool::pool;
use crate::flow::project::{LIMITS, Project, library_file};
use crate::grid::Grid;
use crate::liberty::model::{Cell, Table, TimingType};
use crate::procedure::flip_flop::{Second, TableKind};
use crate::procedure::{self, Record};

const REPORT: &str = "checks/constraints.json";

#[derive(Debug, Serialize)]
struct Report {
    build: String,
    passed: bool,
    jobs: Vec<Job>,
}

#[derive(Debug, Serialize)]
struct Job {
    cell: String,
    corner: String,
    runs: usize,
    core_seconds: f64,
    tables: Vec<Second>,
}

/// the written constraint tables of a flop, as the characteriser names them
pub fn written_tables(cell: &Cell) -> Result<Vec<(TableKind, Table)>> {
    let sequential = cell.sequential.as_ref().with_context(|| format!("{} has no ff group", cell.name))?;
    let mut found = Vec::new();
    for constraint in &sequential.constraints {
        ensure!(
            matches!(constraint.timing_type, TimingType::SetupRising | TimingType::HoldRising | TimingType::MinPulseWidth),
            "{} pin {}: {} is no constraint",
            cell.name,
            constraint.pin,
            constraint.timing_type.liberty()
        );
        for (rises, table) in [(true, &constraint.rise_constraint), (false, &constraint.fall_constraint)] {
            found.push((TableKind { pin: constraint.pin.clone(), kind: constraint.timing_type, rises }, table.clone()));
        }
    }
    ensure!(!found.is_empty(), "{} has no constraint table", cell.name);
    Ok(found)
}

/// the specification's arc bound as the second runs' margin: 5% of the bound or 2 ps
pub fn margin(limits: Limits) -> impl Fn(f64) -> f64 {
    move |bound: f64| (limits.percent / 100.0 * bound.abs()).max(limits.seconds)
}

/// Second runs of every written setup, hold and min_pulse_width table of every flop at every
/// corner, at each table's centre point, into build/checks/constraints.json. Each side state
/// must store within 10% pushout at the bound plus the margin, and one must fail or push out past
/// it at the bound less the margin.
pub fn check(project: &Project, workers: usize) -> Result<()> {
    let limits = Limits::read(&project.root.join(LIMITS))?;
    let build = super::disable::build_id(&project.build.join("characterisation.json"))?;
    let mut jobs = Vec::new();
    for corner in project.corner_names(&[])? {
        let path = library_file(&project.build, &corner);
        let cells = crate::liberty::read_library_cells(&path).with_context(|| format!("the full build's library at {corner}"))?;
        for cell in cells.into_iter().filter(|cell| cell.sequential.is_some()) {
            jobs.push((corner.clone(), cell));
        }
    }
    ensure!(!jobs.is_empty(), "no written library holds a flip-flop, so no constraint can be checked");

    let results = pool(jobs, workers, |(corner, cell)| -> Result<Job> {
        let output = cell.outputs.first().with_context(|| format!("{} has no output", cell.name))?;
        let arc = output.timing.iter().find(|timing| timing.timing_type == TimingType::RisingEdge).with_context(|| format!("{} pin {} has no rising_edge arc", cell.name, output.name))?;
        let load = *arc.cell_rise.loads.first().with_context(|| format!("{} has an empty clock to Q table", cell.name))?;
        let grids = BTreeMap::from([(output.name.clone(), Grid { slews: arc.cell_rise.slews.clone(), loads: arc.cell_rise.loads.clone() })]);
        let setup = project.setup(&cell.name, corner, grids, "check-constraints")?;
        setup.clear_folder()?;
        let mut record = Record::default();
        let margin = margin(limits);
        let tables = procedure::constraint_second_runs(&setup, &written_tables(cell)?, load, &margin, &mut record).with_context(|| format!("{} at {corner}", cell.name))?;
        Ok(Job { cell: cell.name.clone(), corner: corner.clone(), runs: record.runs, core_seconds: record.core_seconds, tables })
    });

    let mut done = Vec::new();
    let mut failed = Vec::new();
    for result in results {
        let job = result?;
        for table in &job.tables {
            let shown = |outcomes: &[procedure::flip_flop::Outcome]| {
                outcomes
                    .iter()
                    .map(|outcome| match outcome.pushout_pct {
                        Some(pushout) => format!("{:+.1}%{}", pushout, if outcome.passes { "" } else { " fails" }),
                        None => "no edge".to_string(),
                    })
                    .collect::<Vec<_>>()
                    .join(", ")
            };
            let line = format!(
                "{} at {}: {} at {:.3} ns: {:.1} ps, +{:.1} ps: {}; -{:.1} ps: {}",
                job.cell,
                job.corner,
                table.table,
                table.clock_slew_ns,
                table.written_ps,
                table.margin_ps,
                shown(&table.above),
                table.margin_ps,
                shown(&table.below)
            );
            println!("{}{line}", if table.passed { "" } else { "FAILED " });
            if !table.passed {
                failed.push(line);
            }
        }
        done.push(job);
    }
    let passed = failed.is_empty() && !done.is_empty();
    crate::write_whole(&project.build.join(REPORT), &serde_json::to_string_pretty(&Report { build, passed, jobs: done })?)?;
    if !failed.is_empty() {
        bail!("{} constraint tables missed their second runs:\n  {}", failed.len(), failed.join("\n  "));
    }
    eprintln!("every constraint table held its second runs at {} corners; {}", project.corner_names(&[])?.len(), project.build.join(REPORT).display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::procedure::flip_flop::{Outcome, judge_second};

    fn outcome(passes: bool) -> Outcome {
        Outcome { state: "D=0".into(), pushout_pct: Some(if passes { 4.0 } else { 12.0 }), passes }
    }

    #[test]
    fn the_margin_is_five_percent_or_two_picoseconds() {
        let margin = margin(Limits { percent: 5.0, seconds: 2e-12 });
        assert!((margin(140e-12) - 7e-12).abs() < 1e-18);
        assert!((margin(-140e-12) - 7e-12).abs() < 1e-18);
        assert!((margin(39e-12) - 2e-12).abs() < 1e-18);
        assert!((margin(41e-12) - 2.05e-12).abs() < 1e-18);
    }

    // A flop whose true bound is 140 ps passes at the written bound plus the margin and fails
    // below it; a doubled, a halved or a swapped table misses.
    #[test]
    fn a_written_bound_must_hold_on_both_sides() {
        let margin = margin(Limits { percent: 5.0, seconds: 2e-12 });
        let truth = |offset: f64| offset >= 140e-12;
        let held = |written: f64| {
            let above = [Outcome { passes: truth(written + margin(written)), ..outcome(true) }];
            let below = [Outcome { passes: truth(written - margin(written)), ..outcome(false) }];
            judge_second(&above, &below)
        };
        assert!(held(140e-12));
        assert!(held(134e-12));
        assert!(!held(280e-12));
        assert!(!held(70e-12));
        // the fall table's 210 ps written as the rise table's
        assert!(!held(210e-12));

        // a select pin: every state stores above, one fails below, in either order
        assert!(judge_second(&[outcome(true), outcome(true)], &[outcome(true), outcome(false)]));
        assert!(judge_second(&[outcome(true), outcome(true)], &[outcome(false), outcome(true)]));
        assert!(!judge_second(&[outcome(true), outcome(false)], &[outcome(false), outcome(false)]));
        assert!(!judge_second(&[outcome(false), outcome(true)], &[outcome(false), outcome(false)]));
        assert!(!judge_second(&[], &[outcome(false)]));
        assert!(!judge_second(&[outcome(true)], &[]));
    }

    #[test]
    fn a_cell_without_constraints_is_refused() {
        let mut cell = crate::liberty::sample::flop().cells.remove(0);
        let found = written_tables(&cell).unwrap();
        assert_eq!(found.len(), 14);
        assert!(found.iter().any(|(kind, table)| kind.kind == TimingType::MinPulseWidth && !kind.rises && table.is_one_axis()));
        cell.sequential = None;
        assert!(written_tables(&cell).is_err());
    }
}
