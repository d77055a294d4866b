use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;
use serde_json::Value;

use crate::dose::netlist::Netlist;
use crate::flow::pending::STAND_INS;
use super::Limits;
use crate::flow::pool::{pool, workers_used};
use crate::flow::project::{CornerEntry, LIMITS, corners, library_file};
use crate::flow::record::BuildRecord;
use crate::liberty::model::{Cell, Table, Timing, TimingSense, TimingType};
use crate::spice::{self, Deck, End, Load, Run, Session, Source, Supply, number};

pub const NAME: &str = "ebufn_4_z";
pub const CELL: &str = "sky130_fd_sc_hd__ebufn_4";
pub const REPORT: &str = "signoff/dose-trace/report.json";
const OUTPUT: &str = "Z";
const DATA: &str = "A";
const ENABLE: &str = "TE_B";

/// signoff's arcs bar
/// own run against signoff's
pub const MATCH_PCT: f64 = 1.0;

const POWER: [&str; 2] = ["VPWR", "VPB"];
const GROUND: [&str; 2] = ["VGND", "VNB"];
const OPTIONS: &str = "method=gear reltol=1e-3 klu";
const SLEW_LOW: f64 = 0.2;
const SLEW_HIGH: f64 = 0.8;
/// input ramp from here
const START: f64 = 40e-12;
/// A held run first moves its input the other way with a 50 ps slew, at HELD_EDGE, and the hold
/// then pulls the output to the other rail from HOLD_ON to HOLD_OFF, each over HOLD_RAMP, so the
/// inner nodes start the measured edge, at HELD_START, from an output that drove the other level.
const HELD_EDGE: f64 = 20e-12;
const HELD_RAMP: f64 = 50e-12 / (SLEW_HIGH - SLEW_LOW);
const HOLD_ON: f64 = 200e-12;
const HOLD_OFF: f64 = 1700e-12;
const HOLD_RAMP: f64 = 30e-12;
const HELD_START: f64 = 1800e-12;
const HOLD_SIEMENS: f64 = 1e-2;
/// window after the ramp: a quiet time and four expected edges (delay plus slew)
const QUIET: f64 = 100e-12;
const EDGES: f64 = 4.0;
/// the maximum step is the least of the window and the expected output slew over these
pub const WINDOW_STEPS: f64 = 400.0;
pub const SLEW_STEPS: f64 = 20.0;

/// one cell at one corner
pub struct Bench {
    pub cell: String,
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub library: PathBuf,
    pub devices: PathBuf,
    pub netlist: PathBuf,
    pub output: String,
    pub template: PathBuf,
    pub commands: PathBuf,
    pub folder: PathBuf,
    /// window and expected output slew over the maximum step
    pub steps: (f64, f64),
}

/// one edge of the output
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub input: String,
    pub input_rises: bool,
    pub output_rises: bool,
    /// the other inputs
    pub levels: BTreeMap<String, bool>,
    /// The input first makes the opposite edge, and the output is then held at the rail
    /// opposite its final level until the hold is released before the measured edge.
    pub held: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub stimulus: Stimulus,
    pub slew: f64,
    /// deck capacitor
    pub load: f64,
    /// expected delay plus slew, for the window
    pub reach: f64,
    /// expected output slew, for the step
    pub edge: f64,
}

#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize)]
pub struct Cost {
    pub runs: usize,
    pub processes: usize,
    pub core_seconds: f64,
}

impl Cost {
    fn add(&mut self, other: &Cost) {
        self.runs += other.runs;
        self.processes += other.processes;
        self.core_seconds += other.core_seconds;
    }
}

struct Ports {
    order: Vec<String>,
    inputs: Vec<String>,
}

impl Bench {
    fn ports(&self) -> Result<Ports> {
        let netlist = Netlist::read(&self.netlist)?;
        let (name, order) = netlist.subcircuit().with_context(|| format!("{} has no .subckt", self.netlist.display()))?;
        ensure!(name == self.cell, "{} holds .subckt {name}, not {}", self.netlist.display(), self.cell);
        ensure!(order.contains(&self.output), "{} has no port {}", self.cell, self.output);
        let inputs = order
            .iter()
            .filter(|port| **port != self.output && !POWER.contains(&port.as_str()) && !GROUND.contains(&port.as_str()))
            .cloned()
            .collect();
        Ok(Ports { order, inputs })
    }

    fn deck(&self, ports: &Ports, purpose: &str, runs: Vec<Run>) -> Result<Deck> {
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
        Ok(Deck {
            cell: self.cell.clone(),
            corner: self.corner.clone(),
            purpose: purpose.into(),
            library: self.library.display().to_string(),
            process: self.process.clone(),
            devices: absolute(&self.devices)?,
            netlist: absolute(&self.netlist)?,
            temperature: number(self.temperature),
            options: OPTIONS.into(),
            supplies,
            inputs: ports.inputs.clone(),
            outputs: vec![self.output.clone()],
            holds: Vec::new(),
            ports: ports.order.join(" "),
            // ebufn_4 takes no reset (config/cells.toml)
            reset: false,
            runs,
        })
    }

    fn run(&self, ports: &Ports, tag: &str, probe: &Probe) -> Result<Run> {
        let stimulus = &probe.stimulus;
        ensure!(probe.slew > 0.0 && probe.load > 0.0, "{tag}: slew {:e} s and load {:e} F must be positive", probe.slew, probe.load);
        ensure!(ports.inputs.contains(&stimulus.input), "{} has no input {}", self.cell, stimulus.input);
        let length = probe.slew / (SLEW_HIGH - SLEW_LOW);
        let window = length + QUIET + EDGES * probe.reach.max(0.0);
        let lead = if stimulus.held { HELD_START } else { START };
        let stop = lead + window;
        ensure!(probe.edge > 0.0, "{tag}: the expected output slew {:e} s must be positive", probe.edge);
        let max_step = (window / self.steps.0).min(probe.edge / self.steps.1);
        let vdd = self.vdd;
        let level = |high: bool| if high { vdd } else { 0.0 };

        let mut sources = Vec::new();
        for pin in &ports.inputs {
            let points = if *pin == stimulus.input {
                let (from, to) = (level(!stimulus.input_rises), level(stimulus.input_rises));
                let mut points = if stimulus.held { vec![(0.0, to), (HELD_EDGE, to), (HELD_EDGE + HELD_RAMP, from)] } else { vec![(0.0, from)] };
                points.extend([(lead, from), (lead + length, to), (stop, to)]);
                points
            } else {
                let high = *stimulus.levels.get(pin).with_context(|| format!("{tag}: no level for {} input {pin}", self.cell))?;
                vec![(0.0, level(high)), (stop, level(high))]
            };
            sources.push(Source { pin: pin.clone(), points: spice::pwl(&points) });
        }
        let output = &self.output;
        let (hold, rail) = if stimulus.held {
            let start = level(!stimulus.output_rises);
            let hold = vec![(0.0, 0.0), (HOLD_ON, 0.0), (HOLD_ON + HOLD_RAMP, HOLD_SIEMENS), (HOLD_OFF, HOLD_SIEMENS), (HOLD_OFF + HOLD_RAMP, 0.0), (stop, 0.0)];
            (hold, vec![(0.0, start), (stop, start)])
        } else {
            (vec![(0.0, 0.0), (stop, 0.0)], vec![(0.0, 0.0), (stop, 0.0)])
        };
        sources.push(Source { pin: format!("hold_{output}"), points: spice::pwl(&hold) });
        sources.push(Source { pin: format!("rail_{output}"), points: spice::pwl(&rail) });

        let half = number(vdd / 2.0);
        let (low, high) = (number(SLEW_LOW * vdd), number(SLEW_HIGH * vdd));
        let input_edge = if stimulus.input_rises { "rise" } else { "fall" };
        let (output_edge, slew) = if stimulus.output_rises {
            ("rise", format!("trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1"))
        } else {
            ("fall", format!("trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1"))
        };
        let measures = vec![
            format!("{tag}_d trig v({}) val={half} {input_edge}=1 targ v({output}) val={half} {output_edge}=1", stimulus.input),
            format!("{tag}_s {slew}"),
            format!("{tag}_e find v({output}) at={}", number(stop - 0.001 * window)),
        ];
        let expected = measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
        Ok(Run {
            name: format!("{tag}: {} {input_edge} to {output} {output_edge} at slew {:.4e} s, load {:.4e} F", stimulus.input, probe.slew, probe.load),
            sources,
            loads: vec![Load { pin: output.clone(), farads: number(probe.load) }],
            print_step: number(max_step / 10.0),
            stop: number(stop),
            max_step: number(max_step),
            measures,
            expected,
            optional: Vec::new(),
            origin: None,
            end: Some(End { measure: format!("{tag}_e"), pin: output.clone(), window, final_volts: level(stimulus.output_rises), swing: vdd }),
        })
    }

