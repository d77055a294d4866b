// Refinement of the grids. Every output's tables are simulated at every corner on the grid and
// on the grid with each axis's interval midpoints added, and an interval gains its midpoint where
// a value at a midpoint or at a cell centre (the midpoints of both axes) misses bilinear
// interpolation from the grid by more than the aim. A cell centre that misses splits the one of
// its two intervals whose midpoints on the cell's sides err more, and the next round judges it
// again.
use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::thin::miss;
use super::{Grid, GridEntry, grid_of, interpolate, read_grids, write_grids};
use crate::flow::pool::pool;
use crate::flow::project::Project;
use crate::procedure::combinational::slower;
use crate::liberty::model::ECSM_THRESHOLDS;
use crate::procedure::{self, Measured, Record};

/// the most points of an axis that refine makes; an interval still missing there is reported
/// and fails the command
pub const MOST_POINTS: usize = 24;
const MOST_ROUNDS: usize = 6;
/// points of one ngspice process, so a large cell's corner is shared among workers
const POINTS_PER_PROCESS: usize = 600;

/// The intervals to split, worst first, while the axis stays within the most points.
/// misses[k] is the worst miss of interval k, and one above 1 needs its midpoint.
pub fn intervals_to_split(points: usize, misses: &[f64]) -> (Vec<usize>, Vec<usize>) {
    let mut failing: Vec<usize> = (0..misses.len()).filter(|at| misses[*at] > 1.0).collect();
    failing.sort_by(|a, b| misses[*b].total_cmp(&misses[*a]));
    let room = MOST_POINTS.saturating_sub(points);
    let unmet = failing.split_off(room.min(failing.len()));
    failing.sort();
    (failing, unmet)
}

pub fn midpoint(axis: &[f64], at: usize) -> f64 {
    (axis[at] + axis[at + 1]) / 2.0
}

fn split(axis: &[f64], intervals: &[usize]) -> Vec<f64> {
    let mut out = Vec::new();
    for (at, value) in axis.iter().enumerate() {
        out.push(*value);
        if intervals.contains(&at) {
            out.push(midpoint(axis, at));
        }
    }
    out
}

/// an axis with each interval's midpoint after its first point: grid points at even indices
fn doubled(axis: &[f64]) -> Vec<f64> {
    split(axis, &(0..axis.len() - 1).collect::<Vec<_>>())
}

// two cells can share arc numbers and grid values, so the cell is part of the key
type Key = (String, String, usize, usize, u64, u64);
type Cache = BTreeMap<Key, Measured>;

fn key(cell: &str, corner: &str, arc: usize, state: usize, slew: f64, load: f64) -> Key {
    (cell.to_string(), corner.to_string(), arc, state, slew.to_bits(), load.to_bits())
}

/// names of the values of one table group, in the order of `values`
pub fn value_name(kind: usize) -> String {
    match kind {
        0 => "rise delay".into(),
        1 => "fall delay".into(),
        2 => "rise transition".into(),
        3 => "fall transition".into(),
        _ => {
            let count = ECSM_THRESHOLDS.len();
            let at = kind - 4;
            let edge = if at < count { "rise" } else { "fall" };
            format!("{edge} waveform at {:.0}% of its swing", 100.0 * ECSM_THRESHOLDS[at % count])
        }
    }
}

pub fn flat(found: &Measured) -> Vec<f64> {
    let edges = &found.edges;
    let mut out = vec![edges.rise_delay, edges.fall_delay, edges.rise_slew, edges.fall_slew];
    out.extend(&found.rise_waveform);
    out.extend(&found.fall_waveform);
    out
}

/// The values a point gives to every table of an arc: each side state's own rise delay, fall
/// delay, rise transition, fall transition and the rise and then the fall waveform's threshold
/// times, as a split arc writes them, and then the unconditional group's, which takes at each
/// edge the state with the largest delay (the larger transition where delays tie) and that
/// state's transition and waveform.
fn values(cache: &Cache, cell: &str, corner: &str, arc: usize, states: usize, slew: f64, load: f64) -> Result<Vec<Vec<f64>>> {
    let mut found: Vec<&Measured> = Vec::new();
    for state in 0..states {
        found.push(cache.get(&key(cell, corner, arc, state, slew, load)).context("a refinement point was not simulated")?);
    }
    let mut out: Vec<Vec<f64>> = found.iter().map(|measured| flat(measured)).collect();
    if states > 1 {
        out.push(unconditional(&found)?);
    }
    Ok(out)
}

