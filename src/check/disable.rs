// The second run of a three_state_disable arc. One deck holds three copies of the cell: one
// against the pull resistor and the deck load, as the table is defined, one held enabled to give
// the driven level in the same run, and one whose output is clamped at the moved level beside
// its own pull resistor. The clamp's current changes sign where the driver alone can no longer
// hold the output there, which is the table's definition with no capacitance to move.
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;

use super::Limits;
use crate::dose::devices;
use crate::dose::netlist::Netlist;
use crate::flow::project::{LIMITS, Project};
use crate::liberty::model::{Cell, OutputPin, Table, Timing, TimingSense, TimingType};
use crate::liberty::reader;
use crate::spice::{self, Deck, Load, Run, Session, Source, Supply, number};

pub const DEFAULT_CORNERS: [&str; 2] = ["tt", "tt_tid3"];
const TEMPLATE: &str = "decks/disable.sp";
const COMMANDS: &str = "decks/runs.cmd";
const REPORT: &str = "checks/disable.json";

/// the edge starts here, after the operating point
const START: f64 = 20e-12;
// a quarter of this step moves no measure at tt by 0.01 ps
const MAX_STEP: f64 = 1e-12;
/// the table's move, as a share of the swing
const MOVE: f64 = 0.1;

/// 0 to Z is cell_rise and 1 to Z is cell_fall, as OpenSTA reads a disable arc
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn table(self, timing: &Timing) -> &Table {
        match self {
            Edge::Rise => &timing.cell_rise,
            Edge::Fall => &timing.cell_fall,
        }
    }

    pub fn liberty(self) -> &'static str {
        match self {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        }
    }

    fn describe(self) -> &'static str {
        match self {
            Edge::Rise => "0 to Z, driven low and pulled up",
            Edge::Fall => "1 to Z, driven high and pulled down",
        }
    }

    /// the output's own capacitance of this edge, [rise, fall]
    fn own(self, capacitance: [f64; 2]) -> f64 {
        match self {
            Edge::Rise => capacitance[0],
            Edge::Fall => capacitance[1],
        }
    }
}

/// a disable arc as the written library gives it
#[derive(Debug, Clone)]
pub struct DisableArc {
    pub cell: String,
    pub output: String,
    pub data: String,
    /// the output follows the data pin rather than its complement
    pub follows: bool,
    pub enable: String,
    /// the output floats once the enable has risen
    pub floats_high: bool,
    pub capacitance: [f64; 2],
    pub timing: Timing,
    pub ports: Vec<String>,
}

/// a pin name or its complement
fn single_pin(text: &str) -> Option<(String, bool)> {
    let text = text.trim();
    let (name, plain) = match text.strip_prefix('!') {
        Some(rest) => (rest.trim(), false),
        None => (text, true),
    };
    let valid = !name.is_empty() && name.chars().all(|letter| letter.is_ascii_alphanumeric() || letter == '_');
    valid.then(|| (name.to_string(), plain))
}

