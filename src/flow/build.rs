use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result};

use super::pool::pool;
use super::project::Project;
use super::record::{self, Outcome, Run};
use crate::grid::{self, Grid, GridEntry, GridFile, geometric, grid_of, read_grids, write_grids};
use crate::liberty::model::{Cell, Library};
use crate::procedure::{self, Record};

pub fn build(project: &Project, cells: &[String], corners: &[String], workers: usize) -> Result<Vec<Outcome>> {
    let grids = read_grids(&project.root.join("config/grids.toml"))?;
    project.prepare(cells, corners)?;
    let mut jobs = Vec::new();
    for corner in corners {
        for cell in cells {
            jobs.push((cell.clone(), corner.clone()));
        }
    }
    // cells with the largest extracted netlists first, so the pool drains evenly
    let mut size = BTreeMap::new();
    for cell in cells {
        let path = project.extracted(cell);
        let bytes = std::fs::metadata(&path).with_context(|| format!("cannot read {}", path.display()))?.len();
        size.insert(cell.clone(), bytes);
    }
    jobs.sort_by_key(|(cell, _)| std::cmp::Reverse(size[cell]));
    let results = pool(jobs, workers, |(cell, corner)| {
        let mut record = Record::default();
        let result = grid_of(&grids, cell)
            .and_then(|grid| project.setup(cell, corner, grid, "characterise"))
            .and_then(|setup| procedure::characterise(&setup, &mut record));
        match &result {
            Ok(_) => eprintln!("{cell} at {corner}: {} runs in {:.1} core-s", record.runs, record.core_seconds),
            Err(error) => eprintln!("{cell} at {corner}: FAILED, left out: {error:#}"),
        }
        (cell.clone(), corner.clone(), result, record)
    });

    let mut outcomes = Vec::new();
    let mut libraries: BTreeMap<String, Vec<Cell>> = corners.iter().map(|corner| (corner.clone(), Vec::new())).collect();
    for (cell, corner, result, record) in results {
        let error = match result {
            Ok(model) => {
                libraries.get_mut(&corner).unwrap().push(model);
                None
            }
            Err(error) => Some(format!("{error:#}")),
        };
        outcomes.push(Outcome { cell, corner, error, record });
    }
    for (corner, mut models) in libraries {
        models.sort_by(|a, b| a.name.cmp(&b.name));
        let path = project.build.join("lib").join(format!("dose_trace__{corner}.lib"));
        if models.is_empty() {
            let _ = std::fs::remove_file(&path);
            eprintln!("{corner}: no cell passed, so no Liberty file is written");
            continue;
        }
        let library = Library { corner: project.library_corner(&corner)?, cells: models };
        crate::liberty::write_library(&library, &path)?;
    }
    outcomes.sort_by(|a, b| (&a.corner, &a.cell).cmp(&(&b.corner, &b.cell)));
    crate::write_whole(&project.build.join("characterisation.json"), &serde_json::to_string_pretty(&outcomes)?)?;
    let run = Run {
        commit: record::commit(&project.root).ok(),
        workers,
        cores: std::thread::available_parallelism().map_or(1, |count| count.get()),
    };
    crate::write_whole(&project.build.join(record::RUN), &serde_json::to_string_pretty(&run)?)?;
    Ok(outcomes)
}

/// max_capacitance at tt, and the starting 7 by 7 grids
pub fn grid(project: &Project, cells: &[String], workers: usize, out: &Path) -> Result<()> {
    let baseline = "tt";
    project.prepare(cells, &[baseline.to_string()])?;
    let method = &project.cells.method;
    let results = pool(cells.to_vec(), workers, |cell| -> Result<(String, BTreeMap<String, f64>)> {
        let entry = project.cells.cell.get(cell).with_context(|| format!("{cell} is not in config/cells.toml"))?;
        let placeholder: BTreeMap<String, Grid> = entry.outputs.keys().map(|pin| (pin.clone(), Grid { slews: vec![], loads: vec![] })).collect();
        let setup = project.setup(cell, baseline, placeholder, "grid")?;
        let mut record = Record::default();
        Ok((cell.clone(), procedure::capacitance::max_capacitance(&setup, &mut record)?))
    });
    // the other cells keep their grids, refined points included
    let mut grids = if out.exists() { read_grids(out)? } else { GridFile::new() };
    for result in results {
        let (cell, limits) = result?;
        let pins = limits
            .into_iter()
            .map(|(pin, farads)| {
                let slews = geometric(method.slew_min_ns, method.slew_max_ns, method.slew_points);
                let loads = geometric(method.load_min_pf, farads * 1e12, method.load_points);
                (pin, GridEntry { slews_ns: slews.iter().map(|value| grid::round(*value)).collect(), loads_pf: loads.iter().map(|value| grid::round(*value)).collect() })
            })
            .collect();
        grids.insert(cell, pins);
    }
    write_grids(&grids, out)
}
