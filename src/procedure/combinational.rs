use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::{Point, Ports, Record, Setup, output_rises};
use crate::cell::ArcStates;
use crate::grid::Grid;
use crate::liberty::model::{OutputPin, Table, Timing, TimingType};
use crate::spice::Run;

/// corners and centre
pub fn screening_points(grid: &Grid) -> Vec<(usize, usize)> {
    let (last_slew, last_load) = (grid.slews.len() - 1, grid.loads.len() - 1);
    vec![(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew / 2, last_load / 2)]
}

/// Kept side states of one run: the one with the largest delay and the largest slew at every
/// screening point, or all of them where any of these changes. figures[state][point] hold the
/// delay and the slew of that run.
pub fn slowest_states(figures: &[Vec<(f64, f64)>]) -> Vec<usize> {
    let count = figures.first().map_or(0, |points| points.len());
    let mut winners = Vec::new();
    for point in 0..count {
        for value in [|pair: (f64, f64)| pair.0, |pair: (f64, f64)| pair.1] {
            winners.push((0..figures.len()).max_by(|a, b| value(figures[*a][point]).total_cmp(&value(figures[*b][point]))).unwrap());
        }
    }
    winners.sort();
    winners.dedup();
    if winners.len() == 1 { winners } else { (0..figures.len()).collect() }
}

/// one arc's screening
pub(super) struct Screened {
    /// kept states, by run
    pub states: [Vec<usize>; 2],
    /// by run, the reach at the first and last slew, each at the first and last load
    pub reach: Option<[Reach; 2]>,
}

/// Delay plus slew, as a line in load at the first and at the last slew. A table run's window
/// is sized by the larger of the two lines at its load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reach {
    pub loads: (f64, f64),
    pub first: (f64, f64),
    pub last: (f64, f64),
}

impl Reach {
    pub fn at(&self, load: f64) -> f64 {
        let share = (load - self.loads.0) / (self.loads.1 - self.loads.0);
        let line = |ends: (f64, f64)| ends.0 + share * (ends.1 - ends.0);
        line(self.first).max(line(self.last))
    }
}

pub(super) fn screening_runs(setup: &Setup, ports: &Ports, arcs: &[ArcStates]) -> Vec<Run> {
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        if arc.states.len() < 2 {
            continue;
        }
        let grid = &setup.grids[&arc.output];
        for (state_index, state) in arc.states.iter().enumerate() {
            for (point_index, (i, j)) in screening_points(grid).into_iter().enumerate() {
                let point = Point::at(grid.slews[i], grid.loads[j]);
                runs.extend(setup.edge_pair(ports, &format!("s{index}_{state_index}_{point_index}"), arc, state, point, false));
            }
        }
    }
    runs
}

/// kept side states and reaches
pub(super) fn slowest(setup: &Setup, arcs: &[ArcStates], values: &BTreeMap<String, f64>, record: &mut Record) -> Result<Vec<Screened>> {
    let mut found = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        if arc.states.len() < 2 {
            found.push(Screened { states: [vec![0], vec![0]], reach: None });
            continue;
        }
        let grid = &setup.grids[&arc.output];
        let points = screening_points(grid);
        let mut states: [Vec<usize>; 2] = [Vec::new(), Vec::new()];
        let mut reaches = Vec::new();
        for run in 1..=2 {
            // delay and slew, and their sum, by state and point
            let mut figures = vec![vec![(0.0, 0.0); points.len()]; arc.states.len()];
            let mut reach = vec![f64::NEG_INFINITY; points.len()];
            for state_index in 0..arc.states.len() {
                for point_index in 0..points.len() {
                    let (delay, slew) = setup.run_edge(values, &format!("s{index}_{state_index}_{point_index}"), arc, run)?;
                    figures[state_index][point_index] = (delay, slew);
                    reach[point_index] = reach[point_index].max(delay + slew);
                }
            }
            let kept = slowest_states(&figures);
            let edge = if output_rises(arc.sense, run) { "rise" } else { "fall" };
            record.screened.insert(
                // an input of an XOR-like output has an arc in each sense
                format!("{} to {}, {}, output {edge}", arc.input, arc.output, arc.sense.liberty()),
                kept.iter().map(|at| describe(&arc.states[*at])).collect::<Vec<_>>().join(", "),
            );
            states[run - 1] = kept;
            // screening points 0 to 3 are the grid's corners
            reaches.push(Reach {
                loads: (grid.loads[0], grid.loads[grid.loads.len() - 1]),
                first: (reach[0], reach[1]),
                last: (reach[2], reach[3]),
            });
        }
        found.push(Screened { states, reach: Some([reaches[0], reaches[1]]) });
    }
    Ok(found)
}

