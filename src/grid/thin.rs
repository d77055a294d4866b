// Thinning of a grid on the tables that a full build simulated there. A point of an axis is
// dropped where bilinear interpolation from the points that remain meets the aim for every
// table of the output (every arc, both edges, delay and slew, every corner), at the dropped
// point and at every point dropped before it, so no new run is needed.
use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::{GridEntry, interpolate, read_grids, round, write_grids};
use crate::flow::project::{Project, library_file};
use crate::flow::record::BuildRecord;
use crate::liberty::reader::read_library_cells;

/// The aim of refine and thin: a margin of 1.5 points under the specification's 5%, and of
/// 0.6 ps under its 2 ps (1.5% of the 40 ps at which 5% and 2 ps meet). doc/characterisation.rst
/// gives the reason.
pub const AIM_PCT: f64 = 3.5;
pub const AIM_SECONDS: f64 = 1.4e-12;

/// share of the aim
pub fn miss(simulated: f64, interpolated: f64) -> f64 {
    (simulated - interpolated).abs() / (AIM_PCT / 100.0 * simulated.abs()).max(AIM_SECONDS)
}

/// One output's tables on the full grid, values[slew][load], of every arc, edge and corner.
pub struct Output {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub tables: Vec<Vec<Vec<f64>>>,
}

/// worst miss of the points left out
pub fn worst_miss(output: &Output, slews: &[usize], loads: &[usize]) -> Result<f64> {
    let axis_slews: Vec<f64> = slews.iter().map(|at| output.slews[*at]).collect();
    let axis_loads: Vec<f64> = loads.iter().map(|at| output.loads[*at]).collect();
    let mut worst: f64 = 0.0;
    for table in &output.tables {
        let kept: Vec<Vec<f64>> = slews.iter().map(|i| loads.iter().map(|j| table[*i][*j]).collect()).collect();
        for (i, row) in table.iter().enumerate() {
            for (j, value) in row.iter().enumerate() {
                if slews.contains(&i) && loads.contains(&j) {
                    continue;
                }
                let guess = interpolate(&axis_slews, &axis_loads, &kept, output.slews[i], output.loads[j])?;
                worst = worst.max(miss(*value, guess));
            }
        }
    }
    Ok(worst)
}

/// Kept slew and load indices. Each round drops the inner point whose loss misses least, while
/// that miss is within the aim; the first and last point of an axis stay.
pub fn thin(output: &Output) -> Result<(Vec<usize>, Vec<usize>)> {
    if output.slews.len() < 2 || output.loads.len() < 2 {
        bail!("a grid of {} slews and {} loads has no two points on an axis to interpolate between", output.slews.len(), output.loads.len());
    }
    for table in &output.tables {
        if table.len() != output.slews.len() || table.iter().any(|row| row.len() != output.loads.len()) {
            bail!("a table does not span the {} by {} grid", output.slews.len(), output.loads.len());
        }
    }
    let mut slews: Vec<usize> = (0..output.slews.len()).collect();
    let mut loads: Vec<usize> = (0..output.loads.len()).collect();
    loop {
        let mut best: Option<(f64, Vec<usize>, Vec<usize>)> = None;
        for inner in 1..slews.len().saturating_sub(1) {
            let mut fewer = slews.clone();
            fewer.remove(inner);
            let worst = worst_miss(output, &fewer, &loads)?;
            if best.as_ref().is_none_or(|(least, _, _)| worst < *least) {
                best = Some((worst, fewer, loads.clone()));
            }
        }
        for inner in 1..loads.len().saturating_sub(1) {
            let mut fewer = loads.clone();
            fewer.remove(inner);
            let worst = worst_miss(output, &slews, &fewer)?;
            if best.as_ref().is_none_or(|(least, _, _)| worst < *least) {
                best = Some((worst, slews.clone(), fewer));
            }
        }
        match best {
            Some((worst, fewer_slews, fewer_loads)) if worst <= 1.0 => {
                slews = fewer_slews;
                loads = fewer_loads;
            }
            _ => break,
        }
    }
    if slews.len() < 2 || loads.len() < 2 {
        bail!("thinning left fewer than two points on an axis");
    }
    Ok((slews, loads))
}