fn arc_of(cell: &Cell, pin: &OutputPin) -> Result<Option<DisableArc>> {
    let place = format!("{} pin {}", cell.name, pin.name);
    let mut disables = pin.timing.iter().filter(|timing| timing.timing_type == TimingType::ThreeStateDisable);
    let Some(timing) = disables.next() else { return Ok(None) };
    ensure!(disables.next().is_none(), "{place} has two three_state_disable arcs");
    let condition = pin.three_state.as_deref().with_context(|| format!("{place} has a disable arc and no three_state"))?;
    let (enable, floats_high) = single_pin(condition).with_context(|| format!("{place}: three_state {condition:?} is not one pin or its complement"))?;
    let (data, follows) = single_pin(&pin.function).with_context(|| format!("{place}: function {:?} is not one pin or its complement", pin.function))?;
    ensure!(timing.related_pin == enable, "{place}: the disable arc comes from {}, not from the three_state pin {enable}", timing.related_pin);
    let sense = if floats_high { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
    ensure!(timing.timing_sense == sense, "{place}: a disable arc under three_state {condition:?} must be {}", sense.liberty());
    let inputs: BTreeSet<&str> = cell.inputs.iter().map(|input| input.name.as_str()).collect();
    let wanted = BTreeSet::from([data.as_str(), enable.as_str()]);
    ensure!(inputs == wanted && data != enable, "{place}: the check holds the inputs {wanted:?}, and the cell has {inputs:?}");
    let capacitance = pin.capacitance.with_context(|| format!("{place} has no capacitance with its driver off"))?;
    ensure!(capacitance.iter().all(|farads| *farads > 0.0 && farads.is_finite()), "{place}: its capacitance {capacitance:?} is not above zero");
    Ok(Some(DisableArc {
        cell: cell.name.clone(),
        output: pin.name.clone(),
        data,
        follows,
        enable,
        floats_high,
        capacitance,
        timing: timing.clone(),
        ports: Vec::new(),
    }))
}

/// every disable arc of a library; none is an error
pub fn disable_arcs(cells: &[Cell]) -> Result<Vec<DisableArc>> {
    let mut found = Vec::new();
    for cell in cells {
        for pin in &cell.outputs {
            if let Some(arc) = arc_of(cell, pin)? {
                found.push(arc);
            }
        }
    }
    ensure!(!found.is_empty(), "the library has no three_state_disable arc");
    Ok(found)
}

/// The least index_2, where R times the load, the clamp's allowance, is least, and there the
/// slew whose value lies farthest from zero, which a factor of 2 moves most. Ties take the first.
pub fn pick(table: &Table) -> Result<(usize, usize)> {
    ensure!(!table.is_scalar() && !table.slews.is_empty() && !table.loads.is_empty(), "the table has no grid");
    ensure!(table.values.len() == table.slews.len() && table.values.iter().all(|row| row.len() == table.loads.len()), "the table's values do not fill its grid");
    ensure!(table.values.iter().flatten().chain(&table.slews).chain(&table.loads).all(|value| value.is_finite()), "the table holds a value that is no number");
    let mut load = 0;
    for (index, farads) in table.loads.iter().enumerate() {
        if *farads < table.loads[load] {
            load = index;
        }
    }
    let mut slew = 0;
    for index in 0..table.slews.len() {
        if table.values[index][load].abs() > table.values[slew][load].abs() {
            slew = index;
        }
    }
    Ok((slew, load))
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Verdict {
    /// the direct run's bound, and what is left of it
    pub pull_bound: f64,
    pub pull_margin: f64,
    /// the table less the clamp's time, which must lie between 0 and the allowance
    pub lag: f64,
    pub lag_margin: f64,
    pub passed: bool,
}

/// The table value must agree with the direct run within the specification's bound, and lie
/// between the clamp's time and that time plus R times index_2.
pub fn judge(table: f64, pull: f64, clamp: f64, allowance: f64, limits: Limits) -> Verdict {
    let pull_bound = (limits.percent / 100.0 * pull.abs()).max(limits.seconds);
    let pull_margin = pull_bound - (table - pull).abs();
    let lag = table - clamp;
    let lag_margin = lag.min(allowance - lag);
    let passed = pull_margin >= 0.0 && lag_margin >= 0.0;
    Verdict { pull_bound, pull_margin, lag, lag_margin, passed }
}

#[derive(Debug, Clone, Serialize)]
pub struct Figure {
    pub table: &'static str,
    pub edge: &'static str,
    pub slew_ns: f64,
    pub index_2_pf: f64,
    pub deck_load_pf: f64,
    pub allowance_ps: f64,
    pub level_v: f64,
    /// the pull resistor's current at the moved level over the driver's before the edge
    pub fraction: f64,
    pub table_ps: f64,
    pub pull_ps: f64,
    pub clamp_ps: f64,
    pub pull_bound_ps: f64,
    pub pull_margin_ps: f64,
    pub lag_ps: f64,
    pub lag_margin_ps: f64,
    pub passed: bool,
}

#[derive(Debug, Clone, Serialize)]
pub struct CornerReport {
    pub corner: String,
    pub library: String,
    pub cell: Option<String>,
    pub output: Option<String>,
    pub pull_kohm: Option<f64>,
    pub runs: usize,
    pub core_seconds: f64,
    pub figures: Vec<Figure>,
    pub error: Option<String>,
}

#[derive(Debug, Clone, Serialize)]
struct Report {
    build: String,
    limits: Limits,
    passed: bool,
    corners: Vec<CornerReport>,
}

#[derive(Serialize)]
struct Circuit {
    cell: String,
    corner: String,
    output: String,
    library: String,
    process: String,
    devices: String,
    netlist: String,
    temperature: String,
    supplies: Vec<Supply>,
    data: String,
    enable: String,
    driven: String,
    pull_ohms: String,
    pull_ports: String,
    level_ports: String,
    clamp_ports: String,
}

/// the subcircuit's ports, in order
fn subcircuit_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    match Netlist::parse(netlist)?.subcircuit() {
        Some((name, ports)) if name == cell => Ok(ports),
        Some((name, _)) => bail!("the netlist holds .subckt {name}, not {cell}"),
        None => bail!("no .subckt {cell}"),
    }
}

fn supply_volts(name: &str, vdd: f64) -> Option<f64> {
    match name {
        "VPWR" | "VPB" => Some(vdd),
        "VGND" | "VNB" => Some(0.0),
        _ => None,
    }
}

/// the three instances' nets, and the supplies
fn connections(arc: &DisableArc, vdd: f64) -> Result<([String; 3], Vec<Supply>)> {
    let mut nets: [Vec<String>; 3] = Default::default();
    let mut supplies = Vec::new();
    for port in &arc.ports {
        let (pull, level, clamp) = if *port == arc.output {
            ("pull".to_string(), "level".to_string(), "clamp".to_string())
        } else if *port == arc.enable {
            (port.clone(), "driven".to_string(), port.clone())
        } else if *port == arc.data {
            (port.clone(), port.clone(), port.clone())
        } else if let Some(volts) = supply_volts(port, vdd) {
            supplies.push(Supply { name: port.clone(), volts: number(volts) });
            (port.clone(), port.clone(), port.clone())
        } else {
            bail!("{}: port {port} is neither a pin of the disable arc nor a supply", arc.cell);
        };
        for (list, net) in nets.iter_mut().zip([pull, level, clamp]) {
            list.push(net);
        }
    }
    for pin in [&arc.output, &arc.enable, &arc.data] {
        ensure!(arc.ports.contains(pin), "{}: the subcircuit has no port {pin}", arc.cell);
    }
    Ok((nets.map(|list| list.join(" ")), supplies))
}

/// the two levels of the enable: where it drives and where the output floats
fn enable_levels(arc: &DisableArc, vdd: f64) -> (f64, f64) {
    if arc.floats_high { (0.0, vdd) } else { (vdd, 0.0) }
}

/// one run of an edge at its picked point
fn run(arc: &DisableArc, edge: Edge, slew: f64, deck_load: f64, allowance: f64, vdd: f64, thresholds: &Thresholds) -> Run {
    let (driven, floating) = enable_levels(arc, vdd);
    let length = slew / (thresholds.upper - thresholds.lower);
    let stop = START + length + 100e-12 + 2.0 * allowance;
    // 0 to Z: the data pin drives the output low and the rail lies at vdd
    let output_high = edge == Edge::Fall;
    let data = if output_high == arc.follows { vdd } else { 0.0 };
    let (rail, shift) = if output_high { (0.0, -MOVE * vdd) } else { (vdd, MOVE * vdd) };
    let tag = edge.liberty();
    let enable_edge = if arc.floats_high { "rise" } else { "fall" };
    let (moves, current) = if output_high { ("fall", "rise") } else { ("rise", "fall") };
    let half = number(thresholds.input * vdd);
    let held = |volts: f64| spice::pwl(&[(0.0, volts), (stop, volts)]);
    let measures = vec![
        format!("{tag}_level find v(level) at={}", number(START)),
        format!("{tag}_hold find i(vsense) at={}", number(START)),
        format!("{tag}_pull trig v({}) val={half} {enable_edge}=1 targ v(move) val={} {moves}=1", arc.enable, number(shift)),
        format!("{tag}_clamp trig v({}) val={half} {enable_edge}=1 targ i(vsense) val=0 {current}=1", arc.enable),
    ];
    Run {
        name: format!("{tag}: {} {enable_edge} releases {} {} at slew {slew:.4e} s, deck load {deck_load:.4e} F", arc.enable, arc.output, edge.describe()),
        sources: vec![
            Source { pin: arc.data.clone(), points: held(data) },
            Source { pin: arc.enable.clone(), points: spice::pwl(&[(0.0, driven), (START, driven), (START + length, floating), (stop, floating)]) },
            Source { pin: "rail".into(), points: held(rail) },
            Source { pin: "shift".into(), points: held(shift) },
        ],
        loads: vec![Load { pin: arc.output.clone(), farads: number(deck_load) }],
        print_step: number(MAX_STEP),
        stop: number(stop),
        max_step: number(MAX_STEP),
        expected: measures.iter().map(|line| line.split_whitespace().next().unwrap_or_default().to_string()).collect(),
        measures,
        optional: Vec::new(),
        origin: None,
        end: None,
    }
}

/// shares of the swing, from the library header
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input: f64,
    pub lower: f64,
    pub upper: f64,
}

