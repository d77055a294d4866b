use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use crate::cell::{ArcStates, CellEntry, Method, derive_driven_arcs, derive_flop_arcs, derive_three_state_arcs};
use crate::dose::netlist::Netlist;
use crate::grid::Grid;
use crate::liberty::model::{Cell, ECSM_HALF, ECSM_THRESHOLDS, Timing, TimingSense, TimingType, check_waveform};
use crate::spice::{self, Deck, End, Load, Origin, Run, Session, Source, Supply, number};

pub mod capacitance;
pub mod combinational;
pub mod ecsm;
pub mod flip_flop;
pub mod three_state;

pub const POWER: [&str; 2] = ["VPWR", "VPB"];
pub const GROUND: [&str; 2] = ["VGND", "VNB"];
/// rough, for run windows
const SELF_LOAD: f64 = 2e-15;
const SLEW_LOW: f64 = 0.2;
const SLEW_HIGH: f64 = 0.8;
const START: f64 = 20e-12;
/// a table run's window after the ramp: a quiet time and two screened reaches
const QUIET: f64 = 50e-12;
const REACHES: f64 = 2.0;

/// one cell at one corner
#[derive(Clone)]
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
    /// circuit deck template
    pub template: PathBuf,
    /// template of a batch of runs
    pub commands: PathBuf,
    pub folder: PathBuf,
    pub area: f64,
    /// output pin to its grid
    pub grids: BTreeMap<String, Grid>,
    /// three-state output pin to its measured driver-off figures
    pub released: BTreeMap<String, three_state::Released>,
    /// a flop's baseline bounds, which seed its dose corners in the same build
    pub board: Option<&'a flip_flop::Board>,
    /// the specification's arc bound, beyond which side states get timing groups of their own
    pub bound: Bound,
}

/// a share of a value or a time, the looser
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Bound {
    pub percent: f64,
    pub seconds: f64,
}

impl Bound {
    /// how far a value lies from a reference, as a share of the bound around the reference
    pub fn share(self, reference: f64, value: f64) -> f64 {
        (value - reference).abs() / (self.percent / 100.0 * reference.abs()).max(self.seconds)
    }
}

/// for the build record
#[derive(Debug, Clone, Default, Serialize, Deserialize)]
pub struct Record {
    pub runs: usize,
    pub processes: usize,
    pub core_seconds: f64,
    /// every combinational arc with more than one side state
    #[serde(default)]
    pub side_states: Vec<combinational::SideStates>,
    /// ECSM points of the written groups held to their own delay and transition tables, and the
    /// worst as a share of the bound of 0.5% or 0.1 ps
    #[serde(default)]
    pub waveform_points: usize,
    #[serde(default)]
    pub waveform_worst: Option<(f64, String)>,
    pub max_capacitance_pf: BTreeMap<String, f64>,
    /// runs and wall seconds of each batch, by purpose
    #[serde(default)]
    pub batches: Vec<(String, usize, f64)>,
    /// three-state outputs: [rise, fall]
    #[serde(default)]
    pub driver_off_capacitance_pf: BTreeMap<String, [f64; 2]>,
    /// three-state outputs: [driven low, driven high] against the pull resistor
    #[serde(default)]
    pub levels_before_disable_v: BTreeMap<String, [f64; 2]>,
    /// constraint searches whose bracket had to be widened, counted by widening
    #[serde(default)]
    pub widened: usize,
    /// a flop's bounds, by search
    #[serde(default)]
    pub bounds_ps: BTreeMap<String, f64>,
    /// seconds a flop's dose corner waited for its baseline's bounds, left out of core_seconds
    #[serde(default)]
    pub waited_s: f64,
}

#[derive(Debug, Clone, Copy)]
struct Point {
    slew: f64,
    load: f64,
    /// screened time from the input's 50% to the output's far slew threshold, by run
    reach: Option<[f64; 2]>,
    /// every output carries the load, as the max_capacitance search has them; otherwise the
    /// other outputs carry the smallest load of their own grids
    alike: bool,
}

impl Point {
    fn at(slew: f64, load: f64) -> Point {
        Point { slew, load, reach: None, alike: false }
    }
}