    /// Delay and slew of every probe, batch by batch, in one ngspice process.
    pub fn simulate(&self, batches: &[(&str, &[Probe])], cost: &mut Cost) -> Result<Vec<Vec<(f64, f64)>>> {
        let place = format!("{} at {}", self.cell, self.corner);
        let ports = self.ports().with_context(|| place.clone())?;
        clear(&self.folder)?;
        let circuit = spice::render(&self.template, &self.deck(&ports, "stand-in runs", Vec::new())?)?;
        cost.processes += 1;
        let mut session = Session::start(&self.folder, "stand_in", &circuit).with_context(|| place.clone())?;
        let mut found = Vec::new();
        for (batch, (purpose, probes)) in batches.iter().enumerate() {
            let mut runs = Vec::new();
            for (at, probe) in probes.iter().enumerate() {
                runs.push(self.run(&ports, &format!("b{batch}_{at}"), probe)?);
            }
            cost.runs += runs.len();
            let deck = self.deck(&ports, purpose, runs)?;
            let text = spice::render(&self.commands, &deck)?;
            let values = session.batch(&text, &deck.runs).with_context(|| format!("{place}: {purpose}"))?;
            let mut edges = Vec::new();
            for (at, probe) in probes.iter().enumerate() {
                edges.push(self.edge(&values, &format!("b{batch}_{at}"), probe).with_context(|| format!("{place}: {purpose}"))?);
            }
            found.push(edges);
        }
        cost.core_seconds += session.finish().with_context(|| place.clone())?;
        Ok(found)
    }

    /// settled delay and slew of one run
    fn edge(&self, values: &BTreeMap<String, f64>, tag: &str, probe: &Probe) -> Result<(f64, f64)> {
        let get = |what: &str| values.get(&format!("{tag}_{what}")).copied().with_context(|| format!("no {tag}_{what}"));
        let level = if probe.stimulus.output_rises { self.vdd } else { 0.0 };
        let volts = get("e")?;
        if (volts - level).abs() > 0.1 * self.vdd {
            bail!(
                "{tag}: {} ends at {volts:.3} V, not within 10% of {level} V; the window allows four times the table's delay plus slew, so the table may be far off",
                self.output
            );
        }
        let (delay, slew) = (get("d")?, get("s")?);
        ensure!(slew > 0.0, "{tag}_s is {slew}, not a positive slew");
        Ok((delay, slew))
    }
}

fn absolute(path: &Path) -> Result<String> {
    let found = std::fs::canonicalize(path).with_context(|| format!("{} is missing", path.display()))?;
    Ok(found.display().to_string())
}

fn clear(folder: &Path) -> Result<()> {
    match std::fs::remove_dir_all(folder) {
        Ok(()) => {}
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
        Err(error) => return Err(error).with_context(|| format!("cannot empty {}", folder.display())),
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))
}

/// the two Z arcs judged
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Arc {
    /// A to Z with TE_B low
    Data,
    /// TE_B falling, Z from the other rail
    Enable,
}

impl Arc {
    pub const ALL: [Arc; 2] = [Arc::Data, Arc::Enable];

    pub fn pins(self) -> String {
        match self {
            Arc::Data => format!("{DATA}-{OUTPUT}"),
            Arc::Enable => format!("{ENABLE}-{OUTPUT}"),
        }
    }

    fn timing_type(self) -> TimingType {
        match self {
            Arc::Data => TimingType::Combinational,
            Arc::Enable => TimingType::ThreeStateEnable,
        }
    }

    fn related_pin(self) -> &'static str {
        match self {
            Arc::Data => DATA,
            Arc::Enable => ENABLE,
        }
    }

    fn sense(self) -> TimingSense {
        match self {
            Arc::Data => TimingSense::PositiveUnate,
            Arc::Enable => TimingSense::NegativeUnate,
        }
    }

    /// a sense, where given, must be the arc's own
    pub fn from_pins(pins: &str, sense: Option<TimingSense>) -> Result<Arc> {
        let arc = Arc::ALL.into_iter().find(|arc| arc.pins() == pins).with_context(|| format!("{pins} is neither {} nor {}", Arc::Data.pins(), Arc::Enable.pins()))?;
        if let Some(sense) = sense {
            ensure!(sense == arc.sense(), "{pins} is {}, not {}", arc.sense().liberty(), sense.liberty());
        }
        Ok(arc)
    }

    pub fn stimulus(self, output_rises: bool) -> Stimulus {
        match self {
            Arc::Data => Stimulus {
                input: DATA.into(),
                input_rises: output_rises,
                output_rises,
                levels: BTreeMap::from([(ENABLE.to_string(), false)]),
                held: false,
            },
            Arc::Enable => Stimulus {
                input: ENABLE.into(),
                input_rises: false,
                output_rises,
                levels: BTreeMap::from([(DATA.to_string(), output_rises)]),
                held: true,
            },
        }
    }
}

/// Z as written
#[derive(Debug, Clone, PartialEq)]
pub struct ZPin {
    /// [rise, fall] in farads
    pub capacitance: [f64; 2],
    pub data: Timing,
    pub enable: Timing,
}

impl ZPin {
    pub fn read(cells: &[Cell]) -> Result<ZPin> {
        let cell = cells.iter().find(|cell| cell.name == CELL).with_context(|| format!("the library holds no {CELL}"))?;
        let pin = cell.outputs.iter().find(|pin| pin.name == OUTPUT).with_context(|| format!("{CELL} has no output {OUTPUT}"))?;
        let capacitance = pin.capacitance.with_context(|| format!("{CELL} pin {OUTPUT} has no rise_capacitance and fall_capacitance"))?;
        let one = |arc: Arc| -> Result<Timing> {
            let found: Vec<&Timing> = pin.timing.iter().filter(|timing| timing.related_pin == arc.related_pin() && timing.timing_type == arc.timing_type()).collect();
            match found.as_slice() {
                [timing] => Ok((*timing).clone()),
                _ => bail!("{CELL} pin {OUTPUT} has {} {} arcs from {}, not one", found.len(), arc.timing_type().liberty(), arc.related_pin()),
            }
        };
        Ok(ZPin { capacitance, data: one(Arc::Data)?, enable: one(Arc::Enable)? })
    }

    fn timing(&self, arc: Arc) -> &Timing {
        match arc {
            Arc::Data => &self.data,
            Arc::Enable => &self.enable,
        }
    }

    /// [rise, fall] own capacitance by output edge
    fn own(&self, output_rises: bool) -> f64 {
        self.capacitance[if output_rises { 0 } else { 1 }]
    }
}

/// index_2 counts the pin's own capacitance, which the deck's Z already has
pub fn deck_load(index_2: f64, own: f64) -> Result<f64> {
    ensure!(own.is_finite() && own >= 0.0, "the pin capacitance {own:e} F is no capacitance");
    if !(index_2 > own) {
        bail!("index_2 {:.4} fF lies at or below the pin's own capacitance {:.4} fF, so no deck load is left", index_2 * 1e15, own * 1e15);
    }
    Ok(index_2 - own)
}

/// one point of a table
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spot {
    pub slew: f64,
    pub index_2: f64,
    pub between: bool,
}

