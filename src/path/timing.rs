use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use super::config::{Edge, Launch, Sides, TimedPath};
use crate::sta::braced;

pub const SCRIPT: &str = "sta/paths.tcl";
/// OpenSTA's default calculator, named so that a change of default moves no figure
pub const CALCULATOR: &str = "dmp_ceff_elmore";

/// what a run says where OpenSTA finds no path from the launch to the end
pub const NO_PATH: &str = "OpenSTA finds no path from the launch to the end";

/// how OpenSTA's slew merge from held inputs is treated
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Handling {
    /// as OpenSTA 3.1.0 times the design
    Plain,
    /// every arc from a held input disabled
    Tied,
}

impl Handling {
    pub const BOTH: [Handling; 2] = [Handling::Plain, Handling::Tied];

    pub fn name(self) -> &'static str {
        match self {
            Handling::Plain => "plain",
            Handling::Tied => "tied",
        }
    }

    fn parse(word: &str) -> Result<Handling> {
        match word {
            "plain" => Ok(Handling::Plain),
            "tied" => Ok(Handling::Tied),
            _ => bail!("unknown handling {word}"),
        }
    }
}

/// the edge a launch gives at one pin, in seconds
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Arrival {
    pub edge: Edge,
    pub arrival: f64,
    pub slew: f64,
}

/// what one OpenSTA run of a launch gave
#[derive(Debug, Clone, PartialEq)]
pub struct StaLaunch {
    /// by handling, each pin of the path in order
    pub pins: BTreeMap<Handling, Vec<(String, Arrival)>>,
    /// report_dcalc of the dcalc arc: the rising and the falling output's delay
    pub dcalc: Option<(f64, f64)>,
}

/// one OpenSTA run
pub struct StaRun<'a> {
    pub path: &'a TimedPath,
    pub root: &'a Path,
    pub library: &'a Path,
    pub spef: &'a Path,
    pub launch: &'a Launch,
    pub sides: Sides,
    /// sta_cond_default_arcs_enabled
    pub defaults: bool,
    pub sdf: Option<PathBuf>,
    /// instance, input and output of the arc given to report_dcalc
    pub dcalc: Option<[String; 3]>,
}

fn absolute(path: &Path) -> Result<String> {
    let found = std::fs::canonicalize(path).with_context(|| format!("{} is missing", path.display()))?;
    braced(&found.display().to_string())
}

impl StaRun<'_> {
    pub fn settings(&self) -> Result<String> {
        let entry = &self.path.entry;
        let levels = self.launch.levels(self.sides);
        let sides: Vec<String> = levels.iter().map(|(port, level)| format!("{port} {level}")).collect();
        let stages: Vec<String> = entry.stages.iter().map(|stage| format!("{{{}}}", stage.join(" "))).collect();
        let sdf = match &self.sdf {
            Some(path) => braced(&path.display().to_string())?,
            None => "{}".into(),
        };
        let dcalc = self.dcalc.as_ref().map_or("{}".to_string(), |arc| format!("{{{}}}", arc.join(" ")));
        let through = self.launch.through.as_ref().map_or("{}".to_string(), |through| format!("{{{} {}}}", through.pin, through.edge.name()));
        let load = self.launch.load_pf.map_or("{}".to_string(), |load| load.to_string());
        let script = absolute(&self.root.join(SCRIPT))?;
        Ok(format!(
            "set library {}\nset verilog {}\nset top {}\nset spef {}\nset calculator {CALCULATOR}\nset start {}\nset end {}\nset delay {}\nset clocks {{{}}}\nset launch {}\nset through {through}\nset slew {}\nset load {load}\nset sides {{{}}}\nset defaults {}\nset stages {{{}}}\nset pins {{{}}}\nset sdf {sdf}\nset dcalc {dcalc}\nsource {script}\n",
            absolute(self.library)?,
            absolute(&self.root.join(&entry.verilog))?,
            self.path.name,
            absolute(self.spef)?,
            entry.start,
            entry.end,
            entry.delay.name(),
            entry.clocks.join(" "),
            self.launch.edge.name(),
            self.launch.slew_ns,
            sides.join(" "),
            u8::from(self.defaults),
            stages.join(" "),
            self.path.pins().join(" "),
        ))
    }

    pub fn run(&self, folder: &Path) -> Result<StaLaunch> {
        let text = crate::sta::run(folder, &self.settings()?, "dose-trace paths")?;
        parse(&text, &self.path.pins(), self.dcalc.is_some()).with_context(|| format!("OpenSTA's output in {}", folder.join("sta.out").display()))
    }
}

