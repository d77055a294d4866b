use std::collections::BTreeMap;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use anyhow::{Context, Result, bail, ensure};

use super::pending::{PENDING, Pending};
use super::lock::Lock;
use super::pool::{longest_first, pool};
use super::project::{Project, library_file};
use super::record::{self, BuildRecord, Job, Status};
use crate::grid::{self, Grid, GridEntry, GridFile, geometric, grid_of, read_grids, write_grids};
use crate::liberty::model::{Cell, Library};
use crate::procedure::{self, Record};

/// an arc named on the command line as CELL/INPUT/OUTPUT
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcName {
    pub cell: String,
    pub input: String,
    pub output: String,
}

impl std::str::FromStr for ArcName {
    type Err = String;

    fn from_str(text: &str) -> Result<ArcName, String> {
        let parts: Vec<&str> = text.split('/').collect();
        match parts[..] {
            [cell, input, output] if !cell.is_empty() && !input.is_empty() && !output.is_empty() => Ok(ArcName { cell: cell.into(), input: input.into(), output: output.into() }),
            _ => Err(format!("\"{text}\" is no arc: give CELL/INPUT/OUTPUT, as sky130_fd_sc_hd__fa_1/CIN/COUT")),
        }
    }
}

impl std::fmt::Display for ArcName {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "{}/{}/{}", self.cell, self.input, self.output)
    }
}

/// Every named arc against the cell file and against the full build's library at each corner,
/// which must hold the cell with groups of that arc for the new ones to replace.
fn check_arcs(project: &Project, arcs: &[ArcName], base: &BTreeMap<String, Vec<Cell>>) -> Result<()> {
    for arc in arcs {
        let entry = project.cells.cell.get(&arc.cell).with_context(|| format!("{} is not in config/cells.toml", arc.cell))?;
        if entry.ff.is_some() || !entry.three_state.is_empty() {
            bail!("--arc {arc}: {} is a flop or has a three-state output, and only a combinational cell's arcs are built alone; use --cell", arc.cell);
        }
        let Some(function) = entry.outputs.get(&arc.output) else {
            let outputs: Vec<&str> = entry.outputs.keys().map(String::as_str).collect();
            bail!("--arc {arc}: {} has no output {}; its outputs are {}", arc.cell, arc.output, outputs.join(", "));
        };
        let pins = crate::cell::Expression::parse(function)?.pins();
        if !pins.contains(&arc.input) {
            bail!("--arc {arc}: {} has no arc from {} to {}, whose function \"{function}\" names {}", arc.cell, arc.input, arc.output, pins.join(", "));
        }
        for (corner, cells) in base {
            let path = library_file(&project.build, corner);
            let cell = cells.iter().find(|cell| cell.name == arc.cell).with_context(|| format!("--arc {arc}: the full build's library {} holds no {}", path.display(), arc.cell))?;
            let holds = cell.outputs.iter().any(|pin| pin.name == arc.output && pin.timing.iter().any(|group| group.related_pin == arc.input));
            if !holds {
                bail!("--arc {arc}: the full build's library {} has no timing group from {} on {} pin {}", path.display(), arc.input, arc.cell, arc.output);
            }
        }
    }
    Ok(())
}

