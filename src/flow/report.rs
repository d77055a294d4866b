use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde_json::Value;

use super::project::Project;
use super::record::read_run;

pub const REPORT_JSON: &str = "build/signoff/dose-trace/report.json";

/// one arcs item of signoff's report
#[derive(Debug, Clone, PartialEq)]
pub struct ArcItem {
    pub cell: String,
    pub corner: String,
    pub name: String,
    pub between: bool,
    pub table_ps: f64,
    pub ngspice_ps: (f64, f64),
}

impl ArcItem {
    /// distance outside the ngspice span, in ps and as a share of its nearer end
    pub fn error(&self) -> (f64, f64) {
        let (low, high) = self.ngspice_ps;
        let nearer = if self.table_ps < low { low } else if self.table_ps > high { high } else { self.table_ps };
        let picoseconds = self.table_ps - nearer;
        (picoseconds, if nearer == 0.0 { 0.0 } else { 100.0 * picoseconds / nearer.abs() })
    }
}

pub fn arc_items(report: &Value) -> Result<Vec<ArcItem>> {
    let items = report
        .pointer("/checks/arcs/items")
        .and_then(Value::as_array)
        .context("report.json has no arcs items")?;
    let mut found = Vec::new();
    for item in items {
        let Some(table) = item.get("table_ps") else { continue };
        let name = item.get("name").and_then(Value::as_str).context("an arcs item has no name")?;
        let table = table.as_f64().with_context(|| format!("{name}: table_ps is no number"))?;
        let span: Vec<f64> = item
            .get("ngspice_ps")
            .and_then(Value::as_array)
            .map(|values| values.iter().filter_map(Value::as_f64).collect())
            .unwrap_or_default();
        if span.is_empty() {
            continue;
        }
        let parts: Vec<&str> = name.split('/').collect();
        if parts.len() < 3 {
            bail!("cannot read arcs item name {name}");
        }
        found.push(ArcItem {
            cell: parts[0].into(),
            corner: parts[1].into(),
            name: name.into(),
            between: name.ends_with("/between"),
            table_ps: table,
            ngspice_ps: (span[0], span[span.len() - 1]),
        });
    }
    Ok(found)
}

/// largest error by share
pub fn worst<'a>(items: impl Iterator<Item = &'a ArcItem>) -> Option<&'a ArcItem> {
    items.max_by(|a, b| a.error().1.abs().total_cmp(&b.error().1.abs()))
}