/// OpenSTA's banner and its own exit line are the only lines besides the script's
pub fn is_banner(line: &str) -> bool {
    line.is_empty() || line.starts_with("OpenSTA ") || line.starts_with("License GPLv3") || line.starts_with("This is free software") || line.starts_with("under certain conditions") || line.starts_with("This program comes with")
}

/// Reads the script's output. A pin without exactly one reached edge, a line that is not the
/// script's, a missing pin or handling and a missing end line fail.
pub fn parse(text: &str, pins: &[String], with_dcalc: bool) -> Result<StaLaunch> {
    let mut found: BTreeMap<Handling, BTreeMap<String, Vec<Arrival>>> = BTreeMap::new();
    let mut seen: BTreeMap<(Handling, String, Edge), bool> = BTreeMap::new();
    let mut dcalc_lines: Option<Vec<&str>> = None;
    let mut dcalc_text: Option<Vec<&str>> = None;
    let mut unreached = std::collections::BTreeSet::new();
    let mut done = false;
    for raw in text.lines() {
        let line = raw.trim();
        if let Some(lines) = dcalc_lines.as_mut() {
            if line == "dcalc ends" {
                dcalc_text = dcalc_lines.take();
            } else {
                lines.push(line);
            }
            continue;
        }
        if is_banner(line) {
            continue;
        }
        ensure!(!done, "a line after the end line: {line}");
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["arrival", handling, pin, edge, arrival, slew] => {
                let handling = Handling::parse(handling)?;
                let edge = match *edge {
                    "rise" => Edge::Rise,
                    "fall" => Edge::Fall,
                    _ => bail!("unknown edge in: {line}"),
                };
                ensure!(pins.iter().any(|known| known == pin), "an arrival at {pin}, which is not on the path");
                let reached = *arrival != "none";
                ensure!(seen.insert((handling, pin.to_string(), edge), reached).is_none(), "a second arrival line for {pin} {}", edge.name());
                if reached {
                    let read = |word: &str| -> Result<f64> {
                        let value: f64 = word.parse().with_context(|| format!("cannot read '{word}' in: {line}"))?;
                        ensure!(value.is_finite(), "not a finite time in: {line}");
                        Ok(value * 1e-9)
                    };
                    let arrival = Arrival { edge, arrival: read(arrival)?, slew: read(slew)? };
                    ensure!(arrival.slew > 0.0, "a slew that is not positive in: {line}");
                    found.entry(handling).or_default().entry(pin.to_string()).or_default().push(arrival);
                } else {
                    ensure!(*slew == "none", "an unreached edge with a slew: {line}");
                }
            }
            ["nopath", handling] => {
                let handling = Handling::parse(handling)?;
                ensure!(unreached.insert(handling), "a second nopath line for {}", handling.name());
            }
            ["dcalc", "begins"] => dcalc_lines = Some(Vec::new()),
            ["paths", "done"] => done = true,
            _ => bail!("OpenSTA printed a line that is not the script's: {line}"),
        }
    }
    ensure!(dcalc_lines.is_none(), "report_dcalc's output does not end");
    ensure!(done, "no end line, so the script stopped early");

    let mut by_handling = BTreeMap::new();
    for handling in Handling::BOTH {
        if unreached.contains(&handling) {
            ensure!(!seen.keys().any(|(found, _, _)| *found == handling), "both a nopath line and arrivals for {}", handling.name());
            bail!("{NO_PATH} ({})", handling.name());
        }
        let mut ordered = Vec::new();
        for pin in pins {
            for edge in [Edge::Rise, Edge::Fall] {
                ensure!(seen.contains_key(&(handling, pin.clone(), edge)), "no {} arrival line for {pin} {}", handling.name(), edge.name());
            }
            let arrivals = found.get(&handling).and_then(|pins| pins.get(pin)).cloned().unwrap_or_default();
            match arrivals.as_slice() {
                [one] => ordered.push((pin.clone(), *one)),
                [] => bail!("the launch reaches neither edge of {pin} ({})", handling.name()),
                _ => bail!("the launch reaches both edges of {pin} ({}), so the path has no single edge there", handling.name()),
            }
        }
        by_handling.insert(handling, ordered);
    }
    let dcalc = match (with_dcalc, dcalc_text) {
        (true, Some(lines)) => Some(parse_dcalc(&lines)?),
        (true, None) => bail!("no report_dcalc output"),
        (false, Some(_)) => bail!("report_dcalc output that was not asked for"),
        (false, None) => None,
    };
    Ok(StaLaunch { pins: by_handling, dcalc })
}