/// A build of every given cell at every given corner. With arcs, the cells are those the arcs
/// name, and each job runs only their timing tables, which replace the arcs' groups in the full
/// build's cell.
pub fn build(project: &Project, cells: &[String], corners: &[String], workers: usize, restricted: bool, arcs: &[ArcName]) -> Result<BuildRecord> {
    ensure!(arcs.is_empty() || restricted, "a build of single arcs is always a restricted one");
    let _lock = Lock::take(&project.build)?;
    let pending = Pending::read(&project.root.join(PENDING))?;
    let grids = read_grids(&project.root.join("config/grids.toml"))?;

    // inputs and tools, every one checked before anything is removed
    crate::spice::ngspice_on_path()?;
    let inputs = project.inputs(cells, corners)?;
    for cell in cells {
        grid_of(&grids, cell)?;
    }
    for corner in corners {
        project.library_corner(corner)?;
    }
    let mut base: BTreeMap<String, Vec<Cell>> = BTreeMap::new();
    if restricted {
        for corner in corners {
            let full = library_file(&project.build, corner);
            if full.is_file() {
                let read = crate::liberty::read_library_cells(&full);
                let read = if arcs.is_empty() { read } else { read.context("a build of single arcs needs the full build's library") };
                base.insert(corner.clone(), read?);
            } else if arcs.is_empty() {
                eprintln!("{corner}: no full build's library, so the restricted one holds only the cells run here");
            } else {
                bail!("{corner}: the full build's library {} is missing, and a build of single arcs needs it, because the rest of each cell comes from there", full.display());
            }
        }
    }
    check_arcs(project, arcs, &base)?;
    let costs = expected_costs(project, cells, corners)?;

    // a build stopped halfway must leave no library of an earlier one beside its new netlists
    for corner in &project.corner_names(&[])? {
        remove(&project.library(corner))?;
    }
    remove(&project.out.join(record::RECORD))?;
    remove_folder(&project.out.join("lib").join("sample"))?;
    inputs.write()?;

    // jobs, longest first; a flop's dose corners start their constraint searches from its
    // baseline's bounds, so each waits for that job
    let mut jobs = Vec::new();
    for corner in corners {
        for cell in cells {
            jobs.push((cell.clone(), corner.clone()));
        }
    }
    let baseline = procedure::flip_flop::BASELINE;
    let is_flop = |cell: &str| project.cells.cell.get(cell).is_some_and(|entry| entry.ff.is_some());
    let after: Vec<Option<usize>> = jobs
        .iter()
        .map(|(cell, corner)| if is_flop(cell) && corner != baseline { jobs.iter().position(|(other, at)| other == cell && at == baseline) } else { None })
        .collect();
    let expected: Vec<f64> = jobs.iter().map(|job| costs[job]).collect();
    let order = longest_first(&expected, &after, workers);
    let jobs: Vec<(String, String)> = order.into_iter().map(|at| jobs[at].clone()).collect();
    let seeded: Vec<String> = cells.iter().filter(|cell| is_flop(cell) && corners.iter().any(|corner| corner == baseline)).cloned().collect();
    let board = procedure::flip_flop::Board::expecting(&seeded);

    // the code that runs is the tree's at the start
    let commit = record::commit(&project.root).ok();
    let count = jobs.len();
    let started = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let clock = Instant::now();
    let results = pool(jobs, workers, |(cell, corner)| {
        let number = started.fetch_add(1, Ordering::SeqCst) + 1;
        eprintln!("{cell} at {corner}: job {number} of {count} starts at {:.0} s", clock.elapsed().as_secs_f64());
        let mut record = Record::default();
        let result = grid_of(&grids, cell).and_then(|grid| project.setup(cell, corner, grid, "characterise")).and_then(|mut setup| {
            setup.board = Some(&board);
            setup.clear_folder()?;
            if arcs.is_empty() {
                return procedure::characterise(&setup, &mut record);
            }
            let named: Vec<(String, String)> = arcs.iter().filter(|arc| &arc.cell == cell).map(|arc| (arc.input.clone(), arc.output.clone())).collect();
            let found = procedure::characterise_arcs(&setup, &named, &mut record)?;
            let mut model = base[corner].iter().find(|model| &model.name == cell).cloned().with_context(|| format!("the full build's library at {corner} holds no {cell}"))?;
            for arc in found {
                model.replace_arc(&arc.input, &arc.output, arc.timing)?;
            }
            Ok(model)
        });
        let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
        let outcome = if result.is_ok() { "" } else { " and failed" };
        eprintln!(
            "{cell} at {corner}: {} runs in {:.1} core-s{outcome}; {finished} of {count} done at {:.0} s",
            record.runs,
            record.core_seconds,
            clock.elapsed().as_secs_f64()
        );
        (cell.clone(), corner.clone(), result, record)
    });

    // outcomes
    let mut libraries: BTreeMap<String, Vec<Cell>> = corners.iter().map(|corner| (corner.clone(), base.remove(corner).unwrap_or_default())).collect();
    let mut record = BuildRecord {
        id: record::build_id(),
        commit,
        workers,
        cores: std::thread::available_parallelism().map_or(1, |count| count.get()),
        restricted,
        arcs: arcs.iter().map(ArcName::to_string).collect(),
        cells: cells.to_vec(),
        corners: corners.to_vec(),
        jobs: Vec::new(),
    };
    let mut failures = Vec::new();
    for (cell, corner, result, cost) in results {
        let models = libraries.get_mut(&corner).expect("every corner has a library");
        models.retain(|model| model.name != cell);
        let (status, error, listed) = match result {
            Ok(model) => {
                models.push(model);
                (Status::Passed, None, None)
            }
            Err(error) => {
                let error = format!("{error:#}");
                match pending.left_out(&cell, &corner) {
                    Some(row) => {
                        eprintln!("{cell} at {corner}: left out, as {PENDING} line {} lists it ({}): {error}", row.line, row.key());
                        (Status::LeftOut, Some(error), Some(format!("{} {}", row.key(), row.reason)))
                    }
                    None => {
                        eprintln!("{cell} at {corner}: FAILED: {error}");
                        failures.push(format!("{cell} at {corner}"));
                        (Status::Failed, Some(error), None)
                    }
                }
            }
        };
        record.jobs.push(Job { cell, corner, status, error, pending: listed, record: cost });
    }
    record.jobs.sort_by(|a, b| (&a.corner, &a.cell).cmp(&(&b.corner, &b.cell)));

    // libraries, rendered before anything is written
    let mut texts = Vec::new();
    let mut samples = Vec::new();
    for (corner, mut models) in libraries {
        if models.is_empty() {
            match pending.corner_left_out(&corner) {
                Some(row) => eprintln!("{corner}: no cell passed, and {PENDING} line {} lists the corner as left out", row.line),
                None => failures.push(format!("{corner}: no cell passed, so the corner has no Liberty file")),
            }
            continue;
        }
        models.sort_by(|a, b| a.name.cmp(&b.name));
        if project.cells.sample.corners.contains(&corner) {
            for cell in models.iter().filter(|model| project.cells.sample.cells.contains(&model.name)) {
                let one = project.library_corner(&corner).map(|header| Library { corner: header, cells: vec![cell.clone()] });
                match one.and_then(|library| crate::liberty::render(&library)) {
                    Ok(text) => samples.push((sample_file(&cell.name, &corner), format!("{SAMPLE_NOTE}{text}"))),
                    Err(error) => failures.push(format!("{corner}: the sample of {}: {error:#}", cell.name)),
                }
            }
        }
        let library = project.library_corner(&corner).map(|header| Library { corner: header, cells: models });
        match library.and_then(|library| crate::liberty::render(&library)) {
            Ok(text) => texts.push((corner, text)),
            Err(error) => {
                eprintln!("{corner}: FAILED: cannot write its Liberty file: {error:#}");
                failures.push(format!("{corner}: the Liberty file"));
            }
        }
    }
    if !failures.is_empty() {
        for job in record.jobs.iter_mut().filter(|job| job.status == Status::Passed && !texts.iter().any(|(corner, _)| corner == &job.corner)) {
            job.status = Status::Failed;
            job.error = Some("its corner's Liberty file was not written".into());
        }
    }
    record.write(&project.out)?;
    if !failures.is_empty() {
        bail!("the build failed, and no Liberty file was written: {}", failures.join("; "));
    }
    for (corner, text) in texts {
        crate::write_whole(&project.library(&corner), &text)?;
    }
    let folder = project.out.join("lib").join("sample");
    for (name, text) in samples {
        crate::write_whole(&folder.join(name), &text)?;
    }
    summary(&record);
    Ok(record)
}

