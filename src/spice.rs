use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use serde::Serialize;

#[derive(Debug, Clone, Serialize)]
pub struct Supply {
    pub name: String,
    pub volts: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Source {
    pub pin: String,
    pub points: String,
}

#[derive(Debug, Clone, Serialize)]
pub struct Load {
    pub pin: String,
    pub farads: String,
}

/// One transient run of a deck's control loop.
#[derive(Debug, Clone, Serialize)]
pub struct Run {
    pub name: String,
    pub sources: Vec<Source>,
    pub loads: Vec<Load>,
    pub print_step: String,
    pub stop: String,
    pub max_step: String,
    pub measures: Vec<String>,
    /// names of the measures whose values the caller needs
    #[serde(skip)]
    pub expected: Vec<String>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Deck {
    pub cell: String,
    pub corner: String,
    pub purpose: String,
    pub library: String,
    pub process: String,
    pub devices: String,
    pub netlist: String,
    pub temperature: f64,
    pub options: String,
    pub supplies: Vec<Supply>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub ports: String,
    pub runs: Vec<Run>,
}

pub fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// A piecewise-linear source as ngspice's alter takes it.
pub fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(time, volts)| format!("{time:.6e} {volts:.6e}")).collect::<Vec<_>>().join(" ")
}

pub fn render(template: &Path, deck: &Deck) -> Result<String> {
    let text = std::fs::read_to_string(template).with_context(|| format!("cannot read deck template {}", template.display()))?;
    let mut environment = minijinja::Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    environment.add_template("deck", &text).with_context(|| format!("deck template {}", template.display()))?;
    let rendered = environment
        .get_template("deck")?
        .render(minijinja::value::Serde(deck))
        .with_context(|| format!("deck template {}", template.display()))?;
    Ok(rendered)
}

/// What one ngspice process gave: every measure by name, and its cost.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub values: BTreeMap<String, f64>,
    pub seconds: f64,
    pub log: PathBuf,
}

const ERRORS: [&str; 9] = [
    "error",
    "timestep too small",
    "aborted",
    "could not find a valid modelname",
    "unable to open",
    "no such command",
    "singular matrix",
    "undefined parameter",
    "too few parameters",
];

/// Measure values printed as "name = number", keeping only the names asked for.
pub fn parse_measures(text: &str, expected: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for line in text.lines() {
        let lower = line.to_lowercase();
        if let Some(word) = ERRORS.iter().find(|word| lower.contains(*word)) {
            bail!("ngspice reported '{word}': {}", line.trim());
        }
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !expected.iter().any(|wanted| wanted.eq_ignore_ascii_case(name)) {
            continue;
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().with_context(|| format!("cannot read the value of {name}: {}", line.trim()))?;
        if !value.is_finite() {
            bail!("{name} is not a finite number: {}", line.trim());
        }
        values.insert(name.to_lowercase(), value);
    }
    let missing: Vec<&String> = expected.iter().filter(|name| !values.contains_key(&name.to_lowercase())).collect();
    if !missing.is_empty() {
        let shown: Vec<&str> = missing.iter().take(4).map(|name| name.as_str()).collect();
        bail!("{} measures did not trigger or were not printed, among them {}", missing.len(), shown.join(", "));
    }
    Ok(values)
}

/// Runs one deck in its own folder, single-threaded, and reads back every expected measure.
pub fn run(folder: &Path, stem: &str, text: &str, expected: &[String]) -> Result<Outcome> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")?;
    let deck = folder.join(format!("{stem}.sp"));
    let log = folder.join(format!("{stem}.out"));
    std::fs::write(&deck, text)?;
    let started = Instant::now();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("SPICE_USERINIT_DIR", folder)
        .output()
        .context("cannot start ngspice; it must be on PATH")?;
    let seconds = started.elapsed().as_secs_f64();
    let mut all = String::from_utf8_lossy(&output.stdout).into_owned();
    all.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log, &all)?;
    if !output.status.success() {
        bail!("ngspice exited with {} on {}", output.status, deck.display());
    }
    let values = parse_measures(&all, expected).with_context(|| format!("see {}", log.display()))?;
    Ok(Outcome { values, seconds, log })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn reads_measure_lines() {
        let text = "r1_d1                =  3.851486e-11 targ=  5.351486e-11 trig=  1.500000e-11\nr1_e1 = 1.799826e+00\nother = 4\n";
        let values = parse_measures(text, &names(&["r1_d1", "r1_e1"])).unwrap();
        assert_eq!(values["r1_d1"], 3.851486e-11);
        assert_eq!(values.len(), 2);
    }

    #[test]
    fn missing_failed_and_garbled_measures_fail() {
        assert!(parse_measures("r1_d1 = 1e-11\n", &names(&["r1_d1", "r1_d2"])).is_err());
        assert!(parse_measures("r1_d1 = 1e-11\nError: measure  r1_d2  :  out of interval\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("r1_d1 = 1.2.3e-11\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("r1_d1 = nan\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("doAnalyses: TRAN:  Timestep too small\n", &[]).is_err());
        assert!(parse_measures("", &names(&["r1_d1"])).is_err());
    }

    #[test]
    fn template_refuses_an_unknown_field() {
        let folder = std::env::temp_dir().join(format!("dose-trace-template-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let template = folder.join("bad.sp");
        std::fs::write(&template, "* {{ cell }} {{ nothing }}\n").unwrap();
        let deck = Deck {
            cell: "x".into(),
            corner: "tt".into(),
            purpose: "test".into(),
            library: String::new(),
            process: "tt".into(),
            devices: String::new(),
            netlist: String::new(),
            temperature: 25.0,
            options: String::new(),
            supplies: vec![],
            inputs: vec![],
            outputs: vec![],
            ports: String::new(),
            runs: vec![],
        };
        assert!(render(&template, &deck).is_err());
        assert!(render(&folder.join("missing.sp"), &deck).is_err());
    }
}
