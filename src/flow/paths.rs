use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use super::pool::pool;
use super::project::{Project, library_file};
use crate::path::config::{Delay, Edge, Launch, PATHS, PathsFile, Sides, TimedPath};
use crate::path::figure::{self, BOUND_PERCENT, Outcome};
use crate::path::lef;
use crate::path::second;
use crate::path::spef::{self, Branch, Terminal, Wire};
use crate::path::timing::{Arrival, Handling, NO_PATH, StaLaunch, StaRun, sdf_iopath};
use crate::path::truth::{self, Case, Conditions, Truth};

/// the corner of the second route's check of dose values
pub const PROBE_CORNER: &str = "tt_tid3";
/// the path of the second simulation by OpenSTA's own deck
pub const SECOND_PATH: &str = "P1";
/// SDF against report_dcalc: 0.1%
const SDF_SHARE: f64 = 1e-3;

/// what `dose-trace paths` times
pub struct Selection {
    pub paths: Vec<String>,
    pub corners: Vec<String>,
    /// time the restricted build's libraries, into build/restricted/paths, with no second checks
    pub restricted: bool,
}

/// one stage of one case, from both sides
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub edge: Edge,
    pub sta_delay_ps: f64,
    pub spice_delay_ps: f64,
    pub sta_slew_ps: f64,
    pub spice_slew_ps: f64,
    /// the stage's delay figure in percent
    pub percent: f64,
}

/// one path, side set and launch at one corner
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CaseReport {
    pub path: String,
    pub sides: Sides,
    /// the edge that names the launch, at the through pin where there is one
    pub launch: Edge,
    #[serde(default)]
    pub through: Option<String>,
    #[serde(default)]
    pub delay: Delay,
    pub levels: BTreeMap<String, u8>,
    /// every pin in order: STA (tied and plain) and SPICE
    pub pins: Vec<PinReport>,
    pub stages: Vec<Stage>,
    pub outcomes: Vec<Outcome>,
    /// the other sides with the conditional defaults off, tied, not gated
    pub defaults_off: Option<DefaultsOff>,
}

