use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result};

use super::thin::miss;
use super::{Grid, GridEntry, grid_of, interpolate, read_grids, write_grids};
use crate::flow::pool::pool;
use crate::flow::project::Project;
use crate::procedure::combinational::slower;
use crate::procedure::{self, Edges, Record};

pub const MOST_POINTS: usize = 12;
const MOST_ROUNDS: usize = 4;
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

// two cells can share arc numbers and grid values, so the cell is part of the key
type Key = (String, String, usize, usize, u64, u64);

fn key(cell: &str, corner: &str, arc: usize, state: usize, slew: f64, load: f64) -> Key {
    (cell.to_string(), corner.to_string(), arc, state, slew.to_bits(), load.to_bits())
}

/// The values a point gives to every table of an arc: each side state's own [rise delay, fall
/// delay, rise transition, fall transition], as a split arc writes them, and then the
/// unconditional group's, which takes at each edge the state with the largest delay (the larger
/// transition where delays tie) and that state's transition.
fn values(cache: &BTreeMap<Key, Edges>, cell: &str, corner: &str, arc: usize, states: usize, slew: f64, load: f64) -> Result<Vec<[f64; 4]>> {
    let mut found = Vec::new();
    for state in 0..states {
        let edges = cache.get(&key(cell, corner, arc, state, slew, load)).context("a refinement point was not simulated")?;
        found.push([edges.rise_delay, edges.fall_delay, edges.rise_slew, edges.fall_slew]);
    }
    let slowest = |delay: usize, slew: usize| {
        found.iter().fold(None, |kept: Option<[f64; 2]>, four| match kept {
            Some(kept) if !slower((four[delay], four[slew]), (kept[0], kept[1])) => Some(kept),
            _ => Some([four[delay], four[slew]]),
        })
    };
    if let (true, Some(rise), Some(fall)) = (states > 1, slowest(0, 2), slowest(1, 3)) {
        found.push([rise[0], fall[0], rise[1], fall[1]]);
    }
    Ok(found)
}

struct Axes {
    slew: Vec<f64>,
    load: Vec<f64>,
}

/// worst miss per interval
fn misses(cache: &BTreeMap<Key, Edges>, cell: &str, corners: &[String], arcs: &[(usize, usize)], grid: &Grid) -> Result<Axes> {
    let mut found = Axes { slew: vec![0.0; grid.slews.len() - 1], load: vec![0.0; grid.loads.len() - 1] };
    for corner in corners {
        let corner = corner.as_str();
        for &(arc, states) in arcs {
            let mut table = vec![vec![Vec::new(); grid.loads.len()]; grid.slews.len()];
            for (i, slew) in grid.slews.iter().enumerate() {
                for (j, load) in grid.loads.iter().enumerate() {
                    table[i][j] = values(cache, cell, corner, arc, states, *slew, *load)?;
                }
            }
            let groups = table[0][0].len();
            for group in 0..groups {
                for kind in 0..4 {
                    let plain: Vec<Vec<f64>> = table.iter().map(|row| row.iter().map(|tables| tables[group][kind]).collect()).collect();
                    for k in 0..grid.slews.len() - 1 {
                        let slew = midpoint(&grid.slews, k);
                        for load in &grid.loads {
                            let simulated = values(cache, cell, corner, arc, states, slew, *load)?[group][kind];
                            let guess = interpolate(&grid.slews, &grid.loads, &plain, slew, *load)?;
                            found.slew[k] = found.slew[k].max(miss(simulated, guess));
                        }
                    }
                    for m in 0..grid.loads.len() - 1 {
                        let load = midpoint(&grid.loads, m);
                        for slew in &grid.slews {
                            let simulated = values(cache, cell, corner, arc, states, *slew, load)?[group][kind];
                            let guess = interpolate(&grid.slews, &grid.loads, &plain, *slew, load)?;
                            found.load[m] = found.load[m].max(miss(simulated, guess));
                        }
                    }
                }
            }
        }
    }
    Ok(found)
}

