use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Serialize;

use crate::cells::{ArcStates, CellEntry, Method, derive_arcs};
use crate::model::{Arc, Cell, InputPin, OutputPin, Sense, Table};
use crate::netlist::Netlist;
use crate::spice::{self, Deck, Load, Run, Source, Supply};

pub const POWER: [&str; 2] = ["VPWR", "VPB"];
pub const GROUND: [&str; 2] = ["VGND", "VNB"];
/// a rough self-load of an output, for run windows only
const SELF_LOAD: f64 = 2e-15;
const SLEW_LOW: f64 = 0.2;
const SLEW_HIGH: f64 = 0.8;
const START: f64 = 20e-12;

#[derive(Debug, Clone, Serialize)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

pub fn geometric(low: f64, high: f64, count: usize) -> Vec<f64> {
    (0..count).map(|at| low * (high / low).powf(at as f64 / (count - 1) as f64)).collect()
}

/// Everything one cell at one corner needs.
pub struct Setup<'a> {
    pub method: &'a Method,
    pub name: String,
    pub entry: &'a CellEntry,
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub library: PathBuf,
    pub devices: PathBuf,
    pub netlist: PathBuf,
    pub template: PathBuf,
    pub folder: PathBuf,
    pub area: f64,
    /// output pin to its grid
    pub grids: BTreeMap<String, Grid>,
}

/// How the cell was characterised, for the build record.
#[derive(Debug, Clone, Default, Serialize)]
pub struct Record {
    pub runs: usize,
    pub processes: usize,
    pub core_seconds: f64,
    pub screened: BTreeMap<String, String>,
    pub max_capacitance_pf: BTreeMap<String, f64>,
}

/// One arc in one side state at one table point.
#[derive(Debug, Clone, Copy)]
struct Point {
    slew: f64,
    load: f64,
}

struct Ports {
    order: Vec<String>,
    inputs: Vec<String>,
    outputs: Vec<String>,
}

