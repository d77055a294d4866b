use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::{Point, Ports, Record, Setup, rises};
use crate::cell::ArcStates;
use crate::grid::Grid;
use crate::liberty::model::{OutputPin, Table, Timing, TimingType, Waveforms};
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
    /// by run
    pub reach: [Reach; 2],
    /// by run, the first state's slew at the last slew and the first and last load
    pub far_slews: [(f64, f64); 2],
}

/// Delay plus slew of one run, bilinear in slew and load through the four corner screening
/// points, and scaled up where the centre point lies above that plane. A table run's window is
/// sized by it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reach {
    pub slews: (f64, f64),
    pub loads: (f64, f64),
    /// [first slew, last slew] by [first load, last load]
    pub corners: [[f64; 2]; 2],
    pub scale: f64,
}

impl Reach {
    /// with the centre point's value
    pub fn new(slews: (f64, f64), loads: (f64, f64), corners: [[f64; 2]; 2], centre: (f64, f64, f64)) -> Reach {
        let plain = Reach { slews, loads, corners, scale: 1.0 };
        let (slew, load, value) = centre;
        let guess = plain.at(slew, load);
        let scale = if guess > 0.0 { (value / guess).max(1.0) } else { 1.0 };
        Reach { scale, ..plain }
    }

    pub fn at(&self, slew: f64, load: f64) -> f64 {
        let x = (slew - self.slews.0) / (self.slews.1 - self.slews.0);
        let y = (load - self.loads.0) / (self.loads.1 - self.loads.0);
        let [[a, b], [c, d]] = self.corners;
        self.scale * ((1.0 - x) * (1.0 - y) * a + (1.0 - x) * y * b + x * (1.0 - y) * c + x * y * d)
    }
}

pub(super) fn screening_runs(setup: &Setup, ports: &Ports, arcs: &[ArcStates]) -> Result<Vec<Run>> {
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let grid = &setup.grids[&arc.output];
        for (state_index, state) in arc.states.iter().enumerate() {
            for (point_index, (i, j)) in screening_points(grid).into_iter().enumerate() {
                let point = Point::at(grid.slews[i], grid.loads[j]);
                runs.extend(setup.pair(ports, &format!("s{index}_{state_index}_{point_index}"), arc, state, point, false)?);
            }
        }
    }
    Ok(runs)
}

/// kept side states and reaches
pub(super) fn slowest(setup: &Setup, arcs: &[ArcStates], values: &BTreeMap<String, f64>, record: &mut Record) -> Result<Vec<Screened>> {
    let mut found = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let grid = &setup.grids[&arc.output];
        let points = screening_points(grid);
        let mut states: [Vec<usize>; 2] = [Vec::new(), Vec::new()];
        let mut reaches = Vec::new();
        let mut far_slews = [(0.0, 0.0); 2];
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
            far_slews[run - 1] = (figures[0][2].1, figures[0][3].1);
            let kept = slowest_states(&figures);
            if arc.states.len() > 1 {
                record.screened.insert(screen_key(arc, rises(arc, run)), kept.iter().map(|at| describe(&arc.states[*at])).collect::<Vec<_>>().join(", "));
            }
            states[run - 1] = kept;
            // screening points 0 to 3 are the grid's corners, 4 its centre
            let (centre_slew, centre_load) = points[4];
            reaches.push(Reach::new(
                (grid.slews[0], grid.slews[grid.slews.len() - 1]),
                (grid.loads[0], grid.loads[grid.loads.len() - 1]),
                [[reach[0], reach[1]], [reach[2], reach[3]]],
                (grid.slews[centre_slew], grid.loads[centre_load], reach[4]),
            ));
        }
        found.push(Screened { states, reach: [reaches[0], reaches[1]], far_slews });
    }
    Ok(found)
}

/// Load where a line through two slews reaches the target, if it rises.
pub fn line_crossing(loads: (f64, f64), slews: (f64, f64), target: f64) -> Option<f64> {
    let slope = (slews.1 - slews.0) / (loads.1 - loads.0);
    if !(slope > 0.0) {
        return None;
    }
    let load = loads.0 + (target - slews.0) / slope;
    (load > 0.0).then_some(load)
}

/// By output, the least load at which any arc's screened slew at the largest input slew reaches
/// max_transition, on the line through the first and the last load.
pub(super) fn max_capacitance_guesses(setup: &Setup, arcs: &[ArcStates], screened: &[Screened]) -> BTreeMap<String, f64> {
    let target = setup.method.max_transition_ns * 1e-9;
    let mut guesses: BTreeMap<String, f64> = BTreeMap::new();
    let mut lost = Vec::new();
    for (arc, found) in arcs.iter().zip(screened).filter(|(arc, _)| matches!(arc.kind, TimingType::Combinational | TimingType::RisingEdge)) {
        let grid = &setup.grids[&arc.output];
        let loads = (grid.loads[0], grid.loads[grid.loads.len() - 1]);
        for slews in found.far_slews {
            match line_crossing(loads, slews, target) {
                Some(load) => {
                    let guess = guesses.entry(arc.output.clone()).or_insert(load);
                    *guess = guess.min(load);
                }
                None => lost.push(arc.output.clone()),
            }
        }
    }
    // an output with a line that never reaches the target gets no guess
    for output in lost {
        guesses.remove(&output);
    }
    guesses
}