struct Ports {
    order: Vec<String>,
    inputs: Vec<String>,
    outputs: Vec<String>,
    /// three-state outputs, each with a hold element in the deck
    holds: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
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
        let holds = self.entry.three_state.keys().cloned().collect();
        Ok(Ports { order, inputs, outputs, holds })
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
            options: self.entry.options.clone().unwrap_or_else(|| self.method.options.clone()),
            supplies,
            inputs: ports.inputs.clone(),
            outputs: ports.outputs.clone(),
            holds: ports.holds.clone(),
            ports: ports.order.join(" "),
            reset: self.entry.reset,
            runs,
        }
    }

    /// The external capacitor for a table load. A pin with its own capacitance has it in every
    /// index_2, as OpenSTA adds it to the net before it looks a table up.
    pub fn deck_load(&self, output: &str, rises: bool, total: f64) -> Result<f64> {
        let Some(released) = self.released.get(output) else { return Ok(total) };
        let own = released.own[if rises { 0 } else { 1 }];
        if !(total > own) {
            bail!(
                "{} pin {output}: the load {:.4e} F lies at or below the pin's own {} capacitance {:.4e} F",
                self.name,
                total,
                if rises { "rise" } else { "fall" },
                own
            );
        }
        Ok(total - own)
    }

    /// Every output's load for a run whose judged output edge rises or falls: the point's load
    /// on the judged output, and on each other output the smallest load of its own grid, or the
    /// point's load where the point loads every output alike. A lightly loaded output beside
    /// the judged one makes it slower (fa_1's SUM with COUT light), so the tables are the
    /// conservative side of a design's other loads.
    fn loads(&self, ports: &Ports, judged: &str, rises: bool, point: Point) -> Result<Vec<Load>> {
        ensure!(ports.outputs.iter().any(|pin| pin == judged), "{}: {judged} is no output", self.name);
        ports
            .outputs
            .iter()
            .map(|pin| {
                let total = if pin == judged || point.alike {
                    point.load
                } else {
                    self.grids.get(pin).and_then(|grid| grid.loads.first().copied()).with_context(|| format!("{} pin {pin} has no grid for its light load", self.name))?
                };
                Ok(Load { pin: pin.clone(), farads: number(self.deck_load(pin, rises, total)?) })
            })
            .collect()
    }

    /// every input's source for a run: the arc's input takes its edge at START, the others hold
    /// their side state
    fn input_sources(&self, ports: &Ports, input: &str, state: &BTreeMap<String, bool>, edge: Option<(f64, f64)>, length: f64, stop: f64) -> Vec<Source> {
        let mut sources = Vec::new();
        for pin in &ports.inputs {
            let points = match edge {
                Some((from, to)) if pin == input => vec![(0.0, from), (START, from), (START + length, to), (stop, to)],
                _ => {
                    let level = if state.get(pin).copied().unwrap_or(false) { self.vdd } else { 0.0 };
                    vec![(0.0, level), (stop, level)]
                }
            };
            sources.push(Source { pin: pin.clone(), points: spice::pwl(&points) });
        }
        sources
    }

    /// expected output edge
    fn edge_estimate(&self, point: Point) -> f64 {
        20e-12 + 2.2 * self.entry.drive_kohm * 1e3 * (point.load + SELF_LOAD) + 0.1 * ramp(point.slew)
    }

    /// Two runs through one arc with the side inputs held, the input rising in the first and
    /// falling in the second. Each starts from its own DC operating point, because a stack node
    /// left by an earlier edge settles through subthreshold current for far longer than a run
    /// window, and the edge after it comes out up to 3% fast.
    fn edge_pair(&self, ports: &Ports, tag: &str, arc: &ArcStates, state: &BTreeMap<String, bool>, point: Point, charge: bool) -> Result<Vec<Run>> {
        let length = ramp(point.slew);
        let estimate = self.edge_estimate(point);
        // four estimates leave room for the slower dose corners before the settling check; the
        // pin charge keeps growing while the output settles, so a capacitance run gets eight
        let settle = if charge { 8.0 } else { 4.0 };
        let planned = length + 100e-12 + 2.0 * self.entry.inner_delay_ps * 1e-12 + settle * estimate;
        let max_step = self.method.step_fraction * estimate;
        let half = number(self.vdd / 2.0);
        let (low, high) = (number(SLEW_LOW * self.vdd), number(SLEW_HIGH * self.vdd));
        let input = &arc.input;
        let output = &arc.output;
        let slew = |edge: &str| match edge {
            "rise" => format!("trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1"),
            _ => format!("trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1"),
        };
        let (rising_output, falling_output) = match arc.sense {
            TimingSense::PositiveUnate => ("rise", "fall"),
            TimingSense::NegativeUnate => ("fall", "rise"),
            TimingSense::NonUnate => bail!("{}: a combinational arc from {input} has no sense", self.name),
        };

        let mut runs = Vec::new();
        for (number, input_edge, output_edge, (from, to)) in
            [(1, "rise", rising_output, (0.0, self.vdd)), (2, "fall", falling_output, (self.vdd, 0.0))]
        {
            // a screened point ends two reaches after the ramp, or as planned if that is sooner
            let window = match point.reach {
                Some(reach) => planned.min(length + QUIET + REACHES * reach[number - 1].max(0.0)),
                None => planned,
            };
            let stop = START + window;
            let mut sources = self.input_sources(ports, input, state, Some((from, to)), length, stop);
            sources.extend(three_state::open_holds(ports, None, stop));
            let trig = format!("trig v({input}) val={half} {input_edge}=1");
            let mut measures = vec![
                format!("{tag}_d{number} {trig} targ v({output}) val={half} {output_edge}=1"),
                format!("{tag}_s{number} {}", slew(output_edge)),
                format!("{tag}_e{number} find v({output}) at={}", spice::number(stop - 0.001 * window)),
            ];
            if charge {
                measures.push(format!("{tag}_q{number} integ i(v{input}) from={} to={}", spice::number(START), spice::number(stop)));
            } else {
                measures.extend(self.threshold_measures(&|what: &str| format!("{tag}_{what}{number}"), &trig, output, output_edge == "rise", None));
            }
            let expected = measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
            let final_volts = if output_edge == "rise" { self.vdd } else { 0.0 };
            runs.push(Run {
                name: format!("{tag}_{number}: {input} {input_edge} to {output} at slew {:.4e} s, load {:.4e} F", point.slew, point.load),
                sources,
                loads: self.loads(ports, output, output_edge == "rise", point)?,
                print_step: spice::number(max_step / 10.0),
                stop: spice::number(stop),
                max_step: spice::number(max_step),
                measures,
                expected,
                optional: Vec::new(),
                origin: Some(Origin { half: START + length / 2.0, start: START }),
                end: Some(End { measure: format!("{tag}_e{number}"), pin: output.clone(), window, final_volts, swing: self.vdd }),
            });
        }
        Ok(runs)
    }

    /// Measures of the output's crossings of every ECSM threshold but 50%, which is the delay
    /// measure d. Each shares the delay's trigger, so its time runs from the input's 50% point,
    /// and a target searched from `from` on skips the edges of a run's history.
    fn threshold_measures(&self, name: &dyn Fn(&str) -> String, trig: &str, output: &str, rises: bool, from: Option<f64>) -> Vec<String> {
        let edge = if rises { "rise" } else { "fall" };
        let delay = from.map(|time| format!(" td={}", number(time))).unwrap_or_default();
        ECSM_THRESHOLDS
            .iter()
            .enumerate()
            .filter(|(at, _)| *at != ECSM_HALF)
            .map(|(at, share)| {
                let volts = if rises { share * self.vdd } else { (1.0 - share) * self.vdd };
                format!("{} {trig} targ v({output}) val={}{delay} {edge}=1", name(&format!("w{}", at + 1)), number(volts))
            })
            .collect()
    }

    /// The ECSM waveform of one run, in seconds from the input's 50% point: the delay at 50% and
    /// the threshold measures elsewhere. A crossing that did not trigger, or one out of order,
    /// fails the table.
    fn run_waveform(&self, values: &BTreeMap<String, f64>, tag: &str, arc: &ArcStates, run: usize) -> Result<Vec<f64>> {
        let times = (0..ECSM_THRESHOLDS.len())
            .map(|at| {
                let name = if at == ECSM_HALF { format!("{tag}_d{run}") } else { format!("{tag}_w{}{run}", at + 1) };
                values.get(&name).copied().with_context(|| format!("no {name}: {} did not cross {} of its swing", arc.output, ECSM_THRESHOLDS[at]))
            })
            .collect::<Result<Vec<f64>>>()?;
        check_waveform(&format!("{tag}, {} run {run}", arc.output), &times)?;
        Ok(times)
    }

    /// the two runs of a point, by the arc's kind
    fn pair(&self, ports: &Ports, tag: &str, arc: &ArcStates, state: &BTreeMap<String, bool>, point: Point, charge: bool) -> Result<Vec<Run>> {
        match arc.kind {
            TimingType::Combinational => self.edge_pair(ports, tag, arc, state, point, charge),
            TimingType::ThreeStateEnable | TimingType::ThreeStateDisable if !charge => three_state::pair(self, ports, tag, arc, point),
            TimingType::RisingEdge if !charge => flip_flop::pair(self, ports, tag, arc, point),
            kind => bail!("{}: no runs for a {} arc from {}", self.name, kind.liberty(), arc.input),
        }
    }

    pub fn clear_folder(&self) -> Result<()> {
        match std::fs::remove_dir_all(&self.folder) {
            Ok(()) => {}
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
            Err(error) => return Err(error).with_context(|| format!("cannot empty {}", self.folder.display())),
        }
        std::fs::create_dir_all(&self.folder).with_context(|| format!("cannot make {}", self.folder.display()))
    }

    /// loads the circuit once
    fn open(&self, ports: &Ports, stem: &str, purpose: &str, record: &mut Record) -> Result<Session> {
        let deck = self.deck(ports, purpose, Vec::new());
        let text = spice::render(&self.template, &deck)?;
        record.processes += 1;
        Session::start(&self.folder, stem, &text).with_context(|| format!("{} at {}: {purpose}", self.name, self.corner))
    }

    fn close(&self, session: Session, record: &mut Record) -> Result<()> {
        record.core_seconds += session.finish().with_context(|| format!("{} at {}", self.name, self.corner))?;
        Ok(())
    }

    fn simulate(&self, session: &mut Session, ports: &Ports, purpose: &str, runs: Vec<Run>, record: &mut Record) -> Result<BTreeMap<String, f64>> {
        record.runs += runs.len();
        let count = runs.len();
        let deck = self.deck(ports, purpose, runs);
        let text = spice::render(&self.commands, &deck)?;
        let started = std::time::Instant::now();
        let values = session.batch(&text, &deck.runs).with_context(|| format!("{} at {}: {purpose}", self.name, self.corner))?;
        record.batches.push((purpose.to_string(), count, started.elapsed().as_secs_f64()));
        Ok(values)
    }

    /// delay and slew of one run, settled
    fn run_edge(&self, values: &BTreeMap<String, f64>, tag: &str, arc: &ArcStates, run: usize) -> Result<(f64, f64)> {
        let get = |what: &str| values.get(&format!("{tag}_{what}{run}")).copied().with_context(|| format!("no {tag}_{what}{run}"));
        // a released output has no slew of its own
        if arc.kind == TimingType::ThreeStateDisable {
            return Ok((get("d")?, 0.0));
        }
        let level = if rises(arc, run) { self.vdd } else { 0.0 };
        // a flop's edge before the judged one stores the other level
        if let Some(before) = values.get(&format!("{tag}_b{run}")) {
            flip_flop::prepared(*before, level, self.vdd).and_then(|()| flip_flop::stores(get("e")?, level, self.vdd)).with_context(|| format!("{tag}, {}", arc.output))?;
        }
        let volts = get("e")?;
        if (volts - level).abs() > 0.1 * self.vdd {
            bail!("{tag}: {} ends at {volts:.3} V, not within 10% of {level} V, so the run window is too short", arc.output);
        }
        let (delay, slew) = (get("d")?, get("s")?);
        if slew <= 0.0 {
            bail!("{tag}_s{run} is {slew}, not a positive slew");
        }
        Ok((delay, slew))
    }

    /// settled edges of a point
    fn edges(&self, values: &BTreeMap<String, f64>, tag: &str, arc: &ArcStates) -> Result<Edges> {
        let first = self.run_edge(values, tag, arc, 1)?;
        let second = self.run_edge(values, tag, arc, 2)?;
        let (rise, fall) = if rises(arc, 1) { (first, second) } else { (second, first) };
        Ok(Edges { rise_delay: rise.0, rise_slew: rise.1, fall_delay: fall.0, fall_slew: fall.1 })
    }
}

