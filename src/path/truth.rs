use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;

use super::config::{Edge, Launch, Sides, TimedPath};
use super::spef::Parasitics;
use super::timing::Arrival;
use crate::dose::DoseFile;
use crate::dose::netlist::{Form, Netlist, transistor};
use crate::spice::{self, Run, Session, number};

pub const DECK: &str = "decks/path.sp";
pub const COMMANDS: &str = "decks/runs.cmd";
pub const SUPPLIES: [(&str, bool); 4] = [("VPWR", true), ("VPB", true), ("VGND", false), ("VNB", false)];
const START: f64 = 50e-12;
/// the run's length past the ramp, as a multiple of OpenSTA's arrival at the end, and a margin
const REACH: f64 = 2.0;
const QUIET: f64 = 300e-12;
/// halving it moved no end arrival by more than 0.003% (doc/characterisation.rst, Paths)
pub const MAX_STEP: f64 = 1e-12;

/// the process, supply and temperature a path runs at
#[derive(Debug, Clone)]
pub struct Conditions {
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub options: String,
}

#[derive(Serialize)]
struct TypeEntry {
    name: String,
    sidewall: bool,
}

#[derive(Serialize)]
struct InstanceLine {
    name: String,
    nodes: String,
    cell: String,
}

#[derive(Serialize)]
struct Circuit {
    path: String,
    corner: String,
    library: String,
    process: String,
    devices: String,
    netlists: Vec<String>,
    temperature: String,
    options: String,
    parameters: Vec<String>,
    types: Vec<TypeEntry>,
    vdd: String,
    inputs: Vec<String>,
    instances: Vec<InstanceLine>,
    spef: String,
    wires: Vec<String>,
    /// the end port, which has a load
    end: Option<String>,
    saves: String,
}

#[derive(Serialize)]
struct Commands {
    reset: bool,
    runs: Vec<Run>,
}

/// The node of a SPEF name: a port keeps its name, an instance pin INST:PIN becomes p_INST_PIN
/// and a wire's inner node NET:K becomes w_NET_K, so that no two names meet.
pub fn node(path: &TimedPath, name: &str) -> Result<String> {
    let Some((left, right)) = name.split_once(':') else {
        let port = path.design.inputs.iter().chain(&path.design.outputs).any(|port| port == name);
        ensure!(port, "SPEF node {name} is neither a port nor an instance pin");
        return Ok(name.to_string());
    };
    ensure!(!right.contains(':') && !right.is_empty(), "cannot read SPEF node {name}");
    if let Ok(instance) = path.design.instance(left) {
        ensure!(instance.pins.contains_key(right), "SPEF node {name}: {left} has no pin {right}");
        return Ok(format!("p_{left}_{right}"));
    }
    ensure!(path.design.nets().any(|net| net == left), "SPEF node {name} names neither an instance nor a net");
    ensure!(right.chars().all(|character| character.is_ascii_digit()), "SPEF node {name} is no inner node of {left}");
    Ok(format!("w_{left}_{right}"))
}

/// the node of a path pin, "u1/A" or a port
pub fn pin_node(path: &TimedPath, pin: &str) -> Result<String> {
    match pin.split_once('/') {
        Some((instance, name)) => node(path, &format!("{instance}:{name}")),
        None => node(path, pin),
    }
}

/// resistors and capacitors of every net, from the written SPEF
pub fn wires(path: &TimedPath, parasitics: &Parasitics) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    let mut nets = BTreeSet::new();
    for net in &parasitics.nets {
        ensure!(nets.insert(net.net.clone()), "the SPEF file holds net {} twice", net.net);
        ensure!(path.design.nets().any(|declared| *declared == net.net), "the SPEF file holds net {}, which the design lacks", net.net);
        for (at, (name, farads)) in net.caps.iter().enumerate() {
            lines.push(format!("c_{}_{at} {} 0 {}", net.net, node(path, name)?, number(farads * 1e-12)));
        }
        for (at, (from, to, ohms)) in net.resistors.iter().enumerate() {
            lines.push(format!("r_{}_{at} {} {} {}", net.net, node(path, from)?, node(path, to)?, number(*ohms)));
        }
    }
    for net in path.design.nets() {
        ensure!(nets.contains(net), "net {net} has no parasitics in the SPEF file");
    }
    Ok(lines)
}