/// Thins the grids of config/grids.toml on the full build's libraries.
pub fn thin_grids(project: &Project, cells: &[String], out: &Path) -> Result<()> {
    let mut grids = read_grids(out)?;
    let corners: Vec<String> = project.corners.iter().map(|corner| corner.name.clone()).collect();
    // a whole, full and passing build
    BuildRecord::read(&project.build)?.complete().context("thinning needs the tables of a full build")?;
    let mut libraries = BTreeMap::new();
    for corner in &corners {
        let path = library_file(&project.build, corner);
        let found = read_library_cells(&path).with_context(|| format!("thinning reads the full build's library {}", path.display()))?;
        libraries.insert(corner.clone(), found);
    }
    for cell in cells {
        let pins = grids.get(cell).with_context(|| format!("config/grids.toml has no grid for {cell}"))?.clone();
        let mut thinned = BTreeMap::new();
        for (pin, entry) in &pins {
            let mut output = Output {
                slews: entry.slews_ns.iter().map(|ns| ns * 1e-9).collect(),
                loads: entry.loads_pf.iter().map(|pf| pf * 1e-12).collect(),
                tables: Vec::new(),
            };
            for corner in &corners {
                let found = libraries[corner].iter().find(|model| &model.name == cell).with_context(|| format!("the library of {corner} has no {cell}"))?;
                let pin_model = found.outputs.iter().find(|model| &model.name == pin).with_context(|| format!("{cell} at {corner} has no output {pin}"))?;
                if pin_model.timing.is_empty() {
                    bail!("{cell} pin {pin} at {corner} has no timing");
                }
                for timing in &pin_model.timing {
                    // a disable arc's scalar transitions have no grid
                    for table in [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition].into_iter().filter(|table| !table.is_scalar()) {
                        if !same_axis(&table.slews, &output.slews) || !same_axis(&table.loads, &output.loads) {
                            bail!("{cell} pin {pin} at {corner}: the library's table is not on the grid of config/grids.toml; build again first");
                        }
                        output.tables.push(table.values.clone());
                    }
                }
            }
            let (slews, loads) = thin(&output)?;
            let worst = worst_miss(&output, &slews, &loads)?;
            println!(
                "{cell} {pin}: {} by {} to {} by {}, worst point left out at {:.2} of the aim",
                output.slews.len(),
                output.loads.len(),
                slews.len(),
                loads.len(),
                worst
            );
            thinned.insert(
                pin.clone(),
                GridEntry {
                    slews_ns: slews.iter().map(|at| entry.slews_ns[*at]).collect(),
                    loads_pf: loads.iter().map(|at| entry.loads_pf[*at]).collect(),
                },
            );
        }
        grids.insert(cell.clone(), thinned);
    }
    let names: Vec<&str> = cells.iter().map(|cell| cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)).collect();
    let last = format!(
        "`dose-trace thin`, which dropped points of {} wherever the full build's tables at every corner interpolate them, and every point dropped before, within the aim. It judges no interval midpoint or cell centre, so refine runs after it.",
        names.join(", ")
    );
    write_grids(&grids, out, &last)
}

/// equal to seven digits
fn same_axis(table: &[f64], grid: &[f64]) -> bool {
    table.len() == grid.len() && table.iter().zip(grid).all(|(a, b)| (round(*a) - round(*b)).abs() <= 1e-6 * b.abs())
}

#[cfg(test)]
mod tests {
    use super::*;

    // bilinear in both axes except the middle slew, which lies `bend` above the line
    fn bent(bend: f64) -> Vec<Vec<f64>> {
        let line = |i: usize, j: usize| 100e-12 + 20e-12 * i as f64 + 30e-12 * j as f64;
        (0..3).map(|i| (0..2).map(|j| line(i, j) + if i == 1 { bend } else { 0.0 }).collect()).collect()
    }

