use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;

use crate::cell::{ArcStates, Expression, FlopEntry, derive_driven_arcs, derive_flop_arcs, derive_three_state_arcs};
use crate::dose::devices;
use crate::dose::netlist::Netlist;
use crate::flow::pool::{pool, workers_used};
use crate::flow::project::{Project, library_file};
use crate::flow::record::{BuildRecord, Status};
use crate::liberty::model::{Cell, OutputPin, Table, TimingType};
use crate::liberty::reader;
use crate::procedure::{GROUND, POWER, flip_flop, rises};
use crate::spice::{End, Load, Run, Session, Source, Supply, number, pwl};

/// corners whose pin capacitances are checked; max_capacitance is checked at every corner
pub const CAPACITANCE_CORNERS: [&str; 2] = ["tt", "tt_tid3"];
pub const REPORT: &str = "checks/capacitance.json";
const CIRCUIT: &str = "decks/capacitance_check.sp";
const COMMANDS: &str = "decks/capacitance_check.cmd";
// Every transistor of a deck is evaluated at every step of every run, so a small cell in a deck
// with fa_1 costs as much per step as fa_1 does. The cells of a corner are therefore packed into
// decks of at most this many transistors, which weighs the model loading of each process (4 to
// 5 s) against the quiet cells' share of the runs.
const DECK_TRANSISTORS: usize = 42;

// The charge between two settled states does not depend on the edge that joins them, so the
// second charge run is ten times slower than the characterised one and must agree edge by edge.
// What does move with the edge rate is charge left on stack nodes that settle through
// subthreshold current. From 10 ps to 500 ps this moved fa_1's pins by at most 0.3% at tt and
// tt_tid3, and the bound is 1%.
const SLEW_FACTOR: f64 = 10.0;
const CHARGE_BOUND: f64 = 0.01;
// The driver-off pin of a three-state output is also swept in AC, and the largest average over
// its side states is held to the written mean. The bias points hold the nodes behind the off
// enable transistors at their leakage level, which an edge never reaches. On ebufn_4 at tt this
// moved the average from the mean charge by 0.01% with A low and 2.0% with A high, and the bound
// is 4%.
const SWEEP_BOUND: f64 = 0.04;
const SLEW_BOUND: f64 = 0.05;
const FREQUENCY: f64 = 1e6;
const BIAS_POINTS: usize = 37;

const START: f64 = 20e-12;
const SLEW_LOW: f64 = 0.2;
const SLEW_HIGH: f64 = 0.8;
const CHARGE_STEP: f64 = 5e-12;
const CHARGE_SETTLE: f64 = 1.5e-9;
/// the last tenth of a charge run may carry at most 0.2% of its charge
const TAIL_SHARE: f64 = 0.1;
const TAIL_LIMIT: f64 = 0.002;
/// steps per max_transition
const SLEW_STEPS: f64 = 100.0;
/// a three-state output's own source, connected while its capacitance is measured
const DRIVE_OHMS: f64 = 1.0;
const OFF_OHMS: f64 = 1e12;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Check {
    /// pin charge over swing at ten times the characterised slew
    Charge,
    /// driver-off capacitance averaged over an AC bias sweep
    Sweep,
    /// output slew at max_capacitance
    MaxCapacitance,
}

impl Check {
    pub const ALL: [Check; 3] = [Check::Charge, Check::Sweep, Check::MaxCapacitance];

    pub fn bound(self) -> f64 {
        match self {
            Check::Charge => CHARGE_BOUND,
            Check::Sweep => SWEEP_BOUND,
            Check::MaxCapacitance => SLEW_BOUND,
        }
    }

    fn label(self) -> &'static str {
        match self {
            Check::Charge => "charge",
            Check::Sweep => "sweep",
            Check::MaxCapacitance => "max_capacitance",
        }
    }
}

/// one written value against its second run
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Figure {
    pub check: Check,
    pub cell: String,
    pub corner: String,
    pub pin: String,
    /// rise, fall, mean, or the output edge of the slowest run
    pub edge: String,
    /// farads, or seconds for max_capacitance (the max_transition)
    pub written: f64,
    pub measured: f64,
    pub error: f64,
    pub bound: f64,
    /// bound less the size of the error, below zero for a miss
    pub margin: f64,
    pub passed: bool,
    pub note: String,
}

pub fn judge(check: Check, place: [&str; 4], written: f64, measured: f64, note: String) -> Result<Figure> {
    let [cell, corner, pin, edge] = place;
    ensure!(written.is_finite() && written > 0.0, "{cell} at {corner} pin {pin} {edge}: the written value {written:e} is not above zero");
    ensure!(measured.is_finite() && measured > 0.0, "{cell} at {corner} pin {pin} {edge}: the second run gave {measured:e}, not a value above zero");
    let error = (measured - written) / written;
    let bound = check.bound();
    Ok(Figure {
        check,
        cell: cell.into(),
        corner: corner.into(),
        pin: pin.into(),
        edge: edge.into(),
        written,
        measured,
        error,
        bound,
        margin: bound - error.abs(),
        passed: error.abs() <= bound,
        note,
    })
}

/// least margin of each check
pub fn worst(figures: &[Figure]) -> BTreeMap<Check, &Figure> {
    let mut found: BTreeMap<Check, &Figure> = BTreeMap::new();
    for figure in figures {
        let known = found.entry(figure.check).or_insert(figure);
        if figure.margin < known.margin {
            *known = figure;
        }
    }
    found
}

/// largest value and its label
pub fn largest(candidates: &[(f64, String)]) -> Result<(f64, String)> {
    let mut best: Option<&(f64, String)> = None;
    for candidate in candidates {
        ensure!(candidate.0.is_finite(), "{} is {}, not a number", candidate.1, candidate.0);
        if best.is_none_or(|known| candidate.0 > known.0) {
            best = Some(candidate);
        }
    }
    best.cloned().context("no run to pick the largest from")
}

/// trapezoid mean over evenly spaced bias points
pub fn sweep_average(values: &[f64]) -> Result<f64> {
    ensure!(values.len() >= 2, "an AC sweep needs two or more bias points, not {}", values.len());
    ensure!(values.iter().all(|value| value.is_finite()), "an AC sweep holds a value that is no number");
    let inner: f64 = values.iter().sum::<f64>() - (values[0] + values[values.len() - 1]) / 2.0;
    Ok(inner / (values.len() - 1) as f64)
}

fn value(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    values.get(&name.to_lowercase()).copied().with_context(|| format!("no {name}"))
}

/// Rise and fall capacitance of a charge pair: run 1 raises the pin and its source delivers the
/// charge (a negative integral of its current), run 2 lowers it and the charge comes back.
pub fn charge_edges(values: &BTreeMap<String, f64>, tag: &str, vdd: f64) -> Result<[f64; 2]> {
    let (delivered, returned) = (-value(values, &format!("{tag}_q1"))?, value(values, &format!("{tag}_q2"))?);
    ensure!(delivered > 0.0, "{tag}_q1: the rising pin drew {delivered:e} C, not a charge above zero");
    ensure!(returned > 0.0, "{tag}_q2: the falling pin gave back {returned:e} C, not a charge above zero");
    Ok([delivered / vdd, returned / vdd])
}

/// charge edges whose last tenth is quiet
pub fn settled_charge(values: &BTreeMap<String, f64>, tag: &str, vdd: f64) -> Result<[f64; 2]> {
    let edges = charge_edges(values, tag, vdd)?;
    for (run, farads) in [(1, edges[0]), (2, edges[1])] {
        let tail = value(values, &format!("{tag}_t{run}"))?.abs();
        ensure!(
            tail <= TAIL_LIMIT * farads * vdd,
            "{tag}_t{run}: the last tenth of the run carried {tail:.3e} C of {:.3e} C, so the pin had not settled",
            farads * vdd
        );
    }
    Ok(edges)
}

/// Liberty cells and the header's default_max_transition in seconds
pub fn read_corner(path: &Path) -> Result<(Vec<Cell>, f64)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let cells = reader::read_cells(&text).with_context(|| format!("Liberty file {}", path.display()))?;
    let library = reader::parse(&text).with_context(|| format!("Liberty file {}", path.display()))?;
    let words = library.attribute("default_max_transition").with_context(|| format!("{} has no default_max_transition", path.display()))?;
    let [word] = words else { bail!("{}: default_max_transition has {} values", path.display(), words.len()) };
    let nanoseconds: f64 = word.parse().with_context(|| format!("{}: cannot read default_max_transition {word}", path.display()))?;
    ensure!(nanoseconds.is_finite() && nanoseconds > 0.0, "{}: default_max_transition is {nanoseconds}", path.display());
    Ok((cells, nanoseconds * 1e-9))
}

/// what a job needs besides the cell
#[derive(Debug, Clone)]
pub struct Conditions {
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub library: PathBuf,
    pub devices: PathBuf,
    pub netlist: PathBuf,
    pub options: String,
    /// the characterised slew of the pin capacitance, in seconds
    pub capacitance_slew: f64,
    pub max_transition: f64,
    pub capacitance: bool,
    pub max_capacitance: bool,
}

#[derive(Debug, Clone, Serialize)]
struct Circuit {
    cell: String,
    /// the start of every node and source name of the cell in a deck
    prefix: String,
    corner: String,
    purpose: String,
    library: String,
    process: String,
    devices: String,
    netlist: String,
    temperature: String,
    options: String,
    supplies: Vec<Supply>,
    inputs: Vec<String>,
    driven: Vec<String>,
    outputs: Vec<String>,
    ports: String,
    off_ohms: String,
}

#[derive(Debug, Clone, Serialize)]
struct Drive {
    pin: String,
    ohms: String,
}

#[derive(Debug, Clone, Serialize)]
struct Bias {
    name: String,
    volts: String,
}

#[derive(Debug, Clone, Serialize)]
struct Sweep {
    pin: String,
    points: Vec<Bias>,
}

/// a transient run or an AC sweep
#[derive(Debug, Clone, Serialize)]
struct Step {
    name: String,
    sources: Vec<Source>,
    loads: Vec<Load>,
    drives: Vec<Drive>,
    print_step: String,
    stop: String,
    max_step: String,
    measures: Vec<String>,
    sweep: Option<Sweep>,
}