impl Setup<'_> {
    fn ports(&self) -> Result<Ports> {
        let netlist = Netlist::read(&self.netlist)?;
        let (subcircuit, order) = netlist.subcircuit().context("no .subckt")?;
        if subcircuit != self.name {
            bail!("{} holds .subckt {subcircuit}, not {}", self.netlist.display(), self.name);
        }
        let outputs: Vec<String> = self.entry.outputs.keys().cloned().collect();
        for output in &outputs {
            if !order.contains(output) {
                bail!("{} has no port {output}", self.name);
            }
        }
        let inputs = order
            .iter()
            .filter(|port| !outputs.contains(port) && !POWER.contains(&port.as_str()) && !GROUND.contains(&port.as_str()))
            .cloned()
            .collect();
        Ok(Ports { order, inputs, outputs })
    }

    fn deck(&self, ports: &Ports, purpose: &str, runs: Vec<Run>) -> Deck {
        let supplies = ports
            .order
            .iter()
            .filter_map(|port| {
                let volts = if POWER.contains(&port.as_str()) {
                    self.vdd
                } else if GROUND.contains(&port.as_str()) {
                    0.0
                } else {
                    return None;
                };
                Some(Supply { name: port.clone(), volts })
            })
            .collect();
        Deck {
            cell: self.name.clone(),
            corner: self.corner.clone(),
            purpose: purpose.into(),
            library: self.library.display().to_string(),
            process: self.process.clone(),
            devices: absolute(&self.devices),
            netlist: absolute(&self.netlist),
            temperature: self.temperature,
            options: self.method.options.clone(),
            supplies,
            inputs: ports.inputs.clone(),
            outputs: ports.outputs.clone(),
            ports: ports.order.join(" "),
            runs,
        }
    }

    /// The output edge's expected length, which sets the window and the maximum step.
    fn edge_estimate(&self, point: Point) -> f64 {
        20e-12 + 2.2 * self.entry.drive_kohm * 1e3 * (point.load + SELF_LOAD) + 0.1 * ramp(point.slew)
    }

    /// Two runs through one arc with the side inputs held, the input rising in the first and
    /// falling in the second. Each starts from its own DC operating point, because a stack node
    /// left by an earlier edge settles through subthreshold current for far longer than a run
    /// window, and the edge after it comes out up to 3% fast.
    fn edge_pair(&self, ports: &Ports, tag: &str, arc: &ArcStates, state: &BTreeMap<String, bool>, point: Point, charge: bool) -> Vec<Run> {
        let length = ramp(point.slew);
        let estimate = self.edge_estimate(point);
        // four estimates leave room for the slower dose corners before the settling check; the
        // pin charge keeps growing while the output settles, so a capacitance run gets eight
        let settle = if charge { 8.0 } else { 4.0 };
        let window = length + 100e-12 + 2.0 * self.entry.inner_delay_ps * 1e-12 + settle * estimate;
        let stop = START + window;
        let max_step = self.method.step_fraction * estimate;
        let half = self.vdd / 2.0;
        let (low, high) = (SLEW_LOW * self.vdd, SLEW_HIGH * self.vdd);
        let input = &arc.input;
        let output = &arc.output;
        let loads: Vec<Load> = ports.outputs.iter().map(|pin| Load { pin: pin.clone(), farads: format!("{:.6e}", point.load) }).collect();
        let slew = |edge: &str| match edge {
            "rise" => format!("trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1"),
            _ => format!("trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1"),
        };
        let (rising_output, falling_output) = match arc.sense {
            Sense::PositiveUnate => ("rise", "fall"),
            Sense::NegativeUnate => ("fall", "rise"),
        };

        let mut runs = Vec::new();
        for (number, input_edge, output_edge, (from, to)) in
            [(1, "rise", rising_output, (0.0, self.vdd)), (2, "fall", falling_output, (self.vdd, 0.0))]
        {
            let mut sources = Vec::new();
            for pin in &ports.inputs {
                let points = if pin == input {
                    vec![(0.0, from), (START, from), (START + length, to), (stop, to)]
                } else {
                    let level = if state.get(pin).copied().unwrap_or(false) { self.vdd } else { 0.0 };
                    vec![(0.0, level), (stop, level)]
                };
                sources.push(Source { pin: pin.clone(), points: spice::pwl(&points) });
            }
            let mut measures = vec![
                format!("{tag}_d{number} trig v({input}) val={half} {input_edge}=1 targ v({output}) val={half} {output_edge}=1"),
                format!("{tag}_s{number} {}", slew(output_edge)),
                format!("{tag}_e{number} find v({output}) at={}", spice::seconds(stop - 0.001 * window)),
            ];
            if charge {
                measures.push(format!("{tag}_q{number} integ i(v{input}) from={} to={}", spice::seconds(START), spice::seconds(stop)));
            }
            let expected = measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
            runs.push(Run {
                name: format!("{tag}_{number}: {input} {input_edge} to {output} at slew {:.4e} s, load {:.4e} F", point.slew, point.load),
                sources,
                loads: loads.clone(),
                print_step: spice::seconds(max_step / 10.0),
                stop: spice::seconds(stop),
                max_step: spice::seconds(max_step),
                measures,
                expected,
            });
        }
        runs
    }

    fn simulate(&self, ports: &Ports, stem: &str, purpose: &str, runs: Vec<Run>, record: &mut Record) -> Result<BTreeMap<String, f64>> {
        let expected: Vec<String> = runs.iter().flat_map(|run| run.expected.clone()).collect();
        record.runs += runs.len();
        let deck = self.deck(ports, purpose, runs);
        let text = spice::render(&self.template, &deck)?;
        let outcome = spice::run(&self.folder, stem, &text, &expected).with_context(|| format!("{} at {}: {purpose}", self.name, self.corner))?;
        record.processes += 1;
        record.core_seconds += outcome.seconds;
        Ok(outcome.values)
    }

    /// Delays and slews of the two runs of one point, checked for settling.
    fn edges(&self, values: &BTreeMap<String, f64>, tag: &str, arc: &ArcStates) -> Result<Edges> {
        let get = |what: &str| values.get(&format!("{tag}_{what}")).copied().with_context(|| format!("no {tag}_{what}"));
        let rising_first = arc.sense == Sense::PositiveUnate;
        let (first_level, second_level) = if rising_first { (self.vdd, 0.0) } else { (0.0, self.vdd) };
        for (what, level) in [("e1", first_level), ("e2", second_level)] {
            let volts = get(what)?;
            if (volts - level).abs() > 0.1 * self.vdd {
                bail!("{tag}: {} ends at {volts:.3} V, not within 10% of {level} V, so the run window is too short", arc.output);
            }
        }
        let (d1, s1, d2, s2) = (get("d1")?, get("s1")?, get("d2")?, get("s2")?);
        for (what, value) in [("s1", s1), ("s2", s2)] {
            if value <= 0.0 {
                bail!("{tag}_{what} is {value}, not a positive slew");
            }
        }
        // the input rises in the first run, so a positive arc gives the output's rise there
        Ok(if rising_first {
            Edges { rise_delay: d1, rise_slew: s1, fall_delay: d2, fall_slew: s2 }
        } else {
            Edges { rise_delay: d2, rise_slew: s2, fall_delay: d1, fall_slew: s1 }
        })
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edges {
    pub rise_delay: f64,
    pub rise_slew: f64,
    pub fall_delay: f64,
    pub fall_slew: f64,
}

fn ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH - SLEW_LOW)
}

