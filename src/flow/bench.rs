use std::collections::BTreeMap;

use anyhow::{Context, Result};
use serde_json::Value;

use super::project::Project;
use super::record::read_run;

pub fn bench(project: &Project) -> Result<()> {
    let record: Value = serde_json::from_str(&std::fs::read_to_string(project.build.join("characterisation.json")).context("no build record; run the build first")?)?;
    let mut totals: BTreeMap<String, (f64, u64)> = BTreeMap::new();
    println!("{:<28} {:<8} {:>6} {:>10} {:>10}", "cell", "corner", "runs", "processes", "core-s");
    for outcome in record.as_array().context("the build record is no list")? {
        let cell = outcome.get("cell").and_then(Value::as_str).unwrap_or("?");
        let corner = outcome.get("corner").and_then(Value::as_str).unwrap_or("?");
        let runs = outcome.pointer("/record/runs").and_then(Value::as_u64).unwrap_or(0);
        let processes = outcome.pointer("/record/processes").and_then(Value::as_u64).unwrap_or(0);
        let seconds = outcome.pointer("/record/core_seconds").and_then(Value::as_f64).unwrap_or(0.0);
        println!("{cell:<28} {corner:<8} {runs:>6} {processes:>10} {seconds:>10.1}");
        let total = totals.entry(corner.to_string()).or_default();
        total.0 += seconds;
        total.1 += runs;
    }
    let all: f64 = totals.values().map(|(seconds, _)| seconds).sum();
    let run = read_run(&project.build)?;
    println!(
        "total {all:.1} core-s with {} workers on {} cores, commit {}",
        run.workers,
        run.cores,
        run.commit.as_deref().unwrap_or("unknown (no git checkout)")
    );
    Ok(())
}
