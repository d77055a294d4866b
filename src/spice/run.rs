use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{Context, Result, bail};

use super::{Run, parse_measures};

/// measures and cost
#[derive(Debug, Clone)]
pub struct Outcome {
    pub values: BTreeMap<String, f64>,
    pub seconds: f64,
    pub log: PathBuf,
}

pub fn run(folder: &Path, stem: &str, text: &str, runs: &[Run]) -> Result<Outcome> {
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
    let place = format!("deck {}, log {}", deck.display(), log.display());
    if !output.status.success() {
        bail!("ngspice exited with {} ({place})", output.status);
    }

    // measures
    let expected: Vec<String> = runs.iter().flat_map(|run| run.expected.clone()).collect();
    let found = parse_measures(&all, &expected).with_context(|| place.clone())?;
    if !found.missing.is_empty() {
        let shown: Vec<String> = found.missing.iter().take(4).map(|name| explain(runs, &found.values, name)).collect();
        bail!("{} of {} measures missing ({place}):\n  {}", found.missing.len(), expected.len(), shown.join("\n  "));
    }
    Ok(Outcome { values: found.values, seconds, log })
}

/// why a measure is missing
pub fn explain(runs: &[Run], values: &BTreeMap<String, f64>, name: &str) -> String {
    let Some(run) = runs.iter().find(|run| run.expected.iter().any(|known| known.eq_ignore_ascii_case(name))) else {
        return format!("{name} was not printed");
    };
    let Some(end) = run.end.as_ref().filter(|end| !end.measure.eq_ignore_ascii_case(name)) else {
        return format!("{name} ({}) was not printed", run.name);
    };
    let window = end.window * 1e12;
    match values.get(&end.measure.to_lowercase()) {
        None => format!("{name} ({}) did not trigger, and the level of {} at the end of the {window:.1} ps window was not printed either", run.name, end.pin),
        Some(volts) if (volts - end.final_volts).abs() <= 0.1 * end.swing => {
            format!("{name} ({}) did not trigger, although {} ended the {window:.1} ps window at {volts:.3} V, near its final {:.3} V", run.name, end.pin, end.final_volts)
        }
        Some(volts) => format!(
            "{name} ({}) did not trigger because the {window:.1} ps window ended first, with {} at {volts:.3} V on its way to {:.3} V",
            run.name, end.pin, end.final_volts
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::End;

    fn falling_run() -> Run {
        Run {
            name: "t_1: A rise to Y fall".into(),
            sources: vec![],
            loads: vec![],
            print_step: String::new(),
            stop: String::new(),
            max_step: String::new(),
            measures: vec![],
            expected: vec!["t_d1".into(), "t_s1".into(), "t_e1".into()],
            end: Some(End { measure: "t_e1".into(), pin: "Y".into(), window: 512.3e-12, final_volts: 0.0, swing: 1.8 }),
        }
    }

    #[test]
    fn a_short_window_is_named() {
        let runs = [falling_run()];
        let values = BTreeMap::from([("t_e1".to_string(), 1.2)]);
        let text = explain(&runs, &values, "t_d1");
        assert!(text.contains("window ended first") && text.contains("512.3 ps") && text.contains("Y at 1.200 V"), "{text}");

        // an output that did arrive is no short window
        let values = BTreeMap::from([("t_e1".to_string(), 0.05)]);
        let text = explain(&runs, &values, "t_d1");
        assert!(text.contains("although Y ended") && !text.contains("ended first"), "{text}");

        assert!(explain(&runs, &BTreeMap::new(), "t_d1").contains("was not printed either"));
        assert!(explain(&runs, &BTreeMap::new(), "t_e1").contains("was not printed"));
        assert!(explain(&runs, &BTreeMap::new(), "z_d1").contains("z_d1 was not printed"));
    }
}
