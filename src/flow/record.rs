use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::procedure::Record;

#[derive(Debug, Clone, Serialize)]
pub struct Outcome {
    pub cell: String,
    pub corner: String,
    pub error: Option<String>,
    pub record: Record,
}


/// commit, workers and cores of the build
pub const RUN: &str = "run.json";

#[derive(Debug, Serialize, Deserialize)]
pub struct Run {
    /// None where the tree is no git checkout
    pub commit: Option<String>,
    pub workers: usize,
    pub cores: usize,
}

pub fn read_run(build: &Path) -> Result<Run> {
    let path = build.join(RUN);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}; run the build first", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("cannot read {}", path.display()))
}

/// marked dirty where the tree held uncommitted changes
pub fn commit(root: &Path) -> Result<String> {
    let output = Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=12"])
        .current_dir(root)
        .output()
        .context("cannot run git")?;
    if !output.status.success() {
        bail!("git describe failed");
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn build_run_record_is_needed() {
        let folder = std::env::temp_dir().join(format!("dose-trace-run-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(format!("{:#}", read_run(&folder).unwrap_err()).contains("run the build first"));
        std::fs::write(folder.join(RUN), r#"{"commit": "ee0162d", "workers": 8, "cores": 8}"#).unwrap();
        assert_eq!(read_run(&folder).unwrap().commit.as_deref(), Some("ee0162d"));
        std::fs::write(folder.join(RUN), r#"{"commit": "ee0162d", "workers": "eight", "cores": 8}"#).unwrap();
        assert!(read_run(&folder).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
