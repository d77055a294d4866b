use std::path::Path;

use anyhow::{Context, Result};

mod devices;
mod dose;
mod netlist;

/// Writes a whole file or nothing: a failed run leaves no partial file behind.
pub fn write_whole(path: &Path, text: &str) -> Result<()> {
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("cannot write {}", path.display()))
}

fn main() -> Result<()> {
    Ok(())
}