/// Every grid point, then the centre of every grid cell.
pub fn spots(table: &Table) -> Result<Vec<Spot>> {
    ensure!(!table.is_scalar() && table.slews.len() >= 2 && table.loads.len() >= 2, "the table needs two or more points on each axis");
    let mut found = Vec::new();
    for slew in &table.slews {
        for load in &table.loads {
            found.push(Spot { slew: *slew, index_2: *load, between: false });
        }
    }
    for slews in table.slews.windows(2) {
        for loads in table.loads.windows(2) {
            found.push(Spot { slew: (slews[0] + slews[1]) / 2.0, index_2: (loads[0] + loads[1]) / 2.0, between: true });
        }
    }
    Ok(found)
}

/// as OpenSTA looks it up
pub fn look_up(table: &Table, spot: Spot) -> Result<f64> {
    crate::grid::interpolate(&table.slews, &table.loads, &table.values, spot.slew, spot.index_2)
}

/// a table value against ngspice
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Judged {
    pub table: String,
    pub corner: String,
    pub slew_ps: f64,
    pub index_2_ff: f64,
    pub load_ff: f64,
    pub between: bool,
    pub table_ps: f64,
    pub ngspice_ps: f64,
    pub error_ps: f64,
    pub error_pct: f64,
    /// the specification's bound
    pub limits: Limits,
}

impl Judged {
    pub fn new(table: &str, corner: &str, spot: Spot, load: f64, table_s: f64, ngspice_s: f64, limits: Limits) -> Judged {
        let (table_ps, ngspice_ps) = (table_s * 1e12, ngspice_s * 1e12);
        let error_ps = table_ps - ngspice_ps;
        Judged {
            table: table.into(),
            corner: corner.into(),
            slew_ps: spot.slew * 1e12,
            index_2_ff: spot.index_2 * 1e15,
            load_ff: load * 1e15,
            between: spot.between,
            table_ps,
            ngspice_ps,
            error_ps,
            error_pct: 100.0 * error_ps / ngspice_ps.abs(),
            limits,
        }
    }

    /// share of the bar, the kinder of the two
    pub fn score(&self) -> f64 {
        (self.error_pct.abs() / self.limits.percent).min(self.error_ps.abs() / (self.limits.seconds * 1e12))
    }

    pub fn passes(&self) -> bool {
        self.score() <= 1.0
    }

    pub fn describe(&self) -> String {
        let place = if self.between { "between grid points" } else { "on the grid" };
        format!(
            "{:+.2}% ({:+.2} ps) in {} at {}, slew {:.4} ps, index_2 {:.4} fF (deck load {:.4} fF), {place}: table {:.4} ps, ngspice {:.4} ps",
            self.error_pct, self.error_ps, self.table, self.corner, self.slew_ps, self.index_2_ff, self.load_ff, self.table_ps, self.ngspice_ps
        )
    }
}

pub fn worst<'a>(found: impl IntoIterator<Item = &'a Judged>) -> Option<&'a Judged> {
    found.into_iter().max_by(|a, b| a.score().total_cmp(&b.score()))
}

/// one table value to compare with one probe
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub table: String,
    pub spot: Spot,
    pub expected: f64,
    pub probe: usize,
    /// else the delay
    pub slew: bool,
}

