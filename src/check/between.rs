// Direct transistor-level runs at named points between grid points, against bilinear
// interpolation of the full build's written tables, held to the specification's bound. The points
// are listed in config/between.toml, or in another file of its form. Each point is also run at the grid point below it in both
// axes, where the run must give the written values, so that a miss between points is one of
// interpolation and not of the run.
use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use super::Limits;
use crate::cell::condition;
use crate::flow::pool::pool;
use crate::flow::project::{LIMITS, Project, library_file};
use crate::grid::refine::{flat, unconditional, value_name};
use crate::grid::table::locate;
use crate::grid::{grid_of, read_grids};
use crate::liberty::model::{Cell, Timing, TimingType};
use crate::procedure::{self, Measured, Record};

const REPORT: &str = "checks/between.json";
/// how far a run at a grid point may lie from the written value: the build's own run gives it to
/// the written digits, so 0.1% or 0.05 ps leaves room for the digits alone
const AT_GRID_PCT: f64 = 0.1;
const AT_GRID_SECONDS: f64 = 0.05e-12;

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub cell: String,
    pub corner: String,
    pub input: String,
    pub output: String,
    /// the state group's when condition, as written; without it, the unconditional group
    #[serde(default)]
    pub when: Option<String>,
    /// positive_unate or negative_unate, needed only where the input has both senses
    #[serde(default)]
    pub sense: Option<String>,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// a point known to miss, with the reason: its miss is printed and reported but does not
    /// fail the command
    #[serde(default)]
    pub listed_miss: Option<String>,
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
        ensure!(point.slew_ns.is_finite() && point.slew_ns > 0.0 && point.load_pf.is_finite() && point.load_pf > 0.0, "{} at {}: slew_ns and load_pf must be above zero", point.cell, point.corner);
        if let Some(reason) = &point.listed_miss {
            ensure!(!reason.trim().is_empty(), "{} at {}: listed_miss needs its reason", point.cell, point.corner);
        }
        if let Some(sense) = &point.sense {
            ensure!(matches!(sense.as_str(), "positive_unate" | "negative_unate"), "{} at {}: sense {sense} is neither positive_unate nor negative_unate", point.cell, point.corner);
        }
    }
    Ok(file.point)
}