/// The build's split arcs and the agreement of every written waveform with its own tables, for
/// the log.
fn summary(record: &BuildRecord) {
    let passed: Vec<&Job> = record.jobs.iter().filter(|job| job.status == Status::Passed).collect();
    let points: usize = passed.iter().map(|job| job.record.waveform_points).sum();
    let worst = passed.iter().filter_map(|job| job.record.waveform_worst.as_ref().map(|(share, place)| (*share, format!("{place} at {}", job.corner)))).fold(None, |kept: Option<(f64, String)>, found| match kept {
        Some(kept) if kept.0 >= found.0 => Some(kept),
        _ => Some(found),
    });
    match worst {
        Some((share, place)) => eprintln!("waveforms: {points} points of the written groups hold their delay and transition tables; the farthest is {share:.3} of the bound of 0.5% or 0.1 ps, {place}"),
        None => eprintln!("waveforms: no written group carries waveforms"),
    }
    for job in &passed {
        for arc in job.record.side_states.iter().filter(|arc| arc.split) {
            if let Some(state) = arc.farthest() {
                eprintln!("{} at {}: {} is split into {} states; the farthest, {}, is {:.2} of the arc bound ({}: {:.1} ps against {:.1} ps)", job.cell, job.corner, arc.arc, arc.states.len(), state.when, state.share, state.figure, state.state_ps, state.unconditional_ps);
            }
        }
    }
}