pub(super) fn table_runs(setup: &Setup, ports: &Ports, arcs: &[ArcStates], screened: &[Screened]) -> Result<Vec<Run>> {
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
                    point.reach = Some([kept.reach[0].at(*slew, *load), kept.reach[1].at(*slew, *load)]);
                    let pair = setup.pair(ports, &format!("t{index}_{state_index}_{i}_{j}"), arc, &arc.states[state_index], point, false)?;
                    for (run, made) in (1..=2).zip(pair) {
                        if kept.states[run - 1].contains(&state_index) {
                            runs.push(made);
                        }
                    }
                }
            }
        }
    }
    Ok(runs)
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
            // a released output has no edge of its own, and so no waveform
            let released = arc.kind == TimingType::ThreeStateDisable;
            // delay, slew and waveform of the rising and of the falling output
            let mut rise = None;
            let mut fall = None;
            for run in 1..=2 {
                for &state_index in &screened[index].states[run - 1] {
                    let mut rows = Vec::new();
                    for i in 0..grid.slews.len() {
                        let mut row = Vec::new();
                        for j in 0..grid.loads.len() {
                            let tag = format!("t{index}_{state_index}_{i}_{j}");
                            let (delay, slew) = setup.run_edge(values, &tag, arc, run)?;
                            let waveform = if released { Vec::new() } else { setup.run_waveform(values, &tag, arc, run)? };
                            row.push(Edge { delay, slew, waveform });
                        }
                        rows.push(row);
                    }
                    combine(if rises(arc, run) { &mut rise } else { &mut fall }, rows);
                }
            }
            let (Some(rise), Some(fall)) = (rise, fall) else {
                bail!("{} arc from {} to {output} has no side state", setup.name, arc.input);
            };
            let figure = |rows: &[Vec<Edge>], value: fn(&Edge) -> f64| Table {
                slews: grid.slews.clone(),
                loads: grid.loads.clone(),
                values: rows.iter().map(|row| row.iter().map(value).collect()).collect(),
            };
            let transition = |rows: &[Vec<Edge>]| if released { Table::scalar(0.0) } else { figure(rows, |edge| edge.slew) };
            let waveforms = |rows: &[Vec<Edge>]| {
                (!released).then(|| Waveforms {
                    slews: grid.slews.clone(),
                    loads: grid.loads.clone(),
                    times: rows.iter().map(|row| row.iter().map(|edge| edge.waveform.clone()).collect()).collect(),
                })
            };
            timing.push(Timing {
                related_pin: arc.input.clone(),
                timing_sense: arc.sense,
                timing_type: arc.kind,
                cell_rise: figure(&rise, |edge| edge.delay),
                cell_fall: figure(&fall, |edge| edge.delay),
                rise_transition: transition(&rise),
                fall_transition: transition(&fall),
                rise_waveforms: waveforms(&rise),
                fall_waveforms: waveforms(&fall),
            });
        }
        let max_capacitance = *limits.get(output).ok_or_else(|| anyhow::anyhow!("{} pin {output} has no max_capacitance", setup.name))?;
        outputs.push(OutputPin {
            name: output.clone(),
            function: setup.entry.outputs[output].clone(),
            three_state: setup.entry.three_state.get(output).cloned(),
            capacitance: setup.released.get(output).map(|released| released.own),
            max_capacitance,
            timing,
        });
    }
    Ok(outputs)
}

/// one output edge of one run at one point
#[derive(Debug, Clone, PartialEq)]
struct Edge {
    delay: f64,
    slew: f64,
    /// ECSM crossing times, empty for a released output
    waveform: Vec<f64>,
}

/// The largest delay and the largest slew over the side states, and the waveform of the state
/// with the largest delay, whose 50% time is that delay. A later state takes a point only with
/// a larger delay.
fn combine(kept: &mut Option<Vec<Vec<Edge>>>, fresh: Vec<Vec<Edge>>) {
    match kept {
        None => *kept = Some(fresh),
        Some(kept) => {
            for (row, new_row) in kept.iter_mut().zip(fresh) {
                for (edge, new) in row.iter_mut().zip(new_row) {
                    let slew = edge.slew.max(new.slew);
                    if new.delay > edge.delay {
                        *edge = new;
                    }
                    edge.slew = slew;
                }
            }
        }
    }
}