/// one value of a group at a point
#[derive(Debug, Clone, Serialize, PartialEq)]
pub struct Value {
    pub name: String,
    pub direct_ps: f64,
    pub table_ps: f64,
    /// share of the bound
    pub share: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Judged {
    pub point: Point,
    pub group: String,
    /// every value between points, worst first
    pub values: Vec<Value>,
    /// the run at the grid point below, against the written values: the largest difference in ps
    pub at_grid: (f64, f64),
    pub at_grid_ps: f64,
    pub at_grid_passed: bool,
    pub passed: bool,
    /// a miss of a point listed as one, which does not fail the command
    pub listed: bool,
}

#[derive(Debug, Serialize)]
struct Report {
    build: String,
    passed: bool,
    points: Vec<Judged>,
    runs: usize,
    core_seconds: f64,
}

/// The written values of a group at a point, in the order of `value_name`: rise and fall delay,
/// rise and fall transition, then the rise and the fall waveform's threshold times.
pub fn written(timing: &Timing, slew: f64, load: f64) -> Result<Vec<f64>> {
    let at = |table: &crate::liberty::model::Table| crate::grid::interpolate(&table.slews, &table.loads, &table.values, slew, load);
    let mut out = vec![at(&timing.cell_rise)?, at(&timing.cell_fall)?, at(&timing.rise_transition)?, at(&timing.fall_transition)?];
    for waveforms in [&timing.rise_waveforms, &timing.fall_waveforms] {
        out.extend(waveforms.as_ref().context("the group has no ECSM waveforms")?.at(slew, load)?);
    }
    Ok(out)
}

/// Every value against the direct run, as a share of the bound around the direct value, worst
/// first.
pub fn judge(direct: &[f64], table: &[f64], limits: Limits) -> Result<Vec<Value>> {
    ensure!(direct.len() == table.len(), "the direct run gives {} values and the table {}", direct.len(), table.len());
    let mut values: Vec<Value> = direct
        .iter()
        .zip(table)
        .enumerate()
        .map(|(kind, (direct, table))| Value {
            name: value_name(kind),
            direct_ps: direct * 1e12,
            table_ps: table * 1e12,
            share: (table - direct).abs() / (limits.percent / 100.0 * direct.abs()).max(limits.seconds),
        })
        .collect();
    ensure!(values.iter().all(|value| value.share.is_finite()), "a value is not a number");
    values.sort_by(|a, b| b.share.total_cmp(&a.share));
    Ok(values)
}

/// the largest difference between a run at a grid point and the written values, and whether it
/// lies within 0.1% or 0.05 ps of each
pub fn agree_at_grid(direct: &[f64], table: &[f64]) -> Result<(f64, bool)> {
    ensure!(direct.len() == table.len(), "the grid-point run gives {} values and the table {}", direct.len(), table.len());
    let mut largest: f64 = 0.0;
    let mut agrees = true;
    for (direct, table) in direct.iter().zip(table) {
        let apart = (direct - table).abs();
        ensure!(apart.is_finite(), "a value at the grid point is not a number");
        largest = largest.max(apart);
        agrees &= apart <= (AT_GRID_PCT / 100.0 * table.abs()).max(AT_GRID_SECONDS);
    }
    Ok((largest, agrees))
}

/// a value given in ns or pF that lies on an axis point to nine digits takes the point itself
pub(super) fn snap(axis: &[f64], value: f64) -> f64 {
    axis.iter().copied().find(|point| (point - value).abs() <= 1e-9 * point.abs()).unwrap_or(value)
}

/// the written group a point names
fn group_of<'a>(cell: &'a Cell, point: &Point) -> Result<&'a Timing> {
    let pin = cell.outputs.iter().find(|pin| pin.name == point.output).with_context(|| format!("{} has no output {}", cell.name, point.output))?;
    let found: Vec<&Timing> = pin
        .timing
        .iter()
        .filter(|timing| timing.timing_type == TimingType::Combinational && timing.related_pin == point.input)
        .filter(|timing| timing.condition.as_ref().map(|condition| &condition.when) == point.when.as_ref())
        .filter(|timing| point.sense.as_ref().is_none_or(|sense| timing.timing_sense.liberty() == sense))
        .collect();
    match found.as_slice() {
        [one] => Ok(one),
        [] => bail!("{} has no combinational group from {} to {}{}", cell.name, point.input, point.output, point.when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default()),
        _ => bail!("{} has {} groups from {} to {}; name the sense", cell.name, found.len(), point.input, point.output),
    }
}