/// Core-seconds of each job in the last full build's record. A job it lacks is given its cell's
/// extracted netlist size at that build's core-seconds per byte, or the size alone where there is
/// no record.
fn expected_costs(project: &Project, cells: &[String], corners: &[String]) -> Result<BTreeMap<(String, String), f64>> {
    let mut size = BTreeMap::new();
    for cell in cells {
        let path = project.extracted(cell);
        let bytes = std::fs::metadata(&path).with_context(|| format!("cannot read {}", path.display()))?.len();
        size.insert(cell.clone(), bytes as f64);
    }
    let last = match BuildRecord::read(&project.build) {
        Ok(last) if !last.restricted => last.jobs.into_iter().filter(|job| job.status == Status::Passed && job.record.core_seconds > 0.0).map(|job| ((job.cell, job.corner), job.record.core_seconds)).collect(),
        Ok(_) => BTreeMap::new(),
        Err(error) => {
            if project.build.join(record::RECORD).exists() {
                eprintln!("jobs are ordered by netlist size, because the last build's record cannot be read: {error:#}");
            }
            BTreeMap::new()
        }
    };
    Ok(costs_from(&size, &last, cells, corners))
}

pub fn costs_from(size: &BTreeMap<String, f64>, last: &BTreeMap<(String, String), f64>, cells: &[String], corners: &[String]) -> BTreeMap<(String, String), f64> {
    let known: Vec<(f64, f64)> = last.iter().filter_map(|((cell, _), seconds)| size.get(cell).map(|bytes| (*seconds, *bytes))).collect();
    let per_byte = if known.is_empty() { 1.0 } else { known.iter().map(|(seconds, _)| seconds).sum::<f64>() / known.iter().map(|(_, bytes)| bytes).sum::<f64>() };
    let mut costs = BTreeMap::new();
    for corner in corners {
        for cell in cells {
            let key = (cell.clone(), corner.clone());
            let cost = last.get(&key).copied().unwrap_or(size[cell] * per_byte);
            costs.insert(key, cost);
        }
    }
    costs
}

const SAMPLE_NOTE: &str = "/* written by `dose-trace build`: one cell of the full build's library, committed in lib/ as a sample that signoff's rebuilt check compares with each new build; do not edit */\n";

/// a sample's file name, the same in lib/ and in the build
pub fn sample_file(cell: &str, corner: &str) -> String {
    format!("{cell}__{corner}.lib")
}

fn remove_folder(path: &Path) -> Result<()> {
    match std::fs::remove_dir_all(path) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(error).with_context(|| format!("cannot remove {}", path.display())),
    }
}

fn remove(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(error).with_context(|| format!("cannot remove {}", path.display())),
    }
}

const FIRST_LOAD_MARGIN: f64 = 1.1;