/// one process's circuit, with every cell of its group
#[derive(Serialize)]
struct Deck<'a> {
    corner: &'a str,
    purpose: &'a str,
    library: &'a str,
    process: &'a str,
    devices: &'a str,
    temperature: &'a str,
    options: &'a str,
    off_ohms: &'a str,
    cells: Vec<&'a Circuit>,
}

#[derive(Serialize)]
struct Batch<'a> {
    cell: &'a str,
    prefix: &'a str,
    frequency: String,
    steps: &'a [Step],
    /// sources and drives set back to the deck's levels after the last step
    rest: Vec<&'a String>,
    driven: &'a [String],
    off_ohms: &'a str,
}

#[derive(Debug, Clone)]
enum Probe {
    /// the largest of each edge over its side states, given as tags and their descriptions
    Charge { pin: String, tags: Vec<(String, String)>, written: [f64; 2], note: String, windowed: bool },
    Sweep { pin: String, names: Vec<(Vec<String>, String)>, written: [f64; 2], note: String },
    Slew { output: String, runs: Vec<(String, ArcStates, String)>, note: String },
}

#[derive(Debug, Clone)]
pub struct Plan {
    circuit: Circuit,
    steps: Vec<Step>,
    /// measure names, for the session
    runs: Vec<Run>,
    probes: Vec<Probe>,
    vdd: f64,
    max_transition: f64,
}

/// netlist port order and its inputs
pub fn ports(netlist: &Path, cell: &Cell) -> Result<Vec<String>> {
    let read = Netlist::read(netlist).with_context(|| format!("netlist of {}", cell.name))?;
    let (name, order) = read.subcircuit().with_context(|| format!("{} has no .subckt", netlist.display()))?;
    ensure!(name == cell.name, "{} holds .subckt {name}, not {}", netlist.display(), cell.name);
    Ok(order)
}

fn supply(port: &str) -> bool {
    POWER.contains(&port) || GROUND.contains(&port)
}

fn tables(pin: &OutputPin) -> impl Iterator<Item = &Table> {
    pin.timing
        .iter()
        .flat_map(|timing| [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition])
        .filter(|table| !table.is_scalar())
}

fn delay_tables(pin: &OutputPin) -> impl Iterator<Item = &Table> {
    pin.timing.iter().flat_map(|timing| [&timing.cell_rise, &timing.cell_fall]).filter(|table| !table.is_scalar())
}

fn transition_tables(pin: &OutputPin) -> impl Iterator<Item = &Table> {
    pin.timing.iter().flat_map(|timing| [&timing.rise_transition, &timing.fall_transition]).filter(|table| !table.is_scalar())
}

/// the largest index_1 slew of the output's tables
fn largest_slew(pin: &OutputPin) -> Result<f64> {
    tables(pin).filter_map(|table| table.slews.last().copied()).reduce(f64::max).with_context(|| format!("pin {} has no table with a slew index", pin.name))
}

/// the first index_2 load of the output's tables, a total
fn first_load(pin: &OutputPin) -> Result<f64> {
    tables(pin).filter_map(|table| table.loads.first().copied()).reduce(f64::min).with_context(|| format!("pin {} has no table with a load index", pin.name))
}

fn largest_value<'a>(found: impl Iterator<Item = &'a Table>, column: Option<usize>) -> f64 {
    found
        .flat_map(|table| table.values.iter().map(move |row| match column {
            Some(at) => row.get(at).copied().unwrap_or(0.0),
            None => row.iter().copied().fold(0.0, f64::max),
        }))
        .fold(0.0, f64::max)
}

/// A total load less the pin's own capacitance of that edge: index_2 and max_capacitance of a
/// pin with a capacitance attribute include it.
pub fn external(pin: &OutputPin, total: f64, rising: Option<bool>) -> Result<f64> {
    let own = match (pin.capacitance, rising) {
        (None, _) => 0.0,
        (Some([rise, _]), Some(true)) => rise,
        (Some([_, fall]), Some(false)) => fall,
        (Some([rise, fall]), None) => (rise + fall) / 2.0,
    };
    let left = total - own;
    ensure!(left > 0.0 && left.is_finite(), "pin {}: the total {total:e} F leaves {left:e} F beside its own capacitance", pin.name);
    Ok(left)
}

fn describe(state: &BTreeMap<String, bool>) -> String {
    if state.is_empty() {
        return "no side input".into();
    }
    state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

/// every assignment of the inputs that makes it true, counting from all low
fn states_where(condition: &str, inputs: &[String]) -> Result<Vec<BTreeMap<String, bool>>> {
    let expression = Expression::parse(condition)?;
    let mut found = Vec::new();
    for code in 0..(1usize << inputs.len()) {
        let state: BTreeMap<String, bool> = inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), code >> (inputs.len() - 1 - bit) & 1 == 1)).collect();
        if expression.eval(&state)? {
            found.push(state);
        }
    }
    ensure!(!found.is_empty(), "no assignment of the inputs makes {condition} true");
    Ok(found)
}

struct Builder<'a> {
    cell: &'a Cell,
    conditions: &'a Conditions,
    prefix: String,
    /// a flop's clock, whose charge runs follow an edge that stores the data level
    clock: Option<String>,
    inputs: Vec<String>,
    steps: Vec<Step>,
    runs: Vec<Run>,
}

