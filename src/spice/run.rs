use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{Context, Result, bail};

use super::parse_measures;

/// measures by name, and the cost
#[derive(Debug, Clone)]
pub struct Outcome {
    pub values: BTreeMap<String, f64>,
    pub seconds: f64,
    pub log: PathBuf,
}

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