pub(super) fn table_runs(setup: &Setup, ports: &Ports, arcs: &[ArcStates], screened: &[Screened]) -> Vec<Run> {
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let grid = &setup.grids[&arc.output];
        let kept = &screened[index];
        let mut any: Vec<usize> = kept.states.iter().flatten().copied().collect();
        any.sort();
        any.dedup();
        for state_index in any {
            for (i, slew) in grid.slews.iter().enumerate() {
                for (j, load) in grid.loads.iter().enumerate() {
                    let mut point = Point::at(*slew, *load);
                    point.reach = kept.reach.map(|reach| [reach[0].at(*load), reach[1].at(*load)]);
                    let pair = setup.edge_pair(ports, &format!("t{index}_{state_index}_{i}_{j}"), arc, &arc.states[state_index], point, false);
                    for (run, made) in (1..=2).zip(pair) {
                        if kept.states[run - 1].contains(&state_index) {
                            runs.push(made);
                        }
                    }
                }
            }
        }
    }
    runs
}

pub(super) fn outputs(
    setup: &Setup,
    ports: &Ports,
    arcs: &[ArcStates],
    screened: &[Screened],
    values: &BTreeMap<String, f64>,
    limits: &BTreeMap<String, f64>,
) -> Result<Vec<OutputPin>> {
    let mut outputs = Vec::new();
    for output in &ports.outputs {
        let grid = &setup.grids[output];
        let mut timing = Vec::new();
        for (index, arc) in arcs.iter().enumerate().filter(|(_, arc)| &arc.output == output) {
            // [delay, slew] of the rising and of the falling output
            let mut rise = None;
            let mut fall = None;
            for run in 1..=2 {
                for &state_index in &screened[index].states[run - 1] {
                    let mut rows = Vec::new();
                    for i in 0..grid.slews.len() {
                        let mut row = Vec::new();
                        for j in 0..grid.loads.len() {
                            row.push(setup.run_edge(values, &format!("t{index}_{state_index}_{i}_{j}"), arc, run)?);
                        }
                        rows.push(row);
                    }
                    combine(if output_rises(arc.sense, run) { &mut rise } else { &mut fall }, &rows);
                }
            }
            let (Some([cell_rise, rise_transition]), Some([cell_fall, fall_transition])) = (rise, fall) else {
                bail!("{} arc from {} to {output} has no side state", setup.name, arc.input);
            };
            let table = |values: Vec<Vec<f64>>| Table { slews: grid.slews.clone(), loads: grid.loads.clone(), values };
            timing.push(Timing {
                related_pin: arc.input.clone(),
                timing_sense: arc.sense,
                timing_type: TimingType::Combinational,
                cell_rise: table(cell_rise),
                cell_fall: table(cell_fall),
                rise_transition: table(rise_transition),
                fall_transition: table(fall_transition),
            });
        }
        let max_capacitance = *limits.get(output).ok_or_else(|| anyhow::anyhow!("{} pin {output} has no max_capacitance", setup.name))?;
        outputs.push(OutputPin { name: output.clone(), function: setup.entry.outputs[output].clone(), max_capacitance, timing });
    }
    Ok(outputs)
}