fn absolute(path: &Path) -> String {
    std::fs::canonicalize(path).unwrap_or_else(|_| path.to_path_buf()).display().to_string()
}

/// The screening points: the four corners and the centre of the grid.
pub fn screening_points(grid: &Grid) -> Vec<(usize, usize)> {
    let (last_slew, last_load) = (grid.slews.len() - 1, grid.loads.len() - 1);
    vec![(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew / 2, last_load / 2)]
}

/// The states to characterise: the one slowest at every screening point on both edges, or all of them.
/// delays[state][point] holds (rise, fall) output delays.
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

/// Finds where a rising curve first reaches the target, by linear interpolation between ladder points.
pub fn crossing(ladder: &[f64], values: &[f64], target: f64) -> Result<f64> {
    if ladder.len() != values.len() || ladder.len() < 2 {
        bail!("the ladder has {} loads and {} values", ladder.len(), values.len());
    }
    if values[0] >= target {
        bail!("the slew is already {:.4e} s at the lightest load {:.4e} F, above the target {target:.4e} s", values[0], ladder[0]);
    }
    for at in 1..ladder.len() {
        if values[at] >= target {
            let share = (target - values[at - 1]) / (values[at] - values[at - 1]);
            return Ok(ladder[at - 1] + share * (ladder[at] - ladder[at - 1]));
        }
    }
    bail!("the slew stays below {target:.4e} s up to the heaviest load {:.4e} F", ladder[ladder.len() - 1])
}

/// Measures max_capacitance of every output: the load at which its slowest slew reaches max_transition
/// with the longest input slew.
pub fn max_capacitance(setup: &Setup, record: &mut Record) -> Result<BTreeMap<String, f64>> {
    let ports = setup.ports()?;
    let slew = setup.method.slew_max_ns * 1e-9;
    let target = setup.method.max_transition_ns * 1e-9;
    let guess = target / (1.386 * setup.entry.drive_kohm * 1e3);
    let ladder = geometric(guess / 4.0, guess * 4.0, 13);
    let mut arcs = Vec::new();
    for (output, function) in &setup.entry.outputs {
        arcs.extend(derive_arcs(output, function, &ports.inputs)?);
    }
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        for (step, load) in ladder.iter().enumerate() {
            runs.extend(setup.edge_pair(&ports, &format!("m{index}_{step}"), arc, &arc.states[0], Point { slew, load: *load }, false));
        }
    }
    let values = setup.simulate(&ports, "max_capacitance", "max_capacitance search", runs, record)?;
    let mut found = BTreeMap::new();
    for output in &ports.outputs {
        let mut worst = vec![0.0f64; ladder.len()];
        for (index, arc) in arcs.iter().enumerate().filter(|(_, arc)| &arc.output == output) {
            for (step, value) in worst.iter_mut().enumerate() {
                let edges = setup.edges(&values, &format!("m{index}_{step}"), arc)?;
                *value = value.max(edges.rise_slew).max(edges.fall_slew);
            }
        }
        found.insert(output.clone(), crossing(&ladder, &worst, target).with_context(|| format!("{} pin {output}", setup.name))?);
    }
    for (pin, farads) in &found {
        record.max_capacitance_pf.insert(pin.clone(), farads * 1e12);
    }
    Ok(found)
}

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

/// The cell's arcs with their side states, in a fixed order.
pub fn arcs_of(setup: &Setup) -> Result<Vec<ArcStates>> {
    let ports = setup.ports()?;
    let mut arcs = Vec::new();
    for (output, function) in &setup.entry.outputs {
        arcs.extend(derive_arcs(output, function, &ports.inputs)?);
    }
    Ok(arcs)
}

