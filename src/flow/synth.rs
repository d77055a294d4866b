use std::collections::BTreeMap;
use std::io::ErrorKind;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

const DESIGN: &str = "small.v";
const TRIBUF_MAP: &str = "tribuf_map.v";
const FLOP_MAP: &str = "flop_map.v";
const TOP: &str = "adder_mux";

// the registers are library cells before abc runs, so scorr in abc's default script warns on a
// network without them, abc's Liberty reader names the multi-output cells (fa_1) that it leaves
// out of mapping, and read_verilog warns on every z
const EXPLAINED: [&str; 3] = [
    "ABC: Warning: The network is combinational",
    "multi-output cells (for example, \"",
    "Warning: Yosys has only limited support for tri-state logic at the moment.",
];

// check warns on a bus, and such a warning passes only where every driver it lists is a
// three-state buffer
const MULTIPLE_DRIVERS: &str = "Warning: multiple conflicting drivers for ";
const BUFFER_DRIVERS: [&str; 2] = ["($tribuf)", "($_TBUF_)"];

// the closing tally counts warnings that are each judged on their own line
const TALLY: (&str, &str) = ("Warnings: ", " unique messages, ");

const ABC_NEEDS: &str = "abc stops or crashes on a library without an inverter and a two-input AND, NAND, OR or NOR gate, \
     and on one with fewer than three cell functions";

const BUFFER_NEEDS: &str = "every three-state buffer of the design is mapped onto sky130_fd_sc_hd__ebufn_4, \
     which the library must hold";

const FLOP_NEEDS: &str = "every register of the design is mapped onto sky130_fd_sc_hd__sdfxtp_1, \
     which the library must hold";

/// stat -liberty report
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Mapping {
    pub cells: usize,
    /// um^2 in sky130
    pub area: f64,
    pub by_cell: BTreeMap<String, usize>,
}

#[derive(Serialize)]
struct Script {
    liberty: String,
    design: String,
    tribuf_map: String,
    flop_map: String,
    top: &'static str,
    stat: String,
    netlist: String,
}

/// one library, in its run folder
pub fn map(synth: &Path, library: &Path, out_folder: &Path) -> Result<Mapping> {
    run("yosys", synth, library, out_folder)
}

pub const RECORD: &str = "synth/mapping.json";

/// every corner
pub fn map_corners(synth: &Path, build: &Path, corners: &[String]) -> Result<BTreeMap<String, Mapping>> {
    let mut mapped = BTreeMap::new();
    let mut failed = Vec::new();
    for corner in corners {
        let library = super::project::library_file(build, corner);
        match map(synth, &library, &build.join("synth").join(corner)) {
            Ok(mapping) => {
                eprintln!("{corner}: {TOP} mapped to {} cells, area {:.4} um^2", mapping.cells, mapping.area);
                mapped.insert(corner.clone(), mapping);
            }
            Err(error) => {
                eprintln!("{corner}: {TOP} did not map: {error:#}");
                failed.push(corner.clone());
            }
        }
    }
    let record = build.join(RECORD);
    if failed.is_empty() {
        crate::write_whole(&record, &serde_json::to_string_pretty(&mapped)?)?;
        Ok(mapped)
    } else {
        let _ = std::fs::remove_file(&record);
        bail!("{TOP} did not map at {}", failed.join(", "))
    }
}

