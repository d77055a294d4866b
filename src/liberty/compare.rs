// The largest difference between two Liberty files over the cells both hold, which must have the
// same arcs: every table value at the grid points both files hold (delay and constraint tables), pin
// capacitance and max_capacitance, relative to the first file's value.
use std::fmt;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use super::model::{Cell, Constraint, OutputPin, Sequential, Table, Timing};
use super::reader::{cell_names, parse_file, read_named_cells};

#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    /// relative to the first value
    pub share: f64,
    pub first: f64,
    pub second: f64,
    pub place: String,
    pub values: usize,
    /// state groups of one file alone, left out
    pub left_out: usize,
}

impl fmt::Display for Difference {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.left_out > 0 {
            writeln!(formatter, "left out {} timing groups with a when condition that the other file lacks", self.left_out)?;
        }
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
        *found = Difference { share, first, second, place: place(), values: found.values, left_out: found.left_out };
    }
}

/// indices of the values both axes hold
fn shared(first: &[f64], second: &[f64]) -> Vec<(usize, usize)> {
    first.iter().enumerate().filter_map(|(i, value)| second.iter().position(|other| other == value).map(|j| (i, j))).collect()
}

/// on the grid points both tables hold; index_2 is in farads, or in seconds for a constraint
fn tables(found: &mut Difference, place: &str, first: &Table, second: &Table, unit: &str) -> Result<()> {
    match (first.is_scalar(), second.is_scalar()) {
        (true, true) => {
            note(found, || place.to_string(), first.values[0][0], second.values[0][0]);
            return Ok(());
        }
        (false, false) => {}
        _ => bail!("{place}: one table is scalar and the other is not"),
    }
    if first.is_one_axis() != second.is_one_axis() {
        bail!("{place}: one table has index_1 alone and the other has two indices");
    }
    let slews = shared(&first.slews, &second.slews);
    if first.is_one_axis() {
        if slews.is_empty() {
            bail!("{place}: the two tables share no grid point");
        }
        for (i, k) in &slews {
            let slew = first.slews[*i];
            note(found, || format!("{place} at {slew:.4e} s"), first.values[*i][0], second.values[*k][0]);
        }
        return Ok(());
    }
    let loads = shared(&first.loads, &second.loads);
    if slews.is_empty() || loads.is_empty() {
        bail!("{place}: the two tables share no grid point, with {} index_1 and {} index_2 values in common", slews.len(), loads.len());
    }
    for (i, k) in &slews {
        for (j, m) in &loads {
            let slew = first.slews[*i];
            let load = first.loads[*j];
            note(found, || format!("{place} at {:.4e} s, {:.4e} {unit}", slew, load), first.values[*i][*j], second.values[*k][*m]);
        }
    }
    Ok(())
}

/// the flop's structure must match, and its constraint tables are compared like arcs
fn sequential(found: &mut Difference, name: &str, first: Option<&Sequential>, second: Option<&Sequential>) -> Result<()> {
    let (a, b) = match (first, second) {
        (Some(a), Some(b)) => (a, b),
        (None, None) => return Ok(()),
        _ => bail!("{name} is a flip-flop in one file only"),
    };
    if a.ff != b.ff || a.clocks != b.clocks || a.nextstate_type != b.nextstate_type {
        bail!("{name} has another ff group, clock or nextstate_type in the two files");
    }
    let label = |constraint: &Constraint| format!("{} {} from {}", constraint.pin, constraint.timing_type.liberty(), constraint.related_pin);
    let sorted = |list: &[Constraint]| {
        let mut labels: Vec<String> = list.iter().map(label).collect();
        labels.sort();
        labels
    };
    if sorted(&a.constraints) != sorted(&b.constraints) {
        bail!("{name} has other constraint groups in the two files: {} against {}", sorted(&a.constraints).join(", "), sorted(&b.constraints).join(", "));
    }
    for constraint in &a.constraints {
        let group = label(constraint);
        let twin = b.constraints.iter().find(|other| label(other) == group).expect("both files hold the same groups");
        tables(found, &format!("{name} {group} rise_constraint"), &constraint.rise_constraint, &twin.rise_constraint, "s")?;
        tables(found, &format!("{name} {group} fall_constraint"), &constraint.fall_constraint, &twin.fall_constraint, "s")?;
    }
    Ok(())
}

fn arc_label(arc: &Timing) -> String {
    let when = arc.condition.as_ref().map(|condition| format!(" when {}", condition.when)).unwrap_or_default();
    format!("{} {} {}{when}", arc.related_pin, arc.timing_sense.liberty(), arc.timing_type.liberty())
}

