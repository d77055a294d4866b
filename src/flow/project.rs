use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;

use crate::cell::{CellsFile, lef_area};
use crate::dose::DoseFile;
use crate::dose::devices;
use crate::dose::netlist::{Form, KIT_PREFIX, Netlist};
use crate::grid::Grid;
use crate::liberty::model::Corner;
use crate::check::Limits;
use crate::procedure::{Bound, Setup};

pub const CONFIG: &str = "signoff/dose-trace.toml";
pub const LIMITS: &str = "signoff/dose-trace.limits.toml";
const KIT_LIBRARY: &str = "sky130_fd_sc_hd";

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

/// a corner's Liberty file in a build folder
pub fn library_file(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(format!("dose_trace__{corner}.lib"))
}

/// first of each name, in the order given
fn unique(names: &[String]) -> Vec<String> {
    let mut kept: Vec<String> = Vec::new();
    for name in names {
        if !kept.contains(name) {
            kept.push(name.clone());
        }
    }
    kept
}

/// from the locked limits file
pub fn corners(root: &Path) -> Result<Vec<CornerEntry>> {
    let path = root.join(LIMITS);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let value: toml::Value = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
    let limits: LimitsFile = value.try_into().with_context(|| format!("{} has no readable [[corner]] list", path.display()))?;
    Ok(limits.corner)
}

/// rendered netlists and device models, written once every one of them could be made
pub struct Inputs {
    files: Vec<(PathBuf, String)>,
}

impl Inputs {
    pub fn write(self) -> Result<()> {
        for (path, text) in self.files {
            crate::write_whole(&path, &text)?;
        }
        Ok(())
    }
}

/// shared by every job
pub struct Project {
    pub root: PathBuf,
    pub build: PathBuf,
    /// this command's products
    pub out: PathBuf,
    pub dose: DoseFile,
    pub cells: CellsFile,
    pub corners: Vec<CornerEntry>,
    /// the specification's arc bound
    pub limits: Limits,
}

impl Project {
    pub fn open(root: &Path, dose: &Path, cells: &Path) -> Result<Self> {
        Ok(Project {
            root: root.to_path_buf(),
            build: root.join("build"),
            out: root.join("build"),
            dose: DoseFile::read(&root.join(dose))?,
            cells: CellsFile::read(&root.join(cells))?,
            corners: corners(root)?,
            limits: Limits::read(&root.join(LIMITS))?,
        })
    }

    pub fn extracted(&self, cell: &str) -> PathBuf {
        self.build.join("extracted").join(format!("{cell}.spice"))
    }

    /// A command other than a full build keeps its products in a folder of its own under build/,
    /// because signoff reads the full build's netlists and device models beside its libraries.
    pub fn within(mut self, folder: &str) -> Self {
        self.out = self.build.join(folder);
        self
    }

    pub fn netlist(&self, corner: &str, cell: &str) -> PathBuf {
        self.out.join("netlists").join(corner).join(format!("{cell}.sp"))
    }

    pub fn devices(&self, process: &str) -> PathBuf {
        self.out.join("models").join(process).join("devices.spice")
    }

    pub fn library(&self, corner: &str) -> PathBuf {
        library_file(&self.out, corner)
    }

    /// full library names
    pub fn cell_names(&self, given: &[String]) -> Result<Vec<String>> {
        if given.is_empty() {
            return Ok(self.cells.cell.keys().cloned().collect());
        }
        let mut names = Vec::new();
        for name in given {
            if self.cells.cell.contains_key(name) {
                names.push(name.clone());
                continue;
            }
            let full = format!("{KIT_LIBRARY}__{name}");
            if self.cells.cell.contains_key(&full) {
                bail!("{name} is not a full cell name; the library calls it {full}");
            }
            if name.starts_with(&format!("{KIT_LIBRARY}__")) {
                let known: Vec<&str> = self.cells.cell.keys().map(String::as_str).collect();
                bail!("{name} is not in the cell file, which holds {}", known.join(", "));
            }
            bail!("{name} is not in the cell file, whose cells have full library names such as {full}");
        }
        Ok(unique(&names))
    }

    pub fn corner_names(&self, given: &[String]) -> Result<Vec<String>> {
        if given.is_empty() {
            return Ok(self.corners.iter().map(|corner| corner.name.clone()).collect());
        }
        for name in given {
            self.corner(name)?;
        }
        Ok(unique(given))
    }

    pub fn corner(&self, name: &str) -> Result<&CornerEntry> {
        self.corners.iter().find(|corner| corner.name == name).with_context(|| format!("corner {name} is not in {LIMITS}"))
    }

    /// Magic's C-only extraction, through signoff
    pub fn extract(&self, cells: &[String]) -> Result<()> {
        let missing: Vec<&String> = cells.iter().filter(|cell| !self.extracted(cell).is_file()).collect();
        if missing.is_empty() {
            return Ok(());
        }
        let output = Command::new("signoff")
            .arg("extract")
            .arg(CONFIG)
            .args(missing.iter().map(|cell| cell.as_str()))
            .arg("--out")
            .arg(self.build.join("extract-log"))
            .current_dir(&self.root)
            .output()
            .context("cannot start signoff extract; signoff must be on PATH")?;
        let mut said = String::from_utf8_lossy(&output.stdout).into_owned();
        said.push_str(&String::from_utf8_lossy(&output.stderr));
        if !output.status.success() {
            let lines: Vec<&str> = said.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
            bail!("signoff extract failed with {}:\n  {}", output.status, lines[lines.len().saturating_sub(8)..].join("\n  "));
        }
        for cell in missing {
            if !self.extracted(cell).is_file() {
                bail!("signoff extract wrote no {}; it said:\n{said}", self.extracted(cell).display());
            }
        }
        Ok(())
    }

