use anyhow::Result;

use crate::build::Project;

pub fn bench(_project: &Project) -> Result<()> {
    anyhow::bail!("bench is not written yet")
}

pub fn summary(_project: &Project) -> Result<()> {
    anyhow::bail!("report is not written yet")
}