/// Arcs paired by related pin, sense, type and condition, since files may list them in another
/// order. The unconditional groups of both files must match. A state group that the other file
/// lacks is left out and counted, because the kit's library has none.
fn arcs<'a>(cell: &str, first: &'a OutputPin, second: &'a OutputPin, left_out: &mut usize) -> Result<Vec<(&'a Timing, &'a Timing)>> {
    let sorted = |pin: &OutputPin| {
        let mut labels: Vec<String> = pin.timing.iter().filter(|arc| arc.condition.is_none()).map(arc_label).collect();
        labels.sort();
        labels
    };
    if sorted(first) != sorted(second) {
        bail!("{cell} output {} has other arcs in the two files: {} against {}", first.name, sorted(first).join(", "), sorted(second).join(", "));
    }

    // an arc listed twice pairs with the same occurrence in the other file
    let mut pairs = Vec::new();
    for (index, arc) in first.timing.iter().enumerate() {
        let label = arc_label(arc);
        let occurrence = first.timing[..index].iter().filter(|earlier| arc_label(earlier) == label).count();
        match second.timing.iter().filter(|other| arc_label(other) == label).nth(occurrence) {
            Some(twin) => pairs.push((arc, twin)),
            None if arc.condition.is_some() => *left_out += 1,
            None => bail!("{cell} output {}: the second file holds no twin of {label}", first.name),
        }
    }
    let paired = |timing: &Timing| pairs.iter().any(|(_, twin)| std::ptr::eq(*twin, timing));
    *left_out += second.timing.iter().filter(|timing| timing.condition.is_some() && !paired(timing)).count();
    Ok(pairs)
}

pub fn compare(first: &[Cell], second: &[Cell]) -> Result<Difference> {
    let names = |cells: &[Cell]| cells.iter().map(|cell| cell.name.clone()).collect::<Vec<_>>();
    if names(first) != names(second) {
        bail!("the files hold different cells: {:?} against {:?}", names(first), names(second));
    }
    let mut found = Difference { share: 0.0, first: 0.0, second: 0.0, place: String::new(), values: 0, left_out: 0 };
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
            if pin.name != other.name {
                bail!("{} has output {} against {}", a.name, pin.name, other.name);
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
            for (arc, twin) in arcs(&a.name, pin, other, &mut found.left_out)? {
                let when = arc.condition.as_ref().map(|condition| format!(" when {}", condition.when)).unwrap_or_default();
                let place = |kind: &str| format!("{} {} from {} {}{when} {kind}", a.name, pin.name, arc.related_pin, arc.timing_sense.liberty());
                tables(&mut found, &place("cell_rise"), &arc.cell_rise, &twin.cell_rise, "F")?;
                tables(&mut found, &place("cell_fall"), &arc.cell_fall, &twin.cell_fall, "F")?;
                tables(&mut found, &place("rise_transition"), &arc.rise_transition, &twin.rise_transition, "F")?;
                tables(&mut found, &place("fall_transition"), &arc.fall_transition, &twin.fall_transition, "F")?;
            }
        }
        sequential(&mut found, &a.name, a.sequential.as_ref(), b.sequential.as_ref())?;
    }
    if found.values == 0 {
        bail!("the files hold no value to compare");
    }
    Ok(found)
}

/// cells both files hold, compared, and those of one file alone
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub difference: Difference,
    pub cells: usize,
    pub first_only: usize,
    pub second_only: usize,
}

impl fmt::Display for Comparison {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let plural = if self.cells == 1 { "" } else { "s" };
        writeln!(formatter, "compared {} cell{plural} both files hold, and left out {} of the first file and {} of the second", self.cells, self.first_only, self.second_only)?;
        write!(formatter, "{}", self.difference)
    }
}