/// largest delay and slew over the side states
fn combine(tables: &mut Option<[Vec<Vec<f64>>; 2]>, edges: &[Vec<(f64, f64)>]) {
    let fresh: [Vec<Vec<f64>>; 2] = [
        edges.iter().map(|row| row.iter().map(|edge| edge.0).collect()).collect(),
        edges.iter().map(|row| row.iter().map(|edge| edge.1).collect()).collect(),
    ];
    match tables {
        None => *tables = Some(fresh),
        Some(kept) => {
            for (table, new) in kept.iter_mut().zip(fresh) {
                for (row, new_row) in table.iter_mut().zip(new) {
                    for (value, new_value) in row.iter_mut().zip(new_row) {
                        *value = value.max(new_value);
                    }
                }
            }
        }
    }
}

fn describe(state: &BTreeMap<String, bool>) -> String {
    if state.is_empty() {
        return "no side input".into();
    }
    state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_state_in_either_order() {
        let slow = vec![(3.0, 3.0); 5];
        let fast = vec![(2.0, 2.0); 5];
        assert_eq!(slowest_states(&[slow.clone(), fast.clone()]), vec![0]);
        assert_eq!(slowest_states(&[fast.clone(), slow.clone()]), vec![1]);
        // the slowest delay changes at one point, so both stay
        let mut mixed = slow.clone();
        mixed[4].0 = 1.0;
        assert_eq!(slowest_states(&[mixed.clone(), fast.clone()]), vec![0, 1]);
        assert_eq!(slowest_states(&[fast.clone(), mixed]), vec![0, 1]);
        // the slowest delay stays, but the other state has the larger slew at one point
        let mut steep = slow.clone();
        steep[2].1 = 1.0;
        assert_eq!(slowest_states(&[steep.clone(), fast.clone()]), vec![0, 1]);
        assert_eq!(slowest_states(&[fast.clone(), steep]), vec![0, 1]);
        // a third state that never wins stays too where two do
        let mut other = fast.clone();
        other[0].0 = 4.0;
        assert_eq!(slowest_states(&[vec![(0.0, 0.0); 5], slow.clone(), other]), vec![0, 1, 2]);
        assert_eq!(slowest_states(&[vec![(0.0, 0.0); 5], slow, fast]), vec![1]);
    }

    #[test]
    fn tables_keep_the_largest_value() {
        let mut kept = None;
        combine(&mut kept, &[vec![(1.0, 9.0), (6.0, 4.0)]]);
        combine(&mut kept, &[vec![(4.0, 8.0), (2.0, 5.0)]]);
        let kept = kept.unwrap();
        assert_eq!(kept[0], vec![vec![4.0, 6.0]]);
        assert_eq!(kept[1], vec![vec![9.0, 5.0]]);
    }

    #[test]
    fn reach_is_the_larger_line_in_load() {
        let reach = Reach { loads: (1.0, 5.0), first: (10.0, 50.0), last: (30.0, 40.0) };
        assert_eq!(reach.at(1.0), 30.0);
        assert_eq!(reach.at(5.0), 50.0);
        // the lines cross at load 3, 30 each
        assert_eq!(reach.at(2.0), 32.5);
        assert_eq!(reach.at(4.0), 40.0);
        let swapped = Reach { loads: (1.0, 5.0), first: (30.0, 40.0), last: (10.0, 50.0) };
        assert_eq!(swapped.at(2.0), 32.5);
    }

    #[test]
    fn screening_points_are_corners_and_centre() {
        let grid = Grid { slews: crate::grid::geometric(1.0, 64.0, 7), loads: crate::grid::geometric(1.0, 8.0, 4) };
        assert_eq!(screening_points(&grid), vec![(0, 0), (0, 3), (6, 0), (6, 3), (3, 1)]);
        assert!((grid.slews[6] - 64.0).abs() < 1e-9 && (grid.slews[1] - 2.0).abs() < 1e-12);
    }
}