/// Run 1 of a point raises the input and run 2 lowers it, so a positive arc's output rises in run 1.
pub fn output_rises(sense: TimingSense, run: usize) -> bool {
    (run == 1) == (sense == TimingSense::PositiveUnate)
}

/// A three-state arc's input takes the same edge in both runs, and its output rises in run 1
/// (Z to 1 on enable, 0 to Z on disable).
pub fn rises(arc: &ArcStates, run: usize) -> bool {
    match arc.kind {
        TimingType::Combinational => output_rises(arc.sense, run),
        _ => run == 1,
    }
}

fn ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH - SLEW_LOW)
}

fn absolute(path: &Path) -> String {
    std::fs::canonicalize(path).unwrap_or_else(|_| path.to_path_buf()).display().to_string()
}

/// combinational arcs of every output, then each three-state output's enable and disable arcs;
/// a flop's outputs have their clock's rising_edge arc
fn derive_all(entry: &CellEntry, inputs: &[String]) -> Result<Vec<ArcStates>> {
    let mut arcs = Vec::new();
    if let Some(ff) = &entry.ff {
        for (output, function) in &entry.outputs {
            arcs.extend(derive_flop_arcs(output, function, ff, &entry.nextstate_type, inputs)?);
        }
        return Ok(arcs);
    }
    for (output, function) in &entry.outputs {
        let condition = entry.three_state.get(output).map(String::as_str);
        arcs.extend(derive_driven_arcs(output, function, condition, inputs)?);
        if let Some(condition) = condition {
            arcs.extend(derive_three_state_arcs(output, function, condition, inputs)?);
        }
    }
    Ok(arcs)
}