impl Builder<'_> {
    fn held(&self, state: &BTreeMap<String, bool>, moving: &str, ramp: &[(f64, f64)], stop: f64) -> Vec<Source> {
        let vdd = self.conditions.vdd;
        let mut sources = Vec::new();
        for pin in &self.inputs {
            let points = if pin == moving {
                ramp.to_vec()
            } else {
                let level = if state.get(pin).copied().unwrap_or(false) { vdd } else { 0.0 };
                vec![(0.0, level), (stop, level)]
            };
            sources.push(Source { pin: pin.clone(), points: pwl(&points) });
        }
        for pin in self.cell.outputs.iter().filter(|pin| pin.capacitance.is_some()) {
            let points = if pin.name == moving { ramp.to_vec() } else { vec![(0.0, 0.0), (stop, 0.0)] };
            sources.push(Source { pin: pin.name.clone(), points: pwl(&points) });
        }
        sources
    }

    /// A flop's clock: an edge that stores the level to leave, the data moving to the stored
    /// level while the clock is high, and the judged rise at the given slew.
    fn clocked(&self, levels: &[BTreeMap<String, bool>; 2], rises: bool, clock: &str, slew: f64, stop: f64) -> Result<Vec<Source>> {
        let vdd = self.conditions.vdd;
        let (before, after) = if rises { (&levels[1], &levels[0]) } else { (&levels[0], &levels[1]) };
        let fall = flip_flop::fall_after(self.conditions.max_transition);
        let judged = flip_flop::judged_after(self.conditions.max_transition, slew);
        let mut sources = Vec::new();
        for pin in &self.inputs {
            let points = if pin == clock {
                flip_flop::clock_points(vdd, slew, fall, judged, flip_flop::Pulse::None, stop)
            } else {
                let level = |state: &BTreeMap<String, bool>| if state.get(pin).copied().unwrap_or(false) { vdd } else { 0.0 };
                vec![(0.0, level(before)), (flip_flop::EARLY, level(before)), (flip_flop::EARLY + flip_flop::FAST, level(after)), (stop, level(after))]
            };
            sources.push(Source { pin: pin.clone(), points: pwl(&points) });
        }
        Ok(sources)
    }

    fn drives(&self, moving: &str) -> Vec<Drive> {
        self.cell
            .outputs
            .iter()
            .filter(|pin| pin.capacitance.is_some())
            .map(|pin| Drive { pin: pin.name.clone(), ohms: number(if pin.name == moving { DRIVE_OHMS } else { OFF_OHMS }) })
            .collect()
    }

    /// every output at its first load, none on a pin being driven
    fn light_loads(&self, moving: &str) -> Result<Vec<Load>> {
        let mut loads = Vec::new();
        for pin in &self.cell.outputs {
            let farads = if pin.name == moving { 0.0 } else { external(pin, first_load(pin)?, None)? };
            loads.push(Load { pin: pin.name.clone(), farads: number(farads) });
        }
        Ok(loads)
    }

    /// a rising and a falling ramp on one pin, with its charge
    fn charge_pair(&mut self, tag: &str, pin: &str, state: &BTreeMap<String, bool>, purpose: &str, driver_off: bool) -> Result<()> {
        let vdd = self.conditions.vdd;
        let slew = SLEW_FACTOR * self.conditions.capacitance_slew;
        let ramp = slew / (SLEW_HIGH - SLEW_LOW);
        let delay = self.cell.outputs.iter().map(|output| largest_value(delay_tables(output), Some(0))).fold(0.0, f64::max);
        // a driver-off charge is defined up to max_transition after the ramp, as the characteriser
        // takes it, because the node behind the output's inner device keeps leaking into the pin
        let window = if driver_off { ramp + self.conditions.max_transition } else { ramp + CHARGE_SETTLE + 2.0 * delay };
        // A flop's latch can start anywhere between its rails, so its clock first stores the data
        // level with a fast edge, and the judged edge starts after a low phase.
        let flop_clock = self.clock.as_deref() == Some(pin);
        let start = if flop_clock { flip_flop::FALL + flip_flop::FAST + flip_flop::PHASES.low } else { START };
        let stop = start + window;
        let loads = self.light_loads(pin)?;
        for (run, (from, to), edge) in [(1, (0.0, vdd), "rise"), (2, (vdd, 0.0), "fall")] {
            let points = match (flop_clock, run) {
                (false, _) => vec![(0.0, from), (START, from), (START + ramp, to), (stop, to)],
                (true, 1) => vec![(0.0, 0.0), (flip_flop::PREP, 0.0), (flip_flop::PREP + flip_flop::FAST, vdd), (flip_flop::FALL, vdd), (flip_flop::FALL + flip_flop::FAST, 0.0), (start, 0.0), (start + ramp, vdd), (stop, vdd)],
                (true, _) => vec![(0.0, 0.0), (flip_flop::PREP, 0.0), (flip_flop::PREP + flip_flop::FAST, vdd), (start, vdd), (start + ramp, 0.0), (stop, 0.0)],
            };
            let measures = vec![
                format!("{tag}_q{run} integ i(v{}{pin}) from={} to={}", self.prefix, number(start), number(stop)),
                format!("{tag}_t{run} integ i(v{}{pin}) from={} to={}", self.prefix, number(stop - TAIL_SHARE * window), number(stop)),
            ];
            let name = format!("{tag}_{run}: {pin} {edge} at slew {slew:.4e} s for its {purpose}, {}", describe(state));
            self.runs.push(Run {
                name: name.clone(),
                sources: vec![],
                loads: vec![],
                print_step: String::new(),
                stop: String::new(),
                max_step: String::new(),
                measures: vec![],
                expected: vec![format!("{tag}_q{run}"), format!("{tag}_t{run}")],
                optional: Vec::new(),
                origin: None,
                end: None,
            });
            self.steps.push(Step {
                name,
                sources: self.held(state, pin, &points, stop),
                loads: loads.clone(),
                drives: self.drives(pin),
                print_step: number(CHARGE_STEP / 10.0),
                stop: number(stop),
                max_step: number(CHARGE_STEP),
                measures,
                sweep: None,
            });
        }
        Ok(())
    }

    fn sweep(&mut self, tag: &str, pin: &str, state: &BTreeMap<String, bool>) -> Result<Vec<String>> {
        let vdd = self.conditions.vdd;
        let mut points = Vec::new();
        for at in 0..BIAS_POINTS {
            let name = format!("{tag}_b{at}");
            points.push(Bias { name: name.clone(), volts: number(vdd * at as f64 / (BIAS_POINTS - 1) as f64) });
            self.runs.push(Run {
                name: format!("{tag}: {pin} AC at {} V, {}", points[at].volts, describe(state)),
                sources: vec![],
                loads: vec![],
                print_step: String::new(),
                stop: String::new(),
                max_step: String::new(),
                measures: vec![],
                expected: vec![name],
                optional: Vec::new(),
                origin: None,
                end: None,
            });
        }
        let names = points.iter().map(|bias| bias.name.clone()).collect();
        self.steps.push(Step {
            name: format!("{tag}: {pin} driver off, AC at {FREQUENCY:e} Hz over {BIAS_POINTS} bias points, {}", describe(state)),
            sources: self.held(state, pin, &[(0.0, 0.0), (1.0, 0.0)], 1.0),
            loads: self.light_loads(pin)?,
            drives: self.drives(pin),
            print_step: String::new(),
            stop: String::new(),
            max_step: String::new(),
            measures: vec![],
            sweep: Some(Sweep { pin: pin.into(), points }),
        });
        Ok(names)
    }

    /// both edges of one arc and side state at max_capacitance
    fn slew_pair(&mut self, tag: &str, output: &OutputPin, arc: &ArcStates, state: &BTreeMap<String, bool>) -> Result<()> {
        let vdd = self.conditions.vdd;
        let slew = largest_slew(output)?;
        let ramp = slew / (SLEW_HIGH - SLEW_LOW);
        let reach = largest_value(delay_tables(output), None) + largest_value(transition_tables(output), None);
        let window = ramp + reach + self.conditions.max_transition;
        // a flop's judged clock edge comes after the edge that stores the other level
        let stop = if arc.kind == TimingType::RisingEdge { flip_flop::judged_after(self.conditions.max_transition, slew) + ramp / 2.0 + window } else { START + window };
        let max_step = self.conditions.max_transition / SLEW_STEPS;
        let (low, high) = (number(SLEW_LOW * vdd), number(SLEW_HIGH * vdd));
        for (run, (from, to), input_edge) in [(1, (0.0, vdd), "rise"), (2, (vdd, 0.0), "fall")] {
            let rises = rises(arc, run);
            let mut loads = Vec::new();
            for pin in &self.cell.outputs {
                let rising = if pin.name == output.name { Some(rises) } else { None };
                loads.push(Load { pin: pin.name.clone(), farads: number(external(pin, pin.max_capacitance, rising)?) });
            }
            let name = format!("{}{}", self.prefix, output.name);
            let measures = vec![
                if rises {
                    format!("{tag}_s{run} trig v({name}) val={low} rise=1 targ v({name}) val={high} rise=1")
                } else {
                    format!("{tag}_s{run} trig v({name}) val={high} fall=1 targ v({name}) val={low} fall=1")
                },
                format!("{tag}_e{run} find v({name}) at={}", number(stop - 0.001 * window)),
            ];
            let label = format!("{tag}_{run}: {} {input_edge} to {} {} at slew {slew:.4e} s, {}", arc.input, output.name, if rises { "rise" } else { "fall" }, describe(state));
            self.runs.push(Run {
                name: label.clone(),
                sources: vec![],
                loads: vec![],
                print_step: String::new(),
                stop: String::new(),
                max_step: String::new(),
                measures: vec![],
                expected: vec![format!("{tag}_s{run}"), format!("{tag}_e{run}")],
                optional: Vec::new(),
                origin: None,
                end: Some(End { measure: format!("{tag}_e{run}"), pin: name, window, final_volts: if rises { vdd } else { 0.0 }, swing: vdd }),
            });
            let points = [(0.0, from), (START, from), (START + ramp, to), (stop, to)];
            let sources = match &arc.levels {
                Some(levels) if arc.kind == TimingType::RisingEdge => self.clocked(levels, rises, &arc.input, slew, stop)?,
                _ => self.held(state, &arc.input, &points, stop),
            };
            self.steps.push(Step {
                name: label,
                sources,
                loads,
                drives: self.drives(""),
                print_step: number(max_step / 10.0),
                stop: number(stop),
                max_step: number(max_step),
                measures,
                sweep: None,
            });
        }
        Ok(())
    }
}

/// the runs of one cell at one corner
pub fn plan(cell: &Cell, order: &[String], conditions: &Conditions) -> Result<Plan> {
    let outputs: Vec<String> = cell.outputs.iter().map(|pin| pin.name.clone()).collect();
    for output in &outputs {
        ensure!(order.contains(output), "the netlist of {} has no port {output}", cell.name);
    }
    let inputs: Vec<String> = order.iter().filter(|port| !outputs.contains(port) && !supply(port)).cloned().collect();
    let mut written: Vec<&String> = cell.inputs.iter().map(|pin| &pin.name).collect();
    written.sort();
    let mut netlist: Vec<&String> = inputs.iter().collect();
    netlist.sort();
    ensure!(written == netlist, "{}: the Liberty inputs {written:?} are not the netlist's {netlist:?}", cell.name);

    // arcs by output name, as the characteriser orders them
    let mut sorted: Vec<&OutputPin> = cell.outputs.iter().collect();
    sorted.sort_by(|first, second| first.name.cmp(&second.name));
    let mut driven = Vec::new();
    let mut three_state = Vec::new();
    let flop = cell.sequential.as_ref().map(|sequential| FlopEntry {
        state: sequential.ff.state.clone(),
        inverted: sequential.ff.inverted.clone(),
        clocked_on: sequential.ff.clocked_on.clone(),
        next_state: sequential.ff.next_state.clone(),
        related_pin_transition_ns: Vec::new(),
        constrained_pin_transition_ns: Vec::new(),
        constraint_step_ps: 0.0,
    });
    for pin in &sorted {
        let arcs = match (&flop, &cell.sequential) {
            (Some(ff), Some(sequential)) => derive_flop_arcs(&pin.name, &pin.function, ff, &sequential.nextstate_type, &inputs),
            _ => derive_driven_arcs(&pin.name, &pin.function, pin.three_state.as_deref(), &inputs),
        }
        .with_context(|| format!("{} pin {}", cell.name, pin.name))?;
        driven.push((pin.name.clone(), arcs));
        if let Some(condition) = &pin.three_state {
            three_state.extend(derive_three_state_arcs(&pin.name, &pin.function, condition, &inputs).with_context(|| format!("{} pin {}", cell.name, pin.name))?);
        }
    }

    let prefix = prefix(&cell.name);
    let clock = cell.sequential.as_ref().and_then(|sequential| sequential.clocks.first().cloned());
    let mut builder = Builder { cell, conditions, prefix: prefix.clone(), inputs: inputs.clone(), clock, steps: Vec::new(), runs: Vec::new() };
    let mut probes = Vec::new();

    // pin capacitance
    if conditions.capacitance {
        for (index, pin) in cell.inputs.iter().enumerate() {
            let first = driven.iter().flat_map(|(_, arcs)| arcs).find(|arc| arc.input == pin.name);
            // a flop's inputs turn over with its data inputs storing 0 and the clock low, where not moving
            let flop_levels = driven.iter().flat_map(|(_, arcs)| arcs).find(|arc| arc.kind == TimingType::RisingEdge).and_then(|arc| arc.levels.clone());
            let (state, how) = match (first, flop_levels) {
                (_, Some(levels)) => (levels[1].clone(), "data inputs storing 0, clock low".to_string()),
                (Some(arc), None) if arc.kind == TimingType::Combinational => (arc.states[0].clone(), format!("side state of the {} arc to {}", arc.input, arc.output)),
                _ => match three_state.iter().find(|arc| arc.input == pin.name) {
                    Some(arc) => (arc.levels.as_ref().context("a three-state arc without levels")?[0].clone(), format!("{} driven high", arc.output)),
                    None => bail!("{}: no arc sensitises pin {}", cell.name, pin.name),
                },
            };
            let tag = format!("c{index}");
            builder.charge_pair(&tag, &pin.name, &state, "pin capacitance", false)?;
            probes.push(Probe::Charge { pin: pin.name.clone(), tags: vec![(tag, describe(&state))], written: [pin.rise_capacitance, pin.fall_capacitance], note: how, windowed: false });
        }
        for (index, pin) in cell.outputs.iter().enumerate() {
            let (Some(condition), Some(own)) = (&pin.three_state, pin.capacitance) else { continue };
            // the written driver-off capacitance is the largest over the side states that keep it off
            let states = states_where(condition, &inputs).with_context(|| format!("{} pin {} three_state", cell.name, pin.name))?;
            let note = format!("driver off by {condition}, largest of {} side states", states.len());
            let (mut tags, mut names) = (Vec::new(), Vec::new());
            for (number, state) in states.iter().enumerate() {
                let tag = format!("z{index}_{number}");
                builder.charge_pair(&tag, &pin.name, state, "driver-off capacitance", true)?;
                tags.push((tag.clone(), describe(state)));
                names.push((builder.sweep(&format!("{tag}a"), &pin.name, state)?, describe(state)));
            }
            probes.push(Probe::Charge { pin: pin.name.clone(), tags, written: own, note: note.clone(), windowed: true });
            probes.push(Probe::Sweep { pin: pin.name.clone(), names, written: own, note });
        }
    }

    // max_capacitance
    if conditions.max_capacitance {
        for (index, pin) in sorted.iter().enumerate() {
            let arcs = &driven.iter().find(|(name, _)| name == &pin.name).expect("every output has its arcs").1;
            ensure!(!arcs.is_empty(), "{} pin {} has no arc that drives it", cell.name, pin.name);
            let mut runs = Vec::new();
            for (number, arc) in arcs.iter().enumerate() {
                for (side, state) in arc.states.iter().enumerate() {
                    let tag = format!("m{index}_{number}_{side}");
                    builder.slew_pair(&tag, pin, arc, state)?;
                    runs.push((tag, arc.clone(), describe(state)));
                }
            }
            let load = |rising: Option<bool>| external(pin, pin.max_capacitance, rising).map(|farads| farads * 1e12);
            let note = match pin.capacitance {
                Some(_) => format!("max_capacitance {:.6} pF less its own, {:.6} pF rising and {:.6} pF falling", pin.max_capacitance * 1e12, load(Some(true))?, load(Some(false))?),
                None => format!("max_capacitance {:.6} pF", pin.max_capacitance * 1e12),
            };
            probes.push(Probe::Slew { output: pin.name.clone(), runs, note });
        }
    }
    ensure!(!builder.steps.is_empty(), "{} at {}: nothing to check", cell.name, conditions.corner);

    let vdd = conditions.vdd;
    let supplies = order
        .iter()
        .filter(|port| supply(port))
        .map(|port| Supply { name: port.clone(), volts: number(if POWER.contains(&port.as_str()) { vdd } else { 0.0 }) })
        .collect();
    let circuit = Circuit {
        cell: cell.name.clone(),
        prefix: prefix.clone(),
        corner: conditions.corner.clone(),
        purpose: "capacitance second checks".into(),
        library: conditions.library.display().to_string(),
        process: conditions.process.clone(),
        devices: absolute(&conditions.devices),
        netlist: absolute(&conditions.netlist),
        temperature: number(conditions.temperature),
        options: conditions.options.clone(),
        supplies,
        inputs,
        driven: cell.outputs.iter().filter(|pin| pin.capacitance.is_some()).map(|pin| pin.name.clone()).collect(),
        outputs,
        ports: order.iter().map(|port| format!("{prefix}{port}")).collect::<Vec<_>>().join(" "),
        off_ohms: number(OFF_OHMS),
    };
    Ok(Plan { circuit, steps: builder.steps, runs: builder.runs, probes, vdd, max_transition: conditions.max_transition })
}