/// The unconditional group's values at a point from every side state's: at each edge the state
/// with the largest delay, or the larger transition where delays tie, with that state's
/// transition and waveform, in the order of `value_name`.
pub fn unconditional(found: &[&Measured]) -> Result<Vec<f64>> {
    let first = *found.first().context("an arc with no side state has no unconditional values")?;
    let slowest = |pick: &dyn Fn(&Measured) -> (f64, f64)| {
        let mut kept = first;
        for candidate in &found[1..] {
            if slower(pick(candidate), pick(kept)) {
                kept = candidate;
            }
        }
        kept
    };
    let rise = slowest(&|measured| (measured.edges.rise_delay, measured.edges.rise_slew));
    let fall = slowest(&|measured| (measured.edges.fall_delay, measured.edges.fall_slew));
    let mut out = vec![rise.edges.rise_delay, fall.edges.fall_delay, rise.edges.rise_slew, fall.edges.fall_slew];
    out.extend(&rise.rise_waveform);
    out.extend(&fall.fall_waveform);
    Ok(out)
}

/// worst miss per interval, and the worst place
struct Axes {
    slew: Vec<f64>,
    load: Vec<f64>,
    worst: Option<(f64, String)>,
}

/// Every value of every group of the arcs at every corner, at each interval midpoint of either
/// axis and at each cell centre, against bilinear interpolation from the grid points.
fn misses(cache: &Cache, cell: &str, corners: &[String], arcs: &[(usize, usize)], named: &dyn Fn(usize, usize) -> String, grid: &Grid) -> Result<Axes> {
    let mut found = Axes { slew: vec![0.0; grid.slews.len() - 1], load: vec![0.0; grid.loads.len() - 1], worst: None };
    let (slews, loads) = (doubled(&grid.slews), doubled(&grid.loads));
    for corner in corners {
        let corner = corner.as_str();
        for &(arc, states) in arcs {
            let mut at = Vec::new();
            for slew in &slews {
                let mut row = Vec::new();
                for load in &loads {
                    row.push(values(cache, cell, corner, arc, states, *slew, *load)?);
                }
                at.push(row);
            }
            let shape: Vec<usize> = at[0][0].iter().map(Vec::len).collect();
            if at.iter().flatten().any(|groups| groups.iter().map(Vec::len).collect::<Vec<_>>() != shape) {
                bail!("{cell} arc {arc} at {corner}: the points do not all give the same values");
            }
            for (group, count) in shape.iter().enumerate() {
                for kind in 0..*count {
                    let plain: Vec<Vec<f64>> = (0..grid.slews.len()).map(|i| (0..grid.loads.len()).map(|j| at[2 * i][2 * j][group][kind]).collect()).collect();
                    // signed error of every point of the doubled grid, zero on the grid
                    let mut error = vec![vec![0.0; loads.len()]; slews.len()];
                    for (a, slew) in slews.iter().enumerate() {
                        for (b, load) in loads.iter().enumerate() {
                            if a % 2 == 1 || b % 2 == 1 {
                                error[a][b] = at[a][b][group][kind] - interpolate(&grid.slews, &grid.loads, &plain, *slew, *load)?;
                            }
                        }
                    }
                    for (a, slew) in slews.iter().enumerate() {
                        for (b, load) in loads.iter().enumerate() {
                            if a % 2 == 0 && b % 2 == 0 {
                                continue;
                            }
                            let simulated = at[a][b][group][kind];
                            let guess = simulated - error[a][b];
                            let share = miss(simulated, guess);
                            match (a % 2 == 1, b % 2 == 1) {
                                (true, false) => found.slew[a / 2] = found.slew[a / 2].max(share),
                                (false, true) => found.load[b / 2] = found.load[b / 2].max(share),
                                _ => {
                                    // a cell centre's error is about the sum of its slew and its load
                                    // midpoints' errors, so the axis whose midpoints err more is split
                                    let along_slews = (error[a][b - 1] + error[a][b + 1]) / 2.0;
                                    let along_loads = (error[a - 1][b] + error[a + 1][b]) / 2.0;
                                    if along_slews.abs() >= along_loads.abs() {
                                        found.slew[a / 2] = found.slew[a / 2].max(share);
                                    } else {
                                        found.load[b / 2] = found.load[b / 2].max(share);
                                    }
                                }
                            }
                            if found.worst.as_ref().is_none_or(|(worst, _)| share > *worst) {
                                let place = format!(
                                    "{corner}, {}, {}, slew {:.4} ns, load {:.5} pF: {:.3} ps simulated, {:.3} ps interpolated",
                                    named(arc, group),
                                    value_name(kind),
                                    slew * 1e9,
                                    load * 1e12,
                                    simulated * 1e12,
                                    guess * 1e12
                                );
                                found.worst = Some((share, place));
                            }
                        }
                    }
                }
            }
        }
    }
    Ok(found)
}