/// The expression-form netlist of each cell of the path, from its C-only extraction, so that the
/// dose numbers of the deck come from ngspice and never from the Rust dose model.
pub fn write_netlists(path: &TimedPath, dose: &DoseFile, corner: &str, extracted: &Path, folder: &Path) -> Result<Vec<(String, PathBuf)>> {
    let cells: BTreeSet<&str> = path.design.instances.iter().map(|instance| instance.cell.as_str()).collect();
    let mut written = Vec::new();
    for cell in cells {
        let source = extracted.join(format!("{cell}.spice"));
        let text = Netlist::read(&source)?.modify(dose, corner, Form::Expression).with_context(|| format!("{cell} at {corner}"))?;
        let target = folder.join(format!("{cell}.sp"));
        crate::write_whole(&target, &format!("* {cell}, expression form, written by dose-trace paths from build/extracted/{cell}.spice\n{text}"))?;
        written.push((cell.to_string(), target));
    }
    Ok(written)
}

/// device types of the written netlists, each with one transistor of it: instance, transistor
pub fn device_types(path: &TimedPath, netlists: &[(String, PathBuf)]) -> Result<BTreeMap<String, (String, String)>> {
    let mut found = BTreeMap::new();
    for (cell, file) in netlists {
        let instance = path.design.instances.iter().find(|instance| &instance.cell == cell).context("a netlist of no instance")?;
        for transistor in Netlist::read(file)?.transistors()? {
            let device = transistor.device.strip_suffix(crate::dose::netlist::COPY_SUFFIX).unwrap_or(&transistor.device).to_string();
            found.entry(device).or_insert((instance.name.clone(), transistor.name.clone()));
        }
    }
    Ok(found)
}

pub struct Truth<'a> {
    pub path: &'a TimedPath,
    pub conditions: Conditions,
    pub dose: &'a DoseFile,
    pub root: &'a Path,
    pub library: PathBuf,
    pub devices: PathBuf,
    pub netlists: Vec<(String, PathBuf)>,
    pub spef: PathBuf,
    pub parasitics: Parasitics,
}

/// one launch at one set of side levels, with the edges and end arrival that OpenSTA gives
pub struct Case<'a> {
    pub launch: &'a Launch,
    pub sides: Sides,
    pub edges: Vec<(String, Edge)>,
    pub sta_end: f64,
    /// the output pin of the flop that a clocked launch stores into
    pub flop: Option<String>,
}