/// The delay of each output edge in report_dcalc's text, which heads each arc with a line such
/// as "A ^ -> X v". An arc of several groups per edge fails, since one delay is compared.
pub fn parse_dcalc(lines: &[&str]) -> Result<(f64, f64)> {
    let mut current: Option<Edge> = None;
    let mut delays: BTreeMap<Edge, Vec<f64>> = BTreeMap::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 5 && words[2] == "->" {
            current = Some(match words[4] {
                "^" => Edge::Rise,
                "v" => Edge::Fall,
                other => bail!("unknown output edge {other} in: {line}"),
            });
        }
        if let Some(value) = line.strip_prefix("Delay = ") {
            let edge = current.with_context(|| format!("a delay before any arc heading: {line}"))?;
            let value: f64 = value.trim().parse().with_context(|| format!("cannot read the delay in: {line}"))?;
            delays.entry(edge).or_default().push(value * 1e-9);
        }
    }
    let one = |edge: Edge| -> Result<f64> {
        match delays.get(&edge).map(Vec::as_slice) {
            Some([value]) => Ok(*value),
            Some(values) if values.len() > 1 => bail!("report_dcalc gives {} delays of the {} output", values.len(), edge.name()),
            _ => bail!("report_dcalc gives no delay of the {} output", edge.name()),
        }
    };
    Ok((one(Edge::Rise)?, one(Edge::Fall)?))
}

