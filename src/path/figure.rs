use anyhow::{Result, ensure};
use serde::{Deserialize, Serialize};

use super::config::{Edge, Sides};
use super::timing::Handling;

/// the specification's bound on a whole timed path against its transistor-level run, in percent
pub const BOUND_PERCENT: f64 = 10.0;

/// (STA - SPICE) / SPICE of a whole path arrival, in percent
pub fn figure(sta: f64, spice: f64) -> Result<f64> {
    ensure!(sta.is_finite() && spice.is_finite() && spice > 0.0, "a path arrival of {sta:e} s in STA against {spice:e} s in SPICE gives no figure");
    Ok((sta - spice) / spice * 100.0)
}

pub fn within(percent: f64) -> bool {
    percent.abs() <= BOUND_PERCENT
}

/// one path, side-state set, launch edge, corner and handling
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Outcome {
    pub path: String,
    pub sides: Sides,
    /// the edge that names the launch, at the through pin where there is one
    pub launch: Edge,
    #[serde(default)]
    pub through: Option<String>,
    pub corner: String,
    pub handling: Handling,
    pub sta_ps: f64,
    pub spice_ps: f64,
    pub percent: f64,
}

impl Outcome {
    pub fn place(&self) -> String {
        let launch = match &self.through {
            Some(pin) => format!("{pin} {}", self.launch.name()),
            None => self.launch.name().to_string(),
        };
        format!("{} {launch} launch, {} sides, at {} ({})", self.path, self.sides.name(), self.corner, self.handling.name())
    }
}

/// the outcome farthest from zero, the first of equal ones
pub fn worst<'a>(outcomes: impl IntoIterator<Item = &'a Outcome>) -> Option<&'a Outcome> {
    outcomes.into_iter().fold(None, |kept: Option<&Outcome>, found| match kept {
        Some(kept) if kept.percent.abs() >= found.percent.abs() => Some(kept),
        _ => Some(found),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outcome(path: &str, corner: &str, percent: f64) -> Outcome {
        Outcome { path: path.into(), sides: Sides::Held, launch: Edge::Rise, through: None, corner: corner.into(), handling: Handling::Tied, sta_ps: 100.0 + percent, spice_ps: 100.0, percent }
    }

    #[test]
    fn the_bound_on_both_sides() {
        assert!(within(figure(109.99e-12, 100e-12).unwrap()));
        assert!(!within(figure(110.01e-12, 100e-12).unwrap()));
        assert!(within(figure(90.01e-12, 100e-12).unwrap()));
        assert!(!within(figure(89.99e-12, 100e-12).unwrap()));
        assert!((figure(120e-12, 100e-12).unwrap() - 20.0).abs() < 1e-9);
        assert!(figure(1e-10, 0.0).is_err() && figure(f64::NAN, 1e-10).is_err() && figure(1e-10, -1e-10).is_err());
    }

    #[test]
    fn the_worst_in_both_orders() {
        let (small, large) = (outcome("P1", "tt", 3.0), outcome("P2", "tt_tid3", -7.5));
        assert_eq!(worst([&small, &large]).unwrap().path, "P2");
        assert_eq!(worst([&large, &small]).unwrap().path, "P2");
        let (first, second) = (outcome("P1", "tt", -4.0), outcome("P2", "tt", 4.0));
        assert_eq!(worst([&first, &second]).unwrap().path, "P1");
        assert_eq!(worst([&second, &first]).unwrap().path, "P2");
        let by_corner = [outcome("P1", "tt_tid1", 2.0), outcome("P1", "tt_tid2", 9.0), outcome("P1", "tt_tid3", 5.0)];
        assert_eq!(worst(&by_corner).unwrap().corner, "tt_tid2");
        assert_eq!(worst(by_corner.iter().rev()).unwrap().corner, "tt_tid2");
        assert!(worst(&[]).is_none());
    }
}