impl Truth<'_> {
    fn circuit(&self) -> Result<String> {
        let path = self.path;
        let mut instances = Vec::new();
        for instance in &path.design.instances {
            let netlist = self.netlists.iter().find(|(cell, _)| *cell == instance.cell).with_context(|| format!("no netlist of {}", instance.cell))?;
            let (_, ports) = Netlist::read(&netlist.1)?.subcircuit().context("no .subckt")?;
            let mut nodes = Vec::new();
            for port in &ports {
                if let Some((supply, _)) = SUPPLIES.iter().find(|(supply, _)| supply == port) {
                    nodes.push(supply.to_string());
                    continue;
                }
                match instance.pins.get(port) {
                    Some(Some(_)) => nodes.push(node(path, &format!("{}:{port}", instance.name))?),
                    // an open output ends in a node of its own
                    Some(None) => nodes.push(format!("open_{}_{port}", instance.name)),
                    None => bail!("instance {} leaves pin {port} of {} unconnected in the Verilog", instance.name, instance.cell),
                }
            }
            for pin in instance.pins.keys() {
                ensure!(ports.contains(pin), "instance {} connects {pin}, which {} does not have", instance.name, instance.cell);
            }
            instances.push(InstanceLine { name: instance.name.clone(), nodes: nodes.join(" "), cell: instance.cell.clone() });
        }
        let mut types = Vec::new();
        for (name, device) in &self.dose.device {
            types.push(TypeEntry { name: name.clone(), sidewall: device.sidewall.is_some() });
        }
        let pins: Vec<String> = path.pins().iter().map(|pin| pin_node(path, pin)).collect::<Result<_>>()?;
        let circuit = Circuit {
            path: path.name.clone(),
            corner: self.conditions.corner.clone(),
            library: self.library.display().to_string(),
            process: self.conditions.process.clone(),
            devices: absolute(&self.devices)?,
            netlists: self.netlists.iter().map(|(_, file)| absolute(file)).collect::<Result<_>>()?,
            temperature: number(self.conditions.temperature),
            options: self.conditions.options.clone(),
            parameters: self.dose.parameters(&self.conditions.corner)?,
            types,
            vdd: number(self.conditions.vdd),
            inputs: path.design.inputs.clone(),
            instances,
            spef: self.spef.display().to_string(),
            wires: wires(path, &self.parasitics)?,
            end: path.end_pin().is_none().then(|| path.entry.end.clone()),
            saves: pins.iter().map(|node| format!("v({node})")).collect::<Vec<_>>().join(" "),
        };
        spice::render(&self.root.join(DECK), &circuit)
    }

    /// the runs of the cases, in order, each rebuilt from its own operating point
    fn runs(&self, cases: &[Case]) -> Result<Vec<Run>> {
        let path = self.path;
        let vdd = self.conditions.vdd;
        let (half, low, high) = (number(vdd / 2.0), number(0.2 * vdd), number(0.8 * vdd));
        let mut runs = Vec::new();
        for (k, case) in cases.iter().enumerate() {
            let launch = case.launch;
            let ramp = launch.slew_ns * 1e-9 / 0.6;
            ensure!(case.sta_end.is_finite() && case.sta_end > 0.0, "OpenSTA's end arrival {} cannot size the run", case.sta_end);
            let (edge, sources) = sources(path, launch, case.sides, vdd)?;
            let stop = edge + ramp + REACH * case.sta_end + QUIET;
            let sources = sources.into_iter().map(|(pin, mut points)| {
                points.push((stop, points.last().map_or(0.0, |last| last.1)));
                spice::Source { pin, points: spice::pwl(&points) }
            }).collect();

            // every crossing is searched for from the launch on, past the history's edges
            let after = format!("td={}", number(edge));
            let start = pin_node(path, &path.entry.start)?;
            let trig = format!("trig v({start}) val={half} {}=1 {after}", launch.edge.name());
            let mut measures = Vec::new();
            for (at, (pin, pin_edge)) in case.edges.iter().enumerate() {
                let target = pin_node(path, pin)?;
                let edge_name = pin_edge.name();
                if at > 0 {
                    measures.push(format!("a{k}_{at} {trig} targ v({target}) val={half} {edge_name}=1 {after}"));
                }
                let (first, second) = if *pin_edge == Edge::Rise { (&low, &high) } else { (&high, &low) };
                measures.push(format!("s{k}_{at} trig v({target}) val={first} {edge_name}=1 {after} targ v({target}) val={second} {edge_name}=1 {after}"));
                measures.push(format!("l{k}_{at} find v({target}) at={}", number(edge)));
                measures.push(format!("f{k}_{at} find v({target}) at={}", number(stop - 1e-12)));
            }
            let expected: Vec<String> = measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
            // a crossing that never comes is left to `arrivals`, which names the pin's level first
            let optional = expected.iter().filter(|name| name.starts_with('a') || name.starts_with('s')).cloned().collect();
            let loads = match launch.load_pf {
                Some(load) => vec![spice::Load { pin: path.entry.end.clone(), farads: number(load * 1e-12) }],
                None => Vec::new(),
            };
            runs.push(Run {
                name: format!("{} {} launch, {} sides", path.name, launch.label(), case.sides.name()),
                sources,
                loads,
                print_step: number(MAX_STEP),
                stop: number(stop),
                max_step: number(MAX_STEP),
                measures,
                expected,
                optional,
                origin: None,
                end: None,
            });
        }
        Ok(runs)
    }

    /// Every case in one ngspice process, and with probes, ngspice's own gate-source voltage and
    /// mulu0 of one transistor of each device type. Gives the pins' arrivals of each case, the
    /// probed values and the process's seconds.
    pub fn run(&self, folder: &Path, cases: &[Case], probes: bool) -> Result<(Vec<Vec<(String, Arrival)>>, BTreeMap<String, (f64, f64)>, f64)> {
        let circuit = self.circuit()?;
        let mut session = Session::start(folder, "path", &circuit).with_context(|| format!("{} at {}", self.path.name, self.conditions.corner))?;
        let mut probed = BTreeMap::new();
        if probes {
            let types = device_types(self.path, &self.netlists)?;
            let mut commands = String::from("op\n");
            let mut names = Vec::new();
            for (device, (instance, transistor)) in &types {
                let lower = transistor.to_lowercase();
                commands.push_str(&format!("let gate_{device} = @v.x{instance}.vtid_{lower}[dc]\nprint gate_{device}\n"));
                commands.push_str(&format!("let mulu0_{device} = @m.x{instance}.{lower}.msky130_fd_pr__{device}[mulu0]\nprint mulu0_{device}\n"));
                names.push(format!("gate_{device}"));
                names.push(format!("mulu0_{device}"));
            }
            let probe = Run { name: "dose values".into(), sources: vec![], loads: vec![], print_step: String::new(), stop: String::new(), max_step: String::new(), measures: vec![], expected: names, optional: vec![], origin: None, end: None };
            let values = session.batch(&commands, std::slice::from_ref(&probe))?;
            for device in types.keys() {
                probed.insert(device.clone(), (values[&format!("gate_{}", device.to_lowercase())], values[&format!("mulu0_{}", device.to_lowercase())]));
            }
        }
        let runs = self.runs(cases)?;
        let commands = spice::render(&self.root.join(COMMANDS), &Commands { reset: true, runs: runs.clone() })?;
        let values = session.batch(&commands, &runs)?;
        let seconds = session.finish()?;
        let arrivals = cases.iter().enumerate().map(|(k, case)| arrivals(&values, k, case, self.conditions.vdd)).collect::<Result<Vec<_>>>()?;
        Ok((arrivals, probed, seconds))
    }
}