/// Both edges at each (arc, state, slew, load), in one ngspice process.
pub fn measure(setup: &Setup, stem: &str, points: &[(usize, usize, f64, f64)], record: &mut Record) -> Result<Vec<Edges>> {
    let ports = setup.ports()?;
    let arcs = arcs_of(setup)?;
    let mut runs = Vec::new();
    for (at, (arc, state, slew, load)) in points.iter().enumerate() {
        let found = arcs.get(*arc).with_context(|| format!("{} has no arc {arc}", setup.name))?;
        let levels = found.states.get(*state).with_context(|| format!("{} arc {arc} has no state {state}", setup.name))?;
        runs.extend(setup.edge_pair(&ports, &format!("p{at}"), found, levels, Point { slew: *slew, load: *load }, false));
    }
    let values = setup.simulate(&ports, stem, "grid refinement points", runs, record)?;
    points.iter().enumerate().map(|(at, (arc, _, _, _))| setup.edges(&values, &format!("p{at}"), &arcs[*arc])).collect()
}

/// Characterises one cell at one corner: screening, capacitance, max_capacitance and the delay tables.
pub fn characterise(setup: &Setup, record: &mut Record) -> Result<Cell> {
    let ports = setup.ports()?;
    let mut arcs = Vec::new();
    for (output, function) in &setup.entry.outputs {
        if !setup.grids.contains_key(output) {
            bail!("{} pin {output} has no grid", setup.name);
        }
        arcs.extend(derive_arcs(output, function, &ports.inputs)?);
    }
    if arcs.is_empty() {
        bail!("{} has no arc", setup.name);
    }

    // screening and pin capacitance
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        if arc.states.len() < 2 {
            continue;
        }
        let grid = &setup.grids[&arc.output];
        for (state_index, state) in arc.states.iter().enumerate() {
            for (point_index, (i, j)) in screening_points(grid).into_iter().enumerate() {
                let point = Point { slew: grid.slews[i], load: grid.loads[j] };
                runs.extend(setup.edge_pair(&ports, &format!("s{index}_{state_index}_{point_index}"), arc, state, point, false));
            }
        }
    }
    let mut probes = BTreeMap::new();
    for input in &ports.inputs {
        let (index, arc) = arcs.iter().enumerate().find(|(_, arc)| &arc.input == input).with_context(|| format!("{} has no arc from {input}", setup.name))?;
        let point = Point { slew: setup.method.capacitance_slew_ns * 1e-9, load: setup.grids[&arc.output].loads[0] };
        runs.extend(setup.edge_pair(&ports, &format!("c{index}"), arc, &arc.states[0], point, true));
        probes.insert(input.clone(), (index, arc));
    }
    let values = setup.simulate(&ports, "screen", "side-state screening and pin capacitance", runs, record)?;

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
                let edges = setup.edges(&values, &format!("s{index}_{state_index}_{point_index}"), arc)?;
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

    let mut inputs = Vec::new();
    for input in &ports.inputs {
        let (index, _) = probes[input];
        let get = |what: &str| values.get(&format!("c{index}_{what}")).copied().with_context(|| format!("no c{index}_{what}"));
        let (rise, fall) = (get("q1")?.abs() / setup.vdd, get("q2")?.abs() / setup.vdd);
        if !(rise > 0.0 && fall > 0.0) {
            bail!("{} pin {input}: capacitance from charge is not positive", setup.name);
        }
        inputs.push(InputPin { name: input.clone(), rise_capacitance: rise, fall_capacitance: fall });
    }

    // max_capacitance, then the tables on the committed grid
    let limits = max_capacitance(setup, record)?;
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let grid = &setup.grids[&arc.output];
        for &state_index in &chosen[index] {
            for (i, slew) in grid.slews.iter().enumerate() {
                for (j, load) in grid.loads.iter().enumerate() {
                    let point = Point { slew: *slew, load: *load };
                    runs.extend(setup.edge_pair(&ports, &format!("t{index}_{state_index}_{i}_{j}"), arc, &arc.states[state_index], point, false));
                }
            }
        }
    }
    let values = setup.simulate(&ports, "tables", "delay and slew tables", runs, record)?;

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
                        row.push(setup.edges(&values, &format!("t{index}_{state_index}_{i}_{j}"), arc)?);
                    }
                    rows.push(row);
                }
                combine(&mut kept, &rows);
            }
            let [cell_rise, cell_fall, rise_transition, fall_transition] = kept.unwrap();
            let table = |values: Vec<Vec<f64>>| Table { slews: grid.slews.clone(), loads: grid.loads.clone(), values };
            timing.push(Arc {
                related_pin: arc.input.clone(),
                sense: arc.sense,
                cell_rise: table(cell_rise),
                cell_fall: table(cell_fall),
                rise_transition: table(rise_transition),
                fall_transition: table(fall_transition),
            });
        }
        outputs.push(OutputPin {
            name: output.clone(),
            function: setup.entry.outputs[output].clone(),
            max_capacitance: limits[output],
            arcs: timing,
        });
    }
    Ok(Cell { name: setup.name.clone(), area: setup.area, inputs, outputs })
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
    fn crossing_of_a_ladder() {
        let ladder = [1.0, 2.0, 4.0];
        assert_eq!(crossing(&ladder, &[0.5, 1.0, 2.0], 1.5).unwrap(), 3.0);
        assert_eq!(crossing(&ladder, &[0.5, 1.5, 2.0], 1.5).unwrap(), 2.0);
        assert!(crossing(&ladder, &[1.5, 1.6, 2.0], 1.5).is_err());
        assert!(crossing(&ladder, &[0.5, 1.0, 1.4999], 1.5).is_err());
        assert!(crossing(&ladder, &[0.5, 1.0], 1.5).is_err());
    }

    #[test]
    fn each_edge_runs_from_its_own_operating_point() {
        let method = Method {
            options: String::new(),
            step_fraction: 0.01,
            slew_points: 7,
            slew_min_ns: 0.005,
            slew_max_ns: 1.5,
            load_points: 7,
            load_min_pf: 0.0005,
            max_transition_ns: 1.5,
            capacitance_slew_ns: 0.05,
        };
        let entry = CellEntry { outputs: BTreeMap::from([("Y".to_string(), "!((A1&A2) | B1)".to_string())]), drive_kohm: 15.0, inner_delay_ps: 0.0 };
        let setup = Setup {
            method: &method,
            name: "sky130_fd_sc_hd__a21oi_1".into(),
            entry: &entry,
            corner: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temperature: 25.0,
            library: PathBuf::new(),
            devices: PathBuf::new(),
            netlist: PathBuf::new(),
            template: PathBuf::new(),
            folder: PathBuf::new(),
            area: 5.0,
            grids: BTreeMap::new(),
        };
        let inputs: Vec<String> = ["A1", "A2", "B1"].iter().map(|pin| pin.to_string()).collect();
        let ports = Ports { order: inputs.clone(), inputs: inputs.clone(), outputs: vec!["Y".into()] };
        let arc = derive_arcs("Y", "!((A1&A2) | B1)", &inputs).unwrap().into_iter().find(|arc| arc.input == "A2").unwrap();
        let runs = setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point { slew: 60e-12, load: 2e-15 }, true);
        assert_eq!(runs.len(), 2);

        let levels = |run: &Run, pin: &str| -> Vec<f64> {
            let text = &run.sources.iter().find(|source| source.pin == pin).unwrap().points;
            text.split_whitespace().skip(1).step_by(2).map(|word| word.parse().unwrap()).collect()
        };
        // the input turns over once, from the level it holds at the operating point
        assert_eq!(levels(&runs[0], "A2"), [0.0, 0.0, 1.8, 1.8]);
        assert_eq!(levels(&runs[1], "A2"), [1.8, 1.8, 0.0, 0.0]);
        for run in &runs {
            assert_eq!(levels(run, "A1"), [1.8, 1.8]);
            assert_eq!(levels(run, "B1"), [0.0, 0.0]);
        }
        assert_eq!(runs[0].stop, runs[1].stop);
        let plain = setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point { slew: 60e-12, load: 2e-15 }, false);
        let stop = |run: &Run| run.stop.parse::<f64>().unwrap();
        assert!(stop(&plain[0]) < stop(&runs[0]));

        // a negative arc: the rising input gives the falling output
        assert_eq!(runs[0].expected, ["t_d1", "t_s1", "t_e1", "t_q1"]);
        assert_eq!(runs[1].expected, ["t_d2", "t_s2", "t_e2", "t_q2"]);
        assert!(runs[0].measures[0].contains("v(A2) val=0.9 rise=1 targ v(Y) val=0.9 fall=1"), "{}", runs[0].measures[0]);
        assert!(runs[1].measures[0].contains("v(A2) val=0.9 fall=1 targ v(Y) val=0.9 rise=1"), "{}", runs[1].measures[0]);
    }

    #[test]
    fn screening_points_are_corners_and_centre() {
        let grid = Grid { slews: geometric(1.0, 64.0, 7), loads: geometric(1.0, 8.0, 4) };
        assert_eq!(screening_points(&grid), vec![(0, 0), (0, 3), (6, 0), (6, 3), (3, 1)]);
        assert!((grid.slews[6] - 64.0).abs() < 1e-9 && (grid.slews[1] - 2.0).abs() < 1e-12);
    }
}