fn absolute(path: &Path) -> String {
    std::fs::canonicalize(path).unwrap_or_else(|_| path.to_path_buf()).display().to_string()
}

fn render(template: &Path, context: impl Serialize) -> Result<String> {
    let text = std::fs::read_to_string(template).with_context(|| format!("cannot read deck template {}", template.display()))?;
    let mut environment = minijinja::Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    environment.add_template("deck", &text).with_context(|| format!("deck template {}", template.display()))?;
    let template_name = template.display().to_string();
    environment.get_template("deck")?.render(minijinja::value::Serde(context)).with_context(|| format!("deck template {template_name}"))
}

/// A cell's node and source names start with its name after the library's "__", so that the
/// cells of one corner can share a deck.
pub fn prefix(cell: &str) -> String {
    let short = cell.rsplit_once("__").map_or(cell, |(_, short)| short);
    format!("{short}_")
}

/// nodes and elements of a cell in a deck, in lower case as ngspice compares them
fn names(circuit: &Circuit) -> (Vec<String>, Vec<String>) {
    let prefix = &circuit.prefix;
    let mut nodes: Vec<String> = circuit.ports.split_whitespace().map(String::from).collect();
    nodes.extend(circuit.driven.iter().map(|pin| format!("{prefix}{pin}_drive")));
    let mut elements = vec![format!("x{prefix}dut")];
    for pin in circuit.supplies.iter().map(|supply| &supply.name).chain(&circuit.inputs).chain(&circuit.driven) {
        elements.push(format!("v{prefix}{pin}"));
    }
    elements.extend(circuit.driven.iter().map(|pin| format!("rdrive_{prefix}{pin}")));
    elements.extend(circuit.outputs.iter().map(|pin| format!("cload_{prefix}{pin}")));
    let lower = |list: Vec<String>| list.into_iter().map(|name| name.to_lowercase()).collect();
    (lower(nodes), lower(elements))
}

/// one circuit deck for the plans of a corner, and one batch of runs for each plan
pub fn group_decks(plans: &[&Plan], root: &Path) -> Result<(String, Vec<String>)> {
    let [first, ..] = plans else { bail!("a deck needs at least one cell") };
    let head = &first.circuit;
    let mut cells = BTreeSet::new();
    let mut nodes = BTreeMap::new();
    let mut elements = BTreeMap::new();
    for plan in plans {
        let circuit = &plan.circuit;
        let shared = [&circuit.corner, &circuit.library, &circuit.process, &circuit.devices, &circuit.temperature, &circuit.options];
        let known = [&head.corner, &head.library, &head.process, &head.devices, &head.temperature, &head.options];
        ensure!(shared == known, "{} and {} cannot share a deck: their corner, models, temperature or options differ", head.cell, circuit.cell);
        ensure!(cells.insert(circuit.cell.to_lowercase()), "{} is twice in one deck", circuit.cell);
        let (own_nodes, own_elements) = names(circuit);
        for (list, seen) in [(own_nodes, &mut nodes), (own_elements, &mut elements)] {
            for name in list {
                if let Some(other) = seen.insert(name.clone(), circuit.cell.clone()) {
                    bail!("{} and {other} both name {name} in one deck", circuit.cell);
                }
            }
        }
    }
    let deck = Deck {
        corner: &head.corner,
        purpose: &head.purpose,
        library: &head.library,
        process: &head.process,
        devices: &head.devices,
        temperature: &head.temperature,
        options: &head.options,
        off_ohms: &head.off_ohms,
        cells: plans.iter().map(|plan| &plan.circuit).collect(),
    };
    let circuit = render(&root.join(CIRCUIT), &deck)?;
    let mut batches = Vec::new();
    for plan in plans {
        let own = &plan.circuit;
        let batch = Batch {
            cell: &own.cell,
            prefix: &own.prefix,
            frequency: number(FREQUENCY),
            steps: &plan.steps,
            rest: own.inputs.iter().chain(&own.driven).collect(),
            driven: &own.driven,
            off_ohms: &own.off_ohms,
        };
        batches.push(render(&root.join(COMMANDS), batch)?);
    }
    Ok((circuit, batches))
}

/// the circuit deck and the batch of runs of one cell
pub fn decks(plan: &Plan, root: &Path) -> Result<(String, String)> {
    let (circuit, mut batches) = group_decks(&[plan], root)?;
    Ok((circuit, batches.remove(0)))
}

/// figures from the measures of a plan
pub fn evaluate(plan: &Plan, values: &BTreeMap<String, f64>) -> Result<Vec<Figure>> {
    let (cell, corner) = (plan.circuit.cell.as_str(), plan.circuit.corner.as_str());
    let mut figures = Vec::new();
    for probe in &plan.probes {
        match probe {
            Probe::Charge { pin, tags, written, note, windowed } => {
                let mut edges = [Vec::new(), Vec::new()];
                for (tag, state) in tags {
                    // A driver-off charge is defined up to max_transition after the ramp, and the
                    // node behind the inner device still leaks into the pin then, so its tail is
                    // recorded in the note and the same window is compared.
                    let measured = if *windowed {
                        charge_edges(values, tag, plan.vdd)
                    } else {
                        settled_charge(values, tag, plan.vdd)
                    }
                    .with_context(|| format!("{cell} at {corner} pin {pin}"))?;
                    for (at, found) in edges.iter_mut().enumerate() {
                        let described = if *windowed {
                            let tail = value(values, &format!("{tag}_t{}", at + 1))?.abs() / (measured[at] * plan.vdd);
                            format!("{state}, last tenth of the window {:.2}% of the charge", 100.0 * tail)
                        } else {
                            state.clone()
                        };
                        found.push((measured[at], described));
                    }
                }
                for (at, edge) in ["rise", "fall"].into_iter().enumerate() {
                    let (measured, state) = largest(&edges[at])?;
                    figures.push(judge(Check::Charge, [cell, corner, pin, edge], written[at], measured, format!("{note}, {state}"))?);
                }
            }
            Probe::Sweep { pin, names, written, note } => {
                let mut averages = Vec::new();
                for (list, state) in names {
                    let points = list.iter().map(|name| value(values, name)).collect::<Result<Vec<f64>>>()?;
                    averages.push((sweep_average(&points)?, state.clone()));
                }
                let (average, state) = largest(&averages)?;
                figures.push(judge(Check::Sweep, [cell, corner, pin, "mean"], (written[0] + written[1]) / 2.0, average, format!("{note}, {state}"))?);
            }
            Probe::Slew { output, runs, note } => {
                let mut candidates = Vec::new();
                for (tag, arc, state) in runs {
                    for run in [1, 2] {
                        let rises = rises(arc, run);
                        let level = value(values, &format!("{tag}_e{run}"))?;
                        let target = if rises { plan.vdd } else { 0.0 };
                        ensure!(
                            (level - target).abs() <= 0.1 * plan.vdd,
                            "{cell} at {corner}: {tag}_{run} leaves {output} at {level:.3} V, not within 10% of {target} V, so its window is too short"
                        );
                        let slew = value(values, &format!("{tag}_s{run}"))?;
                        ensure!(slew > 0.0, "{cell} at {corner}: {tag}_s{run} is {slew:e}, not a slew");
                        let edge = if rises { "rise" } else { "fall" };
                        candidates.push((slew, format!("{edge}|{} {} to {output} {edge}, {state}", arc.input, if run == 1 { "rise" } else { "fall" })));
                    }
                }
                let (slew, label) = largest(&candidates)?;
                let (edge, which) = label.split_once('|').expect("labels hold an edge");
                figures.push(judge(Check::MaxCapacitance, [cell, corner, output, edge], plan.max_transition, slew, format!("{note}, slowest run {which}"))?);
            }
        }
    }
    Ok(figures)
}

/// one cell at one corner
#[derive(Debug, Clone, Serialize)]
pub struct JobRecord {
    pub cell: String,
    pub corner: String,
    pub runs: usize,
    /// wall time of the cell's batch in its corner's process
    pub batch_seconds: f64,
    pub error: Option<String>,
}