/// Probes and checks of every Z delay and slew table of both arcs.
pub fn plan(z: &ZPin) -> Result<(Vec<Probe>, Vec<Check>)> {
    let mut probes = Vec::new();
    let mut checks = Vec::new();
    for arc in Arc::ALL {
        let timing = z.timing(arc);
        for rises in [true, false] {
            let (delay, transition, names) = if rises {
                (&timing.cell_rise, &timing.rise_transition, ["cell_rise", "rise_transition"])
            } else {
                (&timing.cell_fall, &timing.fall_transition, ["cell_fall", "fall_transition"])
            };
            let [delay_name, slew_name] = names.map(|kind| format!("{kind} {} ({})", arc.pins(), arc.timing_type().liberty()));
            ensure!(delay.slews == transition.slews && delay.loads == transition.loads, "{delay_name} and {slew_name} are not on one grid");
            for spot in spots(delay).with_context(|| delay_name.clone())? {
                let load = deck_load(spot.index_2, z.own(rises)).with_context(|| format!("{delay_name} at slew {:.4} ps", spot.slew * 1e12))?;
                let expected_delay = look_up(delay, spot).with_context(|| delay_name.clone())?;
                let expected_slew = look_up(transition, spot).with_context(|| slew_name.clone())?;
                let probe = probes.len();
                probes.push(Probe { stimulus: arc.stimulus(rises), slew: spot.slew, load, reach: expected_delay.abs() + expected_slew, edge: expected_slew });
                checks.push(Check { table: delay_name.clone(), spot, expected: expected_delay, probe, slew: false });
                checks.push(Check { table: slew_name.clone(), spot, expected: expected_slew, probe, slew: true });
            }
        }
    }
    Ok((probes, checks))
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Quantity {
    Delay,
    Slew,
}

/// one delay or slew item of signoff's arcs check
#[derive(Debug, Clone, PartialEq)]
pub struct SignoffPoint {
    pub name: String,
    pub corner: String,
    pub quantity: Quantity,
    /// FROM-TO
    pub pins: String,
    pub sense: Option<TimingSense>,
    pub output_rises: bool,
    pub between: bool,
    pub slew: f64,
    /// index_2, which signoff's deck loads alone
    pub load: f64,
    pub table_ps: f64,
    pub ngspice_ps: Vec<f64>,
}

fn scaled(word: &str, units: &[(&str, f64)], what: &str) -> Result<f64> {
    let word = word.trim_end_matches([',', ';']);
    for (unit, scale) in units {
        if let Some(figure) = word.strip_suffix(unit) {
            let value: f64 = figure.parse().with_context(|| format!("cannot read the {what} {word}"))?;
            ensure!(value.is_finite() && value > 0.0, "the {what} {word} is not positive");
            return Ok(value * scale);
        }
    }
    bail!("the {what} {word} has no unit of {}", units.iter().map(|(unit, _)| *unit).collect::<Vec<_>>().join(", "))
}

/// Slew and load in seconds and farads from an item's text, such as "the table gives 188.9 ps at
/// slew 224.1 ps (a straight ramp), load 6.569 fF; ngspice 188.9 ps".
pub fn read_point_text(text: &str) -> Result<(f64, f64)> {
    let times = [("fs", 1e-15), ("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)];
    let capacitances = [("aF", 1e-18), ("fF", 1e-15), ("pF", 1e-12), ("nF", 1e-9)];
    let figure = |key: &str| -> Result<String> {
        let found: Vec<&str> = text.match_indices(key).map(|(at, _)| &text[at + key.len()..]).collect();
        let [rest] = found.as_slice() else { bail!("'{text}' names '{}' {} times, not once", key.trim(), found.len()) };
        let words: Vec<&str> = rest.split_whitespace().take(2).collect();
        match words.as_slice() {
            [value, unit] => Ok(format!("{value}{unit}")),
            _ => bail!("'{text}' gives no value after '{}'", key.trim()),
        }
    };
    let slew = scaled(&figure(" at slew ")?, &times, "slew")?;
    let load = scaled(&figure(" load ")?, &capacitances, "load")?;
    Ok((slew, load))
}

/// Every delay and slew item of one cell in signoff's arcs check; none, or one that cannot be
/// read, fails.
pub fn signoff_points(report: &Value, cell: &str) -> Result<Vec<SignoffPoint>> {
    let items = report.pointer("/checks/arcs/items").and_then(Value::as_array).context("report.json has no arcs items")?;
    let mut found = Vec::new();
    for item in items {
        let name = item.get("name").and_then(Value::as_str).context("an arcs item has no name")?;
        let parts: Vec<&str> = name.split('/').collect();
        if parts.first() != Some(&cell) || !matches!(parts.get(2), Some(&"delay") | Some(&"slew")) {
            continue;
        }
        let read = || -> Result<SignoffPoint> {
            // a bend is one of signoff's points at a sharp bend of the table
            let bend = |last: &str| last.strip_prefix("bend").is_some_and(|rest| !rest.is_empty() && rest.chars().all(|c| c.is_ascii_digit()));
            let (corner, quantity, pins, edge, between) = match parts.as_slice() {
                [_, corner, quantity, pins, edge] => (corner, quantity, pins, edge, false),
                [_, corner, quantity, pins, edge, "between"] => (corner, quantity, pins, edge, true),
                [_, corner, quantity, pins, edge, last] if bend(last) => (corner, quantity, pins, edge, false),
                _ => bail!("the name is not CELL/CORNER/delay/FROM-TO/EDGE with an optional /between or /bendN"),
            };
            // signoff marks the sense of an arc whose input has arcs of both senses, as TE_B-Z~neg
            let (pins, sense) = match pins.split_once('~') {
                Some((pins, sense)) => (pins, Some(sense)),
                None => (*pins, None),
            };
            ensure!(pins.split('-').count() == 2 && pins.split('-').all(|pin| !pin.is_empty()), "{pins} is not FROM-TO");
            let sense = match sense {
                None => None,
                Some("pos") => Some(TimingSense::PositiveUnate),
                Some("neg") => Some(TimingSense::NegativeUnate),
                Some(other) => bail!("the sense {other} is neither pos nor neg"),
            };
            let output_rises = match *edge {
                "rise" => true,
                "fall" => false,
                _ => bail!("edge {edge} is neither rise nor fall"),
            };
            let text = item.get("text").and_then(Value::as_str).context("no text")?;
            let (slew, load) = read_point_text(text)?;
            let table_ps = item.get("table_ps").and_then(Value::as_f64).context("table_ps is missing or no number")?;
            let ngspice_ps: Vec<f64> = item
                .get("ngspice_ps")
                .and_then(Value::as_array)
                .context("ngspice_ps is missing or no list")?
                .iter()
                .map(|value| value.as_f64().filter(|value| value.is_finite()).context("ngspice_ps holds a value that is no number"))
                .collect::<Result<_>>()?;
            ensure!(!ngspice_ps.is_empty(), "ngspice_ps is empty");
            Ok(SignoffPoint {
                name: name.into(),
                corner: corner.to_string(),
                quantity: if *quantity == "delay" { Quantity::Delay } else { Quantity::Slew },
                pins: pins.to_string(),
                sense,
                output_rises,
                between,
                slew,
                load,
                table_ps,
                ngspice_ps,
            })
        };
        found.push(read().with_context(|| format!("cannot read signoff's arcs item {name}"))?);
    }
    if found.is_empty() {
        bail!("report.json holds no delay or slew item of {cell} in its arcs check");
    }
    Ok(found)
}

/// own run of a signoff point against signoff's
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Matched {
    pub name: String,
    pub ours_ps: f64,
    pub signoff_ps: Vec<f64>,
    /// from the nearer end of signoff's span
    pub off_pct: f64,
}

impl Matched {
    /// Signoff gives a span of values over the states it ran the point from, and the distance to
    /// its nearer end counts, as signoff judges a table value.
    pub fn new(point: &SignoffPoint, ours: f64) -> Matched {
        let ours_ps = ours * 1e12;
        let low = point.ngspice_ps.iter().copied().fold(f64::INFINITY, f64::min);
        let high = point.ngspice_ps.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let nearer = ours_ps.clamp(low, high);
        let off_pct = if ours_ps == nearer { 0.0 } else { 100.0 * (ours_ps - nearer).abs() / nearer.abs() };
        Matched { name: point.name.clone(), ours_ps, signoff_ps: point.ngspice_ps.clone(), off_pct }
    }

    pub fn passes(&self) -> bool {
        self.off_pct <= MATCH_PCT
    }
}

/// One probe for each distinct run of signoff's points, index_2 alone as the deck load. Signoff's
/// own delay and slew of the point size the window and the step.
pub fn signoff_probes(points: &[&SignoffPoint]) -> Result<(Vec<Probe>, Vec<usize>)> {
    let mut probes: Vec<Probe> = Vec::new();
    // signoff's largest delay and slew by probe
    let mut seen: Vec<(Option<f64>, Option<f64>)> = Vec::new();
    let mut which = Vec::new();
    for point in points {
        let stimulus = Arc::from_pins(&point.pins, point.sense).with_context(|| point.name.clone())?.stimulus(point.output_rises);
        let at = match probes.iter().position(|probe| probe.stimulus == stimulus && probe.slew == point.slew && probe.load == point.load) {
            Some(at) => at,
            None => {
                probes.push(Probe { stimulus, slew: point.slew, load: point.load, reach: 0.0, edge: 0.0 });
                seen.push((None, None));
                probes.len() - 1
            }
        };
        let value = point.ngspice_ps.iter().fold(0.0_f64, |most, value| most.max(value.abs())) * 1e-12;
        let slot = if point.quantity == Quantity::Delay { &mut seen[at].0 } else { &mut seen[at].1 };
        *slot = Some(slot.unwrap_or(0.0).max(value));
        which.push(at);
    }
    for (probe, (delay, slew)) in probes.iter_mut().zip(seen) {
        // a point with one item of the two takes it for both
        let (delay, slew) = (delay.or(slew).unwrap_or(0.0), slew.or(delay).unwrap_or(0.0));
        probe.reach = delay + slew;
        probe.edge = slew;
    }
    Ok((probes, which))
}

fn sha256(path: &Path) -> Result<String> {
    let output = std::process::Command::new("sha256sum").arg(path).output().context("cannot run sha256sum")?;
    ensure!(output.status.success(), "sha256sum failed on {}", path.display());
    let text = String::from_utf8_lossy(&output.stdout);
    Ok(text.split_whitespace().next().context("sha256sum printed nothing")?.to_string())
}

/// signoff read this build's Liberty file and ebufn_4 netlist of every corner
pub fn judged_same_files(report: &Value, build: &Path, corners: &[String]) -> Result<()> {
    let inputs = report.get("inputs").and_then(Value::as_object).context("report.json lists no inputs")?;
    for corner in corners {
        let files = [
            (format!("build/lib/dose_trace__{corner}.lib"), library_file(build, corner)),
            (format!("build/netlists/{corner}/{CELL}.sp"), build.join("netlists").join(corner).join(format!("{CELL}.sp"))),
        ];
        for (name, path) in files {
            let judged = inputs.get(&name).and_then(Value::as_str).with_context(|| format!("report.json has no hash of {name}"))?;
            ensure!(path.is_file(), "{} is missing; run the build first", path.display());
            if sha256(&path)? != judged {
                bail!("{name} is not the file signoff judged; run signoff on this build");
            }
        }
    }
    Ok(())
}

/// figures of one corner
#[derive(Debug, Clone, Default, Serialize)]
pub struct CornerFigures {
    pub judged: usize,
    pub grid: Option<Judged>,
    pub between: Option<Judged>,
    /// worst of each table
    pub tables: BTreeMap<String, Judged>,
    /// every judged point, for the error histograms
    pub points: Vec<Judged>,
    pub signoff_points: usize,
    pub signoff_worst: Option<Matched>,
    pub cost: Cost,
}

#[derive(Debug, Clone, Serialize)]
pub struct Verdict {
    pub build: String,
    pub commit: Option<String>,
    pub passed: bool,
    pub limit_pct: f64,
    pub limit_ps: f64,
    pub match_pct: f64,
    pub worst: Option<Judged>,
    pub worst_match: Option<Matched>,
    pub corners: BTreeMap<String, CornerFigures>,
    pub cost: Cost,
    pub failures: Vec<String>,
}

struct Outcome {
    judged: Vec<Judged>,
    matched: Vec<Matched>,
    cost: Cost,
}

/// one corner's runs, planned before any ngspice starts
struct CornerRuns<'a> {
    corner: String,
    bench: Bench,
    probes: Vec<Probe>,
    checks: Vec<Check>,
    points: Vec<&'a SignoffPoint>,
    signoff: Vec<Probe>,
    /// signoff probe of each point
    which: Vec<usize>,
}

fn prepare<'a>(root: &Path, build: &Path, corner: &str, points: Vec<&'a SignoffPoint>, conditions: &[CornerEntry], model: &Path) -> Result<CornerRuns<'a>> {
    let library = library_file(build, corner);
    ensure!(library.is_file(), "the Liberty file {} is missing", library.display());
    let z = ZPin::read(&crate::liberty::read_library_cells(&library)?).with_context(|| format!("{}", library.display()))?;
    let (probes, checks) = plan(&z).with_context(|| format!("{}", library.display()))?;
    let (signoff, which) = signoff_probes(&points)?;

    let condition = conditions.iter().find(|entry| entry.name == corner).with_context(|| format!("corner {corner} is not in the locked limits file"))?;
    let bench = Bench {
        cell: CELL.into(),
        corner: corner.into(),
        process: condition.process.clone(),
        vdd: condition.vdd,
        temperature: condition.temp,
        library: model.to_path_buf(),
        devices: build.join("models").join(&condition.process).join("devices.spice"),
        netlist: build.join("netlists").join(corner).join(format!("{CELL}.sp")),
        output: OUTPUT.into(),
        template: root.join("decks/stand_in.sp"),
        commands: root.join("decks/stand_in.cmd"),
        folder: build.join(STAND_INS).join(NAME).join(corner),
        steps: (WINDOW_STEPS, SLEW_STEPS),
    };
    for file in [&bench.devices, &bench.template, &bench.commands] {
        ensure!(file.is_file(), "{} is missing", file.display());
    }
    bench.ports()?;
    Ok(CornerRuns { corner: corner.into(), bench, probes, checks, points, signoff, which })
}