/// The record's name of one output edge of an arc, under which it lists the kept side states
/// of an arc with more than one. An input of an XOR-like output has an arc in each sense.
pub(super) fn screen_key(arc: &ArcStates, rises: bool) -> String {
    format!("{} to {}, {}, output {}", arc.input, arc.output, arc.sense.liberty(), if rises { "rise" } else { "fall" })
}

/// as the record lists a kept side state
pub(super) fn describe(state: &BTreeMap<String, bool>) -> String {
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

    fn edge(delay: f64, slew: f64) -> Edge {
        Edge { delay, slew, waveform: vec![delay - 1.0, delay, delay + slew] }
    }

    #[test]
    fn tables_keep_the_largest_value() {
        let mut kept = None;
        combine(&mut kept, vec![vec![edge(1.0, 9.0), edge(6.0, 4.0)]]);
        combine(&mut kept, vec![vec![edge(4.0, 8.0), edge(2.0, 5.0)]]);
        let kept = kept.unwrap();
        assert_eq!(kept[0].iter().map(|edge| (edge.delay, edge.slew)).collect::<Vec<_>>(), [(4.0, 9.0), (6.0, 5.0)]);
        // each waveform is the slower state's, whose 50% time is the written delay
        assert_eq!(kept[0][0].waveform, [3.0, 4.0, 12.0]);
        assert_eq!(kept[0][1].waveform, [5.0, 6.0, 10.0]);
        // the other order gives the same tables and waveforms
        let mut other = None;
        combine(&mut other, vec![vec![edge(4.0, 8.0), edge(2.0, 5.0)]]);
        combine(&mut other, vec![vec![edge(1.0, 9.0), edge(6.0, 4.0)]]);
        let other = other.unwrap();
        assert_eq!(other[0].iter().map(|edge| (edge.delay, edge.slew)).collect::<Vec<_>>(), [(4.0, 9.0), (6.0, 5.0)]);
        assert_eq!(other[0][0].waveform, [3.0, 4.0, 12.0]);
        assert_eq!(other[0][1].waveform, [5.0, 6.0, 10.0]);
        // an equal delay keeps the first state's waveform
        let mut tied = None;
        combine(&mut tied, vec![vec![Edge { delay: 2.0, slew: 1.0, waveform: vec![1.0] }]]);
        combine(&mut tied, vec![vec![Edge { delay: 2.0, slew: 3.0, waveform: vec![0.5] }]]);
        assert_eq!(tied.unwrap()[0][0], Edge { delay: 2.0, slew: 3.0, waveform: vec![1.0] });
    }

    #[test]
    fn reach_is_bilinear_and_scaled_by_the_centre() {
        // corners 10 and 50 at the first slew, 30 and 90 at the last, all different
        let corners = [[10.0, 50.0], [30.0, 90.0]];
        let plane = Reach::new((1.0, 3.0), (1.0, 5.0), corners, (2.0, 3.0, 45.0));
        assert_eq!(plane.scale, 1.0);
        assert_eq!(plane.at(1.0, 1.0), 10.0);
        assert_eq!(plane.at(3.0, 5.0), 90.0);
        // off the grid in both axes: x = 0.25, y = 0.75
        assert!((plane.at(1.5, 4.0) - (0.75 * 0.25 * 10.0 + 0.75 * 0.75 * 50.0 + 0.25 * 0.25 * 30.0 + 0.25 * 0.75 * 90.0)).abs() < 1e-12);
        // a centre above the plane scales it up, one below does not scale it down
        let bent = Reach::new((1.0, 3.0), (1.0, 5.0), corners, (2.0, 3.0, 90.0));
        assert_eq!(bent.scale, 2.0);
        assert_eq!(bent.at(1.0, 1.0), 20.0);
        let low = Reach::new((1.0, 3.0), (1.0, 5.0), corners, (2.0, 3.0, 30.0));
        assert_eq!(low.scale, 1.0);
    }

    #[test]
    fn line_crossing_of_two_slews() {
        assert_eq!(line_crossing((1.0, 3.0), (10.0, 30.0), 20.0), Some(2.0));
        assert_eq!(line_crossing((1.0, 3.0), (10.0, 30.0), 40.0), Some(4.0));
        assert_eq!(line_crossing((1.0, 3.0), (30.0, 10.0), 20.0), None);
        assert_eq!(line_crossing((1.0, 3.0), (10.0, 10.0), 20.0), None);
        assert_eq!(line_crossing((1.0, 3.0), (100.0, 110.0), 20.0), None);
    }

    #[test]
    fn screening_points_are_corners_and_centre() {
        let grid = Grid { slews: crate::grid::geometric(1.0, 64.0, 7), loads: crate::grid::geometric(1.0, 8.0, 4) };
        assert_eq!(screening_points(&grid), vec![(0, 0), (0, 3), (6, 0), (6, 3), (3, 1)]);
        assert!((grid.slews[6] - 64.0).abs() < 1e-9 && (grid.slews[1] - 2.0).abs() < 1e-12);
    }
}