/// every arc in a fixed order
pub fn arcs_of(setup: &Setup) -> Result<Vec<ArcStates>> {
    derive_all(setup.entry, &setup.ports()?.inputs)
}

/// A point's edges and each edge's ECSM threshold times, which a released output does not have.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Measured {
    pub edges: Edges,
    pub rise_waveform: Vec<f64>,
    pub fall_waveform: Vec<f64>,
}

/// points in one process
pub fn measure(setup: &Setup, stem: &str, points: &[(usize, usize, f64, f64)], record: &mut Record) -> Result<Vec<Measured>> {
    let ports = setup.ports()?;
    let arcs = arcs_of(setup)?;
    let mut session = setup.open(&ports, stem, "grid refinement points", record)?;
    let setup = &three_state::release(setup, &ports, &arcs, &mut session, record)?;
    let mut runs = Vec::new();
    for (at, (arc, state, slew, load)) in points.iter().enumerate() {
        let found = arcs.get(*arc).with_context(|| format!("{} has no arc {arc}", setup.name))?;
        let levels = found.states.get(*state).with_context(|| format!("{} arc {arc} has no state {state}", setup.name))?;
        runs.extend(setup.pair(&ports, &format!("p{at}"), found, levels, Point::at(*slew, *load), false)?);
    }
    let values = setup.simulate(&mut session, &ports, "grid refinement points", runs, record)?;
    setup.close(session, record)?;
    points
        .iter()
        .enumerate()
        .map(|(at, (index, _, _, _))| {
            let (tag, arc) = (format!("p{at}"), &arcs[*index]);
            let edges = setup.edges(&values, &tag, arc)?;
            let mut waveforms = [Vec::new(), Vec::new()];
            if arc.kind != TimingType::ThreeStateDisable {
                for run in 1..=2 {
                    waveforms[if rises(arc, run) { 0 } else { 1 }] = setup.run_waveform(&values, &tag, arc, run)?;
                }
            }
            let [rise_waveform, fall_waveform] = waveforms;
            Ok(Measured { edges, rise_waveform, fall_waveform })
        })
        .collect()
}

