use std::path::Path;

use anyhow::{Context, Result};
use serde::Serialize;

mod explain;
mod measure;
mod session;

pub use explain::explain;
pub use measure::{Measured, parse_measures};
pub use session::{Session, read_answer};

/// ngspice as the sessions will start it
pub fn ngspice_on_path() -> Result<std::path::PathBuf> {
    let path = std::env::var_os("PATH").unwrap_or_default();
    for folder in std::env::split_paths(&path) {
        let program = folder.join("ngspice");
        let runnable = std::fs::metadata(&program).is_ok_and(|found| found.is_file() && std::os::unix::fs::PermissionsExt::mode(&found.permissions()) & 0o111 != 0);
        if runnable {
            return Ok(program);
        }
    }
    anyhow::bail!("ngspice is not on PATH, and the build runs every cell in it")
}

#[derive(Debug, Clone, Serialize)]
pub struct Supply {
    pub name: String,
    pub volts: String,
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

/// one transient run
#[derive(Debug, Clone, Serialize)]
pub struct Run {
    pub name: String,
    pub sources: Vec<Source>,
    pub loads: Vec<Load>,
    pub print_step: String,
    pub stop: String,
    pub max_step: String,
    pub measures: Vec<String>,
    /// measures the caller reads
    #[serde(skip)]
    pub expected: Vec<String>,
    /// expected measures that may not trigger, such as a clock to Q that a violation never gives
    #[serde(skip)]
    pub optional: Vec<String>,
    /// where the judged input edge lies, from which an ECSM waveform is measured
    #[serde(skip)]
    pub origin: Option<Origin>,
    #[serde(skip)]
    pub end: Option<End>,
}

/// the judged input edge of a run
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Origin {
    /// its 50% point, in seconds
    pub half: f64,
    /// the start of its ramp, after any edge of the run's history
    pub start: f64,
}

/// level at the window's end
#[derive(Debug, Clone)]
pub struct End {
    pub measure: String,
    pub pin: String,
    pub window: f64,
    pub final_volts: f64,
    pub swing: f64,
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
    pub temperature: String,
    pub options: String,
    pub supplies: Vec<Supply>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// three-state outputs, each with a hold element
    pub holds: Vec<String>,
    pub ports: String,
    /// ngspice rebuilds the circuit before each run, so that no run's operating point starts
    /// from the solution of the run before it
    pub reset: bool,
    pub runs: Vec<Run>,
}

// Every deck number carries at most seven significant digits, with trailing zeros dropped,
// because ngspice reads 1.800000e0 as 1.8 - 2.2e-16 and that one-ulp supply moved a fa_1 delay
// by 0.09%.
pub fn number(value: f64) -> String {
    let rounded: f64 = format!("{value:.6e}").parse().expect("a formatted number reads back");
    format!("{rounded:e}")
}

/// pwl points as alter takes them
pub fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(time, volts)| format!("{} {}", number(*time), number(*volts))).collect::<Vec<_>>().join(" ")
}

/// a deck template filled from a Deck, or from a context that holds one and more
pub fn render(template: &Path, deck: &impl Serialize) -> Result<String> {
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

#[cfg(test)]
mod tests {
    use super::*;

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
            temperature: number(25.0),
            options: String::new(),
            supplies: vec![],
            inputs: vec![],
            outputs: vec![],
            holds: vec![],
            ports: String::new(),
            reset: false,
            runs: vec![],
        };
        assert!(render(&template, &deck).is_err());
        assert!(render(&folder.join("missing.sp"), &deck).is_err());
    }

    #[test]
    fn numbers_keep_seven_significant_digits() {
        assert_eq!(number(0.8 * 1.8), "1.44e0");
        assert_eq!(number(0.2 * 1.8), "3.6e-1");
        assert_eq!(number(1.8 / 2.0), "9e-1");
        assert_eq!(number(-2.5e-12), "-2.5e-12");
        assert_eq!(number(1.234567890e-11), "1.234568e-11");
        assert_eq!(number(9.9999996e-10), "1e-9");
        assert_eq!(pwl(&[(0.0, 0.0), (2e-11, 1.8)]), "0e0 0e0 2e-11 1.8e0");
    }
}