impl Thresholds {
    pub fn read(text: &str) -> Result<Thresholds> {
        let library = reader::parse(text)?;
        let share = |name: &str| -> Result<f64> {
            let value = match library.attribute(name) {
                Some([value]) => value,
                _ => bail!("the library has no single {name}"),
            };
            let percent: f64 = value.parse().with_context(|| format!("cannot read {name} {value}"))?;
            ensure!(percent > 0.0 && percent < 100.0, "{name} is {percent}");
            Ok(percent / 100.0)
        };
        let input = share("input_threshold_pct_rise")?;
        let (lower, upper) = (share("slew_lower_threshold_pct_rise")?, share("slew_upper_threshold_pct_rise")?);
        ensure!(upper > lower, "the slew thresholds do not rise");
        Ok(Thresholds { input, lower, upper })
    }
}

/// the edge's figures from a batch's measures
fn figure(arc: &DisableArc, edge: Edge, point: (usize, usize), pull_ohms: f64, vdd: f64, limits: Limits, values: &BTreeMap<String, f64>) -> Result<Figure> {
    let tag = edge.liberty();
    let get = |what: &str| values.get(&format!("{tag}_{what}")).copied().with_context(|| format!("no {tag}_{what}"));
    let table = edge.table(&arc.timing);
    let (slew, load) = point;
    let index_2 = table.loads[load];
    let allowance = pull_ohms * index_2;
    let (level, hold) = (get("level")?, get("hold")?);
    // 0 to Z: the driver sinks more than the resistor gives at the moved level, so vsense feeds the clamp node
    let holds = if edge == Edge::Rise { hold > 0.0 } else { hold < 0.0 };
    ensure!(holds, "{tag}: the driver cannot hold {} at the moved level against the pull resistor before the edge ({hold:e} A)", arc.output);
    let resistor = if edge == Edge::Rise { (vdd - level - MOVE * vdd) / pull_ohms } else { (level - MOVE * vdd) / pull_ohms };
    let verdict = judge(table.values[slew][load], get("pull")?, get("clamp")?, allowance, limits);
    let own = edge.own(arc.capacitance);
    Ok(Figure {
        table: tag,
        edge: edge.describe(),
        slew_ns: table.slews[slew] * 1e9,
        index_2_pf: index_2 * 1e12,
        deck_load_pf: (index_2 - own) * 1e12,
        allowance_ps: allowance * 1e12,
        level_v: level,
        fraction: resistor / (resistor + hold.abs()),
        table_ps: table.values[slew][load] * 1e12,
        pull_ps: get("pull")? * 1e12,
        clamp_ps: get("clamp")? * 1e12,
        pull_bound_ps: verdict.pull_bound * 1e12,
        pull_margin_ps: verdict.pull_margin * 1e12,
        lag_ps: verdict.lag * 1e12,
        lag_margin_ps: verdict.lag_margin * 1e12,
        passed: verdict.passed,
    })
}