/// one ngspice process, which runs the cells of a corner
#[derive(Debug, Clone, Serialize)]
pub struct ProcessRecord {
    pub corner: String,
    pub folder: String,
    pub cells: Vec<String>,
    pub runs: usize,
    pub core_seconds: f64,
    pub error: Option<String>,
}

struct Job {
    corner: String,
    members: Vec<(Cell, Conditions)>,
    folder: PathBuf,
}

/// the cells' batches one after another in one session, which gives its seconds
fn run_batches(job: &Job, root: &Path, plans: &[(usize, Plan)], records: &mut [JobRecord], figures: &mut Vec<Figure>) -> Result<f64> {
    ensure!(!plans.is_empty(), "no cell at {} could be planned", job.corner);
    let (circuit, batches) = group_decks(&plans.iter().map(|(_, plan)| plan).collect::<Vec<_>>(), root)?;
    let mut session = Session::start(&job.folder, "check", &circuit)?;
    for ((at, plan), commands) in plans.iter().zip(&batches) {
        let started = Instant::now();
        let found = session.batch(commands, &plan.runs).and_then(|values| evaluate(plan, &values));
        records[*at].batch_seconds = started.elapsed().as_secs_f64();
        match found {
            Ok(found) => figures.extend(found),
            Err(error) => records[*at].error = Some(format!("{error:#}")),
        }
    }
    session.finish()
}

fn run_job(job: &Job, root: &Path) -> (ProcessRecord, Vec<JobRecord>, Vec<Figure>) {
    let mut process = ProcessRecord {
        corner: job.corner.clone(),
        folder: job.folder.display().to_string(),
        cells: job.members.iter().map(|(cell, _)| cell.name.clone()).collect(),
        runs: 0,
        core_seconds: 0.0,
        error: None,
    };
    let mut records: Vec<JobRecord> =
        job.members.iter().map(|(cell, _)| JobRecord { cell: cell.name.clone(), corner: job.corner.clone(), runs: 0, batch_seconds: 0.0, error: None }).collect();
    let mut plans = Vec::new();
    for (at, (cell, conditions)) in job.members.iter().enumerate() {
        match ports(&conditions.netlist, cell).and_then(|order| plan(cell, &order, conditions)) {
            Ok(found) => {
                records[at].runs = found.runs.len();
                plans.push((at, found));
            }
            Err(error) => records[at].error = Some(format!("{error:#}")),
        }
    }
    process.runs = records.iter().map(|record| record.runs).sum();

    let mut figures = Vec::new();
    match run_batches(job, root, &plans, &mut records, &mut figures) {
        Ok(seconds) => process.core_seconds = seconds,
        Err(error) => {
            let error = format!("{error:#}");
            // a cell of a failed process has no figure that stands
            for record in records.iter_mut().filter(|record| record.error.is_none()) {
                record.error = Some(format!("its process failed: {error}"));
            }
            figures.clear();
            process.error = Some(error);
        }
    }
    (process, records, figures)
}

#[derive(Debug, Clone, Serialize)]
struct Bounds {
    charge: f64,
    sweep: f64,
    max_capacitance: f64,
    charge_slew_factor: f64,
    sweep_frequency_hz: f64,
    sweep_points: usize,
}

#[derive(Debug, Clone, Serialize)]
struct Report<'a> {
    build: String,
    commit: Option<String>,
    restricted: bool,
    bounds: Bounds,
    passed: bool,
    runs: usize,
    processes: usize,
    core_seconds: f64,
    worst: BTreeMap<Check, &'a Figure>,
    misses: usize,
    failures: Vec<&'a JobRecord>,
    failed_processes: Vec<&'a ProcessRecord>,
    sessions: &'a [ProcessRecord],
    jobs: &'a [JobRecord],
    figures: &'a [Figure],
}

fn line(figure: &Figure) -> String {
    let (scale, unit) = if figure.check == Check::MaxCapacitance { (1e9, "ns") } else { (1e15, "fF") };
    format!(
        "{:<15} {:<26} {:<8} {:<5} {:<5} written {:>9.4} {unit} measured {:>9.4} {unit} {:>+7.2}% bound {:.0}% {} ({})",
        figure.check.label(),
        figure.cell,
        figure.corner,
        figure.pin,
        figure.edge,
        figure.written * scale,
        figure.measured * scale,
        figure.error * 100.0,
        figure.bound * 100.0,
        if figure.passed { "pass" } else { "MISS" },
        figure.note
    )
}

/// Groups of cells, each as indices into `sizes`, packed largest first into the first group with
/// room for it; a cell larger than `most` has a group of its own. Ties keep the given order.
pub fn pack(sizes: &[usize], most: usize) -> Vec<Vec<usize>> {
    let mut order: Vec<usize> = (0..sizes.len()).collect();
    order.sort_by_key(|&at| std::cmp::Reverse(sizes[at]));
    let mut groups: Vec<(usize, Vec<usize>)> = Vec::new();
    for at in order {
        match groups.iter_mut().find(|(total, _)| total + sizes[at] <= most) {
            Some((total, members)) => {
                *total += sizes[at];
                members.push(at);
            }
            None => groups.push((sizes[at], vec![at])),
        }
    }
    groups.into_iter().map(|(_, members)| members).collect()
}

/// the cells of every corner's library, which must hold the same names
fn corner_cells(project: &Project, record: &BuildRecord) -> Result<Vec<(String, Vec<Cell>, f64)>> {
    let mut found = Vec::new();
    let mut names: Option<Vec<String>> = None;
    for corner in &record.corners {
        let (cells, max_transition) = read_corner(&library_file(&project.build, corner))?;
        ensure!(!cells.is_empty(), "the {corner} library of build {} holds no cell", record.id);
        let mut here: Vec<String> = cells.iter().map(|cell| cell.name.clone()).collect();
        here.sort();
        for name in &record.cells {
            ensure!(here.contains(name), "the {corner} library of build {} has no {name}", record.id);
        }
        if let Some(known) = &names {
            ensure!(known == &here, "the libraries of build {} hold different cells: {known:?} and at {corner} {here:?}", record.id);
        }
        names = Some(here);
        found.push((corner.clone(), cells, max_transition));
    }
    Ok(found)
}

