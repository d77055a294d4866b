use anyhow::{Context, Result};

use super::{grid_of, read_grids};
use crate::flow::pool::pool;
use crate::flow::project::Project;
use crate::procedure::{self, Record};

/// largest relative change
pub fn largest_change(coarse: &[[f64; 4]], fine: &[[f64; 4]]) -> f64 {
    largest_at(coarse, fine).0
}

/// Largest relative change, with its point and figure (rise delay, fall delay, rise slew, fall
/// slew). A disable arc's slews are zero in both and change by nothing.
pub fn largest_at(coarse: &[[f64; 4]], fine: &[[f64; 4]]) -> (f64, usize, usize) {
    let mut found = (0.0, 0, 0);
    for (point, (a, b)) in coarse.iter().zip(fine).enumerate() {
        for (figure, (x, y)) in a.iter().zip(b).enumerate() {
            let change = if x == y { 0.0 } else { ((x - y) / y).abs() };
            if change > found.0 {
                found = (change, point, figure);
            }
        }
    }
    found
}

/// time-step study
pub fn converge(project: &Project, cells: &[String], workers: usize, step_fraction: Option<f64>, fine_options: Option<String>) -> Result<()> {
    let grids = read_grids(&project.root.join("config/grids.toml"))?;
    project.prepare(cells, &["tt".to_string()])?;
    let mut coarse = project.cells.method.clone();
    if let Some(fraction) = step_fraction {
        anyhow::ensure!(fraction > 0.0 && fraction < 1.0, "step fraction {fraction} must lie between 0 and 1");
        coarse.step_fraction = fraction;
    }
    let mut halved = coarse.clone();
    match fine_options {
        Some(options) => halved.options = options,
        None => halved.step_fraction /= 2.0,
    }
    let jobs: Vec<(String, bool)> = cells.iter().flat_map(|cell| [(cell.clone(), false), (cell.clone(), true)]).collect();
    let results = pool(jobs, workers, |(cell, fine)| -> Result<(String, bool, Vec<[f64; 4]>, f64)> {
        let mut setup = project.setup(cell, "tt", grid_of(&grids, cell)?, if *fine { "converge-fine" } else { "converge" })?;
        setup.method = if *fine { &halved } else { &coarse };
        setup.clear_folder()?;
        let arcs = procedure::arcs_of(&setup)?;
        let mut points = Vec::new();
        for (index, arc) in arcs.iter().enumerate() {
            let grid = &setup.grids[&arc.output];
            points.push((index, 0, grid.slews[0], grid.loads[0]));
            points.push((index, 0, *grid.slews.last().unwrap(), *grid.loads.last().unwrap()));
        }
        let mut record = Record::default();
        let edges = procedure::measure(&setup, "converge", &points, &mut record).with_context(|| format!("{cell} at tt"))?;
        let values = edges.iter().map(|found| &found.edges).map(|edge| [edge.rise_delay, edge.fall_delay, edge.rise_slew, edge.fall_slew]).collect();
        Ok((cell.clone(), *fine, values, record.core_seconds))
    });
    let mut found = std::collections::BTreeMap::new();
    for result in results {
        let (cell, fine, values, seconds) = result?;
        found.insert((cell, fine), (values, seconds));
    }
    println!("step_fraction {} and \"{}\" against {} and \"{}\"", coarse.step_fraction, coarse.options, halved.step_fraction, halved.options);
    for cell in cells {
        let (coarse, seconds) = &found[&(cell.clone(), false)];
        let (fine, fine_seconds) = &found[&(cell.clone(), true)];
        let (change, point, figure) = largest_at(coarse, fine);
        let names = ["rise delay", "fall delay", "rise slew", "fall slew"];
        println!(
            "{cell}: largest change {:.3}% over {} points ({} of point {point}, {:e} against {:e} s), {seconds:.1} and {fine_seconds:.1} core-s",
            100.0 * change,
            coarse.len(),
            names[figure],
            coarse.get(point).map_or(0.0, |values| values[figure]),
            fine.get(point).map_or(0.0, |values| values[figure])
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn change_in_either_order() {
        let a = [[100.0, 50.0, 20.0, 10.0]];
        let b = [[100.2, 50.0, 20.0, 10.0]];
        assert!((largest_change(&a, &b) - 0.2 / 100.2).abs() < 1e-12);
        assert!((largest_change(&b, &a) - 0.002).abs() < 1e-12);
    }
}
