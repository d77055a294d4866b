use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result};

use crate::build::{GridEntry, GridFile, Project, grid_of, pool, read_grids};
use crate::characterise::{self, Edges, Grid, Record};
use crate::table::interpolate;

pub const BOUND_PCT: f64 = 2.0;
pub const BOUND_SECONDS: f64 = 1e-12;
pub const MOST_POINTS: usize = 12;
const MOST_ROUNDS: usize = 4;
const CORNERS: [&str; 2] = ["tt", "tt_tid3"];

/// How far a midpoint lies from the interpolated value, as a share of what is allowed.
pub fn miss(simulated: f64, interpolated: f64) -> f64 {
    (simulated - interpolated).abs() / (BOUND_PCT / 100.0 * simulated.abs()).max(BOUND_SECONDS)
}

/// The intervals to split, worst first, while the axis stays within the most points.
/// misses[k] is the worst miss of interval k; one above 1 needs its midpoint.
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

type Key = (String, usize, usize, u64, u64);

fn key(corner: &str, arc: usize, state: usize, slew: f64, load: f64) -> Key {
    (corner.to_string(), arc, state, slew.to_bits(), load.to_bits())
}

/// The four table values (rise and fall delay, rise and fall slew), largest over the side states.
fn values(cache: &BTreeMap<Key, Edges>, corner: &str, arc: usize, states: usize, slew: f64, load: f64) -> Result<[f64; 4]> {
    let mut kept = [f64::NEG_INFINITY; 4];
    for state in 0..states {
        let edges = cache.get(&key(corner, arc, state, slew, load)).context("a refinement point was not simulated")?;
        for (value, new) in kept.iter_mut().zip([edges.rise_delay, edges.fall_delay, edges.rise_slew, edges.fall_slew]) {
            *value = value.max(new);
        }
    }
    Ok(kept)
}

struct Axes {
    slew: Vec<f64>,
    load: Vec<f64>,
}

/// Worst miss of each slew and load interval of one output, over its arcs, tables and the refined corners.
fn misses(cache: &BTreeMap<Key, Edges>, arcs: &[(usize, usize)], grid: &Grid) -> Result<Axes> {
    let mut found = Axes { slew: vec![0.0; grid.slews.len() - 1], load: vec![0.0; grid.loads.len() - 1] };
    for corner in CORNERS {
        for &(arc, states) in arcs {
            let mut table = vec![vec![[0.0; 4]; grid.loads.len()]; grid.slews.len()];
            for (i, slew) in grid.slews.iter().enumerate() {
                for (j, load) in grid.loads.iter().enumerate() {
                    table[i][j] = values(cache, corner, arc, states, *slew, *load)?;
                }
            }
            for kind in 0..4 {
                let plain: Vec<Vec<f64>> = table.iter().map(|row| row.iter().map(|four| four[kind]).collect()).collect();
                for k in 0..grid.slews.len() - 1 {
                    let slew = midpoint(&grid.slews, k);
                    for load in &grid.loads {
                        let simulated = values(cache, corner, arc, states, slew, *load)?[kind];
                        let guess = interpolate(&grid.slews, &grid.loads, &plain, slew, *load)?;
                        found.slew[k] = found.slew[k].max(miss(simulated, guess));
                    }
                }
                for m in 0..grid.loads.len() - 1 {
                    let load = midpoint(&grid.loads, m);
                    for slew in &grid.slews {
                        let simulated = values(cache, corner, arc, states, *slew, load)?[kind];
                        let guess = interpolate(&grid.slews, &grid.loads, &plain, *slew, load)?;
                        found.load[m] = found.load[m].max(miss(simulated, guess));
                    }
                }
            }
        }
    }
    Ok(found)
}

