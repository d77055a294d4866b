// The largest difference between two Liberty files of the same cells and arcs: every table value
// at the grid points both files hold, pin capacitance and max_capacitance, relative to the first
// file's value.
use std::fmt;
use std::path::Path;

use anyhow::{Result, bail};

use super::model::{Cell, Table};
use super::reader::read_library_cells;

#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    /// relative to the first value
    pub share: f64,
    pub first: f64,
    pub second: f64,
    pub place: String,
    pub values: usize,
}

impl fmt::Display for Difference {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.share == 0.0 {
            return write!(formatter, "{} values compared, all equal", self.values);
        }
        write!(formatter, "{} values compared; largest difference {:.4}% at {}: {:e} against {:e}", self.values, 100.0 * self.share, self.place, self.first, self.second)
    }
}

fn note(found: &mut Difference, place: impl Fn() -> String, first: f64, second: f64) {
    found.values += 1;
    let share = if first == second { 0.0 } else { (second - first).abs() / first.abs().max(f64::MIN_POSITIVE) };
    if share > found.share {
        *found = Difference { share, first, second, place: place(), values: found.values };
    }
}

/// indices of the values both axes hold
fn shared(first: &[f64], second: &[f64]) -> Vec<(usize, usize)> {
    first.iter().enumerate().filter_map(|(i, value)| second.iter().position(|other| other == value).map(|j| (i, j))).collect()
}

/// on the grid points both tables hold
fn tables(found: &mut Difference, place: &str, first: &Table, second: &Table) -> Result<()> {
    match (first.is_scalar(), second.is_scalar()) {
        (true, true) => {
            note(found, || place.to_string(), first.values[0][0], second.values[0][0]);
            return Ok(());
        }
        (false, false) => {}
        _ => bail!("{place}: one table is scalar and the other is not"),
    }
    let slews = shared(&first.slews, &second.slews);
    let loads = shared(&first.loads, &second.loads);
    if slews.is_empty() || loads.is_empty() {
        bail!("{place}: the two tables share no grid point");
    }
    for (i, k) in &slews {
        for (j, m) in &loads {
            let slew = first.slews[*i];
            let load = first.loads[*j];
            note(found, || format!("{place} at {:.4e} s, {:.4e} F", slew, load), first.values[*i][*j], second.values[*k][*m]);
        }
    }
    Ok(())
}

pub fn compare(first: &[Cell], second: &[Cell]) -> Result<Difference> {
    let names = |cells: &[Cell]| cells.iter().map(|cell| cell.name.clone()).collect::<Vec<_>>();
    if names(first) != names(second) {
        bail!("the files hold different cells: {:?} against {:?}", names(first), names(second));
    }
    let mut found = Difference { share: 0.0, first: 0.0, second: 0.0, place: String::new(), values: 0 };
    for (a, b) in first.iter().zip(second) {
        if a.inputs.len() != b.inputs.len() || a.outputs.len() != b.outputs.len() {
            bail!("{} has other pins in the two files", a.name);
        }
        for (pin, other) in a.inputs.iter().zip(&b.inputs) {
            if pin.name != other.name {
                bail!("{} has input {} against {}", a.name, pin.name, other.name);
            }
            note(&mut found, || format!("{} {} rise_capacitance", a.name, pin.name), pin.rise_capacitance, other.rise_capacitance);
            note(&mut found, || format!("{} {} fall_capacitance", a.name, pin.name), pin.fall_capacitance, other.fall_capacitance);
        }
        for (pin, other) in a.outputs.iter().zip(&b.outputs) {
            if pin.name != other.name || pin.timing.len() != other.timing.len() {
                bail!("{} output {} has other arcs in the two files", a.name, pin.name);
            }
            note(&mut found, || format!("{} {} max_capacitance", a.name, pin.name), pin.max_capacitance, other.max_capacitance);
            match (pin.capacitance, other.capacitance) {
                (Some(own), Some(twin)) => {
                    note(&mut found, || format!("{} {} rise_capacitance", a.name, pin.name), own[0], twin[0]);
                    note(&mut found, || format!("{} {} fall_capacitance", a.name, pin.name), own[1], twin[1]);
                }
                (None, None) => {}
                _ => bail!("{} output {} has a capacitance in one file only", a.name, pin.name),
            }
            for (arc, twin) in pin.timing.iter().zip(&other.timing) {
                if arc.related_pin != twin.related_pin || arc.timing_sense != twin.timing_sense || arc.timing_type != twin.timing_type {
                    bail!("{} output {}: arcs from {} and {} differ", a.name, pin.name, arc.related_pin, twin.related_pin);
                }
                let place = |kind: &str| format!("{} {} from {} {} {kind}", a.name, pin.name, arc.related_pin, arc.timing_sense.liberty());
                tables(&mut found, &place("cell_rise"), &arc.cell_rise, &twin.cell_rise)?;
                tables(&mut found, &place("cell_fall"), &arc.cell_fall, &twin.cell_fall)?;
                tables(&mut found, &place("rise_transition"), &arc.rise_transition, &twin.rise_transition)?;
                tables(&mut found, &place("fall_transition"), &arc.fall_transition, &twin.fall_transition)?;
            }
        }
    }
    if found.values == 0 {
        bail!("the files hold no value to compare");
    }
    Ok(found)
}