pub fn refine(project: &Project, cells: &[String], workers: usize, out: &Path) -> Result<()> {
    let mut grids = read_grids(out)?;
    let corners: Vec<String> = project.corners.iter().map(|corner| corner.name.clone()).collect();
    project.prepare(cells, &corners)?;
    let mut cache: BTreeMap<Key, Edges> = BTreeMap::new();
    let mut active: Vec<String> = cells.to_vec();
    for round in 0..MOST_ROUNDS {
        if active.is_empty() {
            break;
        }

        // points not yet simulated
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
                    let slews: Vec<f64> = pins.slews.iter().copied().chain((0..pins.slews.len() - 1).map(|k| midpoint(&pins.slews, k))).collect();
                    let loads: Vec<f64> = pins.loads.iter().copied().chain((0..pins.loads.len() - 1).map(|m| midpoint(&pins.loads, m))).collect();
                    for state in 0..arc.states.len() {
                        for slew in &pins.slews {
                            for load in &loads {
                                points.push((index, state, *slew, *load));
                            }
                        }
                        for slew in &slews[pins.slews.len()..] {
                            for load in &pins.loads {
                                points.push((index, state, *slew, *load));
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
        let results = pool(jobs, workers, |(cell, corner, part, grid, points)| -> Result<(String, String, Vec<(usize, usize, f64, f64)>, Vec<Edges>)> {
            let mut setup = project.setup(cell, corner, grid.clone(), "refine")?;
            setup.folder = setup.folder.join(format!("part{part}"));
            setup.clear_folder()?;
            let mut record = Record::default();
            let edges = procedure::measure(&setup, &format!("round{round}"), points, &mut record).with_context(|| format!("{cell} at {corner}"))?;
            eprintln!("refine round {round}: {cell} at {corner} part {part}, {} points in {:.1} core-s", points.len(), record.core_seconds);
            Ok((cell.clone(), corner.clone(), points.clone(), edges))
        });
        for result in results {
            let (cell, corner, points, edges) = result?;
            for ((arc, state, slew, load), found) in points.into_iter().zip(edges) {
                cache.insert(key(&cell, &corner, arc, state, slew, load), found);
            }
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
                let found = misses(&cache, cell, &corners, &list, pins)?;
                let (slew_splits, slew_unmet) = intervals_to_split(pins.slews.len(), &found.slew);
                let (load_splits, load_unmet) = intervals_to_split(pins.loads.len(), &found.load);
                eprintln!(
                    "refine round {round}: {cell} {pin}: worst slew-interval miss {:.2}, load-interval miss {:.2} (1 is the bound)",
                    found.slew.iter().cloned().fold(0.0, f64::max),
                    found.load.iter().cloned().fold(0.0, f64::max)
                );
                for (axis, unmet) in [("slew", &slew_unmet), ("load", &load_unmet)] {
                    if !unmet.is_empty() {
                        eprintln!("refine: {cell} {pin} has {} {axis} intervals still missing at {MOST_POINTS} points", unmet.len());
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
        // the cache is keyed on exact values, so the written grid must read back identically
        write_grids(&grids, out)?;
        grids = read_grids(out)?;
        active = next;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn aim_is_three_and_a_half_percent_or_one_point_four_picoseconds() {
        assert!(miss(100e-12, 103.51e-12) > 1.0);
        assert!(miss(100e-12, 103.49e-12) < 1.0);
        assert!(miss(100e-12, 96.49e-12) > 1.0);
        assert!(miss(10e-12, 11.41e-12) > 1.0);
        assert!(miss(10e-12, 11.39e-12) < 1.0);
    }

    #[test]
    fn splits_stop_at_twelve_points() {
        let misses = [0.5, 1.01, 0.99, 3.0];
        assert_eq!(intervals_to_split(7, &misses), (vec![1, 3], vec![]));
        // one place left: the worst is split, the other stays unmet
        assert_eq!(intervals_to_split(11, &misses), (vec![3], vec![1]));
        assert_eq!(intervals_to_split(11, &[0.5, 3.0, 0.99, 1.01]), (vec![1], vec![3]));
        assert_eq!(intervals_to_split(12, &misses), (vec![], vec![3, 1]));
    }

    fn plane(slew: f64, load: f64, scale: f64) -> Edges {
        let value = scale * (10e-12 + slew + 1e3 * load);
        Edges { rise_delay: value, fall_delay: value, rise_slew: value, fall_slew: value }
    }

    #[test]
    fn two_cells_with_equal_grids_keep_their_own_points() {
        let grid = Grid { slews: vec![10e-12, 30e-12], loads: vec![1e-15, 3e-15] };
        let corners = vec!["tt".to_string()];
        let mut cache = BTreeMap::new();
        for slew in [10e-12, 20e-12, 30e-12] {
            for load in [1e-15, 2e-15, 3e-15] {
                // a plane interpolates exactly; the second cell is a plane only on the grid points
                let bent = if slew == 20e-12 || load == 2e-15 { 3.0 } else { 1.0 };
                cache.insert(key("plain", "tt", 0, 0, slew, load), plane(slew, load, 1.0));
                cache.insert(key("bent", "tt", 0, 0, slew, load), plane(slew, load, bent));
            }
        }
        let plain = misses(&cache, "plain", &corners, &[(0, 1)], &grid).unwrap();
        assert!(plain.slew[0] < 1e-6 && plain.load[0] < 1e-6, "{:?} {:?}", plain.slew, plain.load);
        let bent = misses(&cache, "bent", &corners, &[(0, 1)], &grid).unwrap();
        assert!(bent.slew[0] > 1.0 && bent.load[0] > 1.0);
        // a point that was never simulated is an error, never a zero miss
        assert!(misses(&cache, "other", &corners, &[(0, 1)], &grid).is_err());
    }

    #[test]
    fn a_state_below_the_slowest_meets_the_rule_in_its_own_table() {
        let grid = Grid { slews: vec![10e-12, 30e-12], loads: vec![1e-15, 3e-15] };
        let corners = vec!["tt".to_string()];
        let mut cache = BTreeMap::new();
        for slew in [10e-12, 20e-12, 30e-12] {
            for load in [1e-15, 2e-15, 3e-15] {
                // state 1 is bent between points but stays below state 0 everywhere, so the
                // unconditional group is the plane of state 0
                let bent = if slew == 20e-12 || load == 2e-15 { 0.6 } else { 0.3 };
                cache.insert(key("mux", "tt", 0, 0, slew, load), plane(slew, load, 1.0));
                cache.insert(key("mux", "tt", 0, 1, slew, load), plane(slew, load, bent));
            }
        }
        let found = misses(&cache, "mux", &corners, &[(0, 2)], &grid).unwrap();
        assert!(found.slew[0] > 1.0 && found.load[0] > 1.0, "{:?} {:?}", found.slew, found.load);
        // judged on state 0 alone, the grid holds
        let alone = misses(&cache, "mux", &corners, &[(0, 1)], &grid).unwrap();
        assert!(alone.slew[0] < 1e-6 && alone.load[0] < 1e-6);
    }

    #[test]
    fn the_unconditional_values_take_the_slower_state_whole() {
        let slow = Edges { rise_delay: 100e-12, rise_slew: 40e-12, fall_delay: 80e-12, fall_slew: 70e-12 };
        let fast = Edges { rise_delay: 90e-12, rise_slew: 60e-12, fall_delay: 85e-12, fall_slew: 30e-12 };
        // in both orders of the states: rise from slow, fall from fast, each with its own transition
        for (first, second) in [(slow, fast), (fast, slow)] {
            let cache = BTreeMap::from([(key("c", "tt", 0, 0, 1.0, 1.0), first), (key("c", "tt", 0, 1, 1.0, 1.0), second)]);
            let found = values(&cache, "c", "tt", 0, 2, 1.0, 1.0).unwrap();
            assert_eq!(found.len(), 3);
            assert_eq!(found[2], [100e-12, 85e-12, 40e-12, 30e-12]);
        }
        // equal delays: the larger transition
        let twin = Edges { rise_slew: 50e-12, ..slow };
        for (first, second) in [(slow, twin), (twin, slow)] {
            let cache = BTreeMap::from([(key("c", "tt", 0, 0, 1.0, 1.0), first), (key("c", "tt", 0, 1, 1.0, 1.0), second)]);
            assert_eq!(values(&cache, "c", "tt", 0, 2, 1.0, 1.0).unwrap()[2][2], 50e-12);
        }
        // one state gives its own table only
        let cache = BTreeMap::from([(key("c", "tt", 0, 0, 1.0, 1.0), slow)]);
        assert_eq!(values(&cache, "c", "tt", 0, 1, 1.0, 1.0).unwrap().len(), 1);
    }

    #[test]
    fn split_adds_midpoints() {
        assert_eq!(split(&[1.0, 3.0, 7.0], &[1]), vec![1.0, 3.0, 5.0, 7.0]);
        assert_eq!(split(&[1.0, 3.0, 7.0], &[0, 1]), vec![1.0, 2.0, 3.0, 5.0, 7.0]);
    }
}
