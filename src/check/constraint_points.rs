// Direct bounds of a flop's setup, hold and min_pulse_width tables at named points, found by the
// characteriser's own bisection with the master latch's low phase and kept-level time doubled,
// against the full build's written tables (bilinear between grid points), held to the
// specification's bound. At a grid point a miss shows a bound that moves with the phases; between
// points it shows that or a grid too coarse. The points are listed in
// config/constraint_points.toml, or in another file of its form.
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use super::Limits;
use super::between::snap;
use super::constraints::margin;
use crate::flow::pool::pool;
use crate::flow::project::{LIMITS, Project, library_file};
use crate::grid::table::locate;
use crate::grid::{grid_of, interpolate, read_grids};
use crate::liberty::model::{Table, TimingType};
use crate::procedure::flip_flop::{self, Request, TableKind};
use crate::procedure::{self, Record};

const REPORT: &str = "checks/constraint_points.json";

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub cell: String,
    pub corner: String,
    /// the constrained pin, or the clock of a min_pulse_width table
    pub pin: String,
    /// setup_rising, hold_rising or min_pulse_width
    pub timing_type: String,
    /// rise_constraint or fall_constraint
    pub table: String,
    pub clock_slew_ns: f64,
    /// the constrained pin's slew; none for min_pulse_width
    #[serde(default)]
    pub data_slew_ns: Option<f64>,
    /// a point known to miss, with the reason: its miss is printed and reported but does not
    /// fail the command
    #[serde(default)]
    pub listed_miss: Option<String>,
}

impl Point {
    pub fn kind(&self) -> Result<TableKind> {
        let kind = match TimingType::from_liberty(&self.timing_type) {
            Some(kind @ (TimingType::SetupRising | TimingType::HoldRising | TimingType::MinPulseWidth)) => kind,
            _ => bail!("{} at {}: timing_type {} is none of setup_rising, hold_rising and min_pulse_width", self.cell, self.corner, self.timing_type),
        };
        let rises = match self.table.as_str() {
            "rise_constraint" => true,
            "fall_constraint" => false,
            other => bail!("{} at {}: table {other} is neither rise_constraint nor fall_constraint", self.cell, self.corner),
        };
        Ok(TableKind { pin: self.pin.clone(), kind, rises })
    }