/// The time of the launch edge and each driven port's levels up to it, as PWL points. Each
/// history phase lasts history_ns and each port keeps its level where a phase does not name it,
/// starting from its launch level. The launch levels are set when the history ends, and the start
/// edge follows one phase later. A capture flop's clock stays low.
pub fn sources(path: &TimedPath, launch: &Launch, sides: Sides, vdd: f64) -> Result<(f64, Vec<(String, Vec<(f64, f64)>)>)> {
    let ramp = launch.slew_ns * 1e-9 / 0.6;
    let volts = |level: u8| if level == 1 { vdd } else { 0.0 };
    let (from, to) = match launch.edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let mut final_levels: BTreeMap<String, f64> = launch.levels(sides).iter().map(|(port, level)| (port.clone(), volts(*level))).collect();
    final_levels.insert(path.entry.start.clone(), from);
    let phase = path.entry.history_ns.unwrap_or(0.0) * 1e-9;
    let phases = launch.history.len();
    let edge = if phases == 0 { START } else { (phases + 1) as f64 * phase };

    let mut found = Vec::new();
    for (port, last) in &final_levels {
        let mut level = *last;
        let mut points = Vec::new();
        let at = |time: f64, next: f64, points: &mut Vec<(f64, f64)>, level: &mut f64| {
            if points.is_empty() {
                points.push((0.0, next));
            } else if next != *level {
                points.push((time, *level));
                points.push((time + ramp, next));
            }
            *level = next;
        };
        for (serial, levels) in launch.history.iter().enumerate() {
            let next = levels.get(port).map_or(level, |named| volts(*named));
            at(serial as f64 * phase, next, &mut points, &mut level);
        }
        at(phases as f64 * phase, *last, &mut points, &mut level);
        if *port == path.entry.start {
            points.push((edge, from));
            points.push((edge + ramp, to));
        }
        found.push((port.clone(), points));
    }
    for port in path.capture_clocks() {
        found.push((port, vec![(0.0, 0.0)]));
    }
    Ok((edge, found))
}

