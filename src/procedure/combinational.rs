use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::{Edges, Point, Ports, Record, Setup};
use crate::cell::ArcStates;
use crate::grid::Grid;
use crate::liberty::model::{OutputPin, Table, Timing, TimingType};
use crate::spice::Run;

/// corners and centre
pub fn screening_points(grid: &Grid) -> Vec<(usize, usize)> {
    let (last_slew, last_load) = (grid.slews.len() - 1, grid.loads.len() - 1);
    vec![(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew / 2, last_load / 2)]
}

/// delays[state][point] is (rise, fall)
pub fn slowest_states(delays: &[Vec<(f64, f64)>]) -> Vec<usize> {
    let count = delays.first().map_or(0, |points| points.len());
    let mut winners = Vec::new();
    for point in 0..count {
        for edge in 0..2 {
            let value = |state: usize| if edge == 0 { delays[state][point].0 } else { delays[state][point].1 };
            let best = (0..delays.len()).max_by(|a, b| value(*a).total_cmp(&value(*b))).unwrap();
            winners.push(best);
        }
    }
    winners.sort();
    winners.dedup();
    if winners.len() == 1 { winners } else { (0..delays.len()).collect() }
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
                let point = Point { slew: grid.slews[i], load: grid.loads[j] };
                runs.extend(setup.edge_pair(ports, &format!("s{index}_{state_index}_{point_index}"), arc, state, point, false));
            }
        }
    }
    runs
}

/// kept side states
pub(super) fn slowest(setup: &Setup, arcs: &[ArcStates], values: &BTreeMap<String, f64>, record: &mut Record) -> Result<Vec<Vec<usize>>> {
    let mut chosen: Vec<Vec<usize>> = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        if arc.states.len() < 2 {
            chosen.push(vec![0]);
            continue;
        }
        let grid = &setup.grids[&arc.output];
        let mut delays = Vec::new();
        for state_index in 0..arc.states.len() {
            let mut row = Vec::new();
            for point_index in 0..screening_points(grid).len() {
                let edges = setup.edges(values, &format!("s{index}_{state_index}_{point_index}"), arc)?;
                row.push((edges.rise_delay, edges.fall_delay));
            }
            delays.push(row);
        }
        let states = slowest_states(&delays);
        record.screened.insert(
            // an input of an XOR-like output has an arc in each sense
            format!("{} to {}, {}", arc.input, arc.output, arc.sense.liberty()),
            states.iter().map(|at| describe(&arc.states[*at])).collect::<Vec<_>>().join(", "),
        );
        chosen.push(states);
    }
    Ok(chosen)
}

pub(super) fn table_runs(setup: &Setup, ports: &Ports, arcs: &[ArcStates], chosen: &[Vec<usize>]) -> Vec<Run> {
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let grid = &setup.grids[&arc.output];
        for &state_index in &chosen[index] {
            for (i, slew) in grid.slews.iter().enumerate() {
                for (j, load) in grid.loads.iter().enumerate() {
                    let point = Point { slew: *slew, load: *load };
                    runs.extend(setup.edge_pair(ports, &format!("t{index}_{state_index}_{i}_{j}"), arc, &arc.states[state_index], point, false));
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
    chosen: &[Vec<usize>],
    values: &BTreeMap<String, f64>,
    limits: &BTreeMap<String, f64>,
) -> Result<Vec<OutputPin>> {
    let mut outputs = Vec::new();
    for output in &ports.outputs {
        let grid = &setup.grids[output];
        let mut timing = Vec::new();
        for (index, arc) in arcs.iter().enumerate().filter(|(_, arc)| &arc.output == output) {
            let mut kept = None;
            for &state_index in &chosen[index] {
                let mut rows = Vec::new();
                for i in 0..grid.slews.len() {
                    let mut row = Vec::new();
                    for j in 0..grid.loads.len() {
                        row.push(setup.edges(values, &format!("t{index}_{state_index}_{i}_{j}"), arc)?);
                    }
                    rows.push(row);
                }
                combine(&mut kept, &rows);
            }
            let Some([cell_rise, cell_fall, rise_transition, fall_transition]) = kept else {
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

/// largest value over the side states
fn combine(tables: &mut Option<[Vec<Vec<f64>>; 4]>, edges: &[Vec<Edges>]) {
    let fresh: [Vec<Vec<f64>>; 4] = [
        edges.iter().map(|row| row.iter().map(|edge| edge.rise_delay).collect()).collect(),
        edges.iter().map(|row| row.iter().map(|edge| edge.fall_delay).collect()).collect(),
        edges.iter().map(|row| row.iter().map(|edge| edge.rise_slew).collect()).collect(),
        edges.iter().map(|row| row.iter().map(|edge| edge.fall_slew).collect()).collect(),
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
        let mut mixed = slow.clone();
        mixed[4].1 = 1.0;
        assert_eq!(slowest_states(&[mixed.clone(), fast.clone()]), vec![0, 1]);
        assert_eq!(slowest_states(&[fast, mixed]), vec![0, 1]);
    }

    #[test]
    fn tables_keep_the_largest_value() {
        let edges = |value: f64| Edges { rise_delay: value, rise_slew: value, fall_delay: 10.0 - value, fall_slew: value };
        let mut kept = None;
        combine(&mut kept, &[vec![edges(1.0), edges(6.0)]]);
        combine(&mut kept, &[vec![edges(4.0), edges(2.0)]]);
        let kept = kept.unwrap();
        assert_eq!(kept[0], vec![vec![4.0, 6.0]]);
        assert_eq!(kept[1], vec![vec![9.0, 8.0]]);
    }

    #[test]
    fn screening_points_are_corners_and_centre() {
        let grid = Grid { slews: crate::grid::geometric(1.0, 64.0, 7), loads: crate::grid::geometric(1.0, 8.0, 4) };
        assert_eq!(screening_points(&grid), vec![(0, 0), (0, 3), (6, 0), (6, 3), (3, 1)]);
        assert!((grid.slews[6] - 64.0).abs() < 1e-9 && (grid.slews[1] - 2.0).abs() < 1e-12);
    }
}