/// one simulated point of the cache file, with the slew and load as their bits
#[derive(Debug, Serialize, Deserialize)]
struct Cached {
    cell: String,
    corner: String,
    arc: usize,
    state: usize,
    slew_bits: u64,
    load_bits: u64,
    measured: Measured,
}

const CACHE: &str = "cache.jsonl";

fn read_cache(path: &Path) -> Result<Cache> {
    let text = std::fs::read_to_string(path).with_context(|| format!("--resume reads {}", path.display()))?;
    let mut cache = Cache::new();
    for (number, line) in text.lines().enumerate() {
        let found: Cached = serde_json::from_str(line).with_context(|| format!("{} line {}", path.display(), number + 1))?;
        cache.insert((found.cell, found.corner, found.arc, found.state, found.slew_bits, found.load_bits), found.measured);
    }
    Ok(cache)
}

fn append_cache(path: &Path, points: &[(Key, Measured)]) -> Result<()> {
    use std::io::Write;
    let mut file = std::fs::OpenOptions::new().create(true).append(true).open(path).with_context(|| format!("cannot open {}", path.display()))?;
    for ((cell, corner, arc, state, slew_bits, load_bits), measured) in points {
        let line = serde_json::to_string(&Cached { cell: cell.clone(), corner: corner.clone(), arc: *arc, state: *state, slew_bits: *slew_bits, load_bits: *load_bits, measured: measured.clone() })?;
        writeln!(file, "{line}")?;
    }
    Ok(())
}