/// one corner: every table point, then signoff's points
fn run_corner(runs: &CornerRuns, limits: Limits) -> Result<Outcome> {
    let mut cost = Cost::default();
    let mut batches: Vec<(&str, &[Probe])> = vec![("every Z table point", &runs.probes)];
    if !runs.signoff.is_empty() {
        batches.push(("signoff's points, index_2 alone", &runs.signoff));
    }
    let found = runs.bench.simulate(&batches, &mut cost)?;

    let judged = runs
        .checks
        .iter()
        .map(|check| {
            let (delay, slew) = found[0][check.probe];
            let load = runs.probes[check.probe].load;
            Judged::new(&check.table, &runs.corner, check.spot, load, check.expected, if check.slew { slew } else { delay }, limits)
        })
        .collect();
    let matched = runs
        .points
        .iter()
        .zip(&runs.which)
        .map(|(point, at)| {
            let (delay, slew) = found[1][*at];
            Matched::new(point, if point.quantity == Quantity::Slew { slew } else { delay })
        })
        .collect();
    Ok(Outcome { judged, matched, cost })
}

/// signoff's points by corner, or why they cannot be used
fn read_signoff(build: &Path, corners: &[String]) -> Result<Vec<SignoffPoint>> {
    let path = build.join(REPORT);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}; run signoff first", path.display()))?;
    let report: Value = serde_json::from_str(&text).with_context(|| format!("{} does not parse as JSON", path.display()))?;
    judged_same_files(&report, build, corners)?;
    let points = signoff_points(&report, CELL)?;
    for corner in corners {
        ensure!(points.iter().any(|point| &point.corner == corner), "report.json holds no {CELL} delay or slew item at {corner}");
    }
    Ok(points)
}

