use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::cells::{CellsFile, lef_area};
use crate::characterise::{self, Grid, Record, Setup};
use crate::devices;
use crate::dose::DoseFile;
use crate::model::{Cell, Corner, Library};
use crate::netlist::{Form, Netlist};

pub const CONFIG: &str = "signoff/dose-trace.toml";
pub const LIMITS: &str = "signoff/dose-trace.limits.toml";

#[derive(Debug, Clone, Deserialize)]
pub struct CornerEntry {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Deserialize)]
struct LimitsFile {
    corner: Vec<CornerEntry>,
}

/// The corners' names and conditions, as the locked limits file fixes them.
pub fn corners(root: &Path) -> Result<Vec<CornerEntry>> {
    let path = root.join(LIMITS);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let value: toml::Value = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
    let limits: LimitsFile = value.try_into().with_context(|| format!("{} has no readable [[corner]] list", path.display()))?;
    Ok(limits.corner)
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct GridEntry {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
}

pub type GridFile = BTreeMap<String, BTreeMap<String, GridEntry>>;

pub fn read_grids(path: &Path) -> Result<GridFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read grid file {}", path.display()))?;
    let grids: GridFile = toml::from_str(&text).with_context(|| format!("grid file {}", path.display()))?;
    for (cell, pins) in &grids {
        for (pin, grid) in pins {
            for (axis, values) in [("slews_ns", &grid.slews_ns), ("loads_pf", &grid.loads_pf)] {
                if values.len() < 2 || values.iter().any(|value| !(value.is_finite() && *value > 0.0)) || values.windows(2).any(|pair| pair[1] <= pair[0]) {
                    bail!("grid file {}: {cell} pin {pin} {axis} must hold two or more rising positive values", path.display());
                }
            }
        }
    }
    Ok(grids)
}

pub fn grid_of(grids: &GridFile, cell: &str) -> Result<BTreeMap<String, Grid>> {
    let pins = grids.get(cell).with_context(|| format!("config/grids.toml has no grid for {cell}; run dose-trace grid"))?;
    Ok(pins
        .iter()
        .map(|(pin, entry)| {
            (pin.clone(), Grid { slews: entry.slews_ns.iter().map(|ns| ns * 1e-9).collect(), loads: entry.loads_pf.iter().map(|pf| pf * 1e-12).collect() })
        })
        .collect())
}

/// Paths and inputs shared by every job of a build.
pub struct Project {
    pub root: PathBuf,
    pub build: PathBuf,
    pub dose: DoseFile,
    pub cells: CellsFile,
    pub corners: Vec<CornerEntry>,
}

impl Project {
    pub fn open(root: &Path, dose: &Path, cells: &Path) -> Result<Self> {
        Ok(Project {
            root: root.to_path_buf(),
            build: root.join("build"),
            dose: DoseFile::read(&root.join(dose))?,
            cells: CellsFile::read(&root.join(cells))?,
            corners: corners(root)?,
        })
    }

    pub fn extracted(&self, cell: &str) -> PathBuf {
        self.build.join("extracted").join(format!("{cell}.spice"))
    }

    pub fn netlist(&self, corner: &str, cell: &str) -> PathBuf {
        self.build.join("netlists").join(corner).join(format!("{cell}.sp"))
    }

    pub fn devices(&self, process: &str) -> PathBuf {
        self.build.join("models").join(process).join("devices.spice")
    }

    pub fn corner(&self, name: &str) -> Result<&CornerEntry> {
        self.corners.iter().find(|corner| corner.name == name).with_context(|| format!("corner {name} is not in {LIMITS}"))
    }