fn run(program: &str, synth: &Path, library: &Path, out_folder: &Path) -> Result<Mapping> {
    let design = synth.join(DESIGN);
    let tribuf_map = synth.join(TRIBUF_MAP);
    let flop_map = synth.join(FLOP_MAP);
    ensure!(library.is_file(), "Liberty file {} does not exist", library.display());
    ensure!(design.is_file(), "design {} does not exist", design.display());
    ensure!(tribuf_map.is_file(), "three-state map {} does not exist", tribuf_map.display());
    ensure!(flop_map.is_file(), "flip-flop map {} does not exist", flop_map.display());
    std::fs::create_dir_all(out_folder).with_context(|| format!("cannot make {}", out_folder.display()))?;
    let library = std::path::absolute(library)?;
    let out_folder = std::path::absolute(out_folder)?;

    // script
    let log = out_folder.join("yosys.log");
    let stat = out_folder.join("stat.txt");
    let script = Script {
        liberty: quotable(&library)?,
        design: quotable(&std::path::absolute(&design)?)?,
        tribuf_map: quotable(&std::path::absolute(&tribuf_map)?)?,
        flop_map: quotable(&std::path::absolute(&flop_map)?)?,
        top: TOP,
        stat: quotable(&stat)?,
        netlist: quotable(&out_folder.join("mapped.v"))?,
    };
    let template_path = synth.join("map.ys");
    let template =
        std::fs::read_to_string(&template_path).with_context(|| format!("cannot read {}", template_path.display()))?;
    let mut environment = minijinja::Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    let mut text = environment
        .render_str(&template, minijinja::value::Serde(&script))
        .with_context(|| format!("template {}", template_path.display()))?;
    text.push('\n');
    let script_path = out_folder.join("map.ys");
    crate::write_whole(&script_path, &text)?;

    // yosys
    let output = match Command::new(program)
        .arg("-q")
        .arg("-l")
        .arg(&log)
        .arg("-s")
        .arg(&script_path)
        .current_dir(&out_folder)
        // yosys makes $XDG_STATE_HOME/yosys/history, by default under $HOME, so it goes here
        .env("XDG_STATE_HOME", &out_folder)
        .output()
    {
        Ok(output) => output,
        Err(error) if error.kind() == ErrorKind::NotFound => {
            bail!("{program} is not on PATH, and mapping {} needs it", design.display())
        }
        Err(error) => return Err(error).with_context(|| format!("cannot start {program}")),
    };
    let mut console = String::from_utf8_lossy(&output.stdout).into_owned();
    console.push_str(&String::from_utf8_lossy(&output.stderr));
    let place = format!("mapping {} to {}", design.display(), library.display());

    if !output.status.success() {
        let lines: Vec<&str> = console.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
        let shown = lines[lines.len().saturating_sub(8)..].join("\n");
        let hint = if lines.iter().any(|line| line.starts_with("ERROR: ABC")) {
            format!("\n{ABC_NEEDS}")
        } else if lines.iter().any(|line| missing_cell(line, "sky130_fd_sc_hd__ebufn_4")) {
            format!("\n{BUFFER_NEEDS}")
        } else if lines.iter().any(|line| missing_cell(line, "sky130_fd_sc_hd__sdfxtp_1")) {
            format!("\n{FLOP_NEEDS}")
        } else {
            String::new()
        };
        bail!(
            "{program} failed ({}) {place}:\n{shown}{hint}\nsee {}",
            output.status,
            log.display()
        );
    }

    // complaints
    let log_text =
        std::fs::read_to_string(&log).with_context(|| format!("{program} wrote no log {}", log.display()))?;
    let everything = format!("{console}\n{log_text}");
    let found = complaints(&everything);
    ensure!(
        found.is_empty(),
        "{program} complained {place}:\n{}\nsee {}",
        found.join("\n"),
        log.display()
    );

    let report =
        std::fs::read_to_string(&stat).with_context(|| format!("{program} wrote no stat report {}", stat.display()))?;
    parse_stat(&report, TOP).with_context(|| format!("stat report {}", stat.display()))
}

/// hierarchy -check on an instance of a cell the library lacks
fn missing_cell(line: &str, cell: &str) -> bool {
    line.starts_with(&format!("ERROR: Module `\\{cell}'")) && line.ends_with("is not part of the design.")
}

fn complaints(text: &str) -> Vec<&str> {
    let lines: Vec<&str> = text.lines().collect();
    lines
        .iter()
        .enumerate()
        .filter(|(number, line)| {
            let lower = line.to_lowercase();
            (lower.contains("warning") || lower.contains("error"))
                && !EXPLAINED.iter().any(|known| line.contains(known))
                && !(line.starts_with(TALLY.0) && line.contains(TALLY.1))
                && !(line.contains(MULTIPLE_DRIVERS) && buffers_only(&lines[number + 1..]))
        })
        .map(|(_, line)| *line)
        .collect()
}

