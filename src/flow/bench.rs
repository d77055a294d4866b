use std::collections::BTreeMap;

use anyhow::Result;

use super::project::Project;
use super::report::judged_build;

/// core-seconds shared by two workers
pub fn two_core_minutes(core_seconds: f64) -> f64 {
    core_seconds / 2.0 / 60.0
}

pub fn bench(project: &Project) -> Result<()> {
    let (record, _) = judged_build(project)?;
    let mut totals: BTreeMap<String, (f64, usize)> = BTreeMap::new();
    println!("{:<28} {:<8} {:>6} {:>10} {:>10}", "cell", "corner", "runs", "processes", "core-s");
    for job in &record.jobs {
        let cost = &job.record;
        println!("{:<28} {:<8} {:>6} {:>10} {:>10.1}", job.cell, job.corner, cost.runs, cost.processes, cost.core_seconds);
        let total = totals.entry(job.corner.clone()).or_default();
        total.0 += cost.core_seconds;
        total.1 += cost.runs;
    }
    let all: f64 = totals.values().map(|(seconds, _)| seconds).sum();
    println!(
        "total {all:.1} core-s with {} workers on {} cores, commit {}",
        record.workers,
        record.cores,
        record.commit.as_deref().unwrap_or("unknown (no git checkout)")
    );
    println!("about {:.1} minutes of ngspice on two cores", two_core_minutes(all));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn two_cores_halve_the_core_seconds() {
        assert_eq!(two_core_minutes(1800.0), 15.0);
        assert_eq!(two_core_minutes(0.0), 0.0);
    }
}