    /// device model copies and modified netlists
    pub fn prepare(&self, cells: &[String], corners: &[String]) -> Result<()> {
        self.inputs(cells, corners)?.write()
    }

    /// Extracts what is missing, reads the kit and renders every netlist and device model of the
    /// build without writing any, so a build refused for its inputs changes nothing.
    pub fn inputs(&self, cells: &[String], corners: &[String]) -> Result<Inputs> {
        let library = devices::model_library()?;
        let lef = self.lef()?;
        for cell in cells {
            self.cells.cell.get(cell).with_context(|| format!("{cell} is not in config/cells.toml"))?;
        }
        self.extract(cells)?;
        for cell in cells {
            lef_area(&lef, cell)?;
        }

        // netlists
        let mut files = Vec::new();
        let mut by_process: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
        let mut used = BTreeSet::new();
        for cell in cells {
            let netlist = Netlist::read(&self.extracted(cell))?;
            let types = netlist.device_types()?;
            used.extend(types.iter().cloned());
            for corner in corners {
                let entry = self.corner(corner)?;
                by_process.entry(entry.process.clone()).or_default().extend(types.iter().cloned());
                let text = netlist.modify(&self.dose, corner, Form::Numeric).with_context(|| format!("{cell} at {corner}"))?;
                let header = format!("* {cell} at {corner}, written by dose-trace from build/extracted/{cell}.spice\n");
                files.push((self.netlist(corner, cell), header + &text));
            }
        }

        // device models
        for (process, types) in by_process {
            let files_of_kit = devices::section_files(&library, &process)?;
            let mut kit = BTreeMap::new();
            for name in self.dose.device.keys() {
                let Ok(text) = devices::find_subcircuit(&files_of_kit, &format!("{KIT_PREFIX}{name}")) else {
                    let used: Vec<&str> = used.iter().map(String::as_str).collect();
                    bail!(
                        "the dose file declares device type {name}, which the kit's models at process {process} do not have (no subcircuit {KIT_PREFIX}{name}); the netlists use {}",
                        used.join(", ")
                    );
                };
                kit.insert(name.clone(), text);
            }
            let types: Vec<String> = types.into_iter().collect();
            for name in &types {
                self.check_sidewall_bins(&kit, name)?;
            }
            files.push((self.devices(&process), devices::render_models(&process, &types, &kit)?));
        }
        Ok(Inputs { files })
    }

    fn check_sidewall_bins(&self, kit: &BTreeMap<String, String>, name: &str) -> Result<()> {
        let Some(sidewall) = &self.dose.device(name)?.sidewall else { return Ok(()) };
        let text = kit.get(name).with_context(|| format!("device type {name} has no entry in the dose file"))?;
        if !devices::in_bins(&devices::bins(text), sidewall.width_um, 0.15) {
            bail!("sidewall width {} um of {name} lies outside the kit's model bins", sidewall.width_um);
        }
        Ok(())
    }

    fn lef(&self) -> Result<PathBuf> {
        let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        let lef = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        ensure!(lef.is_file(), "the kit's cell LEF {} is missing", lef.display());
        Ok(lef)
    }

    pub fn setup<'a>(&'a self, cell: &str, corner: &str, grids: BTreeMap<String, Grid>, purpose: &str) -> Result<Setup<'a>> {
        let entry = self.corner(corner)?;
        let lef = self.lef()?;
        let cell_entry = self.cells.cell.get(cell).with_context(|| format!("{cell} is not in config/cells.toml"))?;
        // a three-state output needs the hold element of its own template
        let template = if cell_entry.ff.is_some() {
            "decks/flip_flop.sp"
        } else if cell_entry.three_state.is_empty() {
            "decks/combinational.sp"
        } else {
            "decks/three_state.sp"
        };
        Ok(Setup {
            method: &self.cells.method,
            name: cell.to_string(),
            entry: cell_entry,
            corner: corner.to_string(),
            process: entry.process.clone(),
            vdd: entry.vdd,
            temperature: entry.temp,
            library: devices::model_library()?,
            devices: self.devices(&entry.process),
            netlist: self.netlist(corner, cell),
            template: self.root.join(template),
            commands: self.root.join("decks/runs.cmd"),
            folder: self.out.join("runs").join(purpose).join(corner).join(cell),
            area: lef_area(&lef, cell)?,
            grids,
            released: BTreeMap::new(),
            board: None,
            bound: Bound { percent: self.limits.percent, seconds: self.limits.seconds },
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn repeated_names_run_once() {
        let project = Project::open(Path::new("."), Path::new("config/dose.toml"), Path::new("config/cells.toml")).unwrap();
        let (inverter, nand) = ("sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__nand2_1".to_string());
        let cells = project.cell_names(&[inverter.clone(), nand.clone(), inverter.clone()]).unwrap();
        assert_eq!(cells, [inverter.clone(), nand.clone()]);
        assert_eq!(project.cell_names(&[nand.clone(), inverter.clone(), nand.clone()]).unwrap(), [nand, inverter]);
        let corners = project.corner_names(&["tt_tid3".into(), "tt".into(), "tt_tid3".into()]).unwrap();
        assert_eq!(corners, ["tt_tid3", "tt"]);
        assert!(project.corner_names(&["tt".into(), "nokit".into()]).is_err());
        assert_eq!(library_file(Path::new("build"), "tt"), Path::new("build/lib/dose_trace__tt.lib"));
    }

    #[test]
    fn corners_come_from_the_locked_file() {
        let found = corners(Path::new(".")).unwrap();
        let names: Vec<&str> = found.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "tt_tid1", "tt_tid2", "tt_tid3"]);
        assert!(found.iter().all(|corner| corner.vdd == 1.8 && corner.temp == 25.0 && corner.process == "tt"));
    }
}