/// The arrivals of one case from its measures. Every pin must sit within 10% of the rail that its
/// edge leaves when the launch starts and within 10% of the rail it reaches at the end, and a
/// crossing that did not happen fails, never counting as zero.
pub fn arrivals(values: &BTreeMap<String, f64>, k: usize, case: &Case, vdd: f64) -> Result<Vec<(String, Arrival)>> {
    let get = |name: String| values.get(&name).copied().with_context(|| format!("no measure {name}"));
    ensure!(!case.edges.is_empty(), "a case without pins");
    let rail = |edge: Edge| if edge == Edge::Rise { vdd } else { 0.0 };
    for (at, (pin, edge)) in case.edges.iter().enumerate() {
        let (before, after) = (get(format!("l{k}_{at}"))?, get(format!("f{k}_{at}"))?);
        let flop = case.flop.as_deref().filter(|output| *output == pin.as_str()).map(|output| output.split('/').next().unwrap_or(output));
        let (from, to) = (rail(edge.other()), rail(*edge));
        if (before - from).abs() > 0.1 * vdd {
            let reason = if flop.is_some() { ", so the history did not store the level that the launch changes" } else { "" };
            bail!("{pin} is at {before:.3} V when the launch starts, not within 10% of {from} V{reason}");
        }
        if (after - to).abs() > 0.1 * vdd {
            let reason = match flop {
                Some(flop) => format!(", so the launch clock edge did not store a new level in {flop}"),
                None => String::new(),
            };
            bail!("{pin} ends at {after:.3} V, not within 10% of {to} V{reason}");
        }
    }
    let mut found = Vec::new();
    for (at, (pin, edge)) in case.edges.iter().enumerate() {
        let arrival = if at == 0 { 0.0 } else { get(format!("a{k}_{at}"))? };
        ensure!(at == 0 || arrival > 0.0, "the arrival at {pin} is {arrival:e} s, not after the launch");
        let slew = get(format!("s{k}_{at}"))?;
        ensure!(slew > 0.0, "the slew at {pin} is {slew}, not positive");
        found.push((pin.clone(), Arrival { edge: *edge, arrival, slew }));
    }
    Ok(found)
}

fn absolute(path: &Path) -> Result<String> {
    Ok(std::fs::canonicalize(path).with_context(|| format!("{} is missing", path.display()))?.display().to_string())
}

/// The gate source and mulu0 that a modified netlist holds for one transistor.
pub fn written_values(netlist: &Path, transistor_name: &str) -> Result<(f64, f64)> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let parsed = Netlist::parse(&text)?;
    let mut mulu0 = None;
    let mut gate = None;
    for line in &parsed.lines {
        if let Some(found) = transistor(line)?
            && found.name == transistor_name
        {
            let value = found.parameters.iter().find(|(key, _)| key == "mulu0").map(|(_, value)| value.clone()).context("no mulu0")?;
            mulu0 = Some(value.parse::<f64>().with_context(|| format!("cannot read mulu0={value} of {transistor_name}"))?);
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&format!("vtid_{transistor_name}").as_str()) {
            let value = words.get(3).with_context(|| format!("cannot read {line}"))?;
            gate = Some(value.parse::<f64>().with_context(|| format!("cannot read the gate source of {transistor_name}: {line}"))?);
        }
    }
    Ok((gate.with_context(|| format!("{} has no gate source of {transistor_name}", netlist.display()))?, mulu0.with_context(|| format!("{} has no transistor {transistor_name}", netlist.display()))?))
}