/// starting grids
pub fn grid(project: &Project, cells: &[String], workers: usize, out: &Path) -> Result<()> {
    let baseline = "tt";
    project.prepare(cells, &[baseline.to_string()])?;
    let method = &project.cells.method;
    let results = pool(cells.to_vec(), workers, |cell| -> Result<(String, BTreeMap<String, (f64, f64)>)> {
        let entry = project.cells.cell.get(cell).with_context(|| format!("{cell} is not in config/cells.toml"))?;
        let placeholder: BTreeMap<String, Grid> = entry.outputs.keys().map(|pin| (pin.clone(), Grid { slews: vec![], loads: vec![] })).collect();
        let setup = project.setup(cell, baseline, placeholder, "grid")?;
        setup.clear_folder()?;
        let mut record = Record::default();
        let limits = procedure::max_capacitance(&setup, &mut record).with_context(|| format!("{cell} at {baseline}"))?;
        // index_2 of a three-state output includes its driver-off capacitance, which the dose
        // corners can raise, so its first load lies 10% above the value at tt
        let pins = limits
            .into_iter()
            .map(|(pin, farads)| {
                let own = record.driver_off_capacitance_pf.get(&pin).map_or(0.0, |pair| pair[0].max(pair[1]));
                (pin, (FIRST_LOAD_MARGIN * own + method.load_min_pf, farads * 1e12))
            })
            .collect();
        Ok((cell.clone(), pins))
    });
    // other cells keep theirs
    let mut grids = if out.exists() { read_grids(out)? } else { GridFile::new() };
    for result in results {
        let (cell, limits) = result?;
        let pins = limits
            .into_iter()
            .map(|(pin, (first, last))| {
                let slews = geometric(method.slew_min_ns, method.slew_max_ns, method.slew_points);
                let loads = geometric(first, last, method.load_points);
                (pin, GridEntry { slews_ns: slews.iter().map(|value| grid::round(*value)).collect(), loads_pf: loads.iter().map(|value| grid::round(*value)).collect() })
            })
            .collect();
        grids.insert(cell, pins);
    }
    let names: Vec<&str> = cells.iter().map(|cell| cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)).collect();
    write_grids(&grids, out, &format!("`dose-trace grid`, which gave starting grids to {}; no refine judged them yet.", names.join(", ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn arcs_read_as_cell_input_and_output() {
        let arc: ArcName = "sky130_fd_sc_hd__fa_1/CIN/COUT".parse().unwrap();
        assert_eq!((arc.cell.as_str(), arc.input.as_str(), arc.output.as_str()), ("sky130_fd_sc_hd__fa_1", "CIN", "COUT"));
        assert_eq!(arc.to_string(), "sky130_fd_sc_hd__fa_1/CIN/COUT");
        for garbled in ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_1/CIN", "sky130_fd_sc_hd__fa_1/CIN/COUT/SUM", "/CIN/COUT", "sky130_fd_sc_hd__fa_1//COUT", "sky130_fd_sc_hd__fa_1/CIN/", "//", ""] {
            let error = garbled.parse::<ArcName>().unwrap_err();
            assert!(error.contains("give CELL/INPUT/OUTPUT"), "{garbled}: {error}");
        }
    }

    #[test]
    fn costs_come_from_the_last_record_or_the_netlist_size() {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let (cells, corners) = (names(&["big", "new", "small"]), names(&["tt", "tt_tid3"]));
        let size: BTreeMap<String, f64> = [("big", 4000.0), ("new", 2000.0), ("small", 1000.0)].map(|(cell, bytes)| (cell.to_string(), bytes)).into();
        let key = |cell: &str, corner: &str| (cell.to_string(), corner.to_string());
        let last: BTreeMap<(String, String), f64> = [(key("big", "tt"), 300.0), (key("small", "tt"), 10.0), (key("small", "tt_tid3"), 30.0)].into();

        let costs = costs_from(&size, &last, &cells, &corners);
        assert_eq!(costs.len(), 6);
        assert_eq!(costs[&key("big", "tt")], 300.0);
        assert_eq!(costs[&key("small", "tt_tid3")], 30.0);
        // 340 core-s over 6000 bytes of recorded netlists
        let per_byte = 340.0 / 6000.0;
        assert!((costs[&key("big", "tt_tid3")] - 4000.0 * per_byte).abs() < 1e-9);
        assert!((costs[&key("new", "tt")] - 2000.0 * per_byte).abs() < 1e-9);

        let bare = costs_from(&size, &BTreeMap::new(), &cells, &corners);
        assert_eq!(bare[&key("new", "tt_tid3")], 2000.0);
    }
}