/// the indented driver lines below a multiple-driver warning
fn buffers_only(following: &[&str]) -> bool {
    let drivers: Vec<&str> = following
        .iter()
        .take_while(|line| line.starts_with("    "))
        .map(|line| line.trim())
        .collect();
    drivers.len() >= 2
        && drivers
            .iter()
            .all(|driver| driver.starts_with("port Y[") && BUFFER_DRIVERS.iter().any(|kind| driver.ends_with(kind)))
}

// the script quotes every path
fn quotable(path: &Path) -> Result<String> {
    let text = path
        .to_str()
        .with_context(|| format!("path {} is not UTF-8", path.display()))?;
    ensure!(
        !text.contains(['"', '\n', '\r']),
        "path {text} holds a quote or a line break"
    );
    Ok(text.to_string())
}

/// Yosys 0.69 table form
fn parse_stat(text: &str, top: &str) -> Result<Mapping> {
    let mut modules = Vec::new();
    let mut total: Option<(usize, f64, f64)> = None;
    let mut chip_area = None;
    let mut by_cell = BTreeMap::new();

    for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
        if line.ends_with("Printing statistics.") || line.starts_with('+') || line.starts_with('|') {
            continue;
        }
        if line.starts_with("of which used for sequential elements:") {
            continue;
        }
        if let Some(name) = line.strip_prefix("===").and_then(|rest| rest.strip_suffix("===")) {
            modules.push(name.trim().to_string());
            continue;
        }
        if line.starts_with("Area for cell type") {
            bail!("{line}");
        }
        if let Some(rest) = line.strip_prefix("Chip area for module ") {
            let (module, value) = rest
                .rsplit_once(':')
                .with_context(|| format!("unparsed line \"{line}\""))?;
            ensure!(
                module.trim_matches(['\'', '\\']) == top,
                "chip area of module {module}, expected {top}"
            );
            ensure!(chip_area.is_none(), "second chip area line \"{line}\"");
            chip_area = Some(number(value, line)?);
            continue;
        }

        // counts and areas
        let words: Vec<&str> = line.split_whitespace().collect();
        let count: usize = words[0].parse().with_context(|| format!("unparsed line \"{line}\""))?;
        let (area, label) = match words.get(1).map(|word| (*word, word.parse::<f64>())) {
            Some(("-", _)) => (None, words[2..].join(" ")),
            Some((_, Ok(area))) => (Some(area), words[2..].join(" ")),
            Some((_, Err(_))) => (None, words[1..].join(" ")),
            None => bail!("unparsed line \"{line}\""),
        };
        ensure!(!label.is_empty(), "unparsed line \"{line}\"");
        if label == "cells" {
            ensure!(total.is_none(), "second cell count \"{line}\"");
            let area = area.with_context(|| format!("no area in \"{line}\"; stat was run without -liberty"))?;
            total = Some((count, area, half_step(words[1])));
        } else if total.is_some() {
            ensure!(!label.contains(' '), "unparsed cell line \"{line}\"");
            let area = area.with_context(|| format!("cell type {label} has no area in the library"))?;
            ensure!(area.is_finite() && area >= 0.0, "cell type {label} has area {area}");
            ensure!(
                by_cell.insert(label.clone(), count).is_none(),
                "cell type {label} is listed twice"
            );
        }
    }

    ensure!(
        modules == [top],
        "stat report lists modules {modules:?}, expected exactly {top}"
    );
    let (cells, listed_area, rounding) = total.context("stat report has no cell count")?;
    let area = chip_area.context("stat report has no chip area")?;
    ensure!(cells > 0, "{top} was mapped to no cells");
    ensure!(
        by_cell.values().sum::<usize>() == cells,
        "cell types add up to {} cells, the report says {cells}",
        by_cell.values().sum::<usize>()
    );
    // the cell line rounds to fewer digits than the chip area line, and not always to the same number
    ensure!(
        (area - listed_area).abs() <= rounding * (1.0 + 1e-9),
        "chip area {area} and cell area {listed_area} disagree"
    );
    Ok(Mapping { cells, area, by_cell })
}

/// half the last digit
fn half_step(text: &str) -> f64 {
    let decimals = text.split_once('.').map_or(0, |(_, fraction)| fraction.len());
    0.5 * 10f64.powi(-(decimals as i32))
}

