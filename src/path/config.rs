use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use super::verilog::Design;

pub const PATHS: &str = "config/paths.toml";

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathsFile {
    pub wire: WireSettings,
    pub path: BTreeMap<String, PathEntry>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WireSettings {
    pub segment_um: f64,
    /// under PDK_ROOT
    pub tech_lef: PathBuf,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathEntry {
    pub verilog: PathBuf,
    /// an input port, or a clock port that clocks the first stage's flop
    pub start: String,
    /// the output port, or an input pin of a capture flop as INSTANCE/PIN
    pub end: String,
    #[serde(default)]
    pub delay: Delay,
    /// ports of the clock; the ones besides the start clock the capture flops and are held low
    /// at transistor level, which leaves their master latches open as before a capture edge
    #[serde(default)]
    pub clocks: Vec<String>,
    /// instance of the stage whose SDF IOPATH is compared with report_dcalc, the last by default
    #[serde(default)]
    pub sdf_check: Option<String>,
    /// length of each history phase before the launch
    #[serde(default)]
    pub history_ns: Option<f64>,
    /// instance, input pin and output pin of each stage, in order
    pub stages: Vec<[String; 3]>,
    pub net: BTreeMap<String, NetEntry>,
    pub launch: Vec<Launch>,
}

/// the arrival that a path is timed for
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq, Deserialize, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Delay {
    #[default]
    Max,
    Min,
}

impl Delay {
    pub fn name(self) -> &'static str {
        match self {
            Delay::Max => "max",
            Delay::Min => "min",
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetEntry {
    pub length_um: f64,
    pub layer: String,
    pub width_um: f64,
    /// on a bus, the length of the branch from the path's driver to each other driver
    #[serde(default)]
    pub branch_um: Option<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Deserialize, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Launch {
    /// the start port's edge
    pub edge: Edge,
    /// the pin and edge that the launch is timed through, where the start edge gives both
    #[serde(default)]
    pub through: Option<Through>,
    pub slew_ns: f64,
    /// at the end port; a capture flop's pin is its own load
    #[serde(default)]
    pub load_pf: Option<f64>,
    pub held: BTreeMap<String, u8>,
    /// absent where no stage has a second state
    #[serde(default)]
    pub other: Option<BTreeMap<String, u8>>,
    /// levels of the phases before the launch at transistor level, each phase history_ns long
    /// and each port keeping its level where a phase does not name it
    #[serde(default)]
    pub history: Vec<BTreeMap<String, u8>>,
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Through {
    pub pin: String,
    pub edge: Edge,
}

/// the two sets of side levels a launch is timed at
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Sides {
    /// each stage at the state its unconditional group takes
    Held,
    /// each multi-state stage at another state
    Other,
}

impl Sides {
    pub const BOTH: [Sides; 2] = [Sides::Held, Sides::Other];

    pub fn name(self) -> &'static str {
        match self {
            Sides::Held => "held",
            Sides::Other => "other",
        }
    }

}

impl Launch {
    /// the levels of a side set; only a set that `sets` gives has them
    pub fn levels(&self, sides: Sides) -> &BTreeMap<String, u8> {
        match (sides, &self.other) {
            (Sides::Other, Some(other)) => other,
            _ => &self.held,
        }
    }

    pub fn sets(&self) -> Vec<Sides> {
        if self.other.is_some() { Sides::BOTH.to_vec() } else { vec![Sides::Held] }
    }

    /// the edge that names the launch: at the through pin where there is one, else at the start
    pub fn named_edge(&self) -> Edge {
        self.through.as_ref().map_or(self.edge, |through| through.edge)
    }

    /// "rise", or "u1/Q rise" for a launch timed through a pin
    pub fn label(&self) -> String {
        match &self.through {
            Some(through) => format!("{} {}", through.pin, through.edge.name()),
            None => self.edge.name().to_string(),
        }
    }
}

/// a path with its design, checked against each other
#[derive(Debug, Clone)]
pub struct TimedPath {
    pub name: String,
    pub entry: PathEntry,
    pub design: Design,
}

impl TimedPath {
    /// the ports held constant: every input but the start and the clock
    pub fn side_ports(&self) -> Vec<String> {
        self.design.inputs.iter().filter(|port| **port != self.entry.start && !self.entry.clocks.contains(port)).cloned().collect()
    }

    /// the clock ports of capture flops
    pub fn capture_clocks(&self) -> Vec<String> {
        self.entry.clocks.iter().filter(|port| **port != self.entry.start).cloned().collect()
    }

    /// whether a clock edge at the start launches the path through the first stage's flop
    pub fn clocked(&self) -> bool {
        self.entry.clocks.contains(&self.entry.start)
    }

    /// the end as an instance pin, where it is one
    pub fn end_pin(&self) -> Option<(&str, &str)> {
        self.entry.end.split_once('/')
    }

    /// the stage whose SDF IOPATH is compared with report_dcalc
    pub fn sdf_stage(&self) -> Result<[String; 3]> {
        match &self.entry.sdf_check {
            Some(instance) => self.entry.stages.iter().find(|stage| &stage[0] == instance).cloned().with_context(|| format!("sdf_check names {instance}, which is no stage")),
            None => self.entry.stages.last().cloned().context("no stage"),
        }
    }

    /// every pin along the path: the start port, each stage's input and output, the end port
    pub fn pins(&self) -> Vec<String> {
        let mut pins = vec![self.entry.start.clone()];
        for [instance, input, output] in &self.entry.stages {
            pins.push(format!("{instance}/{input}"));
            pins.push(format!("{instance}/{output}"));
        }
        pins.push(self.entry.end.clone());
        pins
    }

    pub fn cell_of(&self, instance: &str) -> Result<&str> {
        Ok(self.design.instance(instance)?.cell.as_str())
    }
}

impl PathsFile {
    pub fn read(path: &Path) -> Result<PathsFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let file: PathsFile = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
        ensure!(file.wire.segment_um.is_finite() && file.wire.segment_um > 0.0, "{}: segment_um must be above zero", path.display());
        ensure!(!file.path.is_empty(), "{} holds no path", path.display());
        Ok(file)
    }

    /// Each path with its Verilog, refused unless the stages run from the start port to the end
    /// port through nets of the design, every net has a wire, every cell is one that `outputs`
    /// gives output pins of, and every launch holds every side port at 0 or 1.
    pub fn paths(&self, root: &Path, outputs: &dyn Fn(&str) -> Option<Vec<String>>) -> Result<Vec<TimedPath>> {
        self.path.iter().map(|(name, entry)| timed_path(root, name, entry, outputs).with_context(|| format!("path {name}"))).collect()
    }
}

fn timed_path(root: &Path, name: &str, entry: &PathEntry, outputs: &dyn Fn(&str) -> Option<Vec<String>>) -> Result<TimedPath> {
    let design = Design::read(&root.join(&entry.verilog))?;
    ensure!(design.name == name, "{} holds module {}, not {name}", entry.verilog.display(), design.name);
    ensure!(design.inputs.contains(&entry.start), "the start {} is no input port", entry.start);
    let end_pin = entry.end.split_once('/');
    match end_pin {
        None => ensure!(design.outputs == [entry.end.clone()], "the end {} must be the one output port", entry.end),
        Some(_) => ensure!(design.outputs.is_empty(), "a path that ends at the pin {} has no output port", entry.end),
    }
    for port in &entry.clocks {
        ensure!(design.inputs.contains(port), "the clock {port} is no input port");
    }
    ensure!(!entry.stages.is_empty(), "no stage");
    for instance in &design.instances {
        if outputs(&instance.cell).is_none() {
            bail!("instance {} is a {}, which no library of the build holds", instance.name, instance.cell);
        }
    }

    // the stages chain from the start port to the end port
    let mut net = entry.start.clone();
    for (at, [instance, input, output]) in entry.stages.iter().enumerate() {
        let found = design.instance(instance)?;
        let cell_outputs = outputs(&found.cell).unwrap_or_default();
        ensure!(!cell_outputs.contains(input), "stage {at}: {instance}/{input} is an output of {}", found.cell);
        ensure!(cell_outputs.contains(output), "stage {at}: {instance}/{output} is no output of {}", found.cell);
        let on = found.pins.get(input).cloned().flatten();
        ensure!(on.as_deref() == Some(net.as_str()), "stage {at}: {instance}/{input} is not on net {net}");
        let sinks = design.pins_on(&net).into_iter().filter(|(instance, pin)| !outputs(&instance.cell).unwrap_or_default().iter().any(|output| output == pin)).count();
        ensure!(sinks == 1, "net {net} must reach exactly one stage input");
        net = found.pins.get(output).cloned().flatten().with_context(|| format!("stage {at}: {instance}/{output} is left open"))?;
    }
    match end_pin {
        None => ensure!(net == entry.end, "the last stage drives {net}, not the end port {}", entry.end),
        Some((instance, pin)) => {
            let found = design.instance(instance)?;
            ensure!(!outputs(&found.cell).unwrap_or_default().iter().any(|output| output == pin), "the end {} is an output of {}", entry.end, found.cell);
            ensure!(found.pins.get(pin).cloned().flatten().as_deref() == Some(net.as_str()), "the last stage drives {net}, not the end pin {}", entry.end);
        }
    }
    let first = &entry.stages[0];
    ensure!(!entry.clocks.contains(&entry.start) || design.instance(&first[0])?.pins.get(&first[1]).cloned().flatten().as_deref() == Some(entry.start.as_str()), "the start clock {} must clock the first stage", entry.start);

    // wires and levels
    for net in design.nets() {
        let wire = entry.net.get(net).with_context(|| format!("net {net} has no wire in the path's net table"))?;
        ensure!(wire.length_um.is_finite() && wire.length_um > 0.0 && wire.width_um.is_finite() && wire.width_um > 0.0, "net {net}: length and width must be above zero");
        if let Some(branch) = wire.branch_um {
            ensure!(branch.is_finite() && branch > 0.0, "net {net}: branch_um must be above zero");
        }
    }
    for net in entry.net.keys() {
        ensure!(design.nets().any(|declared| declared == net), "the net table names {net}, which the design lacks");
    }
    let path = TimedPath { name: name.to_string(), entry: entry.clone(), design };
    let sides = path.side_ports();
    ensure!(!entry.launch.is_empty(), "no launch");
    let pins = path.pins();
    for launch in &entry.launch {
        let label = launch.label();
        ensure!(launch.slew_ns.is_finite() && launch.slew_ns > 0.0, "launch {label}: the slew must be above zero");
        match (end_pin, launch.load_pf) {
            (None, Some(load)) => ensure!(load.is_finite() && load >= 0.0, "launch {label}: the load must not be below zero"),
            (None, None) => bail!("launch {label}: a path to an output port needs load_pf"),
            (Some(_), Some(_)) => bail!("launch {label}: the end pin {} is its own load, so load_pf is refused", entry.end),
            (Some(_), None) => {}
        }
        ensure!(!path.clocked() || launch.edge == Edge::Rise, "launch {label}: the start clock launches on its rising edge");
        if let Some(through) = &launch.through {
            ensure!(pins.contains(&through.pin), "launch {label}: {} is not on the path", through.pin);
        }
        for set in launch.sets() {
            let levels = launch.levels(set);
            for port in &sides {
                let level = levels.get(port).with_context(|| format!("launch {label} {}: side port {port} has no level", set.name()))?;
                ensure!(*level <= 1, "launch {label} {}: side port {port} must be 0 or 1, not {level}", set.name());
            }
            for port in levels.keys() {
                ensure!(sides.contains(port), "launch {label} {}: {port} is no side port", set.name());
            }
        }
        ensure!(launch.history.is_empty() || entry.history_ns.is_some_and(|length| length.is_finite() && length > 0.0), "launch {label}: a history needs history_ns above zero");
        for (phase, levels) in launch.history.iter().enumerate() {
            for (port, level) in levels {
                ensure!(*port == entry.start || sides.contains(port), "launch {label} history phase {phase}: {port} is neither the start nor a side port");
                ensure!(*level <= 1, "launch {label} history phase {phase}: {port} must be 0 or 1, not {level}");
            }
        }
    }
    let edges: Vec<Edge> = entry.launch.iter().map(Launch::named_edge).collect();
    ensure!(edges.len() == 2 && edges.contains(&Edge::Rise) && edges.contains(&Edge::Fall), "a path is launched once for each edge that names its launch");
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outputs(cell: &str) -> Option<Vec<String>> {
        crate::cell::CellsFile::read(Path::new("config/cells.toml")).unwrap().outputs(cell)
    }

    #[test]
    fn the_committed_paths_read() {
        let file = PathsFile::read(Path::new(PATHS)).unwrap();
        let paths = file.paths(Path::new("."), &outputs).unwrap();
        assert_eq!(paths.iter().map(|path| path.name.as_str()).collect::<Vec<_>>(), ["P1", "P2", "P3", "P4", "P5"]);
        let first = &paths[0];
        assert_eq!(first.pins(), ["in", "u1/A", "u1/X", "u2/A1", "u2/Y", "u3/A0", "u3/Y", "u4/A", "u4/X", "out"]);
        assert_eq!(first.side_ports(), ["u2_A2", "u2_B1", "u3_A1", "u3_S"]);

        // the flop path ends at the capture flop's D, and its capture clock is no side port
        let p3 = &paths[2];
        assert!(p3.clocked());
        assert_eq!(p3.pins().first().map(String::as_str), Some("clk"));
        assert_eq!(p3.pins().last().map(String::as_str), Some("u5/D"));
        assert_eq!(p3.capture_clocks(), ["clk_capture"]);
        assert!(!p3.side_ports().contains(&"clk_capture".to_string()));
        assert_eq!(p3.sdf_stage().unwrap()[0], "u1");
        assert_eq!(paths[3].entry.launch.iter().map(Launch::label).collect::<Vec<_>>(), ["u1/Z rise", "u1/Z fall"]);
        assert_eq!(paths[3].entry.launch[0].sets(), [Sides::Held]);
        assert_eq!(paths[4].entry.delay, Delay::Min);
    }

    fn fails_in(path: &str, text: &str, says: &str) {
        let folder = std::env::temp_dir().join(format!("dose-trace-paths-{path}-{}-{}", std::process::id(), says.len()));
        std::fs::create_dir_all(folder.join("paths")).unwrap();
        std::fs::copy(format!("paths/{path}.v"), folder.join(format!("paths/{path}.v"))).unwrap();
        std::fs::write(folder.join("paths.toml"), text).unwrap();
        let result = PathsFile::read(&folder.join("paths.toml")).and_then(|file| file.paths(&folder, &outputs));
        let error = format!("{:#}", result.err().unwrap_or_else(|| panic!("passed, not \"{says}\"")));
        assert!(error.contains(says), "{says}: {error}");
    }

    /// the wire table and one path of the committed file
    fn only(path: &str) -> String {
        let text = std::fs::read_to_string(PATHS).unwrap();
        let head = text.split_once("[path.").unwrap().0;
        let start = text.find(&format!("[path.{path}]")).unwrap();
        let mut end = text.len();
        for (at, _) in text.match_indices("\n[path.").filter(|(at, _)| *at > start) {
            if !text[at + 1..].starts_with(&format!("[path.{path}.")) {
                end = at;
                break;
            }
        }
        format!("{head}{}", &text[start..end])
    }

    #[test]
    fn broken_flop_and_bus_paths_fail() {
        let p3 = only("P3");
        let p4 = only("P4");
        let p5 = only("P5");
        let read = |text: &str, path: &str| {
            let folder = std::env::temp_dir().join(format!("dose-trace-paths-good-{path}-{}", std::process::id()));
            std::fs::create_dir_all(folder.join("paths")).unwrap();
            std::fs::copy(format!("paths/{path}.v"), folder.join(format!("paths/{path}.v"))).unwrap();
            std::fs::write(folder.join("paths.toml"), text).unwrap();
            PathsFile::read(&folder.join("paths.toml")).and_then(|file| file.paths(&folder, &outputs)).map(|paths| paths.len())
        };
        assert_eq!(read(&p3, "P3").unwrap(), 1);
        assert_eq!(read(&p4, "P4").unwrap(), 1);
        assert_eq!(read(&p5, "P5").unwrap(), 1);
        fails_in("P3", &p3.replacen("end = \"u5/D\"", "end = \"u5/SCD\"", 1), "not the end pin u5/SCD");
        fails_in("P3", &p3.replacen("slew_ns = 0.05\n", "slew_ns = 0.05\nload_pf = 0.01\n", 1), "is its own load");
        fails_in("P3", &p3.replacen("edge = \"rise\"\nthrough", "edge = \"fall\"\nthrough", 1), "launches on its rising edge");
        fails_in("P3", &p3.replacen("history_ns = 0.5\n", "", 1), "needs history_ns");
        fails_in("P3", &p3.replacen("{ clk = 1 }", "{ clk_capture = 1 }", 1), "clk_capture is neither the start nor a side port");
        fails_in("P3", &p3.replacen("pin = \"u1/Q\", edge = \"fall\"", "pin = \"u1/Q\", edge = \"rise\"", 1), "once for each edge");
        fails_in("P3", &p3.replacen("pin = \"u1/Q\"", "pin = \"u2/A1\"", 1), "u2/A1 is not on the path");
        fails_in("P4", &p4.replacen("load_pf = 0.01\n", "", 1), "needs load_pf");
        fails_in("P5", &p5.replacen("{ u1_D = 1, u1_SCD = 0, u1_SCE = 0, u2_D = 0, u2_SCE = 1 }", "{ u1_D = 1, u1_SCD = 0, u1_SCE = 0, u2_D = 0 }", 1), "u2_SCE has no level");
    }

    fn fails(text: &str, says: &str) {
        let folder = std::env::temp_dir().join(format!("dose-trace-paths-{}-{}", std::process::id(), says.len()));
        std::fs::create_dir_all(folder.join("paths")).unwrap();
        std::fs::copy("paths/P1.v", folder.join("paths/P1.v")).unwrap();
        std::fs::write(folder.join("paths.toml"), text).unwrap();
        let result = PathsFile::read(&folder.join("paths.toml")).and_then(|file| file.paths(&folder, &outputs));
        let error = format!("{:#}", result.unwrap_err());
        assert!(error.contains(says), "{says}: {error}");
    }

    #[test]
    fn broken_paths_fail() {
        let text = std::fs::read_to_string(PATHS).unwrap();
        let (head, _) = text.split_once("[path.P2]").unwrap();
        let one = head.to_string();
        assert!(PathsFile::read(Path::new(PATHS)).is_ok());
        fails(&one.replace("u3_A1 = 0 }", "u3_A1 = 2 }"), "must be 0 or 1");
        fails(&one.replacen(", u3_A1 = 1 }", " }", 1), "u3_A1 has no level");
        fails(&one.replace("[\"u2\", \"A1\", \"Y\"]", "[\"u2\", \"A2\", \"Y\"]"), "not on net n1");
        fails(&one.replace("n3 = { length_um = 30.0, layer = \"met1\", width_um = 0.14 }\n", ""), "net n3 has no wire");
        fails(&one.replace(", [\"u4\", \"A\", \"X\"]", ""), "not the end port");
        fails(&one.replace("segment_um = 5.0", "segment_um = 0.0"), "segment_um");
        fails(&one.replace("length_um = 40.0", "length_um = -40.0"), "above zero");
        fails(&one.replacen("edge = \"fall\"", "edge = \"rise\"", 1), "once for each edge");
    }

    #[test]
    fn a_cell_that_no_library_holds_fails() {
        let folder = std::env::temp_dir().join(format!("dose-trace-paths-cell-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("paths")).unwrap();
        let verilog = std::fs::read_to_string("paths/P1.v").unwrap().replace("sky130_fd_sc_hd__buf_8 u4", "sky130_fd_sc_hd__buf_16 u4");
        std::fs::write(folder.join("paths/P1.v"), verilog).unwrap();
        let text = std::fs::read_to_string(PATHS).unwrap();
        std::fs::write(folder.join("paths.toml"), text.split_once("[path.P2]").unwrap().0).unwrap();
        let error = format!("{:#}", PathsFile::read(&folder.join("paths.toml")).and_then(|file| file.paths(&folder, &outputs)).unwrap_err());
        assert!(error.contains("sky130_fd_sc_hd__buf_16, which no library of the build holds"), "{error}");
    }
}