/// a flop's written constraint tables against second runs at one point each
pub fn constraint_second_runs(setup: &Setup, written: &[(flip_flop::TableKind, crate::liberty::model::Table)], load: f64, margin: &dyn Fn(f64) -> f64, record: &mut Record) -> Result<Vec<flip_flop::Second>> {
    let ports = setup.ports()?;
    let arcs = arcs_of(setup)?;
    let arc = arcs.iter().find(|arc| arc.kind == TimingType::RisingEdge).with_context(|| format!("{} has no rising_edge arc", setup.name))?;
    let mut session = setup.open(&ports, "second", "constraint second runs", record)?;
    let found = flip_flop::second_runs(setup, &ports, arc, &mut session, record, written, load, margin)?;
    setup.close(session, record)?;
    Ok(found)
}

/// The bounds of a flop's constraint points, found by bisection at the first load of its output's
/// grid with the master latch's phases given, each point's in the order of its side states.
pub fn constraint_bounds(setup: &Setup, requests: &[flip_flop::Request], phases: flip_flop::Phases, record: &mut Record) -> Result<Vec<Vec<f64>>> {
    let ports = setup.ports()?;
    let arcs = arcs_of(setup)?;
    let arc = arcs.iter().find(|arc| arc.kind == TimingType::RisingEdge).with_context(|| format!("{} has no rising_edge arc", setup.name))?;
    let mut session = setup.open(&ports, "points", "constraint points", record)?;
    let found = flip_flop::search(setup, &ports, arc, &mut session, record, requests, None, phases)?;
    setup.close(session, record)?;
    Ok(found)
}

/// max_capacitance alone, for starting grids
pub fn max_capacitance(setup: &Setup, record: &mut Record) -> Result<BTreeMap<String, f64>> {
    let ports = setup.ports()?;
    let arcs = arcs_of(setup)?;
    let mut session = setup.open(&ports, "max_capacitance", "max_capacitance search", record)?;
    let setup = &three_state::release(setup, &ports, &arcs, &mut session, record)?;
    let found = capacitance::max_capacitance(setup, &ports, &mut session, record, &arcs, &BTreeMap::new())?;
    setup.close(session, record)?;
    Ok(found)
}

/// one cell at one corner
pub fn characterise(setup: &Setup, record: &mut Record) -> Result<Cell> {
    let ports = setup.ports()?;
    for output in setup.entry.outputs.keys() {
        if !setup.grids.contains_key(output) {
            bail!("{} pin {output} has no grid", setup.name);
        }
    }
    let arcs = derive_all(setup.entry, &ports.inputs)?;
    if arcs.is_empty() {
        bail!("{} has no arc", setup.name);
    }
    if setup.entry.ff.is_some() {
        let result = characterise_flop(setup, &ports, &arcs, record);
        if setup.corner == flip_flop::BASELINE
            && let Some(board) = setup.board
        {
            board.publish(&setup.name, result.as_ref().map(|(_, bounds)| bounds.clone()).map_err(|error| format!("{error:#}")));
        }
        return result.map(|(cell, _)| cell);
    }

    // one process, the models loaded once
    let mut session = setup.open(&ports, "cell", "screening, pin capacitance, max_capacitance and tables", record)?;

    // driver-off capacitance and the levels before a disable edge, which the loads of every later run need
    let setup = &three_state::release(setup, &ports, &arcs, &mut session, record)?;

    // screening and pin capacitance
    let mut runs = combinational::screening_runs(setup, &ports, &arcs)?;
    let (probe_runs, probes) = capacitance::pin_runs(setup, &ports, &arcs)?;
    runs.extend(probe_runs);
    let values = setup.simulate(&mut session, &ports, "side-state screening and pin capacitance", runs, record)?;
    let screened = combinational::screen(setup, &arcs, &values)?;
    let inputs = capacitance::pins(setup, &ports, &probes, &values)?;

    // max_capacitance, then the tables
    let guesses = combinational::max_capacitance_guesses(setup, &arcs, &screened);
    let limits = capacitance::max_capacitance(setup, &ports, &mut session, record, &arcs, &guesses)?;
    let runs = combinational::table_runs(setup, &ports, &arcs, &screened)?;
    let values = setup.simulate(&mut session, &ports, "delay and slew tables", runs, record)?;
    setup.close(session, record)?;
    let outputs = combinational::outputs(setup, &ports, &arcs, &values, &limits, record)?;
    let cell = Cell { name: setup.name.clone(), area: setup.area, inputs, outputs, sequential: None };
    hold_waveforms(&cell, record)?;
    Ok(cell)
}

/// Every written group's waveforms against its own delay and transition tables, at every point.
/// A miss fails the cell's job.
pub fn hold_waveforms(cell: &Cell, record: &mut Record) -> Result<()> {
    for pin in &cell.outputs {
        hold_group_waveforms(&cell.name, &pin.name, &pin.timing, record)?;
    }
    Ok(())
}