/// ngspice's value against the written one within 0.1%, or 1 uV where both lie near zero
pub fn agrees(ngspice: f64, written: f64) -> bool {
    (ngspice - written).abs() <= (1e-3 * written.abs()).max(1e-6)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn launch(edge: Edge) -> Launch {
        Launch { edge, through: None, slew_ns: 0.05, load_pf: Some(0.01), held: BTreeMap::new(), other: None, history: Vec::new() }
    }

    fn measured(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn a_measure_that_did_not_trigger_fails() {
        let launch = launch(Edge::Rise);
        let edges = vec![("in".to_string(), Edge::Rise), ("u1/X".to_string(), Edge::Fall), ("out".to_string(), Edge::Fall)];
        let case = Case { launch: &launch, sides: Sides::Held, edges, sta_end: 2e-10, flop: None };
        let mut values = measured(&[("a0_1", 8e-11), ("a0_2", 2.1e-10), ("s0_0", 5e-11), ("s0_1", 3e-11), ("s0_2", 3.2e-11), ("l0_0", 0.0), ("f0_0", 1.8), ("l0_1", 1.8), ("f0_1", 0.01), ("l0_2", 1.79), ("f0_2", 0.01)]);
        let found = arrivals(&values, 0, &case, 1.8).unwrap();
        assert_eq!(found[2].1.arrival, 2.1e-10);
        assert_eq!(found[0].1.arrival, 0.0);

        // ngspice leaves an untriggered measure out
        let mut lost = values.clone();
        lost.remove("a0_2");
        assert!(format!("{:#}", arrivals(&lost, 0, &case, 1.8).unwrap_err()).contains("no measure a0_2"));
        let mut early = values.clone();
        early.insert("a0_2".into(), 0.0);
        assert!(format!("{:#}", arrivals(&early, 0, &case, 1.8).unwrap_err()).contains("not after the launch"));
        // an end that never settled, a pin that had not left its rail, and another run's measures
        values.insert("f0_2".into(), 0.5);
        assert!(format!("{:#}", arrivals(&values, 0, &case, 1.8).unwrap_err()).contains("out ends at 0.500 V, not within 10% of 0 V"));
        values.insert("f0_2".into(), 0.17);
        assert!(arrivals(&values, 0, &case, 1.8).is_ok());
        values.insert("l0_1".into(), 1.61);
        assert!(format!("{:#}", arrivals(&values, 0, &case, 1.8).unwrap_err()).contains("u1/X is at 1.610 V when the launch starts"));
        assert!(arrivals(&values, 1, &case, 1.8).is_err());
    }

    fn flop_case(launch: &Launch) -> Case<'_> {
        let edges = vec![("clk".to_string(), Edge::Rise), ("u1/CLK".to_string(), Edge::Rise), ("u1/Q".to_string(), Edge::Rise), ("u2/SCD".to_string(), Edge::Rise)];
        Case { launch, sides: Sides::Held, edges, sta_end: 4e-10, flop: Some("u1/Q".into()) }
    }

    #[test]
    fn a_launch_edge_that_does_not_store_fails() {
        let launch = launch(Edge::Rise);
        let case = flop_case(&launch);
        let mut values = measured(&[("a0_1", 1e-12), ("a0_2", 3.9e-10), ("a0_3", 3.95e-10), ("s0_0", 5e-11), ("s0_1", 5e-11), ("s0_2", 7e-11), ("s0_3", 7e-11)]);
        for at in 0..4 {
            values.insert(format!("l0_{at}"), 0.0);
            values.insert(format!("f0_{at}"), 1.8);
        }
        assert!(arrivals(&values, 0, &case, 1.8).is_ok());

        // Q keeps the level that the history stored, so its crossing measures are gone too
        let mut kept = values.clone();
        kept.insert("f0_2".into(), 0.002);
        kept.insert("f0_3".into(), 0.002);
        kept.remove("a0_2");
        let error = format!("{:#}", arrivals(&kept, 0, &case, 1.8).unwrap_err());
        assert!(error.contains("u1/Q ends at 0.002 V, not within 10% of 1.8 V, so the launch clock edge did not store a new level in u1"), "{error}");

        // the history left Q high, so the launch has nothing to change
        let mut unstored = values.clone();
        unstored.insert("l0_2".into(), 1.8);
        let error = format!("{:#}", arrivals(&unstored, 0, &case, 1.8).unwrap_err());
        assert!(error.contains("u1/Q is at 1.800 V when the launch starts, not within 10% of 0 V, so the history did not store"), "{error}");
    }

    #[test]
    fn a_bus_that_floats_fails() {
        // Z stays near mid-rail: never crossed, so no arrival and no zero
        let launch = Launch { through: Some(super::super::config::Through { pin: "u1/Z".into(), edge: Edge::Rise }), ..launch(Edge::Fall) };
        let edges = vec![("te_b".to_string(), Edge::Fall), ("u1/Z".to_string(), Edge::Rise), ("out".to_string(), Edge::Rise)];
        let case = Case { launch: &launch, sides: Sides::Held, edges, sta_end: 3.5e-10, flop: None };
        let mut values = measured(&[("s0_0", 5e-11), ("l0_0", 1.8), ("f0_0", 0.0), ("l0_1", 0.05), ("f0_1", 0.88), ("s0_2", 5e-11), ("l0_2", 0.0), ("f0_2", 0.02)]);
        let error = format!("{:#}", arrivals(&values, 0, &case, 1.8).unwrap_err());
        assert!(error.contains("u1/Z ends at 0.880 V, not within 10% of 1.8 V"), "{error}");
        // a stub that rises only past 90% of its swing still lacks its 50% crossing
        values.insert("f0_1".into(), 1.75);
        values.insert("f0_2".into(), 1.79);
        let error = format!("{:#}", arrivals(&values, 0, &case, 1.8).unwrap_err());
        assert!(error.contains("no measure a0_1"), "{error}");
    }

    #[test]
    fn a_history_gives_each_port_its_levels_and_the_edge_its_time() {
        let file = crate::path::config::PathsFile::read(Path::new(crate::path::config::PATHS)).unwrap();
        let cells = crate::cell::CellsFile::read(Path::new("config/cells.toml")).unwrap();
        let outputs = |cell: &str| cells.outputs(cell);
        let paths = file.paths(Path::new("."), &outputs).unwrap();
        let p5 = paths.iter().find(|path| path.name == "P5").unwrap();
        let rise = p5.entry.launch.iter().find(|launch| launch.named_edge() == Edge::Rise).unwrap();
        let (edge, found) = sources(p5, rise, Sides::Held, 1.8).unwrap();
        let ramp: f64 = 0.05e-9 / 0.6;
        assert!((edge - 2.5e-9).abs() < 1e-18);
        let of = |port: &str| found.iter().find(|(pin, _)| pin == port).unwrap().1.iter().map(|(time, volts)| ((time * 1e15).round() / 1e15, *volts)).collect::<Vec<_>>();
        let ramp = (ramp * 1e15).round() / 1e15;
        let at = |time: f64| (time * 1e15).round() / 1e15;
        // the clock stores D low at 0.5 ns, D rises at 1 ns, the clock falls at 1.5 ns and launches at 2.5 ns
        assert_eq!(of("clk"), vec![(0.0, 0.0), (0.5e-9, 0.0), (at(0.5e-9 + ramp), 1.8), (1.5e-9, 1.8), (at(1.5e-9 + ramp), 0.0), (2.5e-9, 0.0), (at(2.5e-9 + ramp), 1.8)]);
        assert_eq!(of("u1_D"), vec![(0.0, 0.0), (1e-9, 0.0), (at(1e-9 + ramp), 1.8)]);
        assert_eq!(of("u2_SCE"), vec![(0.0, 1.8)]);
        assert_eq!(of("clk_capture"), vec![(0.0, 0.0)]);

        // without a history the start ramps at 50 ps from its other rail
        let p1 = paths.iter().find(|path| path.name == "P1").unwrap();
        let fall = p1.entry.launch.iter().find(|launch| launch.edge == Edge::Fall).unwrap();
        let (edge, found) = sources(p1, fall, Sides::Other, 1.8).unwrap();
        assert!((edge - 50e-12).abs() < 1e-20);
        assert_eq!(found.iter().find(|(pin, _)| pin == "in").unwrap().1.iter().map(|(time, volts)| (at(*time), *volts)).collect::<Vec<_>>(), vec![(0.0, 1.8), (50e-12, 1.8), (at(50e-12 + 0.05e-9 / 0.6), 0.0)]);
        assert_eq!(found.iter().find(|(pin, _)| pin == "u3_A1").unwrap().1, vec![(0.0, 1.8)]);
    }

    #[test]
    fn the_second_route_catches_a_doubled_or_flipped_shift() {
        let written = 0.1924579274;
        assert!(agrees(0.1924579, written));
        assert!(agrees(written * 1.0009, written) && agrees(written * 0.9991, written));
        assert!(!agrees(written * 1.0011, written) && !agrees(written * 0.9989, written));
        assert!(!agrees(2.0 * written, written));
        assert!(!agrees(-written, written));
        assert!(agrees(0.0, 0.0) && !agrees(1e-5, 0.0));
        // mulu0 multiplied instead of divided at tt_tid3
        assert!(!agrees(1.32, 1.0 / 1.32));
    }
}