/// Every figure of every cell in the Liberty files of the last build against its second run.
/// Writes build/checks/capacitance.json and fails on any miss or failed run. A restricted build
/// is checked too, because its files are whole libraries, and the report says so.
pub fn check_capacitance(project: &Project, workers: usize) -> Result<()> {
    let record = BuildRecord::read(&project.build)?;
    let failed: Vec<String> = record.jobs.iter().filter(|job| job.status == Status::Failed).map(|job| format!("{} at {}", job.cell, job.corner)).collect();
    ensure!(failed.is_empty(), "build {} did not pass: {} failed", record.id, failed.join(", "));
    for corner in CAPACITANCE_CORNERS {
        ensure!(record.corners.iter().any(|known| known == corner), "build {} has no corner {corner}", record.id);
    }
    let library = devices::model_library()?;
    let method = &project.cells.method;

    let mut jobs = Vec::new();
    for (corner, cells, max_transition) in corner_cells(project, &record)? {
        let entry = project.corner(&corner)?;
        let mut members = Vec::new();
        for cell in cells {
            let conditions = Conditions {
                corner: corner.clone(),
                process: entry.process.clone(),
                vdd: entry.vdd,
                temperature: entry.temp,
                library: library.clone(),
                devices: project.build.join("models").join(&entry.process).join("devices.spice"),
                netlist: project.build.join("netlists").join(&corner).join(format!("{}.sp", cell.name)),
                options: method.options.clone(),
                capacitance_slew: method.capacitance_slew_ns * 1e-9,
                max_transition,
                capacitance: CAPACITANCE_CORNERS.contains(&corner.as_str()),
                max_capacitance: true,
            };
            members.push((cell, conditions));
        }
        // a folder of an earlier layout would be taken for a deck of this run
        let place = project.build.join("checks").join(&corner);
        match std::fs::remove_dir_all(&place) {
            Ok(()) => {}
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
            Err(error) => return Err(error).with_context(|| format!("cannot empty {}", place.display())),
        }
        let mut sizes = Vec::new();
        for (cell, conditions) in &members {
            let netlist = Netlist::read(&conditions.netlist).with_context(|| format!("netlist of {} at {corner}", cell.name))?;
            sizes.push(netlist.transistors()?.len());
        }
        let mut members: Vec<Option<(Cell, Conditions)>> = members.into_iter().map(Some).collect();
        for group in pack(&sizes, DECK_TRANSISTORS) {
            let group: Vec<(Cell, Conditions)> = group.into_iter().map(|at| members[at].take().expect("a cell is packed once")).collect();
            let folder = place.join(prefix(&group[0].0.name).trim_end_matches('_'));
            jobs.push(Job { corner: corner.clone(), members: group, folder });
        }
    }
    let restricted = if record.restricted { format!(", restricted to {}", record.cells.join(" ")) } else { String::new() };
    println!("build {}, commit {}{restricted}", record.id, record.commit.as_deref().unwrap_or("unknown"));

    let workers = workers_used(workers, jobs.len());
    let results = pool(jobs, workers, |job| run_job(job, &project.root));
    let mut processes = Vec::new();
    let mut records = Vec::new();
    let mut figures = Vec::new();
    for (process, cells, found) in results {
        processes.push(process);
        records.extend(cells);
        figures.extend(found);
    }
    for figure in &figures {
        println!("{}", line(figure));
    }
    let worst = worst(&figures);
    for check in Check::ALL {
        match worst.get(&check) {
            Some(figure) => println!(
                "worst {}: margin {:+.2}% of {:.0}% ({} at {} pin {} {}, {:+.2}%)",
                check.label(),
                figure.margin * 100.0,
                figure.bound * 100.0,
                figure.cell,
                figure.corner,
                figure.pin,
                figure.edge,
                figure.error * 100.0
            ),
            None => println!("worst {}: no figure", check.label()),
        }
    }
    let failures: Vec<&JobRecord> = records.iter().filter(|job| job.error.is_some()).collect();
    for job in &failures {
        println!("failed {} at {}: {}", job.cell, job.corner, job.error.as_deref().unwrap_or_default());
    }
    let failed_processes: Vec<&ProcessRecord> = processes.iter().filter(|process| process.error.is_some()).collect();
    for process in &processes {
        let cells: Vec<String> = process.cells.iter().map(|cell| prefix(cell).trim_end_matches('_').to_string()).collect();
        println!("process {} at {}: {}, {} runs, {:.1} core-s", process.folder, process.corner, cells.join(" "), process.runs, process.core_seconds);
    }
    let misses = figures.iter().filter(|figure| !figure.passed).count();
    let runs: usize = processes.iter().map(|process| process.runs).sum();
    let core_seconds: f64 = processes.iter().map(|process| process.core_seconds).sum();
    println!(
        "{} figures, {misses} missed, {} of {} cell jobs failed; {runs} runs in {} processes, {core_seconds:.1} core-s on {workers} {}",
        figures.len(),
        failures.len(),
        records.len(),
        processes.len(),
        if workers == 1 { "worker" } else { "workers" }
    );

    let report = Report {
        build: record.id.clone(),
        commit: record.commit.clone(),
        restricted: record.restricted,
        bounds: Bounds {
            charge: CHARGE_BOUND,
            sweep: SWEEP_BOUND,
            max_capacitance: SLEW_BOUND,
            charge_slew_factor: SLEW_FACTOR,
            sweep_frequency_hz: FREQUENCY,
            sweep_points: BIAS_POINTS,
        },
        passed: misses == 0 && failures.is_empty() && failed_processes.is_empty(),
        runs,
        processes: processes.len(),
        core_seconds,
        worst: worst.clone(),
        misses,
        failures: failures.clone(),
        failed_processes: failed_processes.clone(),
        sessions: &processes,
        jobs: &records,
        figures: &figures,
    };
    crate::write_whole(&project.build.join(REPORT), &serde_json::to_string_pretty(&report)?)?;
    if !failed_processes.is_empty() {
        bail!("{} capacitance check processes failed", failed_processes.len());
    }
    if !failures.is_empty() {
        bail!("{} capacitance check jobs failed", failures.len());
    }
    if misses > 0 {
        bail!("{misses} capacitance figures miss their bounds");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::{Corner, InputPin, Library, Timing, TimingSense, TimingType};
    use crate::liberty::render as render_library;

    fn folder(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("dose-trace-check-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    fn figure(check: Check, written: f64, measured: f64) -> Figure {
        judge(check, ["cell", "tt", "A", "rise"], written, measured, String::new()).unwrap()
    }

    #[test]
    fn each_bound_holds_just_inside_and_misses_just_past() {
        for check in Check::ALL {
            let bound = check.bound();
            for sign in [1.0, -1.0] {
                let inside = figure(check, 2e-15, 2e-15 * (1.0 + sign * bound * 0.999));
                let past = figure(check, 2e-15, 2e-15 * (1.0 + sign * bound * 1.001));
                assert!(inside.passed && inside.margin > 0.0, "{check:?} {inside:?}");
                assert!(!past.passed && past.margin < 0.0, "{check:?} {past:?}");
            }
        }
        // a factor of two fails every check
        for check in Check::ALL {
            assert!(!figure(check, 2e-15, 4e-15).passed && !figure(check, 2e-15, 1e-15).passed);
        }
        assert_eq!(Check::Charge.bound(), 0.01);
        assert_eq!(Check::Sweep.bound(), 0.04);
        assert_eq!(Check::MaxCapacitance.bound(), 0.05);
    }

    #[test]
    fn a_missing_or_unusable_value_fails() {
        assert!(judge(Check::Charge, ["cell", "tt", "A", "rise"], 0.0, 2e-15, String::new()).is_err());
        assert!(judge(Check::Charge, ["cell", "tt", "A", "rise"], f64::NAN, 2e-15, String::new()).is_err());
        assert!(judge(Check::Charge, ["cell", "tt", "A", "rise"], 2e-15, -2e-15, String::new()).is_err());
        assert!(judge(Check::Sweep, ["cell", "tt", "A", "mean"], 2e-15, f64::INFINITY, String::new()).is_err());
    }

    #[test]
    fn the_worst_is_the_least_margin_in_either_order() {
        let near = figure(Check::Charge, 2e-15, 2e-15 * 1.008);
        let far = figure(Check::Charge, 2e-15, 2e-15 * 0.999);
        let slew = figure(Check::MaxCapacitance, 1.5e-9, 1.52e-9);
        for list in [vec![near.clone(), far.clone(), slew.clone()], vec![slew.clone(), far.clone(), near.clone()]] {
            let found = worst(&list);
            assert_eq!(found[&Check::Charge], &near);
            assert_eq!(found[&Check::MaxCapacitance], &slew);
            assert!(!found.contains_key(&Check::Sweep));
        }
        // a miss is worse than any pass
        let miss = figure(Check::Charge, 2e-15, 2e-15 * 1.02);
        assert_eq!(worst(&[near.clone(), miss.clone()])[&Check::Charge], &miss);
        assert_eq!(worst(&[miss.clone(), near.clone()])[&Check::Charge], &miss);
    }

    #[test]
    fn the_largest_slew_in_either_order() {
        let (small, large) = ((1.2e-9, "A rise".to_string()), (1.4e-9, "B fall".to_string()));
        assert_eq!(largest(&[small.clone(), large.clone()]).unwrap(), large);
        assert_eq!(largest(&[large.clone(), small.clone()]).unwrap(), large);
        assert!(largest(&[]).is_err());
        assert!(largest(&[small, (f64::NAN, "C rise".into())]).is_err());
    }

    #[test]
    fn sweep_average_by_hand() {
        assert_eq!(sweep_average(&[1.0, 3.0]).unwrap(), 2.0);
        // trapezoid over three points: (0.5 + 2 + 1.5) / 2
        assert_eq!(sweep_average(&[1.0, 2.0, 3.0]).unwrap(), 2.0);
        assert_eq!(sweep_average(&[0.0, 4.0, 0.0]).unwrap(), 2.0);
        assert!(sweep_average(&[1.0]).is_err());
        assert!(sweep_average(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn charge_edges_keep_their_order_and_sign() {
        let vdd = 1.8;
        let values = |q1: f64, q2: f64, t1: f64, t2: f64| -> BTreeMap<String, f64> {
            BTreeMap::from([("c0_q1".to_string(), q1), ("c0_q2".to_string(), q2), ("c0_t1".to_string(), t1), ("c0_t2".to_string(), t2)])
        };
        let edges = settled_charge(&values(-3e-15 * vdd, 2e-15 * vdd, 0.0, 0.0), "c0", vdd).unwrap();
        assert!((edges[0] - 3e-15).abs() < 1e-27 && (edges[1] - 2e-15).abs() < 1e-27, "{edges:?}");
        // a charge of the wrong sign
        assert!(charge_edges(&values(3e-15 * vdd, 2e-15 * vdd, 0.0, 0.0), "c0", vdd).is_err());
        assert!(charge_edges(&values(-3e-15 * vdd, -2e-15 * vdd, 0.0, 0.0), "c0", vdd).is_err());
        // a tail just past and just inside 0.2% of the charge
        assert!(settled_charge(&values(-1e-14, 1e-14, 2.01e-17, 0.0), "c0", vdd).is_err());
        assert!(settled_charge(&values(-1e-14, 1e-14, 0.0, -2.01e-17), "c0", vdd).is_err());
        assert!(settled_charge(&values(-1e-14, 1e-14, 1.99e-17, -1.99e-17), "c0", vdd).is_ok());
        // a measure that is not there
        let mut missing = values(-1e-14, 1e-14, 0.0, 0.0);
        missing.remove("c0_q2");
        assert!(settled_charge(&missing, "c0", vdd).is_err());
    }

    fn table(slews: &[f64], loads: &[f64], base: f64) -> Table {
        Table { slews: slews.to_vec(), loads: loads.to_vec(), values: slews.iter().enumerate().map(|(row, _)| loads.iter().enumerate().map(|(column, _)| base * (1 + row + column) as f64).collect()).collect() }
    }

    fn combinational(pin: &str, sense: TimingSense, slews: &[f64], loads: &[f64]) -> Timing {
        Timing {
            related_pin: pin.into(),
            timing_sense: sense,
            timing_type: TimingType::Combinational,
            cell_rise: table(slews, loads, 1e-10),
            cell_fall: table(slews, loads, 1.1e-10),
            rise_transition: table(slews, loads, 2e-10),
            fall_transition: table(slews, loads, 2.1e-10),
            condition: None,
            rise_waveforms: None,
            fall_waveforms: None,
        }
        .with_straight_waveforms()
    }

    fn three_state_cell() -> Cell {
        let (slews, loads) = ([5e-12, 1.5e-9], [1e-14, 2e-13]);
        Cell {
        sequential: None,
            name: "sky130_fd_sc_hd__ebufn_4".into(),
            area: 10.0,
            inputs: vec![
                InputPin { name: "A".into(), rise_capacitance: 2e-15, fall_capacitance: 2.1e-15 },
                InputPin { name: "TE_B".into(), rise_capacitance: 3e-15, fall_capacitance: 3.1e-15 },
            ],
            outputs: vec![OutputPin {
                name: "Z".into(),
                function: "A".into(),
                three_state: Some("TE_B".into()),
                capacitance: Some([8e-15, 9e-15]),
                max_capacitance: 2e-13,
                timing: vec![combinational("A", TimingSense::PositiveUnate, &slews, &loads)],
            }],
        }
    }

    fn write_library(cells: Vec<Cell>, path: &Path) {
        let corner = Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temperature: 25.0, densities: BTreeMap::from([("nfet_01v8".into(), (0.0, 0.0, 0.0))]) };
        std::fs::write(path, render_library(&Library { corner, cells }).unwrap()).unwrap();
    }

    fn conditions(netlist: &Path, library: &Path, devices: &Path, capacitance: bool, max_capacitance: bool) -> Conditions {
        Conditions {
            corner: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temperature: 25.0,
            library: library.to_path_buf(),
            devices: devices.to_path_buf(),
            netlist: netlist.to_path_buf(),
            options: "method=gear reltol=1e-3".into(),
            capacitance_slew: 50e-12,
            max_transition: 1.5e-9,
            capacitance,
            max_capacitance,
        }
    }

    fn order(list: &[&str]) -> Vec<String> {
        list.iter().map(|pin| pin.to_string()).collect()
    }

    fn step<'a>(plan: &'a Plan, name: &str) -> &'a Step {
        plan.steps.iter().find(|step| step.name.starts_with(name)).unwrap_or_else(|| panic!("no step {name}"))
    }

    fn level(step: &Step, pin: &str) -> String {
        step.sources.iter().find(|source| source.pin == pin).unwrap().points.split_whitespace().nth(1).unwrap().to_string()
    }

    fn load(step: &Step, pin: &str) -> f64 {
        step.loads.iter().find(|load| load.pin == pin).unwrap().farads.parse().unwrap()
    }

    fn drive(step: &Step, pin: &str) -> String {
        step.drives.iter().find(|drive| drive.pin == pin).unwrap().ohms.clone()
    }

    #[test]
    fn a_three_state_output_from_a_written_library() {
        let place = folder("three-state");
        let path = place.join("tt.lib");
        write_library(vec![three_state_cell()], &path);
        let (cells, max_transition) = read_corner(&path).unwrap();
        assert!((max_transition - 1.5e-9).abs() < 1e-21, "{max_transition}");
        let cell = &cells[0];
        assert_eq!(cell.outputs[0].three_state.as_deref(), Some("TE_B"));
        let ports = order(&["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]);
        let plan = plan(cell, &ports, &conditions(Path::new("x.sp"), Path::new("kit.lib"), Path::new("devices.spice"), true, true)).unwrap();

        // A is sensitised with the driver on, TE_B with Z driven high
        let a = step(&plan, "c0_1");
        assert_eq!(level(a, "TE_B"), "0e0");
        assert_eq!(drive(a, "Z"), "1e12");
        assert!((load(a, "Z") - (1e-14 - 8.5e-15)).abs() < 1e-24, "{}", load(a, "Z"));
        assert_eq!(level(step(&plan, "c1_2"), "A"), "1.8e0");

        // the driver-off pin: TE_B high, its own source connected and no load
        for (name, a) in [("z0_0_1", "0e0"), ("z0_0_2", "0e0"), ("z0_0a", "0e0"), ("z0_1_1", "1.8e0"), ("z0_1_2", "1.8e0"), ("z0_1a", "1.8e0")] {
            let found = step(&plan, name);
            assert_eq!(level(found, "TE_B"), "1.8e0", "{name}");
            assert_eq!(level(found, "A"), a, "{name}");
            assert_eq!(drive(found, "Z"), "1e0", "{name}");
            assert_eq!(load(found, "Z"), 0.0, "{name}");
        }
        let sweep = step(&plan, "z0_0a").sweep.as_ref().unwrap();
        assert_eq!(sweep.points.len(), BIAS_POINTS);
        assert_eq!((sweep.points[0].volts.as_str(), sweep.points[BIAS_POINTS - 1].volts.as_str()), ("0e0", "1.8e0"));

        // max_capacitance less the own capacitance of each edge, the driver on
        let rising = step(&plan, "m0_0_0_1");
        let falling = step(&plan, "m0_0_0_2");
        assert_eq!(level(rising, "TE_B"), "0e0");
        assert_eq!(drive(rising, "Z"), "1e12");
        assert!((load(rising, "Z") - 1.92e-13).abs() < 1e-22 && (load(falling, "Z") - 1.91e-13).abs() < 1e-22);
        assert!(rising.measures[0].contains("val=3.6e-1 rise=1 targ v(ebufn_4_Z) val=1.44e0 rise=1"), "{}", rising.measures[0]);
        assert!(falling.measures[0].contains("val=1.44e0 fall=1 targ v(ebufn_4_Z) val=3.6e-1 fall=1"), "{}", falling.measures[0]);
        assert!(rising.sources[0].points.contains("2.52e-9 1.8e0"), "{}", rising.sources[0].points);

        // the written own capacitance is judged edge by edge, and its mean by the sweep
        let probes: Vec<String> = plan.probes.iter().map(|probe| match probe {
            Probe::Charge { pin, written, .. } => format!("charge {pin} {:.3e} {:.3e}", written[0], written[1]),
            Probe::Sweep { pin, written, .. } => format!("sweep {pin} {:.3e} {:.3e}", written[0], written[1]),
            Probe::Slew { output, runs, .. } => format!("slew {output} {}", runs.len()),
        }).collect();
        assert_eq!(probes, ["charge A 2.000e-15 2.100e-15", "charge TE_B 3.000e-15 3.100e-15", "charge Z 8.000e-15 9.000e-15", "sweep Z 8.000e-15 9.000e-15", "slew Z 1"]);

        // each edge takes its largest side state, whichever order they come in
        let mut values: BTreeMap<String, f64> = BTreeMap::new();
        for (tag, rise, fall) in [("c0", 2e-15, 2.1e-15), ("c1", 3e-15, 3.1e-15), ("z0_0", 8.2e-15, 8.8e-15), ("z0_1", 7.9e-15, 9.05e-15)] {
            values.insert(format!("{tag}_q1"), -rise * 1.8);
            values.insert(format!("{tag}_q2"), fall * 1.8);
            values.insert(format!("{tag}_t1"), 0.0);
            values.insert(format!("{tag}_t2"), 0.0);
        }
        for (state, farads) in [(0, 8.4e-15), (1, 8.6e-15)] {
            for at in 0..BIAS_POINTS {
                values.insert(format!("z0_{state}a_b{at}"), farads);
            }
        }
        values.insert("m0_0_0_s1".into(), 1.49e-9);
        values.insert("m0_0_0_s2".into(), 1.52e-9);
        values.insert("m0_0_0_e1".into(), 1.8);
        values.insert("m0_0_0_e2".into(), 0.0);
        let read = |values: &BTreeMap<String, f64>| -> Vec<String> {
            evaluate(&plan, values).unwrap().iter().map(|figure| format!("{} {} {:.3e} {}", figure.pin, figure.edge, figure.measured, figure.passed)).collect()
        };
        assert_eq!(read(&values), ["A rise 2.000e-15 true", "A fall 2.100e-15 true", "TE_B rise 3.000e-15 true", "TE_B fall 3.100e-15 true", "Z rise 8.200e-15 false", "Z fall 9.050e-15 true", "Z mean 8.600e-15 true", "Z fall 1.520e-9 true"]);
        let mut swapped = values.clone();
        for name in ["q1", "q2"] {
            swapped.insert(format!("z0_0_{name}"), values[&format!("z0_1_{name}")]);
            swapped.insert(format!("z0_1_{name}"), values[&format!("z0_0_{name}")]);
        }
        for at in 0..BIAS_POINTS {
            swapped.insert(format!("z0_0a_b{at}"), 8.6e-15);
            swapped.insert(format!("z0_1a_b{at}"), 8.4e-15);
        }
        swapped.insert("m0_0_0_s1".into(), 1.52e-9);
        swapped.insert("m0_0_0_s2".into(), 1.49e-9);
        assert_eq!(read(&swapped), ["A rise 2.000e-15 true", "A fall 2.100e-15 true", "TE_B rise 3.000e-15 true", "TE_B fall 3.100e-15 true", "Z rise 8.200e-15 false", "Z fall 9.050e-15 true", "Z mean 8.600e-15 true", "Z rise 1.520e-9 true"]);
        // a run that ends away from its rail fails
        values.insert("m0_0_0_e1".into(), 1.5);
        assert!(evaluate(&plan, &values).is_err());
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn a_garbled_library_or_a_missing_netlist_fails() {
        let place = folder("garbled");
        let path = place.join("tt.lib");
        write_library(vec![three_state_cell()], &path);
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("rise_capacitance : 0.008;"));
        for (from, to) in [("rise_capacitance : 0.008;", "rise_capacitance : 0.0x08;"), ("rise_capacitance : 0.008;", ""), ("default_max_transition : 1.5;", ""), ("default_max_transition : 1.5;", "default_max_transition : fast;")] {
            std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
            assert!(read_corner(&path).is_err(), "{from} as {to:?}");
        }
        assert!(read_corner(&place.join("missing.lib")).is_err());

        let cell = three_state_cell();
        assert!(ports(&place.join("missing.sp"), &cell).is_err());
        std::fs::write(place.join("other.sp"), ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n").unwrap();
        assert!(ports(&place.join("other.sp"), &cell).is_err());
        // a netlist whose inputs are not the written ones
        let found = conditions(Path::new("x.sp"), Path::new("kit.lib"), Path::new("devices.spice"), true, true);
        assert!(plan(&cell, &order(&["A", "VGND", "VNB", "VPB", "VPWR", "Z"]), &found).is_err());
        assert!(plan(&cell, &order(&["A", "TE_B", "EXTRA", "VGND", "VNB", "VPB", "VPWR", "Z"]), &found).is_err());
        std::fs::remove_dir_all(&place).unwrap();
    }

    /// a circuit without the kit, through the same decks and session
    fn simulate(place: &Path, cell: &Cell, netlist: &str, capacitance: bool, max_capacitance: bool) -> (Plan, Result<BTreeMap<String, f64>>) {
        let (library, devices, path) = (place.join("none.lib"), place.join("none.spice"), place.join(format!("{}.sp", cell.name)));
        std::fs::write(&library, ".lib tt\n.endl tt\n").unwrap();
        std::fs::write(&devices, "* no devices\n").unwrap();
        std::fs::write(&path, netlist).unwrap();
        let found = conditions(&path, &library, &devices, capacitance, max_capacitance);
        let plan = plan(cell, &ports(&path, cell).unwrap(), &found).unwrap();
        let (circuit, commands) = decks(&plan, Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let values = Session::start(&place.join(&cell.name), "check", &circuit).and_then(|mut session| {
            let values = session.batch(&commands, &plan.runs)?;
            session.finish()?;
            Ok(values)
        });
        (plan, values)
    }

    fn hand_cell(name: &str, inputs: &[(&str, f64)], three_state: Option<(&str, f64)>) -> Cell {
        let (slews, loads) = ([5e-12, 1.5e-9], [2e-14, 1e-13]);
        let mut outputs = vec![OutputPin {
            name: "Y".into(),
            function: "A".into(),
            three_state: None,
            capacitance: None,
            max_capacitance: 1e-13,
            timing: vec![combinational("A", TimingSense::PositiveUnate, &slews, &loads)],
        }];
        if let Some((condition, farads)) = three_state {
            outputs.push(OutputPin {
                name: "Z".into(),
                function: "A".into(),
                three_state: Some(condition.into()),
                capacitance: Some([farads, farads]),
                max_capacitance: 1e-13,
                timing: vec![combinational("A", TimingSense::PositiveUnate, &slews, &loads)],
            });
        }
        Cell {
        sequential: None,
            name: name.into(),
            area: 1.0,
            inputs: inputs.iter().map(|(pin, farads)| InputPin { name: pin.to_string(), rise_capacitance: *farads, fall_capacitance: *farads }).collect(),
            outputs,
        }
    }

    #[test]
    fn plain_capacitors_read_back_by_hand() {
        let place = folder("hand");
        // Y follows A through a unity-gain source, so it draws nothing from A; Z is never driven
        let netlist = ".subckt hand A B VGND VNB VPB VPWR Y Z\nC1 A VGND 3f\nC2 B VGND 2f\nC3 Z VGND 5f\nE1 Y VGND A VGND 1\n.ends hand\n";
        let cell = hand_cell("hand", &[("A", 3e-15), ("B", 2e-15)], Some(("B", 5e-15)));
        let (plan, values) = simulate(&place, &cell, netlist, true, false);
        let figures = evaluate(&plan, &values.unwrap()).unwrap();
        let shown: Vec<String> = figures.iter().map(|figure| format!("{:?} {} {} {:.4e}", figure.check, figure.pin, figure.edge, figure.measured)).collect();
        assert_eq!(figures.len(), 7, "{shown:?}");
        for figure in &figures {
            assert!(figure.error.abs() < 1e-3, "{figure:?}");
        }
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn a_leaking_pin_reads_back_each_edge_by_hand() {
        let place = folder("leak");
        // a resistor to ground adds V/R to the charge of each edge, so the two edges differ
        let netlist = ".subckt leak A VGND VNB VPB VPWR Y\nC1 A VGND 3f\nR1 A VGND 1meg\nE1 Y VGND A VGND 1\n.ends leak\n";
        let cell = hand_cell("leak", &[("A", 3e-15)], None);
        let (plan, values) = simulate(&place, &cell, netlist, true, false);
        let values = values.unwrap();
        let (vdd, ohms, farads) = (1.8, 1e6, 3e-15);
        let stop: f64 = step(&plan, "c0_1").stop.parse().unwrap();
        let ramp = SLEW_FACTOR * 50e-12 / (SLEW_HIGH - SLEW_LOW);
        let rise = farads + (ramp / 2.0 + (stop - START - ramp)) / ohms;
        let fall = farads - ramp / 2.0 / ohms;
        let edges = charge_edges(&values, "c0", vdd).unwrap();
        assert!((edges[0] / rise - 1.0).abs() < 1e-3 && (edges[1] / fall - 1.0).abs() < 1e-3, "{edges:?} against {rise:e} and {fall:e}");
        assert!(rise / fall > 1.5);
        // its current never settles
        let error = format!("{:#}", evaluate(&plan, &values).unwrap_err());
        assert!(error.contains("had not settled"), "{error}");
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn a_follower_reads_back_its_input_slew() {
        let place = folder("follower");
        // a linear ramp crosses 20% and 80% exactly one table slew apart
        let netlist = ".subckt follow A VGND VNB VPB VPWR Y\nC1 A VGND 3f\nE1 Y VGND A VGND 1\n.ends follow\n";
        let cell = hand_cell("follow", &[("A", 3e-15)], None);
        let (plan, values) = simulate(&place, &cell, netlist, false, true);
        let figures = evaluate(&plan, &values.unwrap()).unwrap();
        assert_eq!(figures.len(), 1);
        assert_eq!(figures[0].check, Check::MaxCapacitance);
        assert!((figures[0].measured / 1.5e-9 - 1.0).abs() < 1e-4, "{:?}", figures[0]);
        std::fs::remove_dir_all(&place).unwrap();
    }

    fn hand_netlist(name: &str, farads: [u32; 3]) -> String {
        let [a, b, z] = farads;
        format!(".subckt {name} A B VGND VNB VPB VPWR Y Z\nC1 A VGND {a}f\nC2 B VGND {b}f\nC3 Z VGND {z}f\nE1 Y VGND A VGND 1\n.ends {name}\n")
    }

    #[test]
    fn two_cells_in_one_deck_keep_their_names_apart() {
        let place = folder("two");
        let (library, devices) = (place.join("none.lib"), place.join("none.spice"));
        std::fs::write(&library, ".lib tt\n.endl tt\n").unwrap();
        std::fs::write(&devices, "* no devices\n").unwrap();
        // the same pin names, and capacitors that tell the cells apart
        let cells = [
            (hand_cell("lib__one", &[("A", 3e-15), ("B", 2e-15)], Some(("B", 5e-15))), [3, 2, 5]),
            (hand_cell("lib__two", &[("A", 4e-15), ("B", 1e-15)], Some(("B", 6e-15))), [4, 1, 6]),
        ];
        let mut plans = Vec::new();
        for (cell, farads) in &cells {
            let path = place.join(format!("{}.sp", cell.name));
            std::fs::write(&path, hand_netlist(&cell.name, *farads)).unwrap();
            plans.push(plan(cell, &ports(&path, cell).unwrap(), &conditions(&path, &library, &devices, true, false)).unwrap());
        }
        let (circuit, batches) = group_decks(&[&plans[0], &plans[1]], Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        assert_eq!(batches.len(), 2);

        for (at, (own, other)) in [("one_", "two_"), ("two_", "one_")].into_iter().enumerate() {
            for line in [
                format!("v{own}A {own}A 0 ac 0"),
                format!("v{own}VPWR {own}VPWR 0 1.8e0"),
                format!("v{own}Z {own}Z_drive 0 ac 0"),
                format!("rdrive_{own}Z {own}Z_drive {own}Z 1e12"),
                format!("cload_{own}Y {own}Y 0 1f"),
                format!("x{own}dut {own}A {own}B {own}VGND {own}VNB {own}VPB {own}VPWR {own}Y {own}Z lib__{}", own.trim_end_matches('_')),
            ] {
                assert!(circuit.lines().any(|found| found.starts_with(&line)), "no line {line} in\n{circuit}");
            }
            // a batch alters and measures its own cell alone, and leaves it at rest
            let batch = &batches[at];
            let touched: Vec<&str> = batch.lines().filter(|line| line.starts_with("alter") || line.starts_with("meas") || line.starts_with("let")).collect();
            assert!(!touched.is_empty());
            for line in touched {
                assert!(line.contains(own) && !line.contains(other), "{line}");
            }
            let last: Vec<&str> = batch.lines().filter(|line| !line.is_empty()).rev().take(4).collect();
            assert_eq!(last, [format!("alter rdrive_{own}Z = 1e12"), format!("alter @v{own}Z[pwl] = [ 0e0 0e0 1e0 0e0 ]"), format!("alter @v{own}B[pwl] = [ 0e0 0e0 1e0 0e0 ]"), format!("alter @v{own}A[pwl] = [ 0e0 0e0 1e0 0e0 ]")]);
        }

        // each cell reads back its own capacitors while the other sits in the circuit
        let mut session = Session::start(&place.join("deck"), "check", &circuit).unwrap();
        for (plan, commands) in plans.iter().zip(&batches) {
            let figures = evaluate(plan, &session.batch(commands, &plan.runs).unwrap()).unwrap();
            assert_eq!(figures.len(), 7, "{figures:?}");
            for figure in &figures {
                assert!(figure.error.abs() < 1e-3, "{figure:?}");
            }
        }
        session.finish().unwrap();
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn names_that_meet_in_one_deck_fail() {
        let found = conditions(Path::new("x.sp"), Path::new("kit.lib"), Path::new("devices.spice"), false, true);
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let ports = order(&["A", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        // a_ with pin B_C and a_B_ with pin C both name node a_B_C
        let first = hand_cell("lib__a", &[("A", 3e-15), ("B_C", 2e-15)], None);
        let second = hand_cell("lib__a_B", &[("A", 3e-15), ("C", 2e-15)], None);
        let apart = hand_cell("lib__b", &[("A", 3e-15), ("C", 2e-15)], None);
        let first = plan(&first, &order(&["A", "B_C", "VGND", "VNB", "VPB", "VPWR", "Y"]), &found).unwrap();
        let (second, apart) = (plan(&second, &ports, &found).unwrap(), plan(&apart, &ports, &found).unwrap());
        for pair in [[&first, &second], [&second, &first]] {
            let error = format!("{:#}", group_decks(&pair, root).unwrap_err());
            assert!(error.contains("both name a_b_c"), "{error}");
        }
        assert!(group_decks(&[&first, &apart], root).is_ok());
        assert!(group_decks(&[&apart, &first], root).is_ok());
        // the same cell twice, another corner, and no cell
        assert!(group_decks(&[&apart, &apart], root).is_err());
        let mut elsewhere = apart.clone();
        elsewhere.circuit.corner = "tt_tid3".into();
        assert!(group_decks(&[&first, &elsewhere], root).is_err());
        assert!(group_decks(&[], root).is_err());
    }

    #[test]
    fn packing_fills_a_deck_up_to_its_limit() {
        let sizes = |sizes: &[usize], most: usize| -> Vec<Vec<usize>> { pack(sizes, most).into_iter().map(|group| group.into_iter().map(|at| sizes[at]).collect()).collect() };
        // 28 and 14 fill 42 exactly, and one more transistor needs a second deck
        assert_eq!(pack(&[28, 14], 42), [vec![0, 1]]);
        assert_eq!(pack(&[28, 15], 42), [vec![0], vec![1]]);
        // largest first, whichever order the cells come in
        assert_eq!(sizes(&[2, 28, 22, 20], 42), [vec![28, 2], vec![22, 20]]);
        assert_eq!(sizes(&[20, 22, 28, 2], 42), [vec![28, 2], vec![22, 20]]);
        // a cell above the limit has a deck of its own, and ties keep their order
        assert_eq!(pack(&[50, 2], 42), [vec![0], vec![1]]);
        assert_eq!(pack(&[4, 4], 42), [vec![0, 1]]);
        assert!(pack(&[], 42).is_empty());
        // a21oi_1, buf_8, ebufn_4, fa_1, inv_1, mux2i_2 and nand2_1 by their transistors
        assert_eq!(pack(&[6, 22, 20, 28, 2, 18, 4], DECK_TRANSISTORS), [vec![3, 0, 6, 4], vec![1, 2], vec![5]]);
    }
}