/// The rising and falling delay of one IOPATH of one instance in an SDF file, the last value of
/// each triplet.
pub fn sdf_iopath(text: &str, instance: &str, input: &str, output: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    let mut found = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.starts_with("(INSTANCE") {
            inside = line == format!("(INSTANCE {instance})");
        }
        if !inside {
            continue;
        }
        // a flop's clock arc names its edge
        let Some(rest) = line.strip_prefix(&format!("(IOPATH {input} {output} ")).or_else(|| line.strip_prefix(&format!("(IOPATH (posedge {input}) {output} "))) else { continue };
        let values: Vec<f64> = rest
            .split(')')
            .map(|part| part.trim().trim_start_matches('('))
            .filter(|part| !part.is_empty())
            .map(|triplet| {
                let last = triplet.rsplit(':').next().unwrap_or("");
                last.parse::<f64>().with_context(|| format!("cannot read the triplet '{triplet}' in: {line}"))
            })
            .collect::<Result<Vec<f64>>>()?;
        ensure!(values.len() == 2, "IOPATH {input} {output} of {instance} holds {} values, not a rise and a fall: {line}", values.len());
        found.push((values[0] * 1e-9, values[1] * 1e-9));
    }
    match found.as_slice() {
        [one] => Ok(*one),
        [] => bail!("the SDF file has no IOPATH {input} {output} of instance {instance}"),
        _ => bail!("the SDF file has {} IOPATH {input} {output} entries of instance {instance}", found.len()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins() -> Vec<String> {
        ["in", "u1/A", "u1/X", "out"].iter().map(|pin| pin.to_string()).collect()
    }

    fn output() -> String {
        let mut text = String::from("OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026\n\n");
        for (handling, extra) in [("plain", 0.0), ("tied", -0.001)] {
            for (pin, rise, slew) in [("in", 0.0, 0.05), ("u1/A", 0.0002, 0.0501), ("u1/X", 0.0786 + extra, 0.0201), ("out", 0.0801 + extra, 0.0215)] {
                text.push_str(&format!("arrival {handling} {pin} rise {rise:.9e} {slew:.9e}\narrival {handling} {pin} fall none none\n"));
            }
        }
        text.push_str("dcalc begins\nA ^ -> X ^\nTable value = 0.078611\nDelay = 0.078611\n\nSlew = 0.020181\nA v -> X v\nDelay = 0.109526\ndcalc ends\npaths done\n");
        text
    }

    #[test]
    fn an_arrival_report_reads() {
        let found = parse(&output(), &pins(), true).unwrap();
        let tied = &found.pins[&Handling::Tied];
        assert_eq!(tied.len(), 4);
        assert_eq!(tied[2].0, "u1/X");
        assert!((tied[2].1.arrival - 77.6e-12).abs() < 1e-18 && tied[2].1.edge == Edge::Rise);
        assert!((found.pins[&Handling::Plain][3].1.arrival - 80.1e-12).abs() < 1e-18);
        let (rise, fall) = found.dcalc.unwrap();
        assert!((rise - 78.611e-12).abs() < 1e-18 && (fall - 109.526e-12).abs() < 1e-18);
    }

    #[test]
    fn a_missing_or_garbled_arrival_fails() {
        let good = output();
        for (bad, says) in [
            (good.replacen("arrival tied u1/X rise", "arrival tied u1/Y rise", 1), "not on the path"),
            (good.replacen("arrival plain u1/X fall none none\n", "", 1), "no plain arrival line for u1/X fall"),
            (good.replacen("arrival plain out rise 8.010000000e-2", "arrival plain out rise 8.0x", 1), "cannot read"),
            (good.replacen("arrival tied out fall none none", "arrival tied out fall 9e-2 2e-2", 1), "both edges of out"),
            (good.replacen("arrival plain in rise 0.000000000e0 5.000000000e-2", "arrival plain in rise none none", 1), "neither edge of in"),
            (good.replace("paths done\n", ""), "no end line"),
            (good.replace("dcalc ends\n", ""), "does not end"),
            (good.replacen("dcalc begins", "Warning: p.v line 3, module buf not found.\ndcalc begins", 1), "not the script's"),
            (good.replace("Delay = 0.109526\n", ""), "no delay of the fall"),
        ] {
            let error = format!("{:#}", parse(&bad, &pins(), true).unwrap_err());
            assert!(error.contains(says), "{says}: {error}");
        }
        assert!(parse(&good, &pins(), false).is_err());

        // no path at all, and a nopath line beside arrivals
        let none = "nopath plain\nnopath tied\ndcalc begins\nA ^ -> X ^\nDelay = 0.1\nA v -> X v\nDelay = 0.1\ndcalc ends\npaths done\n";
        assert!(format!("{:#}", parse(none, &pins(), true).unwrap_err()).contains(&format!("{NO_PATH} (plain)")));
        let both = good.replacen("paths done", "nopath tied\npaths done", 1);
        assert!(format!("{:#}", parse(&both, &pins(), true).unwrap_err()).contains("both a nopath line and arrivals for tied"));
    }

    #[test]
    fn an_sdf_iopath_reads() {
        let text = " (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__buf_8\")\n  (INSTANCE u4)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A X (0.078611::0.078611) (0.109526::0.109527))\n   )\n  )\n )\n (CELL\n  (INSTANCE u1)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A X (0.01::0.01) (0.02::0.02))\n";
        let (rise, fall) = sdf_iopath(text, "u4", "A", "X").unwrap();
        assert!((rise - 78.611e-12).abs() < 1e-18 && (fall - 109.527e-12).abs() < 1e-18);
        assert!(sdf_iopath(text, "u2", "A", "X").is_err());
        assert!(sdf_iopath(&text.replace("(0.02::0.02)", ""), "u1", "A", "X").is_err());
        assert!(sdf_iopath(&text.replace("0.109527", "0.1o9"), "u4", "A", "X").is_err());

        // a flop's clock arc
        let flop = " (CELL\n  (INSTANCE u1)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH (posedge CLK) Q (0.405::0.406) (0.394::0.395))\n";
        let (rise, fall) = sdf_iopath(flop, "u1", "CLK", "Q").unwrap();
        assert!((rise - 406e-12).abs() < 1e-18 && (fall - 395e-12).abs() < 1e-18);
        assert!(sdf_iopath(flop, "u1", "D", "Q").is_err());
    }
}