pub fn summary(project: &Project) -> Result<()> {
    let root = &project.root;
    let report: Value = serde_json::from_str(
        &std::fs::read_to_string(root.join(REPORT_JSON)).with_context(|| format!("cannot read {REPORT_JSON}; run signoff first"))?,
    )
    .with_context(|| format!("cannot read {REPORT_JSON}"))?;
    let record: Value = serde_json::from_str(&std::fs::read_to_string(project.build.join("characterisation.json")).context("no build record; run the build first")?)?;
    let verdict = report.get("verdict").and_then(Value::as_str).context("report.json has no verdict")?;
    let items = arc_items(&report)?;
    let commit = read_run(&project.build)?.commit.context("the build was not run in a git checkout, so its figures name no commit")?;
    let median = report
        .pointer("/figures/kit_median_error_tt_extracted_pct")
        .and_then(Value::as_f64)
        .context("report.json has no kit median error for tt (figures/kit_median_error_tt_extracted_pct)")?;

    let mut text = String::new();
    writeln!(text, "# Summary\n")?;
    writeln!(
        text,
        "The figures below come from `cargo run --release -- build`, `cargo run --release -- synth` and `signoff run signoff/dose-trace.toml` on commit {commit} (the commit the build recorded), and were written by `cargo run --release -- report`. The sign-off verdict of that run was {verdict}.\n"
    )?;
    writeln!(text, "Arc errors are signoff's arcs items: the table against fresh ngspice runs at one grid point and one point between grid points for each arc and edge. An error is how far the table lies outside the span of ngspice values over the side states tried, so a value inside the span counts as zero. On the grid the table and signoff's run simulate the same point, so an on-grid error comes from how the two runs simulate and measure, not from interpolation.\n")?;
    writeln!(text, "The median error of the zero-dose corner tt against the kit's tt_025C_1v80 tables is {median:.2}% (bound 10%). The dose corners are not compared with the kit.\n")?;
    let outcomes = record.as_array().context("the build record is no list")?;
    let mapped = read_mapping(&project.build)?;
    writeln!(text, "## Yosys mapping\n")?;
    writeln!(text, "synth/small.v (module adder_mux, a 4-bit adder feeding a multiplexer) mapped by `cargo run --release -- synth` with `abc -liberty` onto each written library; `stat -liberty` gives the cells and the area, and every cell comes from the library.\n")?;
    writeln!(text, "| Corner | Cells | Area (um^2) | Cells by kind |")?;
    writeln!(text, "|---|---|---|---|")?;
    for corner in &project.corners {
        let mapping = mapped.get(&corner.name).with_context(|| format!("{} has no mapping of {}", super::synth::RECORD, corner.name))?;
        let kinds: Vec<String> = mapping.by_cell.iter().map(|(cell, count)| format!("{count} {}", cell.trim_start_matches("sky130_fd_sc_hd__"))).collect();
        writeln!(text, "| {} | {} | {:.4} | {} |", corner.name, mapping.cells, mapping.area, kinds.join(", "))?;
    }
    writeln!(text)?;
    for corner in &project.corners {
        writeln!(text, "## {}\n", corner.name)?;
        writeln!(text, "| Device type | dn_ot (cm^-2) | dn_it (cm^-2) | dn_sw (cm^-2) |")?;
        writeln!(text, "|---|---|---|---|")?;
        for name in project.dose.device.keys() {
            let found = project.dose.densities(&corner.name, name)?;
            writeln!(text, "| {name} | {:.3e} | {:.3e} | {:.3e} |", found.dn_ot, found.dn_it, found.dn_sw)?;
        }
        writeln!(text)?;
        let built: Vec<String> = outcomes
            .iter()
            .filter(|outcome| outcome.get("corner").and_then(Value::as_str) == Some(&corner.name))
            .map(|outcome| {
                let cell = outcome.get("cell").and_then(Value::as_str).unwrap_or("?");
                match outcome.get("error").and_then(Value::as_str) {
                    None => cell.trim_start_matches("sky130_fd_sc_hd__").to_string(),
                    Some(_) => format!("{} (left out)", cell.trim_start_matches("sky130_fd_sc_hd__")),
                }
            })
            .collect();
        writeln!(text, "Cells: {}.\n", built.join(", "))?;
        writeln!(text, "| Points | Items | Worst arc error | Item |")?;
        writeln!(text, "|---|---|---|---|")?;
        for (label, between) in [("on the grid", false), ("between grid points", true)] {
            let chosen: Vec<&ArcItem> = items.iter().filter(|item| item.corner == corner.name && item.between == between).collect();
            match worst(chosen.iter().copied()) {
                Some(item) => {
                    let (picoseconds, percent) = item.error();
                    writeln!(text, "| {label} | {} | {percent:+.2}% ({picoseconds:+.2} ps) | {} |", chosen.len(), item.name)?;
                }
                None => writeln!(text, "| {label} | 0 | none | |")?,
            }
        }
        writeln!(text)?;
    }
    crate::write_whole(&root.join("reports/summary.md"), &text)
}

fn read_mapping(build: &Path) -> Result<BTreeMap<String, super::synth::Mapping>> {
    let path = build.join(super::synth::RECORD);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}; run dose-trace synth first", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("cannot read {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn item(table: f64, low: f64, high: f64) -> ArcItem {
        ArcItem { cell: "c".into(), corner: "tt".into(), name: "c/tt/delay/A-Y/rise".into(), between: false, table_ps: table, ngspice_ps: (low, high) }
    }

    #[test]
    fn error_against_the_span() {
        assert_eq!(item(100.0, 90.0, 110.0).error(), (0.0, 0.0));
        let (picoseconds, percent) = item(115.5, 90.0, 110.0).error();
        assert!((picoseconds - 5.5).abs() < 1e-9 && (percent - 5.0).abs() < 1e-9);
        let (picoseconds, percent) = item(81.0, 90.0, 110.0).error();
        assert!((picoseconds + 9.0).abs() < 1e-9 && (percent + 10.0).abs() < 1e-9);
    }

    #[test]
    fn worst_in_either_order() {
        let small = item(101.0, 100.0, 100.0);
        let large = item(90.0, 100.0, 100.0);
        assert_eq!(worst([small.clone(), large.clone()].iter()).unwrap(), &large);
        assert_eq!(worst([large.clone(), small].iter()).unwrap(), &large);
    }

    #[test]
    fn report_items_are_read_strictly() {
        let report: Value = serde_json::from_str(
            r#"{"checks": {"arcs": {"items": [
                {"name": "x/tt/delay/A-Y/rise/between", "status": "pass", "table_ps": 10.0, "ngspice_ps": [9.0, 9.5]},
                {"name": "x/tt/capacitance/A", "status": "pass"}]}}}"#,
        )
        .unwrap();
        let items = arc_items(&report).unwrap();
        assert_eq!(items.len(), 1);
        assert!(items[0].between && items[0].corner == "tt");
        assert!(arc_items(&serde_json::json!({"checks": {}})).is_err());
        let garbled = serde_json::json!({"checks": {"arcs": {"items": [{"name": "x/tt/d", "table_ps": "ten", "ngspice_ps": [1.0]}]}}});
        assert!(arc_items(&garbled).is_err());
    }
}