pub fn compare_files(first: &Path, second: &Path) -> Result<Comparison> {
    let libraries = [parse_file(first)?, parse_file(second)?];
    let context = |path: &Path| format!("Liberty file {}", path.display());
    let first_names = cell_names(&libraries[0]).with_context(|| context(first))?;
    let second_names = cell_names(&libraries[1]).with_context(|| context(second))?;
    let shared: Vec<String> = first_names.iter().filter(|name| second_names.contains(name)).cloned().collect();
    ensure!(!shared.is_empty(), "the files share no cell: {} holds {} and {} holds {}", first.display(), first_names.len(), second.display(), second_names.len());

    let first_cells = read_named_cells(&libraries[0], &shared).with_context(|| context(first))?;
    let second_cells = read_named_cells(&libraries[1], &shared).with_context(|| context(second))?;
    Ok(Comparison {
        difference: compare(&first_cells, &second_cells)?,
        cells: shared.len(),
        first_only: first_names.len() - shared.len(),
        second_only: second_names.len() - shared.len(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::{InputPin, Library, TimingSense, TimingType};
    use crate::liberty::{sample, write_library};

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
                    condition: None,
                    rise_waveforms: None,
                    fall_waveforms: None,
                }
                .with_straight_waveforms()],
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

    fn two_arcs(first: &str, second: &str) -> Cell {
        let mut model = cell(1e-10, 1e-15);
        let mut other = model.outputs[0].timing[0].clone();
        other.related_pin = "B".into();
        other.timing_sense = TimingSense::PositiveUnate;
        model.inputs.push(InputPin { name: "B".into(), rise_capacitance: 1e-15, fall_capacitance: 1e-15 });
        let arcs = [model.outputs[0].timing[0].clone(), other];
        model.outputs[0].timing = [first, second].iter().map(|pin| arcs.iter().find(|arc| arc.related_pin == *pin).unwrap().clone()).collect();
        model
    }

    #[test]
    fn arcs_pair_by_pin_sense_and_type() {
        assert_eq!(compare(&[two_arcs("A", "B")], &[two_arcs("B", "A")]).unwrap().share, 0.0);
        let mut moved = two_arcs("B", "A");
        moved.outputs[0].timing[0].cell_fall.values[1][0] *= 1.04;
        let found = compare(&[two_arcs("A", "B")], &[moved]).unwrap();
        assert!((found.share - 0.04).abs() < 1e-9 && found.place == "x Y from B positive_unate cell_fall at 2.0000e-11 s, 1.0000e-15 F", "{found}");

        // an arc listed twice pairs with its own occurrence
        let mut twice = two_arcs("A", "B");
        let copy = twice.outputs[0].timing[0].clone();
        twice.outputs[0].timing.push(copy);
        let mut later = twice.clone();
        later.outputs[0].timing.rotate_left(1);
        later.outputs[0].timing[2].cell_rise.values[0][0] *= 1.05;
        let found = compare(&[twice.clone()], &[later]).unwrap();
        assert!((found.share - 0.05).abs() < 1e-9 && found.place.starts_with("x Y from A negative_unate cell_rise"), "{found}");

        // other arcs
        let message = compare(&[twice], &[two_arcs("B", "A")]).unwrap_err().to_string();
        assert_eq!(message, "x output Y has other arcs in the two files: A negative_unate combinational, A negative_unate combinational, B positive_unate combinational against A negative_unate combinational, B positive_unate combinational");
        let mut renamed = two_arcs("A", "B");
        renamed.outputs[0].name = "Z".into();
        assert!(compare(&[two_arcs("A", "B")], &[renamed]).unwrap_err().to_string().contains("x has output Y against Z"));
    }

    #[test]
    fn files_compare_on_the_cells_both_hold() {
        let folder = std::env::temp_dir().join(format!("dose-trace-compare-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut inverter = cell(1e-10, 1e-15);
        inverter.name = "sky130_fd_sc_hd__inv_1".into();
        let mut nand = inverter.clone();
        nand.name = "sky130_fd_sc_hd__nand2_1".into();
        let write = |name: &str, cells: Vec<Cell>| {
            let path = folder.join(name);
            write_library(&Library { cells, ..sample::flop() }, &path).unwrap();
            path
        };
        let mut moved = flop();
        parts(&mut moved).constraints[1].rise_constraint.values[0][1] *= 1.01;
        let first = write("first.lib", vec![inverter, flop()]);
        let second = write("second.lib", vec![moved, nand.clone()]);

        let found = compare_files(&first, &second).unwrap();
        assert_eq!((found.cells, found.first_only, found.second_only), (1, 1, 1));
        assert!((found.difference.share - 0.01).abs() < 1e-6 && found.difference.place.contains("sdfxtp_1 D setup_rising"), "{found}");
        let printed = found.to_string();
        assert!(printed.starts_with("compared 1 cell both files hold, and left out 1 of the first file and 1 of the second\n159 values compared; largest difference 1.0000% at"), "{printed}");

        let lone = write("lone.lib", vec![nand]);
        let message = format!("{:#}", compare_files(&first, &lone).unwrap_err());
        assert!(message.contains("the files share no cell") && message.contains("first.lib holds 2 and") && message.ends_with("lone.lib holds 1"), "{message}");
        let message = format!("{:#}", compare_files(&first, &folder.join("nokit.lib")).unwrap_err());
        assert!(message.contains("nokit.lib"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn flop() -> Cell {
        sample::flop().cells.remove(0)
    }

    fn parts(cell: &mut Cell) -> &mut Sequential {
        cell.sequential.as_mut().unwrap()
    }

    #[test]
    fn constraint_tables_compare_in_either_order() {
        // pins 4 x 2, max_capacitance, 4 delay and 12 constraint tables of 9, 2 pulse tables of 3
        let same = compare(&[flop()], &[flop()]).unwrap();
        assert_eq!((same.share, same.values), (0.0, 8 + 1 + 36 + 108 + 6));

        // a hold value moves by 3% and a pulse width by 2%, then the other way round
        let moved = |hold: f64, pulse: f64| {
            let mut cell = flop();
            parts(&mut cell).constraints[2].fall_constraint.values[1][2] *= hold;
            parts(&mut cell).constraints[0].rise_constraint.values[1][0] *= pulse;
            cell
        };
        let found = compare(&[flop()], &[moved(1.03, 1.02)]).unwrap();
        assert!((found.share - 0.03).abs() < 1e-9 && found.place == "sky130_fd_sc_hd__sdfxtp_1 D hold_rising from CLK fall_constraint at 4.2000e-10 s, 1.4000e-9 s", "{found}");
        assert!(found.first < 0.0 && found.second < found.first, "{found}");
        let found = compare(&[moved(1.03, 1.02)], &[flop()]).unwrap();
        assert!((found.share - 0.03 / 1.03).abs() < 1e-9 && found.place.contains("D hold_rising"), "{found}");
        let found = compare(&[flop()], &[moved(1.02, 1.03)]).unwrap();
        assert!((found.share - 0.03).abs() < 1e-9 && found.place.ends_with("CLK min_pulse_width from CLK rise_constraint at 6.0000e-10 s"), "{found}");

        // the second file keeps only the last data slew
        let mut thin = moved(1.03, 1.0);
        let table = &mut parts(&mut thin).constraints[2].fall_constraint;
        table.loads = vec![1.4e-9];
        table.values = table.values.iter().map(|row| vec![row[2]]).collect();
        let found = compare(&[flop()], &[thin]).unwrap();
        assert!((found.share - 0.03).abs() < 1e-9 && found.values == same.values - 6, "{found}");
    }

    #[test]
    fn other_flops_fail() {
        let fails = |change: &dyn Fn(&mut Cell), says: &str| {
            let mut other = flop();
            change(&mut other);
            for (first, second) in [(flop(), other.clone()), (other, flop())] {
                let message = compare(&[first], &[second]).unwrap_err().to_string();
                assert!(message.contains(says), "{says}: {message}");
            }
        };
        fails(&|cell| cell.sequential = None, "is a flip-flop in one file only");
        fails(&|cell| parts(cell).ff.next_state = "D".into(), "another ff group");
        fails(&|cell| parts(cell).clocks.push("D".into()), "another ff group, clock");
        fails(&|cell| drop(parts(cell).nextstate_type.remove("SCE")), "nextstate_type");
        fails(&|cell| drop(parts(cell).constraints.pop()), "other constraint groups in the two files");
        fails(&|cell| parts(cell).constraints[4].timing_type = TimingType::SetupRising, "SCD setup_rising from CLK, SCD setup_rising from CLK");
        fails(&|cell| parts(cell).constraints[3].related_pin = "D".into(), "SCD setup_rising from D");
        fails(&|cell| parts(cell).constraints[0].fall_constraint = parts(cell).constraints[1].fall_constraint.clone(), "one table has index_1 alone");
        fails(&|cell| parts(cell).constraints[0].fall_constraint.slews = vec![2e-11, 3e-11, 4e-11], "share no grid point");
        fails(&|cell| parts(cell).constraints[1].rise_constraint.loads = vec![2e-11, 3e-11, 4e-11], "share no grid point");
    }

    #[test]
    fn state_groups_pair_by_when_and_those_of_one_file_are_left_out() {
        let split = sample::split().cells;
        let mut plain = split.clone();
        plain[0].outputs[0].timing.retain(|timing| timing.condition.is_none());
        // in either order, the three state groups of one file are counted and left out
        for (first, second) in [(&split, &plain), (&plain, &split)] {
            let found = compare(first, second).unwrap();
            assert_eq!((found.share, found.left_out), (0.0, 3));
        }
        // a state group 2% off is found by its when
        let mut moved = split.clone();
        moved[0].outputs[0].timing[4].cell_fall.values[1][2] *= 1.02;
        let found = compare(&split, &moved).unwrap();
        assert!((found.share - 0.02).abs() < 1e-9 && found.place.contains("when !A1&A2"), "{found}");
        assert_eq!(found.left_out, 0);
        // the unconditional group must stand in both
        let mut bare = split.clone();
        bare[0].outputs[0].timing.remove(2);
        assert!(compare(&split, &bare).is_err());
    }
}