fn check_corner(project: &Project, corner: &str, limits: Limits, report: &mut CornerReport) -> Result<()> {
    let entry = project.corner(corner)?;
    let path = PathBuf::from(&report.library);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let cells = reader::read_cells(&text).with_context(|| format!("Liberty file {}", path.display()))?;
    let thresholds = Thresholds::read(&text).with_context(|| format!("Liberty file {}", path.display()))?;
    let arcs = disable_arcs(&cells)?;
    ensure!(arcs.len() == 1, "{corner}: the check runs one disable arc a corner, and the library has {}", arcs.len());
    let mut arc = arcs.into_iter().next().expect("one arc");
    report.cell = Some(arc.cell.clone());
    report.output = Some(arc.output.clone());

    let pull_kohm = project.cells.cell.get(&arc.cell).and_then(|cell| cell.pull_kohm).with_context(|| format!("config/cells.toml gives {} no pull_kohm", arc.cell))?;
    report.pull_kohm = Some(pull_kohm);
    let pull_ohms = pull_kohm * 1e3;
    let netlist = project.netlist(corner, &arc.cell);
    let netlist_text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    arc.ports = subcircuit_ports(&netlist_text, &arc.cell).with_context(|| format!("{}", netlist.display()))?;

    // the picked point of each edge and its run
    let mut points = Vec::new();
    let mut runs = Vec::new();
    for edge in Edge::BOTH {
        let table = edge.table(&arc.timing);
        let point = pick(table).with_context(|| format!("{} pin {} {}", arc.cell, arc.output, edge.liberty()))?;
        let index_2 = table.loads[point.1];
        let own = edge.own(arc.capacitance);
        ensure!(index_2 > own, "{} pin {}: index_2 {:.4e} F of {} does not lie above the pin's capacitance {own:.4e} F", arc.cell, arc.output, index_2, edge.liberty());
        runs.push(run(&arc, edge, table.slews[point.0], index_2 - own, pull_ohms * index_2, entry.vdd, &thresholds));
        points.push((edge, point));
    }

    let (nets, supplies) = connections(&arc, entry.vdd)?;
    let [pull_ports, level_ports, clamp_ports] = nets;
    let circuit = Circuit {
        cell: arc.cell.clone(),
        corner: corner.to_string(),
        output: arc.output.clone(),
        library: devices::model_library()?.display().to_string(),
        process: entry.process.clone(),
        devices: project.devices(&entry.process).display().to_string(),
        netlist: netlist.display().to_string(),
        temperature: number(entry.temp),
        supplies,
        data: arc.data.clone(),
        enable: arc.enable.clone(),
        driven: number(enable_levels(&arc, entry.vdd).0),
        pull_ohms: number(pull_ohms),
        pull_ports,
        level_ports,
        clamp_ports,
    };
    let template = project.root.join(TEMPLATE);
    let source = std::fs::read_to_string(&template).with_context(|| format!("cannot read deck template {}", template.display()))?;
    let mut environment = minijinja::Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    environment.add_template("disable", &source).with_context(|| format!("deck template {}", template.display()))?;
    let deck = environment.get_template("disable")?.render(minijinja::value::Serde(&circuit)).with_context(|| format!("deck template {}", template.display()))?;
    let commands = spice::render(&project.root.join(COMMANDS), &batch_deck(&circuit, runs.clone()))?;

    // one process, one batch
    let folder = project.build.join("runs").join("check-disable").join(corner);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    let mut session = Session::start(&folder, "disable", &deck)?;
    report.runs = runs.len();
    let values = session.batch(&commands, &runs).with_context(|| format!("{} at {corner}: disable second run", arc.cell))?;
    report.core_seconds = session.finish()?;

    for (edge, point) in points {
        report.figures.push(figure(&arc, edge, point, pull_ohms, entry.vdd, limits, &values)?);
    }
    Ok(())
}