fn hold_group_waveforms(cell: &str, pin: &str, groups: &[Timing], record: &mut Record) -> Result<()> {
    for timing in groups {
        let group = match &timing.condition {
            Some(condition) => format!("when {}", condition.when),
            None => "unconditional".into(),
        };
        let place = format!("{cell} {} to {pin}, {} {}, {group}", timing.related_pin, timing.timing_type.liberty(), timing.timing_sense.liberty());
        let found = timing.agreement(&place)?;
        record.waveform_points += found.points;
        if found.points > 0 && record.waveform_worst.as_ref().is_none_or(|(worst, _)| found.worst > *worst) {
            record.waveform_worst = Some((found.worst, found.place));
        }
    }
    Ok(())
}

/// the new timing groups of one arc of a cell, every sense and state, in the order of the pin
#[derive(Debug, Clone, PartialEq)]
pub struct ArcGroups {
    pub input: String,
    pub output: String,
    pub timing: Vec<Timing>,
}

/// The named arcs of a combinational cell, each given as (input, output): their side-state
/// screening and their table runs, as `characterise` runs them, and no pin capacitance or
/// max_capacitance search.
pub fn characterise_arcs(setup: &Setup, named: &[(String, String)], record: &mut Record) -> Result<Vec<ArcGroups>> {
    ensure!(setup.entry.ff.is_none(), "{} is a flop, and only a combinational cell's arcs are characterised alone", setup.name);
    ensure!(setup.entry.three_state.is_empty(), "{} has a three-state output, and only a combinational cell's arcs are characterised alone", setup.name);
    let ports = setup.ports()?;
    for output in setup.entry.outputs.keys() {
        if !setup.grids.contains_key(output) {
            bail!("{} pin {output} has no grid", setup.name);
        }
    }
    let every = derive_all(setup.entry, &ports.inputs)?;
    for (input, output) in named {
        if !every.iter().any(|arc| &arc.input == input && &arc.output == output) {
            let known: Vec<String> = every.iter().map(|arc| format!("{}/{}", arc.input, arc.output)).collect::<BTreeSet<_>>().into_iter().collect();
            bail!("{} has no arc from {input} to {output}; its arcs are {}", setup.name, known.join(", "));
        }
    }
    // the full build's order, so each arc's senses stay together
    let arcs: Vec<ArcStates> = every.into_iter().filter(|arc| named.iter().any(|(input, output)| &arc.input == input && &arc.output == output)).collect();

    let mut session = setup.open(&ports, "cell", "screening and tables of single arcs", record)?;
    let runs = combinational::screening_runs(setup, &ports, &arcs)?;
    let values = setup.simulate(&mut session, &ports, "side-state screening", runs, record)?;
    let screened = combinational::screen(setup, &arcs, &values)?;
    let runs = combinational::table_runs(setup, &ports, &arcs, &screened)?;
    let values = setup.simulate(&mut session, &ports, "delay and slew tables", runs, record)?;
    setup.close(session, record)?;

    let mut found: Vec<ArcGroups> = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let timing = combinational::groups(setup, index, arc, &values, record)?;
        hold_group_waveforms(&setup.name, &arc.output, &timing, record)?;
        match found.last_mut() {
            Some(last) if last.input == arc.input && last.output == arc.output => last.timing.extend(timing),
            _ => found.push(ArcGroups { input: arc.input.clone(), output: arc.output.clone(), timing }),
        }
    }
    Ok(found)
}

/// A flop at one corner: screening, pin capacitance, max_capacitance and clock to Q tables as for
/// a combinational cell, then the constraint searches, which a dose corner starts from the
/// baseline's bounds where this build runs it.
fn characterise_flop(setup: &Setup, ports: &Ports, arcs: &[ArcStates], record: &mut Record) -> Result<(Cell, BTreeMap<String, f64>)> {
    let mut session = setup.open(ports, "cell", "screening, pin capacitance, max_capacitance, tables and constraints", record)?;
    let mut runs = combinational::screening_runs(setup, ports, arcs)?;
    let (probe_runs, probes) = capacitance::pin_runs(setup, ports, arcs)?;
    runs.extend(probe_runs);
    let values = setup.simulate(&mut session, ports, "side-state screening and pin capacitance", runs, record)?;
    let screened = combinational::screen(setup, arcs, &values)?;
    let inputs = capacitance::pins(setup, ports, &probes, &values)?;

    let guesses = combinational::max_capacitance_guesses(setup, arcs, &screened);
    let limits = capacitance::max_capacitance(setup, ports, &mut session, record, arcs, &guesses)?;
    let runs = combinational::table_runs(setup, ports, arcs, &screened)?;
    let values = setup.simulate(&mut session, ports, "clock to Q tables", runs, record)?;
    let outputs = combinational::outputs(setup, ports, arcs, &values, &limits, record)?;

    // the wait for the baseline is no work of this job
    let waiting = std::time::Instant::now();
    let seeds = match (setup.corner == flip_flop::BASELINE, setup.board) {
        (false, Some(board)) => board.wait(&setup.name)?,
        _ => None,
    };
    let waited = waiting.elapsed().as_secs_f64();
    let arc = arcs.iter().find(|arc| arc.kind == TimingType::RisingEdge).with_context(|| format!("{} has no rising_edge arc", setup.name))?;
    let found = flip_flop::constraints(setup, ports, arc, &mut session, record, seeds.as_ref())?;
    setup.close(session, record)?;
    record.core_seconds -= waited;
    record.waited_s = waited;
    record.bounds_ps = found.bounds.iter().map(|(key, bound)| (key.clone(), bound * 1e12)).collect();
    let sequential = flip_flop::sequential(setup, &found)?;
    let cell = Cell { name: setup.name.clone(), area: setup.area, inputs, outputs, sequential: Some(sequential) };
    hold_waveforms(&cell, record)?;
    Ok((cell, found.bounds))
}