    /// Magic's C-only extraction of every cell, through signoff's extract command.
    pub fn extract(&self, cells: &[String]) -> Result<()> {
        let missing: Vec<&String> = cells.iter().filter(|cell| !self.extracted(cell).is_file()).collect();
        if missing.is_empty() {
            return Ok(());
        }
        let status = Command::new("signoff")
            .arg("extract")
            .arg(CONFIG)
            .args(missing.iter().map(|cell| cell.as_str()))
            .arg("--out")
            .arg(self.build.join("extract-log"))
            .current_dir(&self.root)
            .status()
            .context("cannot start signoff extract; signoff must be on PATH")?;
        if !status.success() {
            bail!("signoff extract failed with {status}");
        }
        for cell in missing {
            if !self.extracted(cell).is_file() {
                bail!("signoff extract wrote no {}", self.extracted(cell).display());
            }
        }
        Ok(())
    }

    /// Device model copies and the modified netlists of every cell at every corner.
    pub fn prepare(&self, cells: &[String], corners: &[String]) -> Result<()> {
        self.extract(cells)?;
        let mut by_process: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for corner in corners {
            let entry = self.corner(corner)?;
            for cell in cells {
                let netlist = Netlist::read(&self.extracted(cell))?;
                by_process.entry(entry.process.clone()).or_default().extend(netlist.device_types()?);
                let text = netlist.modify(&self.dose, corner, Form::Numeric).with_context(|| format!("{cell} at {corner}"))?;
                let header = format!("* {cell} at {corner}, written by dose-trace from build/extracted/{cell}.spice\n");
                crate::write_whole(&self.netlist(corner, cell), &(header + &text))?;
            }
        }
        for (process, mut types) in by_process {
            types.sort();
            types.dedup();
            for name in &types {
                self.check_sidewall_bins(&process, name)?;
            }
            devices::write_models(&process, &types, &self.devices(&process))?;
        }
        Ok(())
    }

    fn check_sidewall_bins(&self, process: &str, name: &str) -> Result<()> {
        let Some(sidewall) = &self.dose.device(name)?.sidewall else { return Ok(()) };
        let files = devices::section_files(&devices::model_library()?, process)?;
        let text = devices::find_subcircuit(&files, &format!("{}{name}", crate::netlist::KIT_PREFIX))?;
        if !devices::in_bins(&devices::bins(&text), sidewall.width_um, 0.15) {
            bail!("sidewall width {} um of {name} lies outside the kit's model bins", sidewall.width_um);
        }
        Ok(())
    }

    pub fn setup<'a>(&'a self, cell: &str, corner: &str, grids: BTreeMap<String, Grid>, purpose: &str) -> Result<Setup<'a>> {
        let entry = self.corner(corner)?;
        let lef = Path::new(&std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        Ok(Setup {
            method: &self.cells.method,
            name: cell.to_string(),
            entry: self.cells.cell.get(cell).with_context(|| format!("{cell} is not in config/cells.toml"))?,
            corner: corner.to_string(),
            process: entry.process.clone(),
            vdd: entry.vdd,
            temperature: entry.temp,
            library: devices::model_library()?,
            devices: self.devices(&entry.process),
            netlist: self.netlist(corner, cell),
            template: self.root.join("decks/cell.sp"),
            folder: self.build.join("runs").join(purpose).join(corner).join(cell),
            area: lef_area(&lef, cell)?,
            grids,
        })
    }

    pub fn library_corner(&self, corner: &str) -> Result<Corner> {
        let entry = self.corner(corner)?;
        let mut densities = BTreeMap::new();
        for name in self.dose.device.keys() {
            let found = self.dose.densities(corner, name)?;
            densities.insert(name.clone(), (found.dn_ot, found.dn_it, found.dn_sw));
        }
        Ok(Corner { name: corner.into(), process: entry.process.clone(), vdd: entry.vdd, temperature: entry.temp, densities })
    }
}