/// Judges the Z tables of the build in `root`/build on up to `workers` workers and writes its
/// verdict; fails unless it passed. Inputs that cannot be used fail before any run, with no verdict.
pub fn stand_in(root: &Path, workers: usize) -> Result<Verdict> {
    let build = root.join("build");
    let out = build.join(STAND_INS).join(format!("{NAME}.json"));
    // an earlier verdict must not outlive a run that stops
    match std::fs::remove_file(&out) {
        Ok(()) => {}
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
        Err(error) => return Err(error).with_context(|| format!("cannot remove {}", out.display())),
    }
    let record = BuildRecord::read(&build)?;
    ensure!(!record.corners.is_empty(), "build {} has no corner", record.id);
    let limits = Limits::read(&root.join(LIMITS))?;

    // inputs of every corner
    let refused = || format!("stand-in {NAME} started no run on build {} and wrote no verdict", record.id);
    let points = read_signoff(&build, &record.corners).with_context(refused)?;
    let conditions = corners(root).with_context(refused)?;
    let model = crate::dose::devices::model_library().with_context(refused)?;
    let mut planned = Vec::new();
    for corner in &record.corners {
        let mine: Vec<&SignoffPoint> = points.iter().filter(|point| &point.corner == corner).collect();
        planned.push(prepare(root, &build, corner, mine, &conditions, &model).with_context(|| format!("corner {corner}")).with_context(refused)?);
    }

    let workers = workers_used(workers, planned.len());
    let started = std::time::Instant::now();
    let outcomes = pool(planned, workers, |runs| run_corner(runs, limits));
    let mut failures = Vec::new();

    let mut verdict = Verdict {
        build: record.id.clone(),
        commit: record.commit.clone(),
        passed: false,
        limit_pct: limits.percent,
        limit_ps: limits.seconds * 1e12,
        match_pct: MATCH_PCT,
        worst: None,
        worst_match: None,
        corners: BTreeMap::new(),
        cost: Cost::default(),
        failures: Vec::new(),
    };
    let mut judged = Vec::new();
    let mut matched = Vec::new();
    for (corner, outcome) in record.corners.iter().zip(outcomes) {
        match outcome {
            Ok(outcome) => {
                let mut tables: BTreeMap<String, Judged> = BTreeMap::new();
                for found in &outcome.judged {
                    let kept = tables.entry(found.table.clone()).or_insert_with(|| found.clone());
                    if found.score() > kept.score() {
                        *kept = found.clone();
                    }
                }
                let figures = CornerFigures {
                    judged: outcome.judged.len(),
                    tables,
                    grid: worst(outcome.judged.iter().filter(|found| !found.between)).cloned(),
                    between: worst(outcome.judged.iter().filter(|found| found.between)).cloned(),
                    signoff_points: outcome.matched.len(),
                    signoff_worst: outcome.matched.iter().max_by(|a, b| a.off_pct.total_cmp(&b.off_pct)).cloned(),
                    points: outcome.judged.clone(),
                    cost: outcome.cost,
                };
                verdict.cost.add(&outcome.cost);
                verdict.corners.insert(corner.clone(), figures);
                judged.extend(outcome.judged);
                matched.extend(outcome.matched);
            }
            Err(error) => failures.push(format!("{corner}: {error:#}")),
        }
    }
    verdict.worst = worst(&judged).cloned();
    verdict.worst_match = matched.iter().max_by(|a, b| a.off_pct.total_cmp(&b.off_pct)).cloned();
    for found in judged.iter().filter(|found| !found.passes()) {
        failures.push(format!("beyond {}% and {} ps: {}", limits.percent, limits.seconds * 1e12, found.describe()));
    }
    for found in matched.iter().filter(|found| !found.passes()) {
        failures.push(format!(
            "{}: own run {:.4} ps is {:.3}% off signoff's {:?} ps, beyond {MATCH_PCT}%",
            found.name, found.ours_ps, found.off_pct, found.signoff_ps
        ));
    }
    verdict.passed = failures.is_empty();
    verdict.failures = failures;

    // figures
    for (corner, figures) in &verdict.corners {
        eprintln!("{NAME} at {corner}: {} table values, {} runs in {:.1} core-s", figures.judged, figures.cost.runs, figures.cost.core_seconds);
        for (label, found) in [("on the grid", &figures.grid), ("between", &figures.between)] {
            if let Some(found) = found {
                eprintln!("  worst {label}: {}", found.describe());
            }
        }
        if let Some(found) = &figures.signoff_worst {
            eprintln!("  {} of signoff's points, worst {:.3}% off ({}: own {:.4} ps, signoff {:?} ps)", figures.signoff_points, found.off_pct, found.name, found.ours_ps, found.signoff_ps);
        }
    }
    if let Some(found) = &verdict.worst {
        eprintln!("{NAME}: worst error {}", found.describe());
    }
    eprintln!(
        "{NAME}: {} runs in {} processes, {:.1} core-s, {:.1} s on {workers} {}",
        verdict.cost.runs,
        verdict.cost.processes,
        verdict.cost.core_seconds,
        started.elapsed().as_secs_f64(),
        if workers == 1 { "worker" } else { "workers" }
    );
    for failure in &verdict.failures {
        eprintln!("{NAME}: FAILED: {failure}");
    }
    crate::write_whole(&out, &serde_json::to_string_pretty(&verdict)?)?;
    if !verdict.passed {
        bail!("stand-in {NAME} failed on build {} with {} failures; verdict in {}", verdict.build, verdict.failures.len(), out.display());
    }
    eprintln!("{NAME}: passed on build {}; verdict in {}", verdict.build, out.display());
    Ok(verdict)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::{InputPin, OutputPin};

    fn spot(between: bool) -> Spot {
        Spot { slew: 50e-12, index_2: 20e-15, between }
    }

    fn judged(table_ps: f64, ngspice_ps: f64) -> Judged {
        Judged::new("cell_rise A-Z (combinational)", "tt", spot(false), 11e-15, table_ps * 1e-12, ngspice_ps * 1e-12, Limits { percent: 5.0, seconds: 2e-12 })
    }

    // corners all differ, and the last interval of each axis is uneven
    fn table(offset: f64) -> Table {
        Table {
            slews: vec![10e-12, 20e-12, 50e-12],
            loads: vec![10e-15, 20e-15, 40e-15],
            values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 9.0], vec![6.0, 11.0, 23.0]]
                .into_iter()
                .map(|row: Vec<f64>| row.into_iter().map(|value| (value + offset) * 1e-11).collect())
                .collect(),
        }
    }

    fn timing(related_pin: &str, timing_type: TimingType) -> Timing {
        Timing {
            related_pin: related_pin.into(),
            timing_sense: TimingSense::PositiveUnate,
            timing_type,
            cell_rise: table(0.0),
            cell_fall: table(1.0),
            rise_transition: table(2.0),
            fall_transition: table(3.0),
            condition: None,
            rise_waveforms: None,
            fall_waveforms: None,
        }
        .with_straight_waveforms()
    }

    fn cell() -> Cell {
        let input = |name: &str| InputPin { name: name.into(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 };
        Cell {
        sequential: None,
            name: CELL.into(),
            area: 10.0,
            inputs: vec![input(DATA), input(ENABLE)],
            outputs: vec![OutputPin {
                name: OUTPUT.into(),
                function: "A".into(),
                three_state: Some("TE_B".into()),
                capacitance: Some([9e-15, 8e-15]),
                max_capacitance: 40e-15,
                timing: vec![
                    timing(DATA, TimingType::Combinational),
                    timing(ENABLE, TimingType::ThreeStateEnable),
                    timing(ENABLE, TimingType::ThreeStateDisable),
                ],
            }],
        }
    }

    #[test]
    fn worst_pick_in_either_order() {
        let (small, large) = (judged(41.0, 40.0), judged(44.0, 40.0));
        assert_eq!(worst([&small, &large]), Some(&large));
        assert_eq!(worst([&large, &small]), Some(&large));
        // 10% of 10 ps is half the 2 ps bar; 4% of 125 ps is 0.8 of the 5% bar
        let (short, long) = (judged(11.0, 10.0), judged(130.0, 125.0));
        assert!(short.error_pct > long.error_pct && short.error_ps < long.error_ps);
        assert_eq!(worst([&short, &long]), Some(&long));
        assert_eq!(worst([&long, &short]), Some(&long));
        assert_eq!(worst(std::iter::empty::<&Judged>()), None);
    }

    #[test]
    fn bar_of_five_percent_or_two_picoseconds() {
        // just past both, above and below
        assert!(!judged(42.01, 40.0).passes());
        assert!(!judged(37.99, 40.0).passes());
        // just inside both
        assert!(judged(41.99, 40.0).passes());
        assert!(judged(38.01, 40.0).passes());
        // past one only
        assert!(judged(21.5, 20.0).passes());
        assert!(judged(209.0, 200.0).passes());
        assert!(!judged(f64::NAN, 20.0).passes());
    }

    #[test]
    fn deck_load_is_index_2_less_the_pin_capacitance() {
        let load = deck_load(9.0001e-15, 9e-15).unwrap();
        assert!(load > 0.0 && (load - 1e-19).abs() < 1e-24, "{load:e}");
        assert!((deck_load(30e-15, 9e-15).unwrap() - 21e-15).abs() < 1e-27);
        assert!(deck_load(9e-15, 9e-15).unwrap_err().to_string().contains("at or below"));
        assert!(deck_load(8e-15, 9e-15).is_err());
        assert!(deck_load(f64::NAN, 9e-15).is_err());
        assert!(deck_load(30e-15, -1e-15).is_err());

        // the rise capacitance for a rising Z, the fall capacitance for a falling one
        let z = ZPin::read(&[cell()]).unwrap();
        let (probes, checks) = plan(&z).unwrap();
        let rising = checks.iter().find(|check| check.table.starts_with("cell_rise A-Z") && !check.spot.between).unwrap();
        let falling = checks.iter().find(|check| check.table.starts_with("cell_fall A-Z") && !check.spot.between).unwrap();
        assert!((probes[rising.probe].load - 1e-15).abs() < 1e-27);
        assert!((probes[falling.probe].load - 2e-15).abs() < 1e-27);

        // a first index_2 at the pin's capacitance leaves no load
        let mut at_capacitance = cell();
        at_capacitance.outputs[0].capacitance = Some([10e-15, 8e-15]);
        assert!(format!("{:#}", plan(&ZPin::read(&[at_capacitance]).unwrap()).unwrap_err()).contains("at or below"));
    }

    #[test]
    fn points_off_the_grid_and_in_the_last_intervals() {
        let found = spots(&table(0.0)).unwrap();
        assert_eq!(found.len(), 9 + 4);
        assert_eq!(found.iter().filter(|spot| spot.between).count(), 4);
        let last = *found.last().unwrap();
        assert!(last.between && (last.slew - 35e-12).abs() < 1e-24 && (last.index_2 - 30e-15).abs() < 1e-27);
        // by hand, in the last cell: rows 5 + 0.5 * 4 = 7 and 11 + 0.5 * 12 = 17, so 12
        assert!((look_up(&table(0.0), last).unwrap() - 12e-11).abs() < 1e-20);
        // the first cell, off the grid in both axes: rows 1.5 and 4, so 2.75
        let first = found[9];
        assert!((first.slew - 15e-12).abs() < 1e-24 && (first.index_2 - 15e-15).abs() < 1e-27);
        assert!((look_up(&table(0.0), first).unwrap() - 2.75e-11).abs() < 1e-20);
        // the planned checks expect the same values
        let (_, checks) = plan(&ZPin::read(&[cell()]).unwrap()).unwrap();
        let expected: Vec<f64> = checks.iter().filter(|check| check.table.starts_with("cell_rise A-Z") && check.spot.between).map(|check| check.expected).collect();
        assert_eq!(expected.len(), 4);
        assert!((expected[0] - 2.75e-11).abs() < 1e-20 && (expected[3] - 12e-11).abs() < 1e-20);
        assert!(spots(&Table::scalar(1e-11)).is_err());
    }

    #[test]
    fn every_z_table_of_both_arcs_and_no_disable_table() {
        let (probes, checks) = plan(&ZPin::read(&[cell()]).unwrap()).unwrap();
        // two arcs, two edges, 13 points each; a delay and a slew check for every probe
        assert_eq!(probes.len(), 2 * 2 * 13);
        assert_eq!(checks.len(), 2 * probes.len());
        let mut tables: Vec<&str> = checks.iter().map(|check| check.table.as_str()).collect();
        tables.sort();
        tables.dedup();
        assert_eq!(tables.len(), 8);
        assert!(tables.iter().all(|table| !table.contains("disable")));
        assert!(tables.contains(&"rise_transition TE_B-Z (three_state_enable)"));
    }

    #[test]
    fn z_pin_as_written() {
        assert!(ZPin::read(&[]).unwrap_err().to_string().contains("holds no"));
        let mut plain = cell();
        plain.outputs[0].capacitance = None;
        assert!(ZPin::read(&[plain]).unwrap_err().to_string().contains("rise_capacitance"));
        let mut twice = cell();
        twice.outputs[0].timing.push(timing(DATA, TimingType::Combinational));
        assert!(ZPin::read(&[twice]).unwrap_err().to_string().contains("2 combinational arcs"));
        let mut no_enable = cell();
        no_enable.outputs[0].timing.remove(1);
        assert!(ZPin::read(&[no_enable]).is_err());
        let mut apart = cell();
        apart.outputs[0].timing[0].rise_transition.loads[2] = 50e-15;
        assert!(plan(&ZPin::read(&[apart]).unwrap()).unwrap_err().to_string().contains("not on one grid"));
    }

    fn bench() -> Bench {
        Bench {
            cell: CELL.into(),
            corner: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temperature: 25.0,
            library: PathBuf::new(),
            devices: PathBuf::new(),
            netlist: PathBuf::new(),
            output: OUTPUT.into(),
            template: PathBuf::new(),
            commands: PathBuf::new(),
            folder: PathBuf::new(),
            steps: (WINDOW_STEPS, SLEW_STEPS),
        }
    }

    fn ports() -> Ports {
        Ports { order: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(String::from).to_vec(), inputs: vec![DATA.into(), ENABLE.into()] }
    }

    #[test]
    fn an_enabled_output_starts_at_the_other_rail() {
        let probe = Probe { stimulus: Arc::Enable.stimulus(true), slew: 60e-12, load: 5e-15, reach: 100e-12, edge: 30e-12 };
        let run = bench().run(&ports(), "r", &probe).unwrap();
        let source = |pin: &str| run.sources.iter().find(|source| source.pin == pin).unwrap().points.clone();
        // TE_B disables Z, the hold pulls it low and lets go, then TE_B falls with A high
        assert!(source("TE_B").starts_with("0e0 0e0 2e-11 0e0 1.033333e-10 1.8e0 1.8e-9 1.8e0 1.9e-9 0e0"), "{}", source("TE_B"));
        assert!(source("A").starts_with("0e0 1.8e0"));
        assert!(source("hold_Z").starts_with("0e0 0e0 2e-10 0e0 2.3e-10 1e-2 1.7e-9 1e-2 1.73e-9 0e0"), "{}", source("hold_Z"));
        assert!(source("rail_Z").starts_with("0e0 0e0"));
        assert!(run.measures[0].contains("v(TE_B) val=9e-1 fall=1 targ v(Z) val=9e-1 rise=1"), "{}", run.measures[0]);
        assert!(run.measures[1].contains("val=3.6e-1 rise=1 targ v(Z) val=1.44e0 rise=1"));
        assert_eq!(run.loads[0].farads, "5e-15");

        let falling = Probe { stimulus: Arc::Enable.stimulus(false), ..probe.clone() };
        let run = bench().run(&ports(), "r", &falling).unwrap();
        let source = |pin: &str| run.sources.iter().find(|source| source.pin == pin).unwrap().points.clone();
        assert!(source("A").starts_with("0e0 0e0") && source("rail_Z").starts_with("0e0 1.8e0"));
        assert_eq!(run.end.as_ref().unwrap().final_volts, 0.0);

        // the data arc holds TE_B low and never holds Z
        let data = Probe { stimulus: Arc::Data.stimulus(false), ..probe.clone() };
        let run = bench().run(&ports(), "r", &data).unwrap();
        let source = |pin: &str| run.sources.iter().find(|source| source.pin == pin).unwrap().points.clone();
        assert!(source("TE_B").starts_with("0e0 0e0") && source("hold_Z").starts_with("0e0 0e0"));
        assert!(source("A").starts_with("0e0 1.8e0 4e-11 1.8e0 1.4e-10 0e0"));

        // the ramp lasts slew / 0.6, and the step follows the expected output slew
        assert_eq!(run.max_step, number(30e-12 / SLEW_STEPS));
        let zero = Probe { load: 0.0, ..probe };
        assert!(bench().run(&ports(), "r", &zero).is_err());
    }

    fn item(name: &str, text: &str) -> Value {
        serde_json::json!({"name": name, "status": "fail", "text": text, "gate": true, "table_ps": 93.4, "ngspice_ps": [120.5, 120.5]})
    }

    fn report(items: Vec<Value>) -> Value {
        serde_json::json!({"checks": {"arcs": {"status": "fail", "items": items}}})
    }

    const TEXT: &str = "the table gives 93.4 ps at slew 86.6 ps (a straight ramp), load 10.3 fF; ngspice 120.5 ps";

    #[test]
    fn signoff_items_are_read() {
        let (slew, load) = read_point_text("the table gives 188.9 ps at slew 224.1 ps (a straight ramp), load 6.569 fF; ngspice 188.9 ps").unwrap();
        assert!((slew - 224.1e-12).abs() < 1e-22 && (load - 6.569e-15).abs() < 1e-25);
        let (slew, load) = read_point_text("the table gives 1155 ps at slew 1.04 ns (a straight ramp), load 0.05906 pF; ngspice 1157 ps").unwrap();
        assert!((slew - 1.04e-9).abs() < 1e-20 && (load - 59.06e-15).abs() < 1e-25);

        let found = signoff_points(
            &report(vec![
                item(&format!("{CELL}/tt/delay/A-Z/rise"), TEXT),
                item(&format!("{CELL}/tt/slew/A-Z/rise"), TEXT),
                item(&format!("{CELL}/tt_tid1/delay/TE_B-Z~neg/fall/between"), &format!("{TEXT}, Z starting at 1.8 V")),
                item(&format!("{CELL}/tt/capacitance/A"), "capacitance is 1.8 fF"),
                item("sky130_fd_sc_hd__buf_8/tt/delay/A-X/rise", "garbled"),
            ]),
            CELL,
        )
        .unwrap();
        assert_eq!(found.len(), 3);
        assert_eq!((found[2].corner.as_str(), found[2].pins.as_str(), found[2].output_rises, found[2].between), ("tt_tid1", "TE_B-Z", false, true));
        assert_eq!(found[1].quantity, Quantity::Slew);

        // a delay and a slew item of one point share a run
        let (probes, which) = signoff_probes(&found.iter().collect::<Vec<_>>()).unwrap();
        assert_eq!((probes.len(), which), (2, vec![0, 0, 1]));
        assert!((probes[0].load - 10.3e-15).abs() < 1e-25 && (probes[0].reach - 241e-12).abs() < 1e-20 && (probes[0].edge - 120.5e-12).abs() < 1e-20);
        assert!(probes[1].stimulus.held && !probes[1].stimulus.input_rises);
    }

    #[test]
    fn signoff_items_of_every_cell_of_the_committed_fixture_are_read() {
        let text = std::fs::read_to_string("tests/fixtures/signoff_arcs_report.json").unwrap();
        let report: Value = serde_json::from_str(&text).unwrap();
        for cell in ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__nand2_1"] {
            let found = signoff_points(&report, cell).unwrap();
            assert!(found.len() >= 16 && found.iter().any(|point| point.corner == "tt_tid3") && found.iter().all(|point| point.slew > 0.0 && point.load > 0.0), "{cell}");
        }
        assert!(signoff_points(&report, CELL).unwrap_err().to_string().contains("holds no delay or slew item"));
    }

    #[test]
    fn a_report_without_ebufn_4_items_or_with_a_garbled_one_fails() {
        let other = report(vec![item("sky130_fd_sc_hd__buf_8/tt/delay/A-X/rise", TEXT)]);
        assert!(signoff_points(&other, CELL).unwrap_err().to_string().contains("holds no delay or slew item"));
        assert!(signoff_points(&serde_json::json!({"checks": {}}), CELL).is_err());
        assert!(signoff_points(&report(vec![]), CELL).is_err());

        let name = format!("{CELL}/tt/delay/A-Z/rise");
        let refused = |items: Vec<Value>| format!("{:#}", signoff_points(&report(items), CELL).unwrap_err());
        assert!(refused(vec![item(&name, "the table gives 93.4 ps at slew 86.6 ps (a straight ramp); ngspice 120.5 ps")]).contains("load"));
        assert!(refused(vec![item(&name, "the table gives 93.4 ps at slew 86.6 (a straight ramp), load 10.3 fF")]).contains("no unit"));
        assert!(refused(vec![item(&name, "the table gives 93.4 ps at slew 8x6 ps, load 10.3 fF")]).contains("cannot read the slew"));
        assert!(refused(vec![item(&name, "the table gives 93.4 ps at slew -86.6 ps, load 10.3 fF")]).contains("not positive"));
        assert!(refused(vec![item(&format!("{CELL}/tt/delay/A-Z/up"), TEXT)]).contains("neither rise nor fall"));
        assert!(refused(vec![item(&format!("{CELL}/tt/delay/AZ/rise"), TEXT)]).contains("FROM-TO"));
        assert!(refused(vec![item(&format!("{CELL}/tt/delay/A-Z/rise/middle"), TEXT)]).contains("optional /between"));
        let mut no_table = item(&name, TEXT);
        no_table.as_object_mut().unwrap().remove("table_ps");
        assert!(refused(vec![no_table]).contains("table_ps"));
        let mut no_runs = item(&name, TEXT);
        no_runs["ngspice_ps"] = serde_json::json!([]);
        assert!(refused(vec![no_runs]).contains("empty"));
        let mut garbled_run = item(&name, TEXT);
        garbled_run["ngspice_ps"] = serde_json::json!(["fast"]);
        assert!(refused(vec![garbled_run]).contains("no number"));
        assert!(refused(vec![item(&format!("{CELL}/tt/delay/TE_B-Z~both/rise"), TEXT)]).contains("neither pos nor neg"));
        // a pin pair or sense the stand-in cannot run
        for pins in ["B-Z", "TE_B-Z~pos", "A-Z~neg"] {
            let odd = signoff_points(&report(vec![item(&format!("{CELL}/tt/delay/{pins}/rise"), TEXT)]), CELL).unwrap();
            assert!(signoff_probes(&odd.iter().collect::<Vec<_>>()).is_err(), "{pins}");
        }
    }

    #[test]
    fn own_run_matches_signoff_within_one_percent() {
        let point = |values: Vec<f64>| SignoffPoint {
            name: "x".into(),
            corner: "tt".into(),
            quantity: Quantity::Delay,
            pins: "A-Z".into(),
            sense: None,
            output_rises: true,
            between: false,
            slew: 1e-11,
            load: 1e-14,
            table_ps: 100.0,
            ngspice_ps: values,
        };
        assert!(Matched::new(&point(vec![100.0]), 100.99e-12).passes());
        assert!(Matched::new(&point(vec![100.0]), 99.01e-12).passes());
        assert!(!Matched::new(&point(vec![100.0]), 101.01e-12).passes());
        assert!(!Matched::new(&point(vec![100.0]), 98.99e-12).passes());
        // a span of signoff's, in either order, from its nearer end
        assert_eq!(Matched::new(&point(vec![100.0, 102.0]), 101e-12).off_pct, 0.0);
        assert_eq!(Matched::new(&point(vec![102.0, 100.0]), 101e-12).off_pct, 0.0);
        assert!(Matched::new(&point(vec![100.0, 102.0]), 103.01e-12).passes());
        assert!(!Matched::new(&point(vec![102.0, 100.0]), 103.03e-12).passes());
        assert!(!Matched::new(&point(vec![100.0, 102.0]), 98.99e-12).passes());
        assert!(!Matched::new(&point(vec![102.0, 100.0]), 98.99e-12).passes());
        assert!(!Matched::new(&point(vec![100.0]), f64::NAN).passes());
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("dose-trace-stand-in-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn signoff_must_have_judged_these_files() {
        let build = folder("hashes");
        std::fs::create_dir_all(build.join("lib")).unwrap();
        std::fs::create_dir_all(build.join("netlists/tt")).unwrap();
        std::fs::write(library_file(&build, "tt"), "library\n").unwrap();
        std::fs::write(build.join(format!("netlists/tt/{CELL}.sp")), "netlist\n").unwrap();
        let inputs = |library: &str| {
            serde_json::json!({"inputs": {
                "build/lib/dose_trace__tt.lib": library,
                format!("build/netlists/tt/{CELL}.sp"): sha256(&build.join(format!("netlists/tt/{CELL}.sp"))).unwrap(),
            }})
        };
        let right = sha256(&library_file(&build, "tt")).unwrap();
        judged_same_files(&inputs(&right), &build, &["tt".into()]).unwrap();
        assert!(judged_same_files(&inputs("0123"), &build, &["tt".into()]).unwrap_err().to_string().contains("not the file signoff judged"));
        assert!(judged_same_files(&inputs(&right), &build, &["tt_tid1".into()]).unwrap_err().to_string().contains("no hash"));
        assert!(judged_same_files(&serde_json::json!({}), &build, &["tt".into()]).is_err());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn unusable_inputs_fail_before_any_run_and_leave_no_verdict() {
        let root = folder("inputs");
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::copy(LIMITS, root.join(LIMITS)).unwrap();
        let build = root.join("build");
        let record = BuildRecord { id: "5-6".into(), corners: vec!["tt".into()], cells: vec![CELL.into()], ..BuildRecord::default() };
        record.write(&build).unwrap();
        let verdict_path = build.join(STAND_INS).join(format!("{NAME}.json"));
        let refusal = || {
            std::fs::create_dir_all(verdict_path.parent().unwrap()).unwrap();
            std::fs::write(&verdict_path, r#"{"build": "5-6", "passed": true}"#).unwrap();
            let error = format!("{:#}", stand_in(&root, 2).unwrap_err());
            assert!(error.contains("started no run on build 5-6 and wrote no verdict"), "{error}");
            assert!(!verdict_path.exists(), "{error}");
            assert!(!build.join(STAND_INS).join(NAME).exists(), "{error}");
            error
        };

        // report.json missing, garbled, or of other files
        let error = refusal();
        assert!(error.contains("signoff/dose-trace/report.json; run signoff first"), "{error}");
        let report = build.join(REPORT);
        std::fs::create_dir_all(report.parent().unwrap()).unwrap();
        std::fs::write(&report, r#"{"inputs": {"build/lib/dose_trace__tt.lib": "#).unwrap();
        assert!(refusal().contains("does not parse as JSON"));
        let library = String::from("build/lib/dose_trace__tt.lib");
        let netlist = format!("build/netlists/tt/{CELL}.sp");
        std::fs::write(&report, serde_json::json!({"inputs": {&library: "0123", &netlist: "4567"}}).to_string()).unwrap();
        let error = refusal();
        assert!(error.contains("dose_trace__tt.lib is missing; run the build first"), "{error}");
        std::fs::create_dir_all(build.join("lib")).unwrap();
        std::fs::create_dir_all(build.join("netlists/tt")).unwrap();
        std::fs::write(root.join(&library), "library\n").unwrap();
        std::fs::write(root.join(&netlist), "netlist\n").unwrap();
        assert!(refusal().contains("not the file signoff judged"));

        // judged files, but no ebufn_4 item at tt
        let hashes = serde_json::json!({&library: sha256(&root.join(&library)).unwrap(), &netlist: sha256(&root.join(&netlist)).unwrap()});
        std::fs::write(&report, serde_json::json!({"inputs": hashes, "checks": {"arcs": {"items": []}}}).to_string()).unwrap();
        assert!(refusal().contains("holds no delay or slew item"));
        let items = vec![item(&format!("{CELL}/tt_tid1/delay/A-Z/rise"), TEXT)];
        std::fs::write(&report, serde_json::json!({"inputs": hashes, "checks": {"arcs": {"items": items}}}).to_string()).unwrap();
        assert!(refusal().contains("no sky130_fd_sc_hd__ebufn_4 delay or slew item at tt"));

        // a Liberty file the stand-in cannot read
        let items = vec![item(&format!("{CELL}/tt/delay/A-Z/rise"), TEXT)];
        std::fs::write(&report, serde_json::json!({"inputs": hashes, "checks": {"arcs": {"items": items}}}).to_string()).unwrap();
        let error = refusal();
        assert!(error.contains("corner tt: ") && error.contains("dose_trace__tt.lib"), "{error}");

        // no limits file, or no build record
        std::fs::remove_file(root.join(LIMITS)).unwrap();
        assert!(format!("{:#}", stand_in(&root, 2).unwrap_err()).contains("dose-trace.limits.toml"));
        assert!(!verdict_path.exists());
        std::fs::copy(LIMITS, root.join(LIMITS)).unwrap();
        std::fs::remove_file(build.join("characterisation.json")).unwrap();
        assert!(stand_in(&root, 2).is_err());
        assert!(!verdict_path.exists());
        std::fs::remove_dir_all(&root).unwrap();
    }
}