#[cfg(test)]
pub(crate) mod fixture {
    use super::*;

    pub fn method() -> Method {
        Method {
            options: String::new(),
            step_fraction: 0.01,
            slew_points: 7,
            slew_min_ns: 0.005,
            slew_max_ns: 1.5,
            load_points: 7,
            load_min_pf: 0.0005,
            max_transition_ns: 1.5,
            capacitance_slew_ns: 0.05,
        }
    }

    pub fn setup<'a>(method: &'a Method, entry: &'a CellEntry, name: &str) -> Setup<'a> {
        Setup {
            method,
            name: name.into(),
            entry,
            corner: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temperature: 25.0,
            library: PathBuf::new(),
            devices: PathBuf::new(),
            netlist: PathBuf::new(),
            template: PathBuf::new(),
            commands: PathBuf::from("decks/runs.cmd"),
            folder: PathBuf::new(),
            area: 5.0,
            grids: BTreeMap::new(),
            released: BTreeMap::new(),
            board: None,
            bound: Bound { percent: 5.0, seconds: 2e-12 },
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter_entry() -> CellEntry {
        CellEntry { outputs: BTreeMap::from([("Y".to_string(), "!A".to_string())]), drive_kohm: 8.0, inner_delay_ps: 0.0, three_state: BTreeMap::new(), pull_kohm: None, ff: None, nextstate_type: BTreeMap::new(), options: None, reset: false }
    }

    #[test]
    fn table_runs_measure_every_ecsm_threshold() {
        let method = fixture::method();
        let entry = inverter_entry();
        let setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__inv_1");
        let ports = Ports { order: vec!["A".into()], inputs: vec!["A".into()], outputs: vec!["Y".into()], holds: vec![] };
        let arc = crate::cell::derive_arcs("Y", "!A", &["A".to_string()]).unwrap().remove(0);
        let runs = setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point::at(60e-12, 2e-15), false).unwrap();
        // the rising input gives the falling output: 10% of its swing lies at 1.62 V
        let names: Vec<&str> = runs[0].expected.iter().map(String::as_str).collect();
        assert_eq!(names, ["t_d1", "t_s1", "t_e1", "t_w11", "t_w21", "t_w31", "t_w41", "t_w61", "t_w71", "t_w81", "t_w91"]);
        assert!(runs[0].measures[3].ends_with("t_w11 trig v(A) val=9e-1 rise=1 targ v(Y) val=1.62e0 fall=1"), "{}", runs[0].measures[3]);
        assert!(runs[0].measures[10].contains("targ v(Y) val=1.8e-1 fall=1"), "{}", runs[0].measures[10]);
        assert!(runs[1].measures[3].ends_with("t_w12 trig v(A) val=9e-1 fall=1 targ v(Y) val=1.8e-1 rise=1"), "{}", runs[1].measures[3]);
        // the waveform runs from the input's 50% point, at the middle of the ramp after START
        let origin = runs[0].origin.unwrap();
        assert_eq!(origin.start, START);
        assert!((origin.half - (START + 50e-12)).abs() < 1e-24);
        // a charge run measures no threshold
        let charged = setup.edge_pair(&ports, "q", &arc, &arc.states[0], Point::at(60e-12, 2e-15), true).unwrap();
        assert!(!charged[0].expected.iter().any(|name| name.contains("_w")));
    }

    #[test]
    fn a_waveform_reads_with_the_delay_at_its_half() {
        let method = fixture::method();
        let entry = inverter_entry();
        let setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__inv_1");
        let arc = crate::cell::derive_arcs("Y", "!A", &["A".to_string()]).unwrap().remove(0);
        let mut values: BTreeMap<String, f64> = (1..=9).filter(|k| *k != 5).map(|k| (format!("t_w{k}1"), k as f64 * 1e-12)).collect();
        values.insert("t_d1".into(), 5e-12);
        let times = setup.run_waveform(&values, "t", &arc, 1).unwrap();
        assert_eq!(times, (1..=9).map(|k| k as f64 * 1e-12).collect::<Vec<_>>());
        // a delay that is not the middle crossing, a crossing that did not trigger, one of another run
        let mut late = values.clone();
        late.insert("t_d1".into(), 6.5e-12);
        assert!(format!("{:#}", setup.run_waveform(&late, "t", &arc, 1).unwrap_err()).contains("not after it crosses 0.5"));
        let mut lost = values.clone();
        lost.remove("t_w91");
        assert!(format!("{:#}", setup.run_waveform(&lost, "t", &arc, 1).unwrap_err()).contains("did not cross 0.9"));
        assert!(setup.run_waveform(&values, "t", &arc, 2).is_err());
    }

    #[test]
    fn each_edge_runs_from_its_own_operating_point() {
        let method = fixture::method();
        let entry = CellEntry { outputs: BTreeMap::from([("Y".to_string(), "!((A1&A2) | B1)".to_string())]), drive_kohm: 15.0, inner_delay_ps: 0.0, three_state: BTreeMap::new(), pull_kohm: None, ff: None, nextstate_type: BTreeMap::new(), options: None, reset: false };
        let setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__a21oi_1");
        let inputs: Vec<String> = ["A1", "A2", "B1"].iter().map(|pin| pin.to_string()).collect();
        let ports = Ports { order: inputs.clone(), inputs: inputs.clone(), outputs: vec!["Y".into()], holds: vec![] };
        let arc = crate::cell::derive_arcs("Y", "!((A1&A2) | B1)", &inputs).unwrap().into_iter().find(|arc| arc.input == "A2").unwrap();
        let runs = setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point::at(60e-12, 2e-15), true).unwrap();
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
        let plain = setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point::at(60e-12, 2e-15), false).unwrap();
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