/// Runs jobs on a fixed pool of workers, each job in its own run folder.
pub fn pool<J: Send, R: Send>(jobs: Vec<J>, workers: usize, work: impl Fn(&J) -> R + Sync) -> Vec<R> {
    let count = jobs.len();
    let queue = Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>());
    let results = Mutex::new((0..count).map(|_| None).collect::<Vec<Option<R>>>());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(count.max(1)) {
            scope.spawn(|| {
                loop {
                    let Some((at, job)) = queue.lock().unwrap().pop() else { break };
                    let result = work(&job);
                    results.lock().unwrap()[at] = Some(result);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect()
}

#[derive(Debug, Clone, Serialize)]
pub struct Outcome {
    pub cell: String,
    pub corner: String,
    pub error: Option<String>,
    pub record: Record,
}

/// Characterises every cell at every corner and writes one Liberty file per corner.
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
            .and_then(|setup| characterise::characterise(&setup, &mut record));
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
    let run = crate::report::Run {
        commit: crate::report::commit(&project.root).ok(),
        workers,
        cores: std::thread::available_parallelism().map_or(1, |count| count.get()),
    };
    crate::write_whole(&project.build.join(crate::report::RUN), &serde_json::to_string_pretty(&run)?)?;
    Ok(outcomes)
}

/// Measures max_capacitance at the zero-dose corner and writes the starting 7 by 7 grids.
pub fn grid(project: &Project, cells: &[String], workers: usize, out: &Path) -> Result<()> {
    let baseline = "tt";
    project.prepare(cells, &[baseline.to_string()])?;
    let method = &project.cells.method;
    let results = pool(cells.to_vec(), workers, |cell| -> Result<(String, BTreeMap<String, f64>)> {
        let entry = project.cells.cell.get(cell).with_context(|| format!("{cell} is not in config/cells.toml"))?;
        let placeholder: BTreeMap<String, Grid> = entry.outputs.keys().map(|pin| (pin.clone(), Grid { slews: vec![], loads: vec![] })).collect();
        let setup = project.setup(cell, baseline, placeholder, "grid")?;
        let mut record = Record::default();
        Ok((cell.clone(), characterise::max_capacitance(&setup, &mut record)?))
    });
    // the other cells keep their grids, refined points included
    let mut grids = if out.exists() { read_grids(out)? } else { GridFile::new() };
    for result in results {
        let (cell, limits) = result?;
        let pins = limits
            .into_iter()
            .map(|(pin, farads)| {
                let slews = characterise::geometric(method.slew_min_ns, method.slew_max_ns, method.slew_points);
                let loads = characterise::geometric(method.load_min_pf, farads * 1e12, method.load_points);
                (pin, GridEntry { slews_ns: slews.iter().map(|value| round(*value)).collect(), loads_pf: loads.iter().map(|value| round(*value)).collect() })
            })
            .collect();
        grids.insert(cell, pins);
    }
    crate::refine::write(&grids, out)
}

fn round(value: f64) -> f64 {
    format!("{value:.6e}").parse().unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pool_keeps_job_order() {
        let squares = pool((0..20).collect(), 3, |value: &i32| value * value);
        assert_eq!(squares, (0..20).map(|value| value * value).collect::<Vec<_>>());
    }

    #[test]
    fn garbled_grid_file_fails() {
        let folder = std::env::temp_dir().join(format!("dose-trace-grids-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("grids.toml");
        std::fs::write(&path, "[cell.Y]\nslews_ns = [0.01, 0.005]\nloads_pf = [0.001, 0.002]\n").unwrap();
        assert!(format!("{:#}", read_grids(&path).unwrap_err()).contains("rising"));
        std::fs::write(&path, "[cell.Y]\nslews_ns = [0.01, 0.02\n").unwrap();
        assert!(read_grids(&path).is_err());
        std::fs::write(&path, "[cell.Y]\nslews_ns = [0.01, 0.02]\n").unwrap();
        assert!(read_grids(&path).is_err());
        assert!(read_grids(&folder.join("none.toml")).is_err());
    }

    #[test]
    fn corners_come_from_the_locked_file() {
        let found = corners(Path::new(".")).unwrap();
        let names: Vec<&str> = found.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "tt_tid1", "tt_tid2", "tt_tid3"]);
        assert!(found.iter().all(|corner| corner.vdd == 1.8 && corner.temp == 25.0 && corner.process == "tt"));
    }
}