/// runs.cmd reads only the runs
fn batch_deck(circuit: &Circuit, runs: Vec<Run>) -> Deck {
    Deck {
        cell: circuit.cell.clone(),
        corner: circuit.corner.clone(),
        purpose: "disable second run".into(),
        library: circuit.library.clone(),
        process: circuit.process.clone(),
        devices: circuit.devices.clone(),
        netlist: circuit.netlist.clone(),
        temperature: circuit.temperature.clone(),
        options: String::new(),
        supplies: circuit.supplies.clone(),
        inputs: vec![],
        outputs: vec![],
        holds: vec![],
        ports: String::new(),
        // the cells of this check take no reset (config/cells.toml)
        reset: false,
        runs,
    }
}

pub fn build_id(path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let value: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("{}", path.display()))?;
    value.get("id").and_then(|id| id.as_str()).map(str::to_string).with_context(|| format!("{} names no build id", path.display()))
}

fn print(report: &CornerReport) {
    let name = format!("{} {}", report.corner, report.cell.as_deref().unwrap_or("?"));
    if let Some(error) = &report.error {
        println!("{name}: failed: {error}");
        return;
    }
    for figure in &report.figures {
        println!(
            "{name} {} ({}) at {:.4} ns, index_2 {:.5} pF: table {:.2} ps, pull run {:.2} ps (margin {:.2} of {:.2} ps), clamp {:.2} ps, lag {:.2} ps (margin {:.2} within 0 to {:.2} ps) {}",
            figure.table,
            figure.edge,
            figure.slew_ns,
            figure.index_2_pf,
            figure.table_ps,
            figure.pull_ps,
            figure.pull_margin_ps,
            figure.pull_bound_ps,
            figure.clamp_ps,
            figure.lag_ps,
            figure.lag_margin_ps,
            figure.allowance_ps,
            if figure.passed { "passed" } else { "MISSED" }
        );
    }
    println!("{name}: {} runs, {:.2} core-seconds", report.runs, report.core_seconds);
}