    #[test]
    fn the_other_output_carries_its_smallest_load() {
        let method = fixture::method();
        let outputs = BTreeMap::from([("COUT".to_string(), "(A&B) | (A&CIN) | (B&CIN)".to_string()), ("SUM".to_string(), "A ^ B ^ CIN".to_string())]);
        let entry = CellEntry { outputs, drive_kohm: 10.0, inner_delay_ps: 0.0, three_state: BTreeMap::new(), pull_kohm: None, ff: None, nextstate_type: BTreeMap::new(), options: None, reset: false };
        let mut setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__fa_1");
        let grid = |first: f64| crate::grid::Grid { slews: vec![10e-12, 1.5e-9], loads: vec![first, 100e-15] };
        setup.grids = BTreeMap::from([("COUT".to_string(), grid(0.7e-15)), ("SUM".to_string(), grid(0.5e-15))]);
        let inputs: Vec<String> = ["A", "B", "CIN"].iter().map(|pin| pin.to_string()).collect();
        let ports = Ports { order: inputs.clone(), inputs: inputs.clone(), outputs: vec!["COUT".into(), "SUM".into()], holds: vec![] };
        let arc = crate::cell::derive_arcs("SUM", "A ^ B ^ CIN", &inputs).unwrap().remove(0);
        let farads = |runs: &[Run], pin: &str| -> f64 { runs[0].loads.iter().find(|load| load.pin == pin).unwrap().farads.parse().unwrap() };
        // a table run of SUM at 21.5 fF leaves COUT at its own first load, in both outputs' order
        let runs = setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point::at(86.6e-12, 21.5e-15), false).unwrap();
        assert_eq!((farads(&runs, "SUM"), farads(&runs, "COUT")), (21.5e-15, 0.7e-15));
        assert_eq!(farads(&runs[1..], "COUT"), 0.7e-15);
        let carry = crate::cell::derive_arcs("COUT", "(A&B) | (A&CIN) | (B&CIN)", &inputs).unwrap().remove(0);
        let runs = setup.edge_pair(&ports, "t", &carry, &carry.states[0], Point::at(86.6e-12, 21.5e-15), false).unwrap();
        assert_eq!((farads(&runs, "COUT"), farads(&runs, "SUM")), (21.5e-15, 0.5e-15));
        // the max_capacitance search loads both alike
        let alike = Point { alike: true, ..Point::at(1.5e-9, 40e-15) };
        let runs = setup.edge_pair(&ports, "m", &arc, &arc.states[0], alike, false).unwrap();
        assert_eq!((farads(&runs, "SUM"), farads(&runs, "COUT")), (40e-15, 40e-15));
        // an other output without a grid fails
        setup.grids.remove("COUT");
        let error = format!("{:#}", setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point::at(86.6e-12, 21.5e-15), false).unwrap_err());
        assert!(error.contains("COUT has no grid"), "{error}");
    }

    #[test]
    fn a_reset_cell_rebuilds_its_circuit_before_each_run() {
        let method = fixture::method();
        let mut entry = inverter_entry();
        let ports = Ports { order: vec!["A".into()], inputs: vec!["A".into()], outputs: vec!["Y".into()], holds: vec![] };
        let arc = crate::cell::derive_arcs("Y", "!A", &["A".to_string()]).unwrap().remove(0);
        let commands = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/runs.cmd");
        let mut rendered = Vec::new();
        for reset in [false, true] {
            entry.reset = reset;
            let mut setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__inv_1");
            setup.grids = BTreeMap::from([("Y".to_string(), crate::grid::Grid { slews: vec![1e-11, 1e-9], loads: vec![1e-15, 1e-14] })]);
            let runs = setup.edge_pair(&ports, "t", &arc, &arc.states[0], Point::at(60e-12, 2e-15), false).unwrap();
            rendered.push(spice::render(&commands, &setup.deck(&ports, "tables", runs)).unwrap());
        }
        assert!(!rendered[0].contains("reset"));
        // each of the two runs starts with reset, before its sources change
        assert_eq!(rendered[1].matches("\nreset\nalter @vA[pwl]").count(), 2, "{}", rendered[1]);
        assert_eq!(rendered[1].replace("reset\n", ""), rendered[0]);
    }
}