fn number(text: &str, line: &str) -> Result<f64> {
    let value: f64 = text
        .trim()
        .parse()
        .with_context(|| format!("unparsed number in \"{line}\""))?;
    ensure!(value.is_finite() && value >= 0.0, "{value} in \"{line}\"");
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "
7. Printing statistics.

=== adder_mux ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        | \x20
       47        - wires
       56        - wire bits
        4        - public wires
       13        - public wire bits
        4        - ports
       13        - port bits
       47  178.922 cells
        2    10.01   sky130_fd_sc_hd__a21oi_1
       16   60.058   sky130_fd_sc_hd__inv_1
       29  108.854   sky130_fd_sc_hd__nand2_1

   Chip area for module '\\adder_mux': 178.921600
     of which used for sequential elements: 0.000000 (0.00%)
";

    fn error(text: &str) -> String {
        format!("{:#}", parse_stat(text, TOP).expect_err("the report should be refused"))
    }

    #[test]
    fn reads_report() {
        let mapping = parse_stat(REPORT, TOP).unwrap();
        assert_eq!(mapping.cells, 47);
        assert_eq!(mapping.area, 178.9216);
        assert_eq!(mapping.by_cell.len(), 3);
        assert_eq!(mapping.by_cell["sky130_fd_sc_hd__inv_1"], 16);
        assert_eq!(mapping.by_cell["sky130_fd_sc_hd__nand2_1"], 29);
    }

    // Yosys printed 3.754 for one cell of 3.7536
    #[test]
    fn area_rounded_to_the_printed_digits() {
        let one = "
=== adder_mux ===
        1    3.754 cells
        1    3.754   sky130_fd_sc_hd__nand2_1

   Chip area for module '\\adder_mux': 3.753600
";
        let mapping = parse_stat(one, TOP).unwrap();
        assert_eq!((mapping.cells, mapping.area), (1, 3.7536));
        assert!(error(&one.replace("3.754 cells", "3.7531 cells")).contains("disagree"));
        assert_eq!(half_step("178.922"), 0.0005);
        assert_eq!(half_step("12"), 0.5);
    }

    #[test]
    fn unmapped_cells_fail() {
        let text = "
=== adder_mux ===

        +----------Local Count, excluding submodules.
        | \x20
       20 wires
       19 cells
        4   $_AND_
       15   $_NAND_

   Area for cell type $_AND_ is unknown!
";
        assert!(error(text).contains("no area in \"19 cells\""), "{}", error(text));

        let text = REPORT.replace("16   60.058   sky130_fd_sc_hd__inv_1", "16   -   $_NOT_");
        assert!(
            error(&text).contains("cell type $_NOT_ has no area"),
            "{}",
            error(&text)
        );
    }

    #[test]
    fn garbled_reports_fail() {
        assert!(error("").contains("modules []"));
        assert!(error(&REPORT.replace("=== adder_mux ===", "=== big ===")).contains("expected exactly adder_mux"));
        assert!(
            error(&REPORT.replace("Chip area for module '\\adder_mux': 178.921600\n", "")).contains("no chip area")
        );
        assert!(error(&REPORT.replace("178.921600", "178.9x1600")).contains("unparsed number"));
        assert!(error(&REPORT.replace("47  178.922 cells", "4x7  178.922 cells")).contains("unparsed line"));
        assert!(error(&REPORT.replace("       47  178.922 cells\n", "")).contains("no cell count"));
        assert!(error(&REPORT.replace("29  108.854", "28  108.854")).contains("add up to 46 cells"));
        assert!(error(&REPORT.replace("178.922 cells", "17.8922 cells")).contains("disagree"));
        // half a unit of the last printed digit, on either side
        assert!(error(&REPORT.replace("178.922 cells", "178.9205 cells")).contains("disagree"));
        assert!(error(&REPORT.replace("178.922 cells", "178.9227 cells")).contains("disagree"));
        assert!(error(&REPORT.replace("sky130_fd_sc_hd__a21oi_1", "sky130 a21oi")).contains("unparsed cell line"));
        assert!(error(&format!("{REPORT}ERROR: something else\n")).contains("unparsed line"));

        // the report of older Yosys releases has no table
        let old = "
=== adder_mux ===

   Number of wires:                 47
   Number of cells:                 47
     sky130_fd_sc_hd__inv_1         16
     sky130_fd_sc_hd__nand2_1       31

   Chip area for module '\\adder_mux': 176.419200
";
        assert!(
            error(old).contains("unparsed line \"Number of wires:"),
            "{}",
            error(old)
        );
    }

    #[test]
    fn empty_mapping_fails() {
        let text = "
=== adder_mux ===
        0        - wires
        0        0 cells

   Chip area for module '\\adder_mux': 0.000000
";
        assert!(error(text).contains("mapped to no cells"));
    }

    #[test]
    fn only_explained_warnings_pass() {
        let log = "ABC: + scorr \nABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n\
            ABC: Warning: Detected 1 multi-output cells (for example, \"sky130_fd_sc_hd__fa_1\").\n";
        assert!(complaints(log).is_empty());
        let log = format!(
            "{log}Warning: Wire adder_mux.\\y is used but has no driver.\nABC: Error: Current library is not available.\n"
        );
        assert_eq!(complaints(&log).len(), 2);
    }

    #[test]
    fn bus_of_buffers_passes() {
        let bus = "Warning: multiple conflicting drivers for adder_mux.\\bus:\n\
            \x20   port Y[0] of cell $ternary$small.v:18$5 ($tribuf)\n\
            \x20   port Y[0] of cell $ternary$small.v:17$4 ($tribuf)\n\
            Warning: multiple conflicting drivers for adder_mux.\\bus:\n\
            \x20   port Y[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$91 ($_TBUF_)\n\
            \x20   port Y[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$92 ($_TBUF_)\n\
            small.v:17: Warning: Yosys has only limited support for tri-state logic at the moment.\n";
        assert!(complaints(bus).is_empty(), "{:?}", complaints(bus));

        // drivers that are not all buffers
        let mixed = bus.replacen("($tribuf)", "($_AND_)", 1);
        assert_eq!(complaints(&mixed).len(), 1, "{:?}", complaints(&mixed));
        let input = bus.replacen("port Y[0] of cell $ternary$small.v:18$5 ($tribuf)", "module input \\bus[0]", 1);
        assert_eq!(complaints(&input).len(), 1);
        let lone = "Warning: multiple conflicting drivers for adder_mux.\\bus:\n    port Y[0] of cell $4 ($tribuf)\n";
        assert_eq!(complaints(lone).len(), 1);
        assert_eq!(complaints("Warning: multiple conflicting drivers for adder_mux.\\bus:\n").len(), 1);
        let unindented = "Warning: multiple conflicting drivers for adder_mux.\\bus:\nport Y[0] of cell $4 ($tribuf)\nport Y[0] of cell $5 ($tribuf)\n";
        assert_eq!(complaints(unindented).len(), 1);
    }

    #[test]
    fn missing_cell_is_told_by_name() {
        let line = "ERROR: Module `\\sky130_fd_sc_hd__sdfxtp_1' referenced in module `\\adder_mux' in cell \
            `$auto$ff.cc:337:slice$95' is not part of the design.";
        assert!(missing_cell(line, "sky130_fd_sc_hd__sdfxtp_1"));
        assert!(!missing_cell(line, "sky130_fd_sc_hd__sdfxtp"));
        assert!(!missing_cell(line, "sky130_fd_sc_hd__ebufn_4"));
        assert!(!missing_cell(line.trim_end_matches('.'), "sky130_fd_sc_hd__sdfxtp_1"));
    }

    #[test]
    fn missing_program_is_named() {
        let folder = std::env::temp_dir().join(format!("dose-trace-synth-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let library = folder.join("dose_trace__tt.lib");
        std::fs::write(&library, "library (\"dose_trace__tt\") {\n}\n").unwrap();
        let message = format!("{:#}", run("yosys-not-installed", Path::new("synth"), &library, &folder).unwrap_err());
        assert!(message.contains("yosys-not-installed is not on PATH"), "{message}");

        let message = format!("{:#}", map(Path::new("synth"), &folder.join("missing.lib"), &folder).unwrap_err());
        assert!(message.contains("missing.lib does not exist"), "{message}");
    }
}
