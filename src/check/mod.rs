pub mod between;
pub mod capacitance;
pub mod constraint_points;
pub mod constraints;
pub mod disable;
pub mod groups;
pub mod stand_in;

use std::path::Path;

use anyhow::{Context, Result, ensure};
use serde::Serialize;

/// the specification's bound on a table against a direct run, from signoff's limits
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Limits {
    pub percent: f64,
    pub seconds: f64,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Limits::parse(&text).with_context(|| format!("{}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Limits> {
        let value: toml::Value = toml::from_str(text)?;
        let get = |name: &str| -> Result<f64> {
            let found = value.get("limits").and_then(|limits| limits.get(name)).with_context(|| format!("[limits] has no {name}"))?;
            let number = found.as_float().or_else(|| found.as_integer().map(|whole| whole as f64)).with_context(|| format!("[limits] {name} is no number"))?;
            ensure!(number > 0.0 && number.is_finite(), "[limits] {name} must be above zero");
            Ok(number)
        };
        Ok(Limits { percent: get("arc_error_pct")?, seconds: get("arc_error_ps")? * 1e-12 })
    }
}