impl CaseReport {
    /// "rise", or "u1/Q rise" for a launch timed through a pin
    pub fn launch_label(&self) -> String {
        match &self.through {
            Some(pin) => format!("{pin} {}", self.launch.name()),
            None => self.launch.name().to_string(),
        }
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct DefaultsOff {
    pub sta_ps: Option<f64>,
    pub percent: Option<f64>,
    /// why OpenSTA gave no arrival
    pub note: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PinReport {
    pub pin: String,
    pub edge: Edge,
    pub sta_tied_ps: f64,
    pub sta_plain_ps: f64,
    pub spice_ps: f64,
    pub sta_tied_slew_ps: f64,
    pub sta_plain_slew_ps: f64,
    pub spice_slew_ps: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Check {
    pub name: String,
    pub place: String,
    pub expected: f64,
    pub found: f64,
    pub passed: bool,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CornerReport {
    pub corner: String,
    pub library: String,
    pub cases: Vec<CaseReport>,
    pub checks: Vec<Check>,
    pub sta_runs: usize,
    pub spice_runs: usize,
    pub core_seconds: f64,
}

/// the wires of a path, each from its driver to its one sink
pub fn path_wires(path: &TimedPath, outputs: &dyn Fn(&str) -> Vec<String>) -> Result<Vec<Wire>> {
    let mut wires = Vec::new();
    for net in path.design.nets() {
        let entry = &path.entry.net[net];
        let mut drivers = Vec::new();
        let mut sinks = Vec::new();
        if path.design.inputs.contains(net) {
            drivers.push(Terminal::Port { name: net.clone(), input: true });
        }
        if path.design.outputs.contains(net) {
            sinks.push(Terminal::Port { name: net.clone(), input: false });
        }
        for (instance, pin) in path.design.pins_on(net) {
            let output = outputs(&instance.cell).iter().any(|known| known == pin);
            let terminal = Terminal::Pin { instance: instance.name.clone(), pin: pin.to_string(), output };
            if output { drivers.push(terminal) } else { sinks.push(terminal) }
        }
        // on a bus the path's own driver starts the trunk and the others branch off
        let stage_outputs: Vec<String> = path.entry.stages.iter().map(|[instance, _, output]| format!("{instance}:{output}")).collect();
        ensure!(!drivers.is_empty(), "net {net} of {} has no driver", path.name);
        let trunk = drivers.iter().position(|driver| stage_outputs.contains(&driver.node())).unwrap_or(0);
        let driver = drivers.remove(trunk);
        let branches = match (drivers.is_empty(), entry.branch_um) {
            (true, None) => Vec::new(),
            (false, Some(length_um)) => drivers.into_iter().map(|terminal| Branch { terminal, length_um }).collect(),
            (true, Some(_)) => bail!("net {net} of {} has one driver, so branch_um is refused", path.name),
            (false, None) => bail!("net {net} of {} has {} drivers and no branch_um", path.name, drivers.len() + 1),
        };
        wires.push(Wire { net: net.clone(), length_um: entry.length_um, layer: entry.layer.clone(), width_um: entry.width_um, driver, sinks, branches });
    }
    Ok(wires)
}

fn tech_lef(paths: &PathsFile) -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    Ok(Path::new(&root).join(&paths.wire.tech_lef))
}

pub fn run(project: &Project, selection: &Selection, workers: usize) -> Result<()> {
    let clock = Instant::now();
    let file = PathsFile::read(&project.root.join(PATHS))?;
    let outputs = |cell: &str| project.cells.outputs(cell);
    let mut paths = file.paths(&project.root, &outputs)?;
    if !selection.paths.is_empty() {
        for name in &selection.paths {
            ensure!(paths.iter().any(|path| &path.name == name), "{PATHS} has no path {name}");
        }
        paths.retain(|path| selection.paths.contains(&path.name));
    }
    let corners = project.corner_names(&selection.corners)?;
    let (libraries, out) = if selection.restricted { (project.build.join("restricted"), project.build.join("restricted").join("paths")) } else { (project.build.clone(), project.build.join("paths")) };
    crate::spice::ngspice_on_path()?;

    // every library holds every cell of the paths
    let mut library_files = BTreeMap::new();
    for corner in &corners {
        let library = library_file(&libraries, corner);
        let cells = crate::liberty::read_library_cells(&library).with_context(|| format!("the library of {corner}"))?;
        for path in &paths {
            for instance in &path.design.instances {
                ensure!(cells.iter().any(|cell| cell.name == instance.cell), "{} of {} is not in {}", instance.cell, path.name, library.display());
            }
        }
        library_files.insert(corner.clone(), library);
    }

    // SPEF of every path, and its figures by hand
    let layers = lef::read_layers(&tech_lef(&file)?)?;
    let mut spef_files = BTreeMap::new();
    let mut spef_checks = Vec::new();
    for path in &paths {
        let wires = path_wires(path, &|cell| outputs(cell).unwrap_or_default())?;
        let text = spef::write(&path.name, &wires, &layers, file.wire.segment_um)?;
        let target = out.join("spef").join(format!("{}.spef", path.name));
        crate::write_whole(&target, &text)?;
        let read = spef::read(&std::fs::read_to_string(&target)?)?;
        for found in spef::check(&read, &wires, &layers)? {
            spef_checks.push(Check { name: "spef resistance".into(), place: format!("{} net {}", path.name, found.net), expected: found.hand_ohm, found: found.read_ohm, passed: true });
            spef_checks.push(Check { name: "spef capacitance".into(), place: format!("{} net {}", path.name, found.net), expected: found.hand_pf, found: found.read_pf, passed: true });
        }
        spef_files.insert(path.name.clone(), (target, read));
    }

    // one job a path and corner
    let jobs: Vec<(usize, String)> = corners.iter().flat_map(|corner| (0..paths.len()).map(move |at| (at, corner.clone()))).collect();
    let count = jobs.len();
    let results = pool(jobs, workers, |(at, corner)| {
        let path = &paths[*at];
        eprintln!("{} at {corner}: starts at {:.0} s", path.name, clock.elapsed().as_secs_f64());
        let result = time_path(project, path, corner, &library_files[corner], &spef_files[&path.name], &out, !selection.restricted);
        eprintln!("{} at {corner}: {} at {:.0} s", path.name, if result.is_ok() { "done" } else { "failed" }, clock.elapsed().as_secs_f64());
        (corner.clone(), result)
    });

    // reports
    let mut failures = Vec::new();
    let mut by_corner: BTreeMap<String, CornerReport> = BTreeMap::new();
    for (corner, result) in results {
        match result {
            Ok(report) => {
                let kept = by_corner.entry(corner.clone()).or_insert_with(|| CornerReport { corner: corner.clone(), library: report.library.clone(), cases: vec![], checks: vec![], sta_runs: 0, spice_runs: 0, core_seconds: 0.0 });
                kept.cases.extend(report.cases);
                kept.checks.extend(report.checks);
                kept.sta_runs += report.sta_runs;
                kept.spice_runs += report.spice_runs;
                kept.core_seconds += report.core_seconds;
            }
            Err(error) => failures.push(format!("{corner}: {error:#}")),
        }
    }
    if let Some(first) = by_corner.values_mut().next() {
        first.checks.extend(spef_checks);
    }
    let mut misses = Vec::new();
    let mut checks_failed = Vec::new();
    for report in by_corner.values() {
        for case in &report.cases {
            for outcome in &case.outcomes {
                let verdict = if outcome.handling == Handling::Plain { "not gated" } else if figure::within(outcome.percent) { "within" } else { "MISSES" };
                eprintln!("{}: STA {:.1} ps, SPICE {:.1} ps, {:+.2}% ({verdict})", outcome.place(), outcome.sta_ps, outcome.spice_ps, outcome.percent);
                if outcome.handling == Handling::Tied && !figure::within(outcome.percent) {
                    misses.push(outcome.clone());
                }
            }
            if let Some(off) = &case.defaults_off {
                match (off.sta_ps, off.percent) {
                    (Some(sta_ps), Some(percent)) => eprintln!("{} {} launch, other sides, at {} with the conditional defaults off: STA {sta_ps:.1} ps, {percent:+.2}% (not gated)", case.path, case.launch_label(), report.corner),
                    _ => eprintln!("{} {} launch, other sides, at {} with the conditional defaults off: no arrival, {} (not gated)", case.path, case.launch_label(), report.corner, off.note),
                }
            }
        }
        for check in report.checks.iter().filter(|check| !check.passed) {
            checks_failed.push(format!("{} of {}: {:.6e} against {:.6e}", check.name, check.place, check.found, check.expected));
        }
        crate::write_whole(&out.join(format!("{}.json", report.corner)), &serde_json::to_string_pretty(report)?)?;
    }
    let gated: Vec<&Outcome> = by_corner.values().flat_map(|report| report.cases.iter().flat_map(|case| case.outcomes.iter())).filter(|outcome| outcome.handling == Handling::Tied).collect();
    if let Some(worst) = figure::worst(gated.iter().copied()) {
        eprintln!("paths: {} cases in {count} jobs; the worst is {} at {:+.2}% against the bound of {BOUND_PERCENT}%", gated.len(), worst.place(), worst.percent);
    }
    for miss in &misses {
        println!("path error: {}: STA {:.1} ps, SPICE {:.1} ps, {:+.2}%, beyond the bound of {BOUND_PERCENT}%", miss.place(), miss.sta_ps, miss.spice_ps, miss.percent);
    }
    if !failures.is_empty() {
        bail!("path runs failed:\n  {}", failures.join("\n  "));
    }
    if !checks_failed.is_empty() {
        bail!("path checks failed:\n  {}", checks_failed.join("\n  "));
    }
    if !misses.is_empty() {
        bail!("{} path figures miss the bound of {BOUND_PERCENT}%", misses.len());
    }
    Ok(())
}

struct PathCorner {
    library: String,
    cases: Vec<CaseReport>,
    checks: Vec<Check>,
    sta_runs: usize,
    spice_runs: usize,
    core_seconds: f64,
}

fn time_path(project: &Project, path: &TimedPath, corner: &str, library: &Path, spef: &(PathBuf, spef::Parasitics), out: &Path, checks: bool) -> Result<PathCorner> {
    let folder = out.join("runs").join(corner).join(&path.name);
    let mut core_seconds = 0.0;
    let mut sta_runs = 0;
    let mut found_checks = Vec::new();

    // OpenSTA, one process a side set and launch
    let sdf_folder = out.join("sdf");
    std::fs::create_dir_all(&sdf_folder).with_context(|| format!("cannot make {}", sdf_folder.display()))?;
    let mut sta: Vec<(Sides, usize, StaLaunch)> = Vec::new();
    for sides in Sides::BOTH {
        for (at, launch) in path.entry.launch.iter().enumerate().filter(|(_, launch)| launch.sets().contains(&sides)) {
            let name = case_name(sides, launch);
            let sdf = sdf_folder.join(format!("{}__{corner}__{name}.sdf", path.name));
            let dcalc = (checks && sides == Sides::Held && launch.named_edge() == Edge::Rise).then(|| path.sdf_stage()).transpose()?;
            let started = Instant::now();
            let run = StaRun { path, root: &project.root, library, spef: &spef.0, launch, sides, defaults: true, sdf: Some(sdf.clone()), dcalc: dcalc.clone() };
            let found = run.run(&folder.join(format!("sta_{name}"))).with_context(|| format!("{} {name} at {corner}", path.name))?;
            core_seconds += started.elapsed().as_secs_f64();
            sta_runs += 1;
            if let (Some([instance, input, output]), Some((rise, fall))) = (&dcalc, found.dcalc) {
                let text = std::fs::read_to_string(&sdf).with_context(|| format!("cannot read {}", sdf.display()))?;
                let (sdf_rise, sdf_fall) = sdf_iopath(&text, instance, input, output)?;
                for (edge, expected, written) in [("rise", rise, sdf_rise), ("fall", fall, sdf_fall)] {
                    found_checks.push(Check {
                        name: "sdf iopath".into(),
                        place: format!("{} {instance} {input} to {output} {edge} at {corner}", path.name),
                        expected,
                        found: written,
                        passed: (written - expected).abs() <= SDF_SHARE * expected.abs(),
                    });
                }
            }
            sta.push((sides, at, found));
        }
    }

    // The other sides once more with the conditional defaults off. OpenSTA 3.1.0 then also
    // drops the one group of an arc that the build did not split in a cell with split arcs
    // (a21oi_1 A1 to Y beside its split B1 arcs), so such a path has no arrival there.
    let mut without_defaults = BTreeMap::new();
    for (at, launch) in path.entry.launch.iter().enumerate().filter(|(_, launch)| launch.other.is_some()) {
        let run = StaRun { path, root: &project.root, library, spef: &spef.0, launch, sides: Sides::Other, defaults: false, sdf: None, dcalc: None };
        let started = Instant::now();
        let found = match run.run(&folder.join(format!("sta_{}_defaults_off", case_name(Sides::Other, launch)))) {
            Ok(found) => Ok(found.pins[&Handling::Tied].last().context("no pin")?.1.arrival),
            Err(error) if format!("{error:#}").contains(NO_PATH) => Err(format!("{error:#}").rsplit(": ").next().unwrap_or_default().to_string()),
            Err(error) => return Err(error.context(format!("{} other sides, {} launch, defaults off, at {corner}", path.name, launch.label()))),
        };
        core_seconds += started.elapsed().as_secs_f64();
        sta_runs += 1;
        without_defaults.insert(at, found);
    }

    // the transistors
    let entry = project.corner(corner)?;
    let netlists = truth::write_netlists(path, &project.dose, corner, &project.build.join("extracted"), &out.join("netlists").join(corner))?;
    let truth = Truth {
        path,
        conditions: Conditions { corner: corner.into(), process: entry.process.clone(), vdd: entry.vdd, temperature: entry.temp, options: project.cells.method.options.clone() },
        dose: &project.dose,
        root: &project.root,
        library: crate::dose::devices::model_library()?,
        devices: project.build.join("models").join(&entry.process).join("devices.spice"),
        netlists: netlists.clone(),
        spef: spef.0.clone(),
        parasitics: spef.1.clone(),
    };
    let mut cases = Vec::new();
    for (sides, at, found) in &sta {
        let tied = &found.pins[&Handling::Tied];
        let edges = tied.iter().map(|(pin, arrival)| (pin.clone(), arrival.edge)).collect();
        let sta_end = tied.last().context("no pin")?.1.arrival;
        let flop = path.clocked().then(|| format!("{}/{}", path.entry.stages[0][0], path.entry.stages[0][2]));
        cases.push(Case { launch: &path.entry.launch[*at], sides: *sides, edges, sta_end, flop });
    }
    let probes = checks && corner == PROBE_CORNER;
    let (spice, probed, seconds) = truth.run(&folder.join("spice"), &cases, probes)?;
    core_seconds += seconds;

    // the second route's dose values against the characterised netlists
    if probes {
        let types = truth::device_types(path, &netlists)?;
        for (device, (gate, mulu0)) in &probed {
            let (instance, transistor) = &types[device];
            let cell = path.cell_of(instance)?;
            let written = project.build.join("netlists").join(corner).join(format!("{cell}.sp"));
            let (written_gate, written_mulu0) = truth::written_values(&written, transistor)?;
            for (name, found, expected) in [("gate source", *gate, written_gate), ("mulu0", *mulu0, written_mulu0)] {
                found_checks.push(Check { name: format!("{name} of {device}"), place: format!("{} {instance} {transistor} at {corner}", path.name), expected, found, passed: truth::agrees(found, expected) });
            }
        }
    }

    // the second simulation: OpenSTA's own deck of P1's rising launch, held sides
    if probes && path.name == SECOND_PATH {
        let at = sta.iter().position(|(sides, at, _)| *sides == Sides::Held && path.entry.launch[*at].named_edge() == Edge::Rise).context("no held rising launch")?;
        let launch = &path.entry.launch[sta[at].1];
        let own = spice[at].last().context("no pin")?.1.arrival;
        let second_folder = folder.join("write_path_spice");
        let cells: Vec<PathBuf> = netlists.iter().map(|(cell, _)| project.build.join("netlists").join(corner).join(format!("{cell}.sp"))).collect();
        let subckt = second_folder.join("ports.subckt");
        second::write_stubs(&cells, &subckt)?;
        let request = second::Request {
            library: library.to_path_buf(),
            verilog: project.root.join(&path.entry.verilog),
            top: path.name.clone(),
            spef: Some(spef.0.clone()),
            start: path.entry.start.clone(),
            end: path.entry.end.clone(),
            slew_ns: launch.slew_ns,
            load_pf: launch.load_pf.context("the second simulation needs an end port with a load")?,
            launch: launch.edge.name().into(),
            sides: launch.held.iter().map(|(port, level)| (port.clone(), *level)).collect(),
            defaults: true,
            subckt,
            folder: second_folder,
        };
        let placement = second::Placement {
            start: path.entry.start.clone(),
            end: path.entry.end.clone(),
            library: crate::dose::devices::model_library()?,
            section: entry.process.clone(),
            devices: truth.devices.clone(),
            netlists: cells,
            load_farads: launch.load_pf.unwrap_or_default() * 1e-12,
        };
        let found = second::second_arrival(&request, &placement)?;
        core_seconds += found.run_seconds;
        found_checks.push(Check {
            name: "write_path_spice arrival".into(),
            place: format!("{} rise launch, held sides, at {corner}", path.name),
            expected: own,
            found: found.arrival,
            passed: second::agree(found.arrival, own).is_ok(),
        });
    }

    // figures
    let mut reports = Vec::new();
    for ((sides, at, found), pins) in sta.iter().zip(&spice) {
        let launch = &path.entry.launch[*at];
        let mut report = case_report(path, *sides, launch, found, pins, corner)?;
        if *sides == Sides::Other {
            let spice_ps = report.pins.last().context("no pin")?.spice_ps;
            report.defaults_off = Some(match &without_defaults[at] {
                Ok(arrival) => DefaultsOff { sta_ps: Some(arrival * 1e12), percent: Some(figure::figure(arrival * 1e12, spice_ps)?), note: String::new() },
                Err(note) => DefaultsOff { sta_ps: None, percent: None, note: note.clone() },
            });
        }
        reports.push(report);
    }
    Ok(PathCorner { library: library.display().to_string(), cases: reports, checks: found_checks, sta_runs, spice_runs: spice.len(), core_seconds })
}

/// both sides of one case: the pins, the stages and the whole path's figure for each handling
pub fn case_report(path: &TimedPath, sides: Sides, launch: &Launch, sta: &StaLaunch, spice: &[(String, Arrival)], corner: &str) -> Result<CaseReport> {
    let tied = &sta.pins[&Handling::Tied];
    let plain = &sta.pins[&Handling::Plain];
    ensure!(tied.len() == spice.len() && plain.len() == spice.len(), "OpenSTA and ngspice give different pin counts");
    let mut pins = Vec::new();
    for ((own, tied), plain) in spice.iter().zip(tied).zip(plain) {
        ensure!(own.0 == tied.0 && own.0 == plain.0, "pins out of order: {} and {}", own.0, tied.0);
        ensure!(own.1.edge == tied.1.edge && own.1.edge == plain.1.edge, "{}: OpenSTA and ngspice disagree on the edge", own.0);
        pins.push(PinReport {
            pin: own.0.clone(),
            edge: own.1.edge,
            sta_tied_ps: tied.1.arrival * 1e12,
            sta_plain_ps: plain.1.arrival * 1e12,
            spice_ps: own.1.arrival * 1e12,
            sta_tied_slew_ps: tied.1.slew * 1e12,
            sta_plain_slew_ps: plain.1.slew * 1e12,
            spice_slew_ps: own.1.slew * 1e12,
        });
    }
    let mut stages = Vec::new();
    for [instance, input, output] in &path.entry.stages {
        let find = |pin: String| pins.iter().find(|found| found.pin == pin).with_context(|| format!("no pin {pin}"));
        let (before, after) = (find(format!("{instance}/{input}"))?, find(format!("{instance}/{output}"))?);
        let (sta_delay, spice_delay) = (after.sta_tied_ps - before.sta_tied_ps, after.spice_ps - before.spice_ps);
        stages.push(Stage {
            instance: instance.clone(),
            cell: path.cell_of(instance)?.to_string(),
            input: input.clone(),
            output: output.clone(),
            edge: after.edge,
            sta_delay_ps: sta_delay,
            spice_delay_ps: spice_delay,
            sta_slew_ps: after.sta_tied_slew_ps,
            spice_slew_ps: after.spice_slew_ps,
            percent: figure::figure(sta_delay, spice_delay)?,
        });
    }
    let end = pins.last().context("no pin")?;
    let mut outcomes = Vec::new();
    for (handling, sta_ps) in [(Handling::Tied, end.sta_tied_ps), (Handling::Plain, end.sta_plain_ps)] {
        outcomes.push(Outcome {
            path: path.name.clone(),
            sides,
            launch: launch.named_edge(),
            through: launch.through.as_ref().map(|through| through.pin.clone()),
            corner: corner.into(),
            handling,
            sta_ps,
            spice_ps: end.spice_ps,
            percent: figure::figure(sta_ps, end.spice_ps)?,
        });
    }
    Ok(CaseReport {
        path: path.name.clone(),
        sides,
        launch: launch.named_edge(),
        through: launch.through.as_ref().map(|through| through.pin.clone()),
        delay: path.entry.delay,
        levels: launch.levels(sides).clone(),
        pins,
        stages,
        outcomes,
        defaults_off: None,
    })
}

/// a case's name in file names: held_rise, or held_u1_Q_rise for a launch through a pin
pub fn case_name(sides: Sides, launch: &Launch) -> String {
    format!("{}_{}", sides.name(), launch.label().replace(['/', ' '], "_"))
}

pub const READS: &str = "sta/reads.tcl";

/// Every Liberty file of the full build, its samples, and the paths' SPEF and SDF files, read by
/// OpenSTA: each corner's library with every path's Verilog, SPEF and SDF files of that corner,
/// and each sample alone. Any line that is not the script's fails, so a warning does.
pub fn read_check(project: &Project) -> Result<()> {
    let file = PathsFile::read(&project.root.join(PATHS))?;
    let outputs = |cell: &str| project.cells.outputs(cell);
    let paths = file.paths(&project.root, &outputs)?;
    let out = project.build.join("paths");
    let mut runs: Vec<(PathBuf, Vec<String>)> = Vec::new();
    for corner in project.corner_names(&[])? {
        let library = library_file(&project.build, &corner);
        let mut designs = Vec::new();
        for path in &paths {
            let spef = out.join("spef").join(format!("{}.spef", path.name));
            let mut sdfs = Vec::new();
            for sides in Sides::BOTH {
                for launch in path.entry.launch.iter().filter(|launch| launch.sets().contains(&sides)) {
                    sdfs.push(word(&out.join("sdf").join(format!("{}__{corner}__{}.sdf", path.name, case_name(sides, launch))))?);
                }
            }
            designs.push(format!("{{{} {} {} {{{}}}}}", path.name, word(&project.root.join(&path.entry.verilog))?, word(&spef)?, sdfs.join(" ")));
        }
        runs.push((library, designs));
    }
    let samples = project.build.join("lib").join("sample");
    let mut found: Vec<PathBuf> = std::fs::read_dir(&samples).with_context(|| format!("cannot read {}", samples.display()))?.filter_map(|entry| entry.ok().map(|entry| entry.path())).filter(|path| path.extension().is_some_and(|extension| extension == "lib")).collect();
    found.sort();
    ensure!(!found.is_empty(), "{} holds no sample library", samples.display());
    runs.extend(found.into_iter().map(|sample| (sample, Vec::new())));

    let script = word(&project.root.join(READS))?;
    let mut files = 0;
    for (at, (library, designs)) in runs.iter().enumerate() {
        let settings = format!("set library {}\nset designs {{{}}}\nsource {script}\n", word(library)?, designs.join(" "));
        let folder = project.build.join("checks").join("reads").join(at.to_string());
        let text = crate::sta::run(&folder, &settings, "dose-trace read-check")?;
        let mut done = false;
        for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
            if crate::path::timing::is_banner(line) {
                continue;
            }
            ensure!(!done, "OpenSTA printed after the end line ({}): {line}", folder.join("sta.out").display());
            if line == "reads done" {
                done = true;
            } else if line.starts_with("read ") {
                files += 1;
            } else {
                bail!("OpenSTA said, reading the files of {} ({}): {line}", library.display(), folder.join("sta.out").display());
            }
        }
        ensure!(done, "OpenSTA stopped before it read every file of {} ({})", library.display(), folder.join("sta.out").display());
    }
    eprintln!("read-check: OpenSTA read {files} Liberty, Verilog, SPEF and SDF files in {} runs with no warning", runs.len());
    Ok(())
}

/// an existing file as a braced Tcl word
fn word(path: &Path) -> Result<String> {
    let found = std::fs::canonicalize(path).with_context(|| format!("{} is missing", path.display()))?;
    crate::sta::braced(&found.display().to_string())
}

/// a corner's figures as `paths` wrote them
pub fn read_report(path: &Path) -> Result<CornerReport> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}; run dose-trace paths first", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("cannot read {}", path.display()))
}

/// the stage farthest from its transistor-level delay, the first of equal ones
pub fn worst_stage(case: &CaseReport) -> Option<&Stage> {
    case.stages.iter().fold(None, |kept: Option<&Stage>, found| match kept {
        Some(kept) if kept.percent.abs() >= found.percent.abs() => Some(kept),
        _ => Some(found),
    })
}

/// how far an arrival moved from the zero-dose one, in percent
pub fn shift(arrival: f64, baseline: f64) -> Result<f64> {
    ensure!(baseline.is_finite() && baseline > 0.0 && arrival.is_finite(), "an arrival of {arrival} ps against {baseline} ps at tt gives no shift");
    Ok((arrival - baseline) / baseline * 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn stage(instance: &str, percent: f64) -> Stage {
        Stage { instance: instance.into(), cell: "sky130_fd_sc_hd__buf_8".into(), input: "A".into(), output: "X".into(), edge: Edge::Rise, sta_delay_ps: 100.0 + percent, spice_delay_ps: 100.0, sta_slew_ps: 20.0, spice_slew_ps: 20.0, percent }
    }

    fn case(stages: Vec<Stage>) -> CaseReport {
        CaseReport { path: "P1".into(), sides: Sides::Held, launch: Edge::Rise, through: None, delay: Delay::Max, levels: BTreeMap::new(), pins: vec![], stages, outcomes: vec![], defaults_off: None }
    }

    #[test]
    fn the_worst_stage_in_both_orders() {
        assert_eq!(worst_stage(&case(vec![stage("u1", 2.0), stage("u2", -6.0)])).unwrap().instance, "u2");
        assert_eq!(worst_stage(&case(vec![stage("u2", -6.0), stage("u1", 2.0)])).unwrap().instance, "u2");
        assert_eq!(worst_stage(&case(vec![stage("u1", 3.0), stage("u2", -3.0)])).unwrap().instance, "u1");
        assert!(worst_stage(&case(vec![])).is_none());
    }

    fn outputs(cell: &str) -> Vec<String> {
        crate::cell::CellsFile::read(Path::new("config/cells.toml")).unwrap().outputs(cell).unwrap_or_default()
    }

    #[test]
    fn the_bus_has_its_second_driver_on_a_branch() {
        let text = std::fs::read_to_string(PATHS).unwrap();
        let p4 = |text: &str| -> Result<TimedPath> {
            let file: PathsFile = toml::from_str(text)?;
            let found = file.paths(Path::new("."), &|cell: &str| Some(outputs(cell)).filter(|pins| !pins.is_empty()))?;
            found.into_iter().find(|path| path.name == "P4").context("no P4")
        };
        let wires = path_wires(&p4(&text).unwrap(), &outputs).unwrap();
        let bus = wires.iter().find(|wire| wire.net == "bus").unwrap();
        assert_eq!(bus.driver, Terminal::Pin { instance: "u1".into(), pin: "Z".into(), output: true });
        assert_eq!(bus.branches, [Branch { terminal: Terminal::Pin { instance: "u2".into(), pin: "Z".into(), output: true }, length_um: 30.0 }]);
        assert!(wires.iter().filter(|wire| wire.net != "bus").all(|wire| wire.branches.is_empty()));

        let error = format!("{:#}", path_wires(&p4(&text.replacen(", branch_um = 30.0", "", 1)).unwrap(), &outputs).unwrap_err());
        assert!(error.contains("net bus of P4 has 2 drivers and no branch_um"), "{error}");
        let (head, tail) = text.split_once("[path.P4]").unwrap();
        let extra = format!("{head}[path.P4]{}", tail.replacen("out = { length_um = 50.0, layer = \"met2\", width_um = 0.14 }", "out = { length_um = 50.0, layer = \"met2\", width_um = 0.14, branch_um = 5.0 }", 1));
        let error = format!("{:#}", path_wires(&p4(&extra).unwrap(), &outputs).unwrap_err());
        assert!(error.contains("net out of P4 has one driver, so branch_um is refused"), "{error}");
    }

    #[test]
    fn a_shift_from_tt_by_hand() {
        // P1 held rising launch: 616.5 ps at tt_tid3 against 474.6 ps at tt
        assert!((shift(616.5, 474.6).unwrap() - 29.899).abs() < 1e-3);
        assert!(shift(400.0, 500.0).unwrap() < 0.0);
        assert!(shift(400.0, 0.0).is_err() && shift(f64::NAN, 400.0).is_err());
        assert!(read_report(Path::new("build/paths/no_such_corner.json")).is_err());
    }
}