/// Runs every point, grouped by cell and corner into one ngspice process each, and fails when a
/// value between points lies beyond the bound or a run at a grid point misses its written values.
pub fn check(project: &Project, workers: usize, points: &Path) -> Result<()> {
    let limits = Limits::read(&project.root.join(LIMITS))?;
    let build = super::disable::build_id(&project.build.join("characterisation.json"))?;
    let points = read_points(&project.root.join(points))?;
    let grids = read_grids(&project.root.join("config/grids.toml"))?;
    let mut libraries: BTreeMap<String, Vec<Cell>> = BTreeMap::new();
    let mut jobs: BTreeMap<(String, String), Vec<Point>> = BTreeMap::new();
    for point in points {
        project.corner(&point.corner)?;
        if !libraries.contains_key(&point.corner) {
            let path = library_file(&project.build, &point.corner);
            libraries.insert(point.corner.clone(), crate::liberty::read_library_cells(&path).with_context(|| format!("the full build's library at {}", point.corner))?);
        }
        jobs.entry((point.cell.clone(), point.corner.clone())).or_default().push(point);
    }
    let jobs: Vec<((String, String), Vec<Point>)> = jobs.into_iter().collect();
    let results = pool(jobs, workers, |((cell, corner), points)| -> Result<(Vec<Judged>, Record)> {
        let written_cell = libraries[corner].iter().find(|found| &found.name == cell).with_context(|| format!("the library of {corner} has no {cell}"))?;
        let setup = project.setup(cell, corner, grid_of(&grids, cell)?, "check-between")?;
        setup.clear_folder()?;
        let arcs = procedure::arcs_of(&setup)?;
        // per point: the group, the runs between points and at the grid point below
        let mut runs = Vec::new();
        let mut plans = Vec::new();
        for point in points {
            let timing = group_of(written_cell, point)?;
            let slew = snap(&timing.cell_rise.slews, point.slew_ns * 1e-9);
            let load = snap(&timing.cell_rise.loads, point.load_pf * 1e-12);
            let (i, _) = locate(&timing.cell_rise.slews, slew, "slew")?;
            let (j, _) = locate(&timing.cell_rise.loads, load, "load")?;
            let below = (timing.cell_rise.slews[i], timing.cell_rise.loads[j]);
            let function = setup.entry.outputs.get(&point.output).with_context(|| format!("{cell} has no output {} in config/cells.toml", point.output))?;
            let mut states = Vec::new();
            for (index, arc) in arcs.iter().enumerate() {
                if arc.kind != TimingType::Combinational || arc.input != point.input || arc.output != point.output || arc.sense != timing.timing_sense {
                    continue;
                }
                for (state, levels) in arc.states.iter().enumerate() {
                    let wanted = match &point.when {
                        Some(when) => &condition(function, &arc.input, arc.sense, levels)?.when == when,
                        None => true,
                    };
                    if wanted {
                        states.push((index, state));
                    }
                }
            }
            ensure!(!states.is_empty(), "{cell} has no side state of the arc from {} to {} for the group of {:?}", point.input, point.output, point.when);
            let first = runs.len();
            for (index, state) in &states {
                runs.push((*index, *state, slew, load));
                runs.push((*index, *state, below.0, below.1));
            }
            plans.push((point.clone(), timing, (slew, load), below, first, states.len()));
        }
        let mut record = Record::default();
        let measured = procedure::measure(&setup, "between", &runs, &mut record).with_context(|| format!("{cell} at {corner}"))?;
        let mut judged = Vec::new();
        for (point, timing, (slew, load), below, first, count) in plans {
            let between: Vec<&Measured> = (0..count).map(|k| &measured[first + 2 * k]).collect();
            let at_grid: Vec<&Measured> = (0..count).map(|k| &measured[first + 2 * k + 1]).collect();
            let values_of = |found: &[&Measured]| if point.when.is_none() && found.len() > 1 { unconditional(found) } else { Ok(flat(found[0])) };
            let values = judge(&values_of(&between)?, &written(timing, slew, load)?, limits)?;
            let (apart, at_grid_passed) = agree_at_grid(&values_of(&at_grid)?, &written(timing, below.0, below.1)?)?;
            let passed = values.iter().all(|value| value.share <= 1.0) && at_grid_passed;
            let listed = !passed && at_grid_passed && point.listed_miss.is_some();
            let group = match &point.when {
                Some(when) => format!("when {when}"),
                None => "unconditional".into(),
            };
            judged.push(Judged { point, group, values, at_grid: (below.0 * 1e9, below.1 * 1e12), at_grid_ps: apart * 1e12, at_grid_passed, passed, listed });
        }
        Ok((judged, record))
    });

    let mut report = Report { build, passed: true, points: Vec::new(), runs: 0, core_seconds: 0.0 };
    for result in results {
        let (judged, record) = result?;
        report.runs += record.runs;
        report.core_seconds += record.core_seconds;
        for point in judged {
            let worst = &point.values[0];
            println!(
                "{}{} at {}, {} to {} {}, slew {} ns, load {} pF: worst {} {:.2} ps direct, {:.2} ps table, {:.2} of the bound; at the grid point ({:.6} ns, {:.6} pF) {:.3} ps apart{}",
                match (point.passed, point.listed) {
                    (true, _) => "",
                    (false, true) => "LISTED MISS ",
                    (false, false) => "FAILED ",
                },
                point.point.cell,
                point.point.corner,
                point.point.input,
                point.point.output,
                point.group,
                point.point.slew_ns,
                point.point.load_pf,
                worst.name,
                worst.direct_ps,
                worst.table_ps,
                worst.share,
                point.at_grid.0,
                point.at_grid.1,
                point.at_grid_ps,
                if point.at_grid_passed { "" } else { ", beyond 0.1% or 0.05 ps" }
            );
            if point.listed {
                println!("  listed miss: {}", point.point.listed_miss.as_deref().unwrap_or_default());
            }
            report.passed &= point.passed || point.listed;
            report.points.push(point);
        }
    }
    let path = project.build.join(REPORT);
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, serde_json::to_string_pretty(&report)?)?;
    println!("{} points in {} runs, {:.1} core-s; {}", report.points.len(), report.runs, report.core_seconds, path.display());
    if !report.passed {
        bail!("a written table misses a direct run between grid points by more than {}% or {} ps, or a grid-point run misses its written value (FAILED above)", limits.percent, limits.seconds * 1e12);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: Limits = Limits { percent: 5.0, seconds: 2e-12 };

    #[test]
    fn a_value_just_past_the_bound_fails_and_one_just_inside_passes() {
        // 100 ps: 5% is 5 ps; 20 ps: the 2 ps floor
        let values = judge(&[100e-12, 20e-12], &[105.1e-12, 21.9e-12], LIMITS).unwrap();
        assert_eq!(values[0].name, "rise delay");
        assert!((values[0].share - 1.02).abs() < 1e-9, "{values:?}");
        assert!(values[1].share < 1.0 && values[1].share > 0.94);
        let values = judge(&[100e-12, 20e-12], &[104.9e-12, 22.1e-12], LIMITS).unwrap();
        assert_eq!(values[0].name, "fall delay");
        assert!(values[0].share > 1.0 && values[1].share < 1.0);
    }

    #[test]
    fn the_worst_value_comes_first_in_either_order() {
        let one = judge(&[100e-12, 100e-12], &[101e-12, 104e-12], LIMITS).unwrap();
        let two = judge(&[100e-12, 100e-12], &[104e-12, 101e-12], LIMITS).unwrap();
        assert_eq!((one[0].name.as_str(), two[0].name.as_str()), ("fall delay", "rise delay"));
        assert!((one[0].share - 0.8).abs() < 1e-9 && (two[0].share - 0.8).abs() < 1e-9);
        // the reference is the direct run: a table 2.5 ps under a direct 45 ps is 1.11 of the
        // bound (2.25 ps), and the same gap under a direct 42.5 ps is 1.18 of 2.125 ps
        let under = judge(&[45e-12], &[42.5e-12], LIMITS).unwrap();
        assert!((under[0].share - 2.5 / 2.25).abs() < 1e-9);
    }

    #[test]
    fn a_listed_miss_needs_its_reason() {
        let good = "[[point]]\ncell = \"c\"\ncorner = \"tt\"\ninput = \"A\"\noutput = \"Y\"\nslew_ns = 1.27\nload_pf = 0.01164\n";
        assert!(parse_points(&(good.to_string() + "listed_miss = \"a jump between states\"\n")).unwrap()[0].listed_miss.is_some());
        assert!(parse_points(&(good.to_string() + "listed_miss = \" \"\n")).is_err());
    }

    #[test]
    fn a_value_on_a_grid_point_takes_it() {
        let axis = [5e-12, 1.039873e-9, 1.5e-9];
        assert_eq!(snap(&axis, 1.5 * 1e-9), 1.5e-9);
        assert_eq!(snap(&axis, 1.039873 * 1e-9), 1.039873e-9);
        assert_eq!(snap(&axis, 1.27e-9), 1.27e-9);
    }

    #[test]
    fn runs_at_the_grid_point_must_give_the_written_values() {
        assert!(agree_at_grid(&[100e-12, 10e-12], &[100.09e-12, 10.04e-12]).unwrap().1);
        assert!(!agree_at_grid(&[100e-12, 10e-12], &[100.11e-12, 10.04e-12]).unwrap().1);
        assert!(!agree_at_grid(&[100e-12, 10e-12], &[100.09e-12, 10.06e-12]).unwrap().1);
        assert!((agree_at_grid(&[100e-12, 10e-12], &[100.09e-12, 10.06e-12]).unwrap().0 - 0.09e-12).abs() < 1e-18);
        assert!(agree_at_grid(&[100e-12], &[100e-12, 1e-12]).is_err());
        assert!(agree_at_grid(&[f64::NAN], &[1e-12]).is_err());
    }

    #[test]
    fn garbled_or_missing_points_fail() {
        let good = "[[point]]\ncell = \"c\"\ncorner = \"tt\"\ninput = \"A\"\noutput = \"Y\"\nslew_ns = 1.27\nload_pf = 0.01164\n";
        assert_eq!(parse_points(good).unwrap()[0].load_pf, 0.01164);
        assert!(parse_points(&good.replace("load_pf = 0.01164\n", "")).is_err());
        assert!(parse_points(&good.replace("0.01164", "-0.01")).is_err());
        assert!(parse_points(&good.replace("slew_ns", "slew")).is_err());
        assert!(parse_points(&(good.to_string() + "sense = \"non_unate\"\n")).is_err());
        assert!(parse_points("").is_err());
        assert!(judge(&[1e-12, 2e-12], &[1e-12], LIMITS).is_err());
        assert!(judge(&[f64::NAN], &[1e-12], LIMITS).is_err());
        assert!(read_points(Path::new("config/none.toml")).is_err());
    }

    #[test]
    fn the_named_group_is_found_or_refused() {
        use crate::liberty::model::{Condition, OutputPin, Table, TimingSense};
        let table = Table { slews: vec![1e-11, 2e-11], loads: vec![1e-15, 2e-15], values: vec![vec![1e-11, 2e-11], vec![3e-11, 5e-11]] };
        let timing = |when: Option<&str>, sense: TimingSense| Timing {
            related_pin: "B1".into(),
            timing_sense: sense,
            timing_type: TimingType::Combinational,
            condition: when.map(|when| Condition { when: when.into(), sdf_cond: String::new() }),
            cell_rise: table.clone(),
            cell_fall: table.clone(),
            rise_transition: table.clone(),
            fall_transition: table.clone(),
            rise_waveforms: None,
            fall_waveforms: None,
        };
        let pin = OutputPin {
            name: "Y".into(),
            function: "!((A1&A2)|B1)".into(),
            three_state: None,
            capacitance: None,
            max_capacitance: 0.1e-12,
            timing: vec![timing(None, TimingSense::NegativeUnate), timing(Some("A1&!A2"), TimingSense::NegativeUnate)],
        };
        let cell = Cell { name: "c".into(), area: 1.0, inputs: Vec::new(), outputs: vec![pin], sequential: None };
        let mut point = parse_points("[[point]]\ncell = \"c\"\ncorner = \"tt\"\ninput = \"B1\"\noutput = \"Y\"\nslew_ns = 0.015\nload_pf = 0.0015\n").unwrap().remove(0);
        assert!(group_of(&cell, &point).unwrap().condition.is_none());
        point.when = Some("A1&!A2".into());
        assert!(group_of(&cell, &point).unwrap().condition.is_some());
        point.when = Some("!A1&A2".into());
        assert!(format!("{:#}", group_of(&cell, &point).unwrap_err()).contains("when !A1&A2"));
        point.when = None;
        point.input = "A1".into();
        assert!(group_of(&cell, &point).is_err());
        // the written values need the waveforms
        assert!(format!("{:#}", written(&timing(None, TimingSense::NegativeUnate), 1.5e-11, 1.5e-15).unwrap_err()).contains("no ECSM"));
        // by hand at slew 1.5e-11, load 1.5e-15: rows give 15 and 40, so 27.5 ps
        let mut with = timing(None, TimingSense::NegativeUnate);
        let waveforms = crate::liberty::model::Waveforms {
            slews: table.slews.clone(),
            loads: table.loads.clone(),
            times: vec![vec![(1..=9).map(|k| k as f64 * 1e-12).collect(); 2]; 2],
        };
        with.rise_waveforms = Some(waveforms.clone());
        with.fall_waveforms = Some(waveforms);
        let values = written(&with, 1.5e-11, 1.5e-15).unwrap();
        assert_eq!(values.len(), 22);
        assert!((values[0] - 27.5e-12).abs() < 1e-20 && (values[4] - 1e-12).abs() < 1e-20);
    }
}
