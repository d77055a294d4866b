use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::cell::{ArcStates, CellEntry, Method, derive_arcs};
use crate::dose::netlist::Netlist;
use crate::grid::Grid;
use crate::liberty::model::{Cell, TimingSense};
use crate::spice::{self, Deck, End, Load, Run, Source, Supply, number};

pub mod capacitance;
pub mod combinational;

pub const POWER: [&str; 2] = ["VPWR", "VPB"];
pub const GROUND: [&str; 2] = ["VGND", "VNB"];
/// rough, for run windows
const SELF_LOAD: f64 = 2e-15;
const SLEW_LOW: f64 = 0.2;
const SLEW_HIGH: f64 = 0.8;
const START: f64 = 20e-12;

/// one cell at one corner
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

/// for the build record
#[derive(Debug, Clone, Default, Serialize, Deserialize)]
pub struct Record {
    pub runs: usize,
    pub processes: usize,
    pub core_seconds: f64,
    pub screened: BTreeMap<String, String>,
    pub max_capacitance_pf: BTreeMap<String, f64>,
}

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

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edges {
    pub rise_delay: f64,
    pub rise_slew: f64,
    pub fall_delay: f64,
    pub fall_slew: f64,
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
                Some(Supply { name: port.clone(), volts: number(volts) })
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
            temperature: number(self.temperature),
            options: self.method.options.clone(),
            supplies,
            inputs: ports.inputs.clone(),
            outputs: ports.outputs.clone(),
            ports: ports.order.join(" "),
            runs,
        }
    }

    /// expected output edge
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
        let half = number(self.vdd / 2.0);
        let (low, high) = (number(SLEW_LOW * self.vdd), number(SLEW_HIGH * self.vdd));
        let input = &arc.input;
        let output = &arc.output;
        let loads: Vec<Load> = ports.outputs.iter().map(|pin| Load { pin: pin.clone(), farads: number(point.load) }).collect();
        let slew = |edge: &str| match edge {
            "rise" => format!("trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1"),
            _ => format!("trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1"),
        };
        let (rising_output, falling_output) = match arc.sense {
            TimingSense::PositiveUnate => ("rise", "fall"),
            TimingSense::NegativeUnate => ("fall", "rise"),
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
                format!("{tag}_e{number} find v({output}) at={}", spice::number(stop - 0.001 * window)),
            ];
            if charge {
                measures.push(format!("{tag}_q{number} integ i(v{input}) from={} to={}", spice::number(START), spice::number(stop)));
            }
            let expected = measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
            let final_volts = if output_edge == "rise" { self.vdd } else { 0.0 };
            runs.push(Run {
                name: format!("{tag}_{number}: {input} {input_edge} to {output} at slew {:.4e} s, load {:.4e} F", point.slew, point.load),
                sources,
                loads: loads.clone(),
                print_step: spice::number(max_step / 10.0),
                stop: spice::number(stop),
                max_step: spice::number(max_step),
                measures,
                expected,
                end: Some(End { measure: format!("{tag}_e{number}"), pin: output.clone(), window, final_volts, swing: self.vdd }),
            });
        }
        runs
    }

    pub fn clear_folder(&self) -> Result<()> {
        match std::fs::remove_dir_all(&self.folder) {
            Ok(()) => {}
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
            Err(error) => return Err(error).with_context(|| format!("cannot empty {}", self.folder.display())),
        }
        std::fs::create_dir_all(&self.folder).with_context(|| format!("cannot make {}", self.folder.display()))
    }

    fn simulate(&self, ports: &Ports, stem: &str, purpose: &str, runs: Vec<Run>, record: &mut Record) -> Result<BTreeMap<String, f64>> {
        record.runs += runs.len();
        let deck = self.deck(ports, purpose, runs);
        let text = spice::render(&self.template, &deck)?;
        let outcome = spice::run(&self.folder, stem, &text, &deck.runs).with_context(|| purpose.to_string())?;
        record.processes += 1;
        record.core_seconds += outcome.seconds;
        Ok(outcome.values)
    }

    /// settled edges of a point
    fn edges(&self, values: &BTreeMap<String, f64>, tag: &str, arc: &ArcStates) -> Result<Edges> {
        let get = |what: &str| values.get(&format!("{tag}_{what}")).copied().with_context(|| format!("no {tag}_{what}"));
        let rising_first = arc.sense == TimingSense::PositiveUnate;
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

fn ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH - SLEW_LOW)
}

fn absolute(path: &Path) -> String {
    std::fs::canonicalize(path).unwrap_or_else(|_| path.to_path_buf()).display().to_string()
}

/// every arc in a fixed order
pub fn arcs_of(setup: &Setup) -> Result<Vec<ArcStates>> {
    let ports = setup.ports()?;
    let mut arcs = Vec::new();
    for (output, function) in &setup.entry.outputs {
        arcs.extend(derive_arcs(output, function, &ports.inputs)?);
    }
    Ok(arcs)
}

/// points in one process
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

/// one cell at one corner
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
    let mut runs = combinational::screening_runs(setup, &ports, &arcs);
    let (probe_runs, probes) = capacitance::pin_runs(setup, &ports, &arcs)?;
    runs.extend(probe_runs);
    let values = setup.simulate(&ports, "screen", "side-state screening and pin capacitance", runs, record)?;
    let chosen = combinational::slowest(setup, &arcs, &values, record)?;
    let inputs = capacitance::pins(setup, &ports, &probes, &values)?;

    // max_capacitance, then the tables
    let limits = capacitance::max_capacitance(setup, record)?;
    let runs = combinational::table_runs(setup, &ports, &arcs, &chosen);
    let values = setup.simulate(&ports, "tables", "delay and slew tables", runs, record)?;
    let outputs = combinational::outputs(setup, &ports, &arcs, &chosen, &values, &limits)?;
    Ok(Cell { name: setup.name.clone(), area: setup.area, inputs, outputs })
}

#[cfg(test)]
mod tests {
    use super::*;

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
        assert!(runs[0].measures[0].contains("v(A2) val=9e-1 rise=1 targ v(Y) val=9e-1 fall=1"), "{}", runs[0].measures[0]);
        assert!(runs[1].measures[0].contains("v(A2) val=9e-1 fall=1 targ v(Y) val=9e-1 rise=1"), "{}", runs[1].measures[0]);
        // slew thresholds print at seven digits, never as 1.4400000000000002
        assert!(runs[1].measures[1].contains("val=3.6e-1 rise=1 targ v(Y) val=1.44e0 rise=1"), "{}", runs[1].measures[1]);
        assert_eq!(runs[0].end.as_ref().unwrap().final_volts, 0.0);
        assert_eq!(runs[1].end.as_ref().unwrap().final_volts, 1.8);
    }
}