/// Adds grid points where the midpoint of an interval misses bilinear interpolation, and rewrites the grid file.
pub fn refine(project: &Project, cells: &[String], workers: usize, out: &Path) -> Result<()> {
    let mut grids = read_grids(out)?;
    let corners: Vec<String> = CORNERS.iter().map(|name| name.to_string()).collect();
    project.prepare(cells, &corners)?;
    let mut cache: BTreeMap<Key, Edges> = BTreeMap::new();
    let mut active: Vec<String> = cells.to_vec();
    for round in 0..MOST_ROUNDS {
        if active.is_empty() {
            break;
        }

        // every point not yet simulated, one process per cell and corner
        let mut jobs = Vec::new();
        for cell in &active {
            let grid = grid_of(&grids, cell)?;
            for corner in CORNERS {
                let setup = project.setup(cell, corner, grid.clone(), "refine")?;
                let arcs = characterise::arcs_of(&setup)?;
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
                points.retain(|(arc, state, slew, load)| !cache.contains_key(&key(corner, *arc, *state, *slew, *load)));
                jobs.push((cell.clone(), corner.to_string(), grid.clone(), points));
            }
        }
        let results = pool(jobs, workers, |(cell, corner, grid, points)| -> Result<(String, Vec<(usize, usize, f64, f64)>, Vec<Edges>)> {
            let setup = project.setup(cell, corner, grid.clone(), "refine")?;
            let mut record = Record::default();
            let edges = characterise::measure(&setup, &format!("round{round}"), points, &mut record)?;
            eprintln!("refine round {round}: {cell} at {corner}, {} points in {:.1} core-s", points.len(), record.core_seconds);
            Ok((corner.clone(), points.clone(), edges))
        });
        for result in results {
            let (corner, points, edges) = result?;
            for ((arc, state, slew, load), found) in points.into_iter().zip(edges) {
                cache.insert(key(&corner, arc, state, slew, load), found);
            }
        }

        // split the intervals that miss
        let mut next = Vec::new();
        for cell in &active {
            let grid = grid_of(&grids, cell)?;
            let setup = project.setup(cell, "tt", grid.clone(), "refine")?;
            let arcs = characterise::arcs_of(&setup)?;
            let mut changed = false;
            for (pin, pins) in &grid {
                let list: Vec<(usize, usize)> =
                    arcs.iter().enumerate().filter(|(_, arc)| &arc.output == pin).map(|(index, arc)| (index, arc.states.len())).collect();
                let found = misses(&cache, &list, pins)?;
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
                    slews_ns: split(&pins.slews, &slew_splits).iter().map(|value| round_ns(value * 1e9)).collect(),
                    loads_pf: split(&pins.loads, &load_splits).iter().map(|value| round_ns(value * 1e12)).collect(),
                };
            }
            if changed {
                next.push(cell.clone());
            }
        }
        // the cache is keyed on exact values, so the written grid must read back identically
        write(&grids, out)?;
        grids = read_grids(out)?;
        active = next;
    }
    Ok(())
}

fn round_ns(value: f64) -> f64 {
    format!("{value:.6e}").parse().unwrap()
}

pub fn write(grids: &GridFile, out: &Path) -> Result<()> {
    let header = "# generated by `dose-trace grid` and `dose-trace refine`: 7 by 7 geometric grids up to the max_capacitance\n\
                  # measured at tt, with a point added where an interval's midpoint at tt or tt_tid3 missed bilinear\n\
                  # interpolation by more than 2% or 1 ps; do not edit by hand\n";
    crate::write_whole(out, &(header.to_string() + &toml::to_string(grids)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_two_percent_or_one_picosecond() {
        assert!(miss(100e-12, 102.01e-12) > 1.0);
        assert!(miss(100e-12, 101.99e-12) < 1.0);
        assert!(miss(100e-12, 97.99e-12) > 1.0);
        assert!(miss(10e-12, 11.01e-12) > 1.0);
        assert!(miss(10e-12, 10.99e-12) < 1.0);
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

    #[test]
    fn split_adds_midpoints() {
        assert_eq!(split(&[1.0, 3.0, 7.0], &[1]), vec![1.0, 3.0, 5.0, 7.0]);
        assert_eq!(split(&[1.0, 3.0, 7.0], &[0, 1]), vec![1.0, 2.0, 3.0, 5.0, 7.0]);
    }
}