/// Refines the grids of the cells. Every simulated point is appended to build/refine/cache.jsonl,
/// which `resume` reads back first, for a run stopped on the same netlists and decks.
/// With `judge_only`, one round judges the grids as they stand and splits nothing: a grid that
/// misses is named in the header and fails the command.
pub fn refine(project: &Project, cells: &[String], workers: usize, out: &Path, resume: bool, judge_only: bool) -> Result<()> {
    let mut grids = read_grids(out)?;
    let corners: Vec<String> = project.corners.iter().map(|corner| corner.name.clone()).collect();
    project.prepare(cells, &corners)?;
    let cache_path = project.out.join(CACHE);
    let mut cache: Cache = if resume { read_cache(&cache_path)? } else { Cache::new() };
    if !resume && cache_path.exists() {
        std::fs::remove_file(&cache_path).with_context(|| format!("cannot remove {}", cache_path.display()))?;
    }
    if resume {
        eprintln!("refine: {} points read back from {}", cache.len(), cache_path.display());
    }
    let mut active: Vec<String> = cells.to_vec();
    let mut unmet: Vec<String> = Vec::new();
    let rounds = if judge_only { 1 } else { MOST_ROUNDS };
    for round in 0..rounds {
        if active.is_empty() {
            break;
        }

        // points not yet simulated: the grid with every interval's midpoint, on both axes
        let mut jobs = Vec::new();
        for cell in &active {
            let grid = grid_of(&grids, cell)?;
            for corner in &corners {
                let corner = corner.as_str();
                let setup = project.setup(cell, corner, grid.clone(), "refine")?;
                let arcs = procedure::arcs_of(&setup)?;
                let mut points = Vec::new();
                for (index, arc) in arcs.iter().enumerate() {
                    let pins = &grid[&arc.output];
                    for state in 0..arc.states.len() {
                        for slew in doubled(&pins.slews) {
                            for load in doubled(&pins.loads) {
                                points.push((index, state, slew, load));
                            }
                        }
                    }
                }
                points.retain(|(arc, state, slew, load)| !cache.contains_key(&key(cell, corner, *arc, *state, *slew, *load)));
                for (part, chunk) in points.chunks(POINTS_PER_PROCESS).enumerate() {
                    jobs.push((cell.clone(), corner.to_string(), part, grid.clone(), chunk.to_vec()));
                }
            }
        }
        let results = pool(jobs, workers, |(cell, corner, part, grid, points)| -> Result<(String, String, Vec<(usize, usize, f64, f64)>, Vec<Measured>)> {
            let mut setup = project.setup(cell, corner, grid.clone(), "refine")?;
            setup.folder = setup.folder.join(format!("part{part}"));
            setup.clear_folder()?;
            let mut record = Record::default();
            let found = procedure::measure(&setup, &format!("round{round}"), points, &mut record).with_context(|| format!("{cell} at {corner}"))?;
            eprintln!("refine round {round}: {cell} at {corner} part {part}, {} points in {:.1} core-s", points.len(), record.core_seconds);
            Ok((cell.clone(), corner.clone(), points.clone(), found))
        });
        // every job that ran keeps its points in the cache file, so a run resumed after a failed
        // job repeats only that job's points
        let mut failed = None;
        for result in results {
            match result {
                Ok((cell, corner, points, found)) => {
                    let keyed: Vec<(Key, Measured)> = points.into_iter().zip(found).map(|((arc, state, slew, load), measured)| (key(&cell, &corner, arc, state, slew, load), measured)).collect();
                    append_cache(&cache_path, &keyed)?;
                    cache.extend(keyed);
                }
                Err(error) => failed = failed.or(Some(error)),
            }
        }
        if let Some(error) = failed {
            return Err(error);
        }

        // split missing intervals
        let mut next = Vec::new();
        for cell in &active {
            let grid = grid_of(&grids, cell)?;
            let setup = project.setup(cell, "tt", grid.clone(), "refine")?;
            let arcs = procedure::arcs_of(&setup)?;
            let mut changed = false;
            for (pin, pins) in &grid {
                let list: Vec<(usize, usize)> =
                    arcs.iter().enumerate().filter(|(_, arc)| &arc.output == pin).map(|(index, arc)| (index, arc.states.len())).collect();
                // an arc by its pins and sense, and a group by its state's levels or as the
                // unconditional group, which follows the states of a split arc
                let named = |index: usize, group: usize| {
                    let arc = &arcs[index];
                    let which = match arc.states.get(group) {
                        Some(_) if arc.states.len() == 1 => String::from("its one group"),
                        Some(levels) => format!("the state {}", levels.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")),
                        None => String::from("the unconditional group"),
                    };
                    format!("{} to {} {}, {which}", arc.input, arc.output, arc.sense.liberty())
                };
                let found = misses(&cache, cell, &corners, &list, &named, pins)?;
                let (slew_splits, slew_unmet) = intervals_to_split(pins.slews.len(), &found.slew);
                let (load_splits, load_unmet) = intervals_to_split(pins.loads.len(), &found.load);
                let (share, place) = found.worst.clone().unwrap_or((0.0, "no point between grid points".into()));
                eprintln!(
                    "refine round {round}: {cell} {pin} on {} by {}: worst slew-interval miss {:.2}, load-interval miss {:.2} (1 is the aim); worst {share:.2} at {place}",
                    pins.slews.len(),
                    pins.loads.len(),
                    found.slew.iter().cloned().fold(0.0, f64::max),
                    found.load.iter().cloned().fold(0.0, f64::max)
                );
                if judge_only {
                    let missing = found.slew.iter().chain(&found.load).filter(|share| **share > 1.0).count();
                    if missing > 0 {
                        let line = format!("{} {pin}: {missing} intervals, worst {share:.2} of the aim at {place}", cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell));
                        eprintln!("refine: {line}");
                        unmet.push(line);
                    }
                    continue;
                }
                for (axis, left) in [("slew", &slew_unmet), ("load", &load_unmet)] {
                    if !left.is_empty() {
                        let line = format!("{cell} {pin}: {} {axis} intervals still missing at {MOST_POINTS} points", left.len());
                        eprintln!("refine: {line}");
                        unmet.push(line);
                    }
                }
                if slew_splits.is_empty() && load_splits.is_empty() {
                    continue;
                }
                changed = true;
                let entry = grids.get_mut(cell).unwrap().get_mut(pin).unwrap();
                *entry = GridEntry {
                    slews_ns: split(&pins.slews, &slew_splits).iter().map(|value| super::round(value * 1e9)).collect(),
                    loads_pf: split(&pins.loads, &load_splits).iter().map(|value| super::round(value * 1e12)).collect(),
                };
            }
            if changed {
                next.push(cell.clone());
            }
        }
        active = next;
        // the cache is keyed on exact values, so the written grid must read back identically
        write_grids(&grids, out, &header(cells, &grids, &active, &unmet, judge_only))?;
        grids = read_grids(out)?;
    }
    for cell in &active {
        unmet.push(format!("{cell}: split in the last of {MOST_ROUNDS} rounds and not judged again"));
    }
    write_grids(&grids, out, &header(cells, &grids, &[], &unmet, judge_only))?;
    if !unmet.is_empty() {
        bail!("refine stopped with grids that still miss the aim: {}", unmet.join("; "));
    }
    Ok(())
}