    fn output(tables: Vec<Vec<Vec<f64>>>) -> Output {
        Output { slews: vec![1e-11, 2e-11, 3e-11], loads: vec![1e-15, 2e-15], tables }
    }

    #[test]
    fn a_point_just_inside_the_aim_goes_and_one_just_past_stays() {
        // at slew 2 and load 1 the value is 120 ps plus the bend, and the aim is 3.5% of it: a
        // bend of 4.34 ps is 0.998 of the aim and one of 4.37 ps is 1.005
        let inside = bent(4.34e-12);
        assert!(miss(inside[1][0], inside[1][0] - 4.34e-12) < 1.0);
        assert_eq!(thin(&output(vec![inside])).unwrap(), (vec![0, 2], vec![0, 1]));
        let past = bent(4.37e-12);
        assert!(miss(past[1][0], past[1][0] - 4.37e-12) > 1.0);
        assert_eq!(thin(&output(vec![past])).unwrap(), (vec![0, 1, 2], vec![0, 1]));
        // the time part: a 1.39 ps miss on 20 ps goes, 1.41 ps stays
        let small = |bend: f64| -> Vec<Vec<f64>> { (0..3).map(|i| vec![10e-12 + 5e-12 * i as f64 + if i == 1 { bend } else { 0.0 }; 2]).collect() };
        assert_eq!(thin(&output(vec![small(1.39e-12)])).unwrap().0, vec![0, 2]);
        assert_eq!(thin(&output(vec![small(1.41e-12)])).unwrap().0, vec![0, 1, 2]);
    }

    #[test]
    fn the_worse_corner_decides_in_either_order() {
        let mild = bent(2e-12);
        let harsh = bent(6e-12);
        assert_eq!(thin(&output(vec![mild.clone(), harsh.clone()])).unwrap().0, vec![0, 1, 2]);
        assert_eq!(thin(&output(vec![harsh, mild.clone()])).unwrap().0, vec![0, 1, 2]);
        assert_eq!(thin(&output(vec![mild.clone(), mild])).unwrap().0, vec![0, 2]);
    }

    #[test]
    fn points_dropped_before_stay_judged() {
        // slews 1 and 2 go first; dropping slew 3 then meets the aim at slew 3 itself (136 ps
        // against 131.5 ps, 0.95 of the aim) but not at slew 2 (126 ps against 121 ps)
        let values = [100e-12, 114e-12, 126e-12, 136e-12, 142e-12];
        let table: Vec<Vec<f64>> = values.iter().map(|value| vec![*value, *value]).collect();
        let output = Output { slews: vec![1e-11, 2e-11, 3e-11, 4e-11, 5e-11], loads: vec![1e-15, 2e-15], tables: vec![table] };
        assert!(miss(136e-12, 131.5e-12) <= 1.0 && miss(126e-12, 121e-12) > 1.0);
        assert_eq!(thin(&output).unwrap(), (vec![0, 3, 4], vec![0, 1]));
        assert!(worst_miss(&output, &[0, 4], &[0, 1]).unwrap() > 1.0);
    }

    #[test]
    fn a_plane_thins_to_its_corners_and_no_further() {
        let plane: Vec<Vec<f64>> = (0..4).map(|i| (0..3).map(|j| 1e-10 + 1e-11 * i as f64 + 2e-11 * j as f64).collect()).collect();
        let output = Output { slews: vec![1e-11, 2e-11, 3e-11, 4e-11], loads: vec![1e-15, 2e-15, 3e-15], tables: vec![plane] };
        assert_eq!(thin(&output).unwrap(), (vec![0, 3], vec![0, 2]));
    }

    #[test]
    fn a_grid_below_two_points_or_a_short_table_fails() {
        let one = Output { slews: vec![1e-11], loads: vec![1e-15, 2e-15], tables: vec![vec![vec![1e-10, 2e-10]]] };
        assert!(thin(&one).unwrap_err().to_string().contains("no two points"));
        let short = Output { slews: vec![1e-11, 2e-11], loads: vec![1e-15, 2e-15], tables: vec![vec![vec![1e-10, 2e-10]]] };
        assert!(thin(&short).is_err());
    }
}