/// every corner's second run, build/checks/disable.json, and an error on any miss
pub fn check(project: &Project, corners: &[String]) -> Result<()> {
    let limits = Limits::read(&project.root.join(LIMITS))?;
    let build = build_id(&project.build.join("characterisation.json"))?;
    let mut reports = Vec::new();
    for corner in corners {
        let mut report = CornerReport {
            corner: corner.clone(),
            library: project.library(corner).display().to_string(),
            cell: None,
            output: None,
            pull_kohm: None,
            runs: 0,
            core_seconds: 0.0,
            figures: vec![],
            error: None,
        };
        if let Err(error) = check_corner(project, corner, limits, &mut report) {
            report.error = Some(format!("{error:#}"));
        }
        print(&report);
        reports.push(report);
    }
    let passed = !reports.is_empty() && reports.iter().all(|report| report.error.is_none() && report.figures.len() == 2 && report.figures.iter().all(|figure| figure.passed));
    let path = project.build.join(REPORT);
    crate::write_whole(&path, &serde_json::to_string_pretty(&Report { build, limits, passed, corners: reports })?)?;
    if !passed {
        bail!("the disable second run missed or failed; see {}", path.display());
    }
    eprintln!("every disable figure lies within its bounds; {}", path.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::{Corner, InputPin, Library};

    const LIMITS_5_2: Limits = Limits { percent: 5.0, seconds: 2e-12 };
    const PS: f64 = 1e-12;

    fn grid(values: Vec<Vec<f64>>, loads: Vec<f64>) -> Table {
        let slews = (0..values.len()).map(|index| (index + 1) as f64 * 1e-10).collect();
        Table { slews, loads, values }
    }

    fn timing(pin: &str, sense: TimingSense, kind: TimingType) -> Timing {
        let table = || grid(vec![vec![50e-12, 60e-12], vec![-611e-12, 70e-12]], vec![1.1e-14, 2.8e-13]);
        let slews = || grid(vec![vec![30e-12, 40e-12], vec![50e-12, 60e-12]], vec![1.1e-14, 2.8e-13]);
        let transition = || if kind == TimingType::ThreeStateDisable { Table::scalar(0.0) } else { slews() };
        Timing { related_pin: pin.into(), timing_sense: sense, timing_type: kind, cell_rise: table(), cell_fall: table(), rise_transition: transition(), fall_transition: transition(), condition: None, rise_waveforms: None, fall_waveforms: None }.with_straight_waveforms()
    }

    fn library() -> Library {
        let input = |name: &str| InputPin { name: name.into(), rise_capacitance: 2.6e-15, fall_capacitance: 2.6e-15 };
        Library {
            corner: Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temperature: 25.0, densities: BTreeMap::from([("nfet_01v8".into(), (0.0, 0.0, 0.0))]) },
            cells: vec![Cell {
        sequential: None,
                name: "sky130_fd_sc_hd__ebufn_4".into(),
                area: 16.2656,
                inputs: vec![input("A"), input("TE_B")],
                outputs: vec![OutputPin {
                    name: "Z".into(),
                    function: "A".into(),
                    three_state: Some("TE_B".into()),
                    capacitance: Some([9.75e-15, 8.97e-15]),
                    max_capacitance: 2.83e-13,
                    timing: vec![
                        timing("A", TimingSense::PositiveUnate, TimingType::Combinational),
                        timing("TE_B", TimingSense::PositiveUnate, TimingType::ThreeStateDisable),
                    ],
                }],
            }],
        }
    }

    fn written(library: &Library) -> String {
        crate::liberty::render(library).unwrap()
    }

    fn fails(library: &Library, says: &str) {
        let cells = reader::read_cells(&written(library)).unwrap();
        let message = format!("{:#}", disable_arcs(&cells).unwrap_err());
        assert!(message.contains(says), "{message}");
    }

    #[test]
    fn bounds_hold_just_inside_and_fail_just_past() {
        let allowance = 112.0 * PS;
        let passes = |table: f64, pull: f64, clamp: f64| judge(table * PS, pull * PS, clamp * PS, allowance, LIMITS_5_2).passed;
        // the direct run: 5% of 100 ps either side
        assert!(passes(104.99, 100.0, 50.0) && !passes(105.01, 100.0, 50.0));
        assert!(passes(95.01, 100.0, 50.0) && !passes(94.99, 100.0, 50.0));
        // and 2 ps where 5% is less, on a negative delay too
        assert!(passes(11.99, 10.0, 0.0) && !passes(12.01, 10.0, 0.0));
        assert!(passes(-11.99, -10.0, -20.0) && !passes(-12.01, -10.0, -20.0));
        // the clamp: the table no earlier than its time and no later than R times index_2 after it
        assert!(passes(100.0, 100.0, 99.99) && !passes(100.0, 100.0, 100.01));
        assert!(passes(100.0, 100.0, -11.99) && !passes(100.0, 100.0, -12.01));
        let verdict = judge(100.0 * PS, 100.0 * PS, 90.0 * PS, allowance, LIMITS_5_2);
        assert!((verdict.lag - 10.0 * PS).abs() < 1e-18 && (verdict.lag_margin - 10.0 * PS).abs() < 1e-18);
        assert!((verdict.pull_bound - 5.0 * PS).abs() < 1e-18 && (verdict.pull_margin - 5.0 * PS).abs() < 1e-18);
        // no number is no pass
        assert!(!passes(f64::NAN, 100.0, 50.0) && !passes(100.0, 100.0, f64::NAN));
    }

    #[test]
    fn the_pick_takes_the_least_load_and_the_value_farthest_from_zero() {
        // the largest magnitude first, last, and negative
        assert_eq!(pick(&grid(vec![vec![90.0, 1.0], vec![80.0, 2.0], vec![70.0, 3.0]], vec![1.0, 2.0])).unwrap(), (0, 0));
        assert_eq!(pick(&grid(vec![vec![70.0, 1.0], vec![80.0, 2.0], vec![90.0, 3.0]], vec![1.0, 2.0])).unwrap(), (2, 0));
        assert_eq!(pick(&grid(vec![vec![70.0, 1.0], vec![-611.0, 2.0], vec![115.0, 3.0]], vec![1.0, 2.0])).unwrap(), (1, 0));
        // the least load last, where the other column would pick another slew
        assert_eq!(pick(&grid(vec![vec![90.0, 1.0], vec![80.0, 2.0]], vec![2.0, 1.0])).unwrap(), (1, 1));
        assert_eq!(pick(&grid(vec![vec![1.0, 90.0], vec![2.0, 80.0]], vec![2.0, 1.0])).unwrap(), (0, 1));
        // a tie takes the first
        assert_eq!(pick(&grid(vec![vec![-5.0], vec![5.0]], vec![1.0])).unwrap(), (0, 0));
        // no grid, a short row, no number
        assert!(pick(&Table::scalar(1.0)).is_err());
        assert!(pick(&grid(vec![vec![1.0, 2.0], vec![3.0]], vec![1.0, 2.0])).is_err());
        assert!(pick(&grid(vec![vec![1.0, f64::NAN]], vec![1.0, 2.0])).is_err());
    }

    #[test]
    fn the_written_arc_reads_and_a_missing_or_garbled_value_fails() {
        let cells = reader::read_cells(&written(&library())).unwrap();
        let arcs = disable_arcs(&cells).unwrap();
        assert_eq!(arcs.len(), 1);
        let arc = &arcs[0];
        assert_eq!((arc.data.as_str(), arc.follows, arc.enable.as_str(), arc.floats_high), ("A", true, "TE_B", true));
        assert!((arc.capacitance[0] - 9.75e-15).abs() < 1e-21 && (arc.capacitance[1] - 8.97e-15).abs() < 1e-21);

        let mut changed = library();
        changed.cells[0].outputs[0].capacitance = None;
        fails(&changed, "no capacitance");
        let mut changed = library();
        changed.cells[0].outputs[0].three_state = None;
        fails(&changed, "no three_state");
        let mut changed = library();
        changed.cells[0].outputs[0].three_state = Some("TE_B&A".into());
        fails(&changed, "not one pin");
        let mut changed = library();
        changed.cells[0].outputs[0].function = "A^TE_B".into();
        fails(&changed, "not one pin");
        let mut changed = library();
        changed.cells[0].outputs[0].timing[1].timing_sense = TimingSense::NegativeUnate;
        fails(&changed, "must be positive_unate");
        let mut changed = library();
        changed.cells[0].outputs[0].timing.pop();
        fails(&changed, "no three_state_disable arc");

        // a garbled number, a lost threshold, a missing file
        let text = written(&library());
        let garbled = text.replacen("-0.611", "-0.6x1", 1);
        assert!(garbled != text && reader::read_cells(&garbled).is_err());
        assert!(Thresholds::read(&text).is_ok());
        assert!(format!("{:#}", Thresholds::read(&text.replace("slew_lower_threshold_pct_rise : 20;", "")).unwrap_err()).contains("slew_lower_threshold_pct_rise"));
        assert!(Thresholds::read(&text.replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 5o;")).is_err());
        assert!(reader::read_library_cells(Path::new("tests/cases/no_such.lib")).is_err());
    }

    #[test]
    fn limits_read_and_a_missing_or_garbled_limit_fails() {
        assert_eq!(Limits::parse("[limits]\narc_error_pct = 5\narc_error_ps = 2\n").unwrap(), LIMITS_5_2);
        assert!(Limits::parse("[limits]\narc_error_pct = 5\n").is_err());
        assert!(Limits::parse("[limits]\narc_error_pct = \"5\"\narc_error_ps = 2\n").is_err());
        assert!(Limits::parse("[limits]\narc_error_pct = 0\narc_error_ps = 2\n").is_err());
        assert!(Limits::read(Path::new(LIMITS)).is_ok());
    }

    #[test]
    fn a_missing_measure_or_a_driver_that_cannot_hold_fails() {
        let cells = reader::read_cells(&written(&library())).unwrap();
        let arc = disable_arcs(&cells).unwrap().remove(0);
        let mut values = BTreeMap::from([
            ("cell_rise_level".to_string(), 0.1255),
            ("cell_rise_hold".to_string(), 2.0e-4),
            ("cell_rise_pull".to_string(), 50e-12),
            ("cell_rise_clamp".to_string(), 30e-12),
        ]);
        let figure = figure(&arc, Edge::Rise, (0, 0), 1e4, 1.8, LIMITS_5_2, &values).unwrap();
        assert!(figure.passed && (figure.allowance_ps - 110.0).abs() < 1e-9 && (figure.deck_load_pf - 0.00125).abs() < 1e-9, "{figure:?}");
        // (1.8 - 0.3055) V over 10 kohm against that and the clamp's 0.2 mA
        assert!((figure.fraction - 1.4945e-4 / 3.4945e-4).abs() < 1e-9, "{}", figure.fraction);
        values.insert("cell_rise_hold".into(), -2.0e-4);
        assert!(format!("{:#}", super::figure(&arc, Edge::Rise, (0, 0), 1e4, 1.8, LIMITS_5_2, &values).unwrap_err()).contains("cannot hold"));
        values.insert("cell_rise_hold".into(), 2.0e-4);
        values.remove("cell_rise_clamp");
        assert!(format!("{:#}", super::figure(&arc, Edge::Rise, (0, 0), 1e4, 1.8, LIMITS_5_2, &values).unwrap_err()).contains("no cell_rise_clamp"));
    }

    #[test]
    fn the_deck_connects_three_instances_and_each_edge_runs_as_defined() {
        let cells = reader::read_cells(&written(&library())).unwrap();
        let mut arc = disable_arcs(&cells).unwrap().remove(0);
        let netlist = "* x\n.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z\n.ends\n";
        arc.ports = subcircuit_ports(netlist, "sky130_fd_sc_hd__ebufn_4").unwrap();
        assert!(subcircuit_ports(netlist, "sky130_fd_sc_hd__ebufn_2").is_err());
        let ([pull, level, clamp], supplies) = connections(&arc, 1.8).unwrap();
        assert_eq!(pull, "A TE_B VGND VNB VPB VPWR pull");
        assert_eq!(level, "A driven VGND VNB VPB VPWR level");
        assert_eq!(clamp, "A TE_B VGND VNB VPB VPWR clamp");
        assert_eq!(supplies.iter().map(|supply| format!("{}={}", supply.name, supply.volts)).collect::<Vec<_>>(), ["VGND=0e0", "VNB=0e0", "VPB=1.8e0", "VPWR=1.8e0"]);
        let mut odd = arc.clone();
        odd.ports.push("KAPWR".into());
        assert!(connections(&odd, 1.8).is_err());

        let thresholds = Thresholds { input: 0.5, lower: 0.2, upper: 0.8 };
        let rise = run(&arc, Edge::Rise, 6e-12, 1.5e-15, 112e-12, 1.8, &thresholds);
        let fall = run(&arc, Edge::Fall, 6e-12, 2.3e-15, 112e-12, 1.8, &thresholds);
        let points = |run: &Run, pin: &str| run.sources.iter().find(|source| source.pin == pin).unwrap().points.clone();
        // 0 to Z: A low, pulled up, the clamp above the driven level; TE_B rises over 10 ps
        assert!(points(&rise, "A").starts_with("0e0 0e0") && points(&rise, "rail").starts_with("0e0 1.8e0") && points(&rise, "shift").starts_with("0e0 1.8e-1"));
        assert!(points(&rise, "TE_B").starts_with("0e0 0e0 2e-11 0e0 3e-11 1.8e0"), "{}", points(&rise, "TE_B"));
        assert!(rise.measures[2].ends_with("targ v(move) val=1.8e-1 rise=1") && rise.measures[3].ends_with("val=0 fall=1"), "{:?}", rise.measures);
        // 1 to Z: A high, pulled down, the clamp below
        assert!(points(&fall, "A").starts_with("0e0 1.8e0") && points(&fall, "rail").starts_with("0e0 0e0") && points(&fall, "shift").starts_with("0e0 -1.8e-1"));
        assert!(fall.measures[2].ends_with("targ v(move) val=-1.8e-1 fall=1") && fall.measures[3].ends_with("val=0 rise=1"), "{:?}", fall.measures);
        assert_eq!((rise.loads[0].farads.as_str(), fall.loads[0].farads.as_str()), ("1.5e-15", "2.3e-15"));
        assert_eq!(rise.stop, number(START + 10e-12 + 100e-12 + 224e-12));
        assert!(rise.measures[2].starts_with("cell_rise_pull trig v(TE_B) val=9e-1 rise=1"));
    }

    /// The figures of `dose-trace check-disable` on the build's libraries, in ps: the table at
    /// the picked point, the other edge's table value there, the pull run and the clamp.
    const RUN: [(&str, Edge, f64, f64, f64, f64); 4] = [
        ("tt", Edge::Rise, 115.254, -201.9115, 115.2495, 96.4809),
        ("tt", Edge::Fall, -611.4213, 105.7423, -611.4288, -661.8974),
        ("tt_tid3", Edge::Rise, -96.61836, -892.6349, -96.6256, -121.6813),
        ("tt_tid3", Edge::Fall, -892.6349, -96.61836, -892.6452, -944.9405),
    ];
    const ALLOWANCE_PS: f64 = 112.3203;

    #[test]
    fn a_swapped_edge_and_a_doubled_or_halved_value_fail_at_the_run_figures() {
        let verdict = |table: f64, pull: f64, clamp: f64| judge(table * PS, pull * PS, clamp * PS, ALLOWANCE_PS * PS, LIMITS_5_2);
        for (corner, edge, table, other, pull, clamp) in RUN {
            assert!(verdict(table, pull, clamp).passed, "{corner} {edge:?} as written");
            for (case, changed) in [("swapped", other), ("doubled", 2.0 * table), ("halved", table / 2.0)] {
                assert!(!verdict(changed, pull, clamp).passed, "{corner} {edge:?} {case}");
            }
        }
        // The clamp's bound alone lets a halved tt_tid3 cell_rise through (a lag of 73.4 ps
        // within 112.3 ps), so only the pull run catches it there.
        let halved = verdict(-96.61836 / 2.0, -96.6256, -121.6813);
        assert!(halved.lag_margin > 0.0 && halved.pull_margin < 0.0);
    }
}