/// what a run of refine did, for the grid file's header
fn header(cells: &[String], grids: &super::GridFile, active: &[String], unmet: &[String], judge_only: bool) -> String {
    let short = |cell: &String| cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell).to_string();
    let judged: Vec<String> = cells.iter().map(short).collect();
    let every = grids.keys().all(|cell| cells.contains(cell));
    let whom = if every { "every cell below".to_string() } else { judged.join(", ") };
    let mut text = if judge_only {
        format!(
            "`dose-trace refine --judge-only`, which judged the grids of {whom} at every corner, against bilinear interpolation from the grid points at each interval midpoint of either axis and at each cell centre, and split nothing; every grid meets the aim there but those named below."
        )
    } else {
        format!(
            "`dose-trace refine`, which judged the grids of {whom} at every corner: each value simulated at each interval midpoint of either axis and at each cell centre meets bilinear interpolation from the grid points within the aim, and an interval that missed gained its midpoint."
        )
    };
    if !every {
        text.push_str(" The other cells' grids were not judged by that run.");
    }
    if !active.is_empty() {
        text.push_str(&format!(" The grids of {} are still being refined.", active.iter().map(short).collect::<Vec<_>>().join(", ")));
    }
    if !unmet.is_empty() {
        text.push_str(&format!(" It stopped with these still missing: {}.", unmet.join("; ")));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::procedure::Edges;

    #[test]
    fn aim_is_three_and_a_half_percent_or_one_point_four_picoseconds() {
        assert!(miss(100e-12, 103.51e-12) > 1.0);
        assert!(miss(100e-12, 103.49e-12) < 1.0);
        assert!(miss(100e-12, 96.49e-12) > 1.0);
        assert!(miss(10e-12, 11.41e-12) > 1.0);
        assert!(miss(10e-12, 11.39e-12) < 1.0);
    }

    #[test]
    fn splits_stop_at_the_most_points() {
        let misses = [0.5, 1.01, 0.99, 3.0];
        assert_eq!(intervals_to_split(7, &misses), (vec![1, 3], vec![]));
        // one place left: the worst is split, the other stays unmet
        assert_eq!(intervals_to_split(MOST_POINTS - 1, &misses), (vec![3], vec![1]));
        assert_eq!(intervals_to_split(MOST_POINTS - 1, &[0.5, 3.0, 0.99, 1.01]), (vec![1], vec![3]));
        assert_eq!(intervals_to_split(MOST_POINTS, &misses), (vec![], vec![3, 1]));
    }

    fn named(arc: usize, group: usize) -> String {
        format!("arc {arc}, group {group}")
    }

    fn measured(value: f64) -> Measured {
        Measured {
            edges: Edges { rise_delay: value, fall_delay: value, rise_slew: value, fall_slew: value },
            rise_waveform: vec![value / 2.0, value],
            fall_waveform: vec![value / 2.0, value],
        }
    }

    fn plane(slew: f64, load: f64, scale: f64) -> Measured {
        measured(scale * (10e-12 + slew + 1e3 * load))
    }

    fn cache_of(cell: &str, state: usize, slews: &[f64], loads: &[f64], value: &dyn Fn(f64, f64) -> Measured, cache: &mut Cache) {
        for slew in slews {
            for load in loads {
                cache.insert(key(cell, "tt", 0, state, *slew, *load), value(*slew, *load));
            }
        }
    }

    #[test]
    fn two_cells_with_equal_grids_keep_their_own_points() {
        let grid = Grid { slews: vec![10e-12, 30e-12], loads: vec![1e-15, 3e-15] };
        let corners = vec!["tt".to_string()];
        let (slews, loads) = ([10e-12, 20e-12, 30e-12], [1e-15, 2e-15, 3e-15]);
        let mut cache = BTreeMap::new();
        // a plane interpolates exactly; the second cell is a plane only on the grid points
        cache_of("plain", 0, &slews, &loads, &|slew, load| plane(slew, load, 1.0), &mut cache);
        cache_of("bent", 0, &slews, &loads, &|slew, load| plane(slew, load, if slew == 20e-12 || load == 2e-15 { 3.0 } else { 1.0 }), &mut cache);
        let plain = misses(&cache, "plain", &corners, &[(0, 1)], &named, &grid).unwrap();
        assert!(plain.slew[0] < 1e-6 && plain.load[0] < 1e-6, "{:?} {:?}", plain.slew, plain.load);
        let bent = misses(&cache, "bent", &corners, &[(0, 1)], &named, &grid).unwrap();
        assert!(bent.slew[0] > 1.0 && bent.load[0] > 1.0);
        // a point that was never simulated is an error, never a zero miss
        assert!(misses(&cache, "other", &corners, &[(0, 1)], &named, &grid).is_err());
    }

    #[test]
    fn a_cell_centre_splits_the_axis_whose_midpoints_err_more() {
        // two slew and two load intervals; the values are a plane but for bends in the last cell,
        // whose centre lies near 37.5 ps, where 3.5% is 1.31 ps and the aim is 1.4 ps
        let grid = Grid { slews: vec![10e-12, 20e-12, 30e-12], loads: vec![1e-15, 2e-15, 3e-15] };
        let corners = vec!["tt".to_string()];
        let slews = doubled(&grid.slews);
        let loads = doubled(&grid.loads);
        let cell = |bend_slew: f64, bend_load: f64, centre: f64| {
            let (slews, loads) = (slews.clone(), loads.clone());
            move |slew: f64, load: f64| {
                let mut found = plane(slew, load, 1.0);
                // the last cell's slew midpoints on its two load sides, its load midpoints on its
                // two slew sides, and its centre
                if slew == slews[3] && (load == loads[2] || load == loads[4]) {
                    found.edges.fall_delay += bend_slew;
                }
                if load == loads[3] && (slew == slews[2] || slew == slews[4]) {
                    found.edges.fall_delay += bend_load;
                }
                if (slew, load) == (slews[3], loads[3]) {
                    found.edges.fall_delay += centre;
                }
                found
            }
        };
        let mut cache = BTreeMap::new();
        // the midpoints bend 0.8 and 0.6 ps, within the aim, and the centre 1.45 ps, past it
        cache_of("slews", 0, &slews, &loads, &cell(0.8e-12, 0.6e-12, 1.45e-12), &mut cache);
        cache_of("loads", 0, &slews, &loads, &cell(0.6e-12, 0.8e-12, 1.45e-12), &mut cache);
        cache_of("inside", 0, &slews, &loads, &cell(0.8e-12, 0.6e-12, 1.35e-12), &mut cache);
        let by_slews = misses(&cache, "slews", &corners, &[(0, 1)], &named, &grid).unwrap();
        assert!(by_slews.slew[1] > 1.0 && by_slews.load[1] < 1.0, "{:?} {:?}", by_slews.slew, by_slews.load);
        assert!(by_slews.slew[0] < 1e-6 && by_slews.load[0] < 1e-6);
        assert!(by_slews.worst.as_ref().unwrap().1.contains("fall delay"), "{:?}", by_slews.worst);
        let by_loads = misses(&cache, "loads", &corners, &[(0, 1)], &named, &grid).unwrap();
        assert!(by_loads.load[1] > 1.0 && by_loads.slew[1] < 1.0, "{:?} {:?}", by_loads.slew, by_loads.load);
        let inside = misses(&cache, "inside", &corners, &[(0, 1)], &named, &grid).unwrap();
        assert!(inside.slew[1] < 1.0 && inside.load[1] < 1.0 && inside.slew[1] > 0.9, "{:?} {:?}", inside.slew, inside.load);
    }

    #[test]
    fn the_cache_reads_back_and_a_garbled_one_fails() {
        let folder = std::env::temp_dir().join(format!("dose-trace-cache-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(CACHE);
        let _ = std::fs::remove_file(&path);
        let first = (key("c", "tt", 1, 0, 1.27e-9, 11.64e-15), measured(25e-12));
        append_cache(&path, &[first.clone()]).unwrap();
        append_cache(&path, &[(key("c", "tt_tid3", 1, 0, 1.27e-9, 11.64e-15), measured(30e-12))]).unwrap();
        let cache = read_cache(&path).unwrap();
        assert_eq!(cache.len(), 2);
        assert_eq!(cache[&first.0], first.1);
        std::fs::write(&path, "{\"cell\": \"c\"}\n").unwrap();
        assert!(format!("{:#}", read_cache(&path).unwrap_err()).contains("line 1"));
        assert!(read_cache(&folder.join("none.jsonl")).is_err());
    }

    #[test]
    fn a_waveform_time_between_points_is_judged() {
        let grid = Grid { slews: vec![10e-12, 30e-12], loads: vec![1e-15, 3e-15] };
        let corners = vec!["tt".to_string()];
        let mut cache = BTreeMap::new();
        cache_of("w", 0, &doubled(&grid.slews), &doubled(&grid.loads), &|slew, load| {
            let mut found = plane(slew, load, 1.0);
            if slew == 20e-12 {
                // the first rise threshold time alone bends, by 1.5 ps on a few ps
                found.rise_waveform[0] += 1.5e-12;
            }
            found
        }, &mut cache);
        let found = misses(&cache, "w", &corners, &[(0, 1)], &named, &grid).unwrap();
        // the bend lies along the slew axis, so the centre splits the slew interval alone
        assert!(found.slew[0] > 1.0 && found.load[0] < 1e-6, "{:?} {:?}", found.slew, found.load);
        assert!(found.worst.unwrap().1.contains("rise waveform at 10% of its swing"));
    }

    #[test]
    fn a_state_below_the_slowest_meets_the_rule_in_its_own_table() {
        let grid = Grid { slews: vec![10e-12, 30e-12], loads: vec![1e-15, 3e-15] };
        let corners = vec!["tt".to_string()];
        let (slews, loads) = ([10e-12, 20e-12, 30e-12], [1e-15, 2e-15, 3e-15]);
        let mut cache = BTreeMap::new();
        // state 1 is bent between points but stays below state 0 everywhere, so the
        // unconditional group is the plane of state 0
        cache_of("mux", 0, &slews, &loads, &|slew, load| plane(slew, load, 1.0), &mut cache);
        cache_of("mux", 1, &slews, &loads, &|slew, load| plane(slew, load, if slew == 20e-12 || load == 2e-15 { 0.6 } else { 0.3 }), &mut cache);
        let found = misses(&cache, "mux", &corners, &[(0, 2)], &named, &grid).unwrap();
        assert!(found.slew[0] > 1.0 && found.load[0] > 1.0, "{:?} {:?}", found.slew, found.load);
        // judged on state 0 alone, the grid holds
        let alone = misses(&cache, "mux", &corners, &[(0, 1)], &named, &grid).unwrap();
        assert!(alone.slew[0] < 1e-6 && alone.load[0] < 1e-6);
    }

    #[test]
    fn the_unconditional_values_take_the_slower_state_whole() {
        let with = |edges: Edges, rise: f64, fall: f64| Measured { edges, rise_waveform: vec![rise], fall_waveform: vec![fall] };
        let slow = with(Edges { rise_delay: 100e-12, rise_slew: 40e-12, fall_delay: 80e-12, fall_slew: 70e-12 }, 1.0, 2.0);
        let fast = with(Edges { rise_delay: 90e-12, rise_slew: 60e-12, fall_delay: 85e-12, fall_slew: 30e-12 }, 3.0, 4.0);
        // in both orders of the states: rise from slow, fall from fast, each with its own
        // transition and waveform
        for (first, second) in [(slow.clone(), fast.clone()), (fast.clone(), slow.clone())] {
            let cache = BTreeMap::from([(key("c", "tt", 0, 0, 1.0, 1.0), first), (key("c", "tt", 0, 1, 1.0, 1.0), second)]);
            let found = values(&cache, "c", "tt", 0, 2, 1.0, 1.0).unwrap();
            assert_eq!(found.len(), 3);
            assert_eq!(found[2], vec![100e-12, 85e-12, 40e-12, 30e-12, 1.0, 4.0]);
        }
        // equal delays: the larger transition
        let twin = Measured { edges: Edges { rise_slew: 50e-12, ..slow.edges }, ..slow.clone() };
        for (first, second) in [(slow.clone(), twin.clone()), (twin.clone(), slow.clone())] {
            let cache = BTreeMap::from([(key("c", "tt", 0, 0, 1.0, 1.0), first), (key("c", "tt", 0, 1, 1.0, 1.0), second)]);
            assert_eq!(values(&cache, "c", "tt", 0, 2, 1.0, 1.0).unwrap()[2][2], 50e-12);
        }
        // one state gives its own table only
        let cache = BTreeMap::from([(key("c", "tt", 0, 0, 1.0, 1.0), slow)]);
        assert_eq!(values(&cache, "c", "tt", 0, 1, 1.0, 1.0).unwrap().len(), 1);
    }

    #[test]
    fn values_are_named_in_their_order() {
        assert_eq!(value_name(1), "fall delay");
        assert_eq!(value_name(3), "fall transition");
        assert_eq!(value_name(4), "rise waveform at 10% of its swing");
        assert_eq!(value_name(12), "rise waveform at 90% of its swing");
        assert_eq!(value_name(13), "fall waveform at 10% of its swing");
        assert_eq!(value_name(21), "fall waveform at 90% of its swing");
    }

    #[test]
    fn split_adds_midpoints() {
        assert_eq!(split(&[1.0, 3.0, 7.0], &[1]), vec![1.0, 3.0, 5.0, 7.0]);
        assert_eq!(split(&[1.0, 3.0, 7.0], &[0, 1]), vec![1.0, 2.0, 3.0, 5.0, 7.0]);
        assert_eq!(doubled(&[1.0, 3.0, 7.0]), vec![1.0, 2.0, 3.0, 5.0, 7.0]);
    }

    #[test]
    fn the_header_names_what_was_judged_and_what_still_misses() {
        let grids = super::super::GridFile::from([("sky130_fd_sc_hd__inv_1".to_string(), BTreeMap::new()), ("sky130_fd_sc_hd__buf_8".to_string(), BTreeMap::new())]);
        let every = header(&["sky130_fd_sc_hd__inv_1".into(), "sky130_fd_sc_hd__buf_8".into()], &grids, &[], &[], false);
        assert!(every.contains("every cell below") && !every.contains("not judged") && !every.contains("still"));
        let some = header(&["sky130_fd_sc_hd__inv_1".into()], &grids, &[], &["inv_1 Y: 1 slew intervals still missing".into()], false);
        assert!(some.contains("grids of inv_1 at") && some.contains("not judged by that run") && some.contains("still missing: inv_1 Y"));
        let judged = header(&["sky130_fd_sc_hd__inv_1".into(), "sky130_fd_sc_hd__buf_8".into()], &grids, &[], &["inv_1 Y: 2 intervals".into()], true);
        assert!(judged.contains("--judge-only") && judged.contains("split nothing") && judged.contains("still missing: inv_1 Y: 2 intervals"));
    }
}
