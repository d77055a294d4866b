use std::path::Path;

use anyhow::{Context, Result};

pub mod build;
pub mod cells;
pub mod characterise;
pub mod converge;
pub mod devices;
pub mod dose;
pub mod liberty;
pub mod model;
pub mod netlist;
pub mod refine;
pub mod report;
pub mod spice;
pub mod synth;
pub mod table;

/// Writes a whole file or nothing: a failed run leaves no partial file behind.
pub fn write_whole(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("cannot write {}", path.display()))
}