pub fn compare_files(first: &Path, second: &Path) -> Result<Difference> {
    compare(&read_library_cells(first)?, &read_library_cells(second)?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::{InputPin, OutputPin, Timing, TimingSense, TimingType};

    fn cell(delay: f64, capacitance: f64) -> Cell {
        let table = |value: f64| Table { slews: vec![1e-11, 2e-11], loads: vec![1e-15], values: vec![vec![value], vec![2.0 * value]] };
        Cell {
        sequential: None,
            name: "x".into(),
            area: 1.0,
            inputs: vec![InputPin { name: "A".into(), rise_capacitance: capacitance, fall_capacitance: capacitance }],
            outputs: vec![OutputPin {
                name: "Y".into(),
                function: "!A".into(),
                three_state: None,
                capacitance: None,
                max_capacitance: 1e-13,
                timing: vec![Timing {
                    related_pin: "A".into(),
                    timing_sense: TimingSense::NegativeUnate,
                    timing_type: TimingType::Combinational,
                    cell_rise: table(delay),
                    cell_fall: table(1e-11),
                    rise_transition: table(1e-11),
                    fall_transition: table(1e-11),
                }],
            }],
        }
    }

    #[test]
    fn largest_difference_in_either_order() {
        // the delay moves by 1%, the capacitance by 2%
        let found = compare(&[cell(1e-10, 1e-15)], &[cell(1.01e-10, 1.02e-15)]).unwrap();
        assert!((found.share - 0.02).abs() < 1e-9 && found.place.contains("rise_capacitance"), "{found}");
        let found = compare(&[cell(1.01e-10, 1e-15)], &[cell(1e-10, 1e-15)]).unwrap();
        assert!((found.share - 0.01 / 1.01).abs() < 1e-9 && found.place.contains("cell_rise at 1.0000e-11 s"), "{found}");
        assert_eq!(compare(&[cell(1e-10, 1e-15)], &[cell(1e-10, 1e-15)]).unwrap().share, 0.0);
        assert_eq!(compare(&[cell(1e-10, 1e-15)], &[cell(1e-10, 1e-15)]).unwrap().values, 2 + 1 + 8);
    }

    #[test]
    fn scalar_transitions_and_an_output_capacitance_compare() {
        let three_state = |transition: f64, fall: f64| {
            let mut model = cell(1e-10, 1e-15);
            model.outputs[0].capacitance = Some([9e-15, fall]);
            model.outputs[0].timing[0].timing_type = TimingType::ThreeStateDisable;
            model.outputs[0].timing[0].rise_transition = Table::scalar(transition);
            model
        };
        let found = compare(&[three_state(1e-11, 8e-15)], &[three_state(1e-11, 8.24e-15)]).unwrap();
        assert!((found.share - 0.03).abs() < 1e-9 && found.place.contains("Y fall_capacitance"), "{found}");
        let found = compare(&[three_state(1e-11, 8e-15)], &[three_state(1.05e-11, 8e-15)]).unwrap();
        assert!((found.share - 0.05).abs() < 1e-9 && found.place.ends_with("rise_transition"), "{found}");
        assert_eq!(found.values, 2 + 1 + 2 + 6 + 1);
    }

    #[test]
    fn thinner_grid_compares_on_its_points() {
        // the second file keeps only the last slew, where the value is 2% higher
        let mut thin = cell(1e-10, 1e-15);
        for table in [&mut thin.outputs[0].timing[0].cell_rise] {
            table.slews = vec![2e-11];
            table.values = vec![vec![2.04e-10]];
        }
        let found = compare(&[cell(1e-10, 1e-15)], &[thin]).unwrap();
        assert!((found.share - 0.02).abs() < 1e-9 && found.place.contains("cell_rise at 2.0000e-11 s"), "{found}");
        assert_eq!(found.values, 2 + 1 + 1 + 6);
    }

    #[test]
    fn other_cells_grids_or_arcs_fail() {
        let mut other = cell(1e-10, 1e-15);
        other.name = "z".into();
        assert!(compare(&[cell(1e-10, 1e-15)], &[other]).is_err());
        let mut moved = cell(1e-10, 1e-15);
        moved.outputs[0].timing[0].cell_fall.slews = vec![3e-11, 4e-11];
        assert!(compare(&[cell(1e-10, 1e-15)], &[moved]).is_err());
        let mut sense = cell(1e-10, 1e-15);
        sense.outputs[0].timing[0].timing_sense = TimingSense::PositiveUnate;
        assert!(compare(&[cell(1e-10, 1e-15)], &[sense]).is_err());
        assert!(compare(&[], &[]).is_err());
        let mut scalar = cell(1e-10, 1e-15);
        scalar.outputs[0].timing[0].rise_transition = Table::scalar(0.0);
        assert!(compare(&[cell(1e-10, 1e-15)], &[scalar]).unwrap_err().to_string().contains("scalar"));
        let mut owned = cell(1e-10, 1e-15);
        owned.outputs[0].capacitance = Some([9e-15, 8e-15]);
        assert!(compare(&[cell(1e-10, 1e-15)], &[owned]).unwrap_err().to_string().contains("capacitance in one file"));
        assert!(compare_files(Path::new("/nonexistent/a.lib"), Path::new("/nonexistent/b.lib")).is_err());
    }
}