    fn place(&self) -> String {
        let data = self.data_slew_ns.map(|slew| format!(", data slew {slew} ns")).unwrap_or_default();
        format!("{} at {}, {} {} {}, clock slew {} ns{data}", self.cell, self.corner, self.pin, self.timing_type, self.table, self.clock_slew_ns)
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PointsFile {
    point: Vec<Point>,
}

pub fn read_points(path: &Path) -> Result<Vec<Point>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_points(&text).with_context(|| format!("{}", path.display()))
}

pub fn parse_points(text: &str) -> Result<Vec<Point>> {
    let file: PointsFile = toml::from_str(text)?;
    ensure!(!file.point.is_empty(), "no [[point]]");
    for point in &file.point {
        let kind = point.kind()?;
        ensure!(point.clock_slew_ns.is_finite() && point.clock_slew_ns > 0.0, "{}: clock_slew_ns must be above zero", point.place());
        match (kind.kind, point.data_slew_ns) {
            (TimingType::MinPulseWidth, None) => {}
            (TimingType::MinPulseWidth, Some(_)) => bail!("{}: a min_pulse_width point takes no data_slew_ns", point.place()),
            (_, Some(slew)) => ensure!(slew.is_finite() && slew > 0.0, "{}: data_slew_ns must be above zero", point.place()),
            (_, None) => bail!("{}: a setup or hold point needs data_slew_ns", point.place()),
        }
        if let Some(reason) = &point.listed_miss {
            ensure!(!reason.trim().is_empty(), "{}: listed_miss needs its reason", point.place());
        }
    }
    Ok(file.point)
}

/// The written bound at a point: bilinear in the related pin's and the constrained pin's slews as
/// OpenSTA reads a setup or hold table, or linear in the clock slew for min_pulse_width.
pub fn written_at(table: &Table, clock_slew: f64, data_slew: Option<f64>) -> Result<f64> {
    let clock_slew = snap(&table.slews, clock_slew);
    match (table.is_one_axis(), data_slew) {
        (true, None) => {
            let (i, x) = locate(&table.slews, clock_slew, "clock slew")?;
            let (low, high) = (table.values[i][0], table.values[i + 1][0]);
            Ok(low + x * (high - low))
        }
        (false, Some(data_slew)) => interpolate(&table.slews, &table.loads, &table.values, clock_slew, snap(&table.loads, data_slew)),
        (true, Some(_)) => bail!("a one-axis table takes no data slew"),
        (false, None) => bail!("a setup or hold table needs a data slew"),
    }
}

/// the written table against the direct bound, as a share of the bound around the direct value
pub fn share(direct: f64, written: f64, limits: Limits) -> f64 {
    (written - direct).abs() / margin(limits)(direct)
}

#[derive(Debug, Clone, Serialize)]
pub struct Judged {
    pub point: Point,
    /// the doubled phases, in ns
    pub low_ns: f64,
    pub kept_ns: f64,
    /// each side state's direct bound, and their worst
    pub states_ps: Vec<f64>,
    pub direct_ps: f64,
    pub written_ps: f64,
    pub share: f64,
    pub passed: bool,
    /// a miss of a point listed as one, which does not fail the command
    pub listed: bool,
    pub runs: usize,
    pub core_seconds: f64,
}

#[derive(Debug, Serialize)]
struct Report {
    build: String,
    passed: bool,
    points: Vec<Judged>,
}

/// Runs every point in a job of its own and fails when a written value lies beyond the bound of
/// its direct run, other than at a listed miss.
pub fn check(project: &Project, workers: usize, points: &Path) -> Result<()> {
    let limits = Limits::read(&project.root.join(LIMITS))?;
    let build = super::disable::build_id(&project.build.join("characterisation.json"))?;
    let points = read_points(&project.root.join(points))?;
    let grids = read_grids(&project.root.join("config/grids.toml"))?;
    let phases = flip_flop::PHASES.doubled();
    let mut jobs = Vec::new();
    for (index, point) in points.into_iter().enumerate() {
        project.corner(&point.corner)?;
        let path = library_file(&project.build, &point.corner);
        let cells = crate::liberty::read_library_cells(&path).with_context(|| format!("the full build's library at {}", point.corner))?;
        let cell = cells.iter().find(|cell| cell.name == point.cell).with_context(|| format!("the library of {} has no {}", point.corner, point.cell))?;
        let kind = point.kind()?;
        let written = super::constraints::written_tables(cell)?;
        let (_, table) = written.iter().find(|(found, _)| *found == kind).with_context(|| format!("{}: the library has no such table", point.place()))?;
        let value = written_at(table, point.clock_slew_ns * 1e-9, point.data_slew_ns.map(|slew| slew * 1e-9)).with_context(|| point.place())?;
        jobs.push((index, point, kind, value));
    }

    let results = pool(jobs, workers, |(index, point, kind, value)| -> Result<Judged> {
        let setup = project.setup(&point.cell, &point.corner, grid_of(&grids, &point.cell)?, &format!("check-constraint-points/p{index}"))?;
        setup.clear_folder()?;
        let mut record = Record::default();
        let request = Request { kind: kind.clone(), clock_slew: point.clock_slew_ns * 1e-9, data_slew: point.data_slew_ns.map(|slew| slew * 1e-9), key: format!("{} point {index}", kind.name()) };
        let found = procedure::constraint_bounds(&setup, &[request], phases, &mut record).with_context(|| point.place())?;
        let states = found.first().context("no bound came back")?;
        let direct = flip_flop::worst(states).with_context(|| format!("{}: no side state", point.place()))?;
        let share = share(direct, *value, limits);
        ensure!(share.is_finite(), "{}: the share of the bound is not a number", point.place());
        let passed = share <= 1.0;
        Ok(Judged {
            point: point.clone(),
            low_ns: phases.low * 1e9,
            kept_ns: phases.kept * 1e9,
            states_ps: states.iter().map(|bound| bound * 1e12).collect(),
            direct_ps: direct * 1e12,
            written_ps: value * 1e12,
            share,
            passed,
            listed: !passed && point.listed_miss.is_some(),
            runs: record.runs,
            core_seconds: record.core_seconds,
        })
    });

    let mut report = Report { build, passed: true, points: Vec::new() };
    for result in results {
        let judged = result?;
        println!(
            "{}{}: {:.1} ps direct with {:.2} ns low and {:.2} ns kept, {:.1} ps written, {:.2} of the bound",
            match (judged.passed, judged.listed) {
                (true, _) => "",
                (false, true) => "LISTED MISS ",
                (false, false) => "FAILED ",
            },
            judged.point.place(),
            judged.direct_ps,
            judged.low_ns,
            judged.kept_ns,
            judged.written_ps,
            judged.share
        );
        if judged.listed {
            println!("  listed miss: {}", judged.point.listed_miss.as_deref().unwrap_or_default());
        }
        report.passed &= judged.passed || judged.listed;
        report.points.push(judged);
    }
    let runs: usize = report.points.iter().map(|point| point.runs).sum();
    let core_seconds: f64 = report.points.iter().map(|point| point.core_seconds).sum();
    crate::write_whole(&project.build.join(REPORT), &serde_json::to_string_pretty(&report)?)?;
    println!("{} points in {runs} runs, {core_seconds:.1} core-s; {}", report.points.len(), project.build.join(REPORT).display());
    if !report.passed {
        bail!("a written constraint table misses the bound found with the master latch's phases doubled by more than {}% or {} ps (FAILED above)", limits.percent, limits.seconds * 1e12);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const POINT: &str = "[[point]]\ncell = \"sky130_fd_sc_hd__sdfxtp_1\"\ncorner = \"tt_tid3\"\npin = \"D\"\ntiming_type = \"hold_rising\"\ntable = \"rise_constraint\"\nclock_slew_ns = 0.5\ndata_slew_ns = 0.5\n";

    #[test]
    fn points_are_read_and_garbled_ones_refused() {
        let points = parse_points(POINT).unwrap();
        assert_eq!(points[0].kind().unwrap(), TableKind { pin: "D".into(), kind: TimingType::HoldRising, rises: true });
        assert!(parse_points("").is_err());
        assert!(parse_points(&POINT.replace("hold_rising", "rising_edge")).is_err());
        assert!(parse_points(&POINT.replace("rise_constraint", "cell_rise")).is_err());
        assert!(parse_points(&POINT.replace("data_slew_ns = 0.5\n", "")).is_err());
        assert!(parse_points(&POINT.replace("clock_slew_ns = 0.5", "clock_slew_ns = 0.0")).is_err());
        assert!(parse_points(&POINT.replace("hold_rising", "min_pulse_width")).is_err());
        assert!(parse_points(&POINT.replace("hold_rising", "min_pulse_width").replace("data_slew_ns = 0.5\n", "")).is_ok());
        assert!(parse_points(&format!("{POINT}listed_miss = \" \"\n")).is_err());
        assert!(parse_points(&format!("{POINT}pushout = 0.1\n")).is_err());
    }

    // clock slews 0.01, 0.5 and 1.5 ns by data slews 0.01, 0.2 and 1.5 ns; all corners differ
    fn table() -> Table {
        Table { slews: vec![0.01e-9, 0.5e-9, 1.5e-9], loads: vec![0.01e-9, 0.2e-9, 1.5e-9], values: vec![vec![-80e-12, -60e-12, 10e-12], vec![-150e-12, -100e-12, -20e-12], vec![-250e-12, -170e-12, -40e-12]] }
    }

    #[test]
    fn written_bounds_are_bilinear_in_both_slews() {
        let table = table();
        assert!((written_at(&table, 0.5e-9, Some(0.2e-9)).unwrap() + 100e-12).abs() < 1e-18);
        // a quarter along the clock axis, half along the data axis, first interval
        let clock = 0.01e-9 + 0.25 * 0.49e-9;
        let data = 0.01e-9 + 0.5 * 0.19e-9;
        let expected = 0.75 * (-70e-12) + 0.25 * (-125e-12);
        assert!((written_at(&table, clock, Some(data)).unwrap() - expected).abs() < 1e-18);
        // the last interval of both axes, off the grid in each
        let clock = 0.5e-9 + 0.4 * 1e-9;
        let data = 0.2e-9 + 0.7 * 1.3e-9;
        let low = -100e-12 + 0.7 * 80e-12;
        let high = -170e-12 + 0.7 * 130e-12;
        assert!((written_at(&table, clock, Some(data)).unwrap() - (low + 0.4 * (high - low))).abs() < 1e-18);
        // the axes are not swapped
        assert!((written_at(&table, 0.2e-9, Some(0.5e-9)).unwrap() - written_at(&table, 0.5e-9, Some(0.2e-9)).unwrap()).abs() > 10e-12);
        // outside the grid, and a data slew for a one-axis table or none for two
        assert!(written_at(&table, 1.6e-9, Some(0.5e-9)).is_err());
        assert!(written_at(&table, 0.5e-9, None).is_err());
        let pulse = Table::one_axis(vec![0.01e-9, 0.5e-9, 1.5e-9], vec![200e-12, 260e-12, 400e-12]);
        assert!((written_at(&pulse, 1.0e-9, None).unwrap() - 330e-12).abs() < 1e-18);
        assert!(written_at(&pulse, 1.0e-9, Some(0.5e-9)).is_err());
    }

    #[test]
    fn the_bound_is_five_percent_or_two_picoseconds() {
        let limits = Limits { percent: 5.0, seconds: 2e-12 };
        // 5% of 147.7 ps is 7.385 ps
        assert!(share(-147.7e-12, -140.4e-12, limits) <= 1.0);
        assert!(share(-147.7e-12, -140.3e-12, limits) > 1.0);
        assert!(share(-147.7e-12, -155.0e-12, limits) <= 1.0);
        assert!(share(-147.7e-12, -155.1e-12, limits) > 1.0);
        // 2 ps below 40 ps
        assert!(share(10e-12, 11.9e-12, limits) <= 1.0);
        assert!(share(10e-12, 12.1e-12, limits) > 1.0);
        // the first point: 330.5 ps direct, 449.8 ps written
        assert!((share(330.5e-12, 449.8e-12, limits) - 119.3 / 16.525).abs() < 1e-9);
    }
}
