use std::fmt::Write;
use std::path::Path;
use std::sync::OnceLock;

use anyhow::{Context, Result, anyhow, bail, ensure};
use plotters::coord::ranged1d::SegmentValue;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};
use serde_json::Value;

use super::paths::read_report;
use super::pending::{Pending, STAND_INS};
use super::project::Project;
use super::record::BuildRecord;
use super::report::{ArcItem, on_tool_rows, verdict};
use crate::check::stand_in;
use crate::path::timing::Handling;

/// Bin edges in percent, shared by every histogram so that corners and figures compare bin for
/// bin. The arcs bound (5%) and the path and reference bound (10%) are edges, 1% and 2% resolve
/// the close fits, and 20% separates the tail. Zero lies inside the middle bin, because an arcs
/// item inside signoff's span of ngspice values counts as exactly zero. A bin holds its lower
/// edge and not its upper one, the first bin holds every error below -20% and the last every
/// error of 20% and above.
pub const EDGES: [f64; 10] = [-20.0, -10.0, -5.0, -2.0, -1.0, 1.0, 2.0, 5.0, 10.0, 20.0];
pub const BINS: usize = EDGES.len() + 1;

pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
pub const FOLDER: &str = "reports";
pub const REFERENCE_CSV: &str = "signoff/dose-trace/models/reference.tt.csv";
const STAND_IN_VERDICT: &str = "ebufn_4_z.json";

/// signoff's median of the reference entries, as read back here, within this many points
const MEDIAN_POINTS: f64 = 0.01;

const WIDTH: u32 = 1200;
const PANEL: u32 = 340;
const TITLE: u32 = 44;
const NOTE_LINE: u32 = 22;
const NOTE_CHARACTERS: usize = 150;

/// the bin of one error
pub fn bin(percent: f64) -> Result<usize> {
    ensure!(percent.is_finite(), "an error of {percent}% cannot be binned");
    Ok(EDGES.partition_point(|edge| *edge <= percent))
}

pub fn label(bin: usize) -> String {
    match bin {
        0 => format!("< {}", EDGES[0]),
        _ if bin == BINS - 1 => format!(">= {}", EDGES[BINS - 2]),
        _ => format!("[{}, {})", EDGES[bin - 1], EDGES[bin]),
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub counts: [usize; BINS],
}

impl Histogram {
    pub fn of(errors: &[f64]) -> Result<Histogram> {
        let mut counts = [0; BINS];
        for error in errors {
            counts[bin(*error)?] += 1;
        }
        Ok(Histogram { counts })
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum()
    }
}

pub struct Series {
    pub label: String,
    pub histogram: Histogram,
}

impl Series {
    fn of(label: &str, errors: &[f64]) -> Result<Series> {
        ensure!(!errors.is_empty(), "no {label} to bin");
        Ok(Series { label: label.into(), histogram: Histogram::of(errors).with_context(|| label.to_string())? })
    }
}

/// one picture
pub struct Figure {
    pub file: String,
    pub corner: String,
    pub title: String,
    pub axis: String,
    pub panels: Vec<Series>,
    pub note: String,
}

/// path and stage errors of one corner
pub fn path_errors(file: &Path) -> Result<(Vec<f64>, Vec<f64>)> {
    let report = read_report(file)?;
    let mut paths = Vec::new();
    let mut stages = Vec::new();
    for case in &report.cases {
        let tied: Vec<f64> = case.outcomes.iter().filter(|outcome| outcome.handling == Handling::Tied).map(|outcome| outcome.percent).collect();
        ensure!(!tied.is_empty(), "{}: {} {} launch has no tied figure", file.display(), case.path, case.launch.name());
        paths.extend(tied);
        stages.extend(case.stages.iter().map(|stage| stage.percent));
    }
    ensure!(!paths.is_empty(), "{} holds no case", file.display());
    ensure!(!stages.is_empty(), "{} holds no stage", file.display());
    Ok((paths, stages))
}

/// The stand-in table that an arcs item of ebufn_4's Z falls in, as the verdict names its
/// tables (cell_rise A-Z, fall_transition TE_B-Z and so on), the timing type left off.
pub fn stand_in_table(name: &str) -> Result<String> {
    let parts: Vec<&str> = name.split('/').collect();
    ensure!(parts.len() >= 5 && parts[0] == stand_in::CELL, "{name} is no {} delay or slew item", stand_in::CELL);
    let pins = parts[3].split('~').next().unwrap_or_default();
    let edge = match parts[4] {
        "rise" | "fall" => parts[4],
        other => bail!("{name}: edge {other} is neither rise nor fall"),
    };
    Ok(match parts[2] {
        "delay" => format!("cell_{edge} {pins}"),
        "slew" => format!("{edge}_transition {pins}"),
        other => bail!("{name}: {other} is neither delay nor slew"),
    })
}

/// one point that the stand-in judged
#[derive(Debug, Clone, PartialEq)]
pub struct StandInPoint {
    pub table: String,
    pub slew_ps: f64,
    pub index_2_ff: f64,
    pub error_pct: f64,
    pub between: bool,
}

/// every point that the stand-in judged at one corner
pub fn stand_in_figures(verdict: &Value, corner: &str) -> Result<Vec<StandInPoint>> {
    let place = format!("the stand-in's verdict at {corner}");
    let points = verdict.pointer(&format!("/corners/{corner}/points")).and_then(Value::as_array).with_context(|| format!("{place} has no points"))?;
    ensure!(!points.is_empty(), "{place} lists no point");
    let mut found = Vec::new();
    for (at, point) in points.iter().enumerate() {
        let table = point.get("table").and_then(Value::as_str).with_context(|| format!("{place}: point {at} has no table"))?;
        let number = |key: &str| point.get(key).and_then(Value::as_f64).with_context(|| format!("{place}: point {at} of {table} has no {key}"));
        let between = point.get("between").and_then(Value::as_bool).with_context(|| format!("{place}: point {at} of {table} has no between"))?;
        found.push(StandInPoint { table: table.to_string(), slew_ps: number("slew_ps")?, index_2_ff: number("index_2_ff")?, error_pct: number("error_pct")?, between });
    }
    Ok(found)
}

/// Liberty against ngspice at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct LibertyErrors {
    pub grid: Vec<f64>,
    pub between: Vec<f64>,
    /// items under 'tool:' rows, each replaced by the stand-in's figure at its point
    pub swapped: usize,
}

/// the same slew or load within 0.1%, as signoff's text rounds it to four figures
fn same(written: f64, judged: f64) -> bool {
    (written - judged).abs() <= 1e-3 * judged.abs()
}

/// Signoff's arcs items of one corner, where an item under a 'tool:' row gives way to the
/// stand-in's own figure at the item's slew and load in the same table.
pub fn liberty_errors(items: &[ArcItem], corner: &str, pending: &Pending, verdict: &Value) -> Result<LibertyErrors> {
    let mut errors = LibertyErrors { grid: Vec::new(), between: Vec::new(), swapped: 0 };
    let mut figures: Option<Vec<StandInPoint>> = None;
    for item in items.iter().filter(|item| item.corner == corner) {
        if !on_tool_rows(pending, &item.name) {
            let (_, percent) = item.error();
            if item.between { errors.between.push(percent) } else { errors.grid.push(percent) }
            continue;
        }
        if figures.is_none() {
            figures = Some(stand_in_figures(verdict, corner)?);
        }
        let table = stand_in_table(&item.name)?;
        let (slew, load) = stand_in::read_point_text(&item.text).with_context(|| format!("{}", item.name))?;
        let prefix = format!("{table} (");
        let chosen: Vec<&StandInPoint> = figures.iter().flatten().filter(|point| point.table.starts_with(&prefix) && same(slew * 1e12, point.slew_ps) && same(load * 1e15, point.index_2_ff)).collect();
        let [point] = chosen.as_slice() else {
            bail!("{}: the stand-in's verdict at {corner} holds {} points of {table} at slew {:.4} ps and load {:.4} fF, not one", item.name, chosen.len(), slew * 1e12, load * 1e15);
        };
        ensure!(point.between == item.between, "{}: the stand-in's point at its slew and load lies {} grid points", item.name, if point.between { "between" } else { "on" });
        if item.between { errors.between.push(point.error_pct) } else { errors.grid.push(point.error_pct) }
        errors.swapped += 1;
    }
    Ok(errors)
}

/// one line of signoff's reference file
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

/// delays and slews, which signoff's median is taken of
pub fn is_delay_or_slew(table: &str) -> Result<bool> {
    match table {
        "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" => Ok(true),
        "rise_constraint" | "fall_constraint" => Ok(false),
        other => bail!("table {other} is neither a delay, a slew nor a constraint"),
    }
}

/// signoff's tt entries against the kit, every line read or the whole file refused
pub fn read_reference(file: &Path) -> Result<Vec<Entry>> {
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read {}; run signoff first", file.display()))?;
    let mut lines = text.lines();
    let header: Vec<&str> = lines.next().with_context(|| format!("{} is empty", file.display()))?.split(',').collect();
    let column = |name: &str| header.iter().position(|field| field.trim() == name).with_context(|| format!("{} has no column {name}", file.display()));
    let (table, own, kit) = (column("table")?, column("own_ps")?, column("kit_ps")?);

    let mut entries = Vec::new();
    for (number, line) in lines.enumerate() {
        let place = || format!("{} line {}", file.display(), number + 2);
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(fields.len() == header.len() && !line.contains('"'), "{}: {} fields where the header has {}", place(), fields.len(), header.len());
        let figure = |at: usize| -> Result<f64> {
            let value: f64 = fields[at].trim().parse().with_context(|| format!("{}: {} is no number", place(), fields[at]))?;
            ensure!(value.is_finite(), "{}: {value} is no finite number", place());
            Ok(value)
        };
        let entry = Entry { table: fields[table].trim().to_string(), own_ps: figure(own)?, kit_ps: figure(kit)? };
        is_delay_or_slew(&entry.table).with_context(place)?;
        entries.push(entry);
    }
    ensure!(!entries.is_empty(), "{} holds no entry", file.display());
    Ok(entries)
}

/// errors of the delays and slews against the kit, and how many constraint entries were left
pub fn reference_errors(entries: &[Entry]) -> Result<(Vec<f64>, usize)> {
    let mut errors = Vec::new();
    let mut constraints = 0;
    for entry in entries {
        if !is_delay_or_slew(&entry.table)? {
            constraints += 1;
            continue;
        }
        ensure!(entry.kit_ps != 0.0, "a {} entry of the kit is zero, so it has no error", entry.table);
        errors.push(100.0 * (entry.own_ps - entry.kit_ps) / entry.kit_ps.abs());
    }
    Ok((errors, constraints))
}

pub fn median_magnitude(errors: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = errors.iter().map(|error| error.abs()).collect();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => None,
        count if count % 2 == 1 => Some(sorted[middle]),
        _ => Some((sorted[middle - 1] + sorted[middle]) / 2.0),
    }
}

fn read_font(file: &Path) -> Result<Vec<u8>> {
    std::fs::read(file).with_context(|| format!("cannot read the font {}; the pictures need the Debian package fonts-dejavu-core", file.display()))
}

/// The font is loaded once. plotters keeps a registered font for the whole process, so the
/// bytes are leaked on purpose.
fn load_font() -> Result<()> {
    static LOADED: OnceLock<Result<(), String>> = OnceLock::new();
    LOADED
        .get_or_init(|| {
            let bytes = read_font(Path::new(FONT)).map_err(|error| format!("{error:#}"))?;
            plotters::style::register_font("sans-serif", FontStyle::Normal, Box::leak(bytes.into_boxed_slice())).map_err(|_| format!("{FONT} is no font that the pictures can use"))
        })
        .clone()
        .map_err(|message| anyhow!(message))
}

fn wrapped(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = vec![String::new()];
    for word in text.split_whitespace() {
        let line = lines.last_mut().expect("one line at least");
        if !line.is_empty() && line.len() + 1 + word.len() > NOTE_CHARACTERS {
            lines.push(word.to_string());
        } else {
            if !line.is_empty() {
                line.push(' ');
            }
            line.push_str(word);
        }
    }
    lines
}

pub fn draw(figure: &Figure, file: &Path) -> Result<()> {
    load_font()?;
    let note = wrapped(&figure.note);
    let height = TITLE + PANEL * figure.panels.len() as u32 + NOTE_LINE * (note.len() as u32 + 1);
    let failed = |error: &dyn std::fmt::Display| anyhow!("cannot draw {}: {error}", file.display());

    let root = BitMapBackend::new(file, (WIDTH, height)).into_drawing_area();
    root.fill(&WHITE).map_err(|error| failed(&error))?;
    let (upper, lower) = root.split_vertically(TITLE + PANEL * figure.panels.len() as u32);
    let charts = upper.titled(&figure.title, ("sans-serif", 24)).map_err(|error| failed(&error))?;

    // panels
    for (area, series) in charts.split_evenly((figure.panels.len(), 1)).iter().zip(&figure.panels) {
        let counts = &series.histogram.counts;
        let most = counts.iter().copied().max().unwrap_or(0);
        let mut chart = ChartBuilder::on(area)
            .caption(format!("{}, {} items", series.label, series.histogram.total()), ("sans-serif", 18))
            .margin(12)
            .x_label_area_size(48)
            .y_label_area_size(64)
            .build_cartesian_2d((0..BINS - 1).into_segmented(), 0..most + most / 6 + 1)
            .map_err(|error| failed(&error))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .light_line_style(WHITE)
            .x_labels(BINS)
            .x_label_formatter(&|value| match value {
                SegmentValue::CenterOf(bin) if *bin < BINS => label(*bin),
                _ => String::new(),
            })
            .x_desc(figure.axis.as_str())
            .y_desc("items (count)")
            .label_style(("sans-serif", 14))
            .axis_desc_style(("sans-serif", 16))
            .draw()
            .map_err(|error| failed(&error))?;
        chart
            .draw_series(counts.iter().enumerate().map(|(bin, count)| {
                let mut bar = Rectangle::new([(SegmentValue::Exact(bin), 0), (SegmentValue::Exact(bin + 1), *count)], RGBColor(70, 110, 170).filled());
                bar.set_margin(0, 0, 8, 8);
                bar
            }))
            .map_err(|error| failed(&error))?;
        let above = TextStyle::from(("sans-serif", 14).into_font()).pos(Pos::new(HPos::Center, VPos::Bottom));
        chart
            .draw_series(counts.iter().enumerate().map(|(bin, count)| Text::new(count.to_string(), (SegmentValue::CenterOf(bin), *count), above.clone())))
            .map_err(|error| failed(&error))?;
    }

    // note under the panels
    for (line, text) in note.iter().enumerate() {
        lower.draw(&Text::new(text.clone(), (20, (NOTE_LINE / 2 + NOTE_LINE * line as u32) as i32), ("sans-serif", 16))).map_err(|error| failed(&error))?;
    }
    root.present().map_err(|error| failed(&error))?;
    Ok(())
}

/// every figure of the run, in the order of the summary
pub fn figures(project: &Project, record: &BuildRecord, items: &[ArcItem], pending: &Pending, median: f64) -> Result<Vec<Figure>> {
    let build = &project.build;
    let mut found = Vec::new();

    // paths and stages
    for corner in &project.corners {
        let name = &corner.name;
        let (paths, stages) = path_errors(&build.join("paths").join(format!("{name}.json")))?;
        found.push(Figure {
            file: format!("paths_{name}.png"),
            corner: name.clone(),
            title: format!("Paths and stages at {name}: OpenSTA against ngspice"),
            axis: "error, (STA - SPICE) / SPICE (%)".into(),
            note: format!(
                "Paths: the tied figure of each path, side set and launch edge, the one that is gated at 10% ({} figures). The plain figures are not binned. Stages: the delay figure of every stage of those cases ({}). From build/paths/{name}.json. A bin holds its lower edge.",
                paths.len(),
                stages.len()
            ),
            panels: vec![Series::of("paths (tied)", &paths)?, Series::of("stages", &stages)?],
        });
    }

    // Liberty against ngspice
    let stand_in = verdict(build, &format!("{STAND_INS}/{STAND_IN_VERDICT}"), record)?;
    for corner in &project.corners {
        let name = &corner.name;
        let errors = liberty_errors(items, name, pending, &stand_in)?;
        let swapped = match errors.swapped {
            0 => "No item stands under a 'tool:' row of signoff/pending.".to_string(),
            count => format!(
                "The {count} {} items under 'tool:' rows of signoff/pending are binned with the stand-in {}'s own figure at each item's slew and load, with the deck load of index_2 less C_Z.",
                stand_in::CELL.trim_start_matches("sky130_fd_sc_hd__"),
                stand_in::NAME
            ),
        };
        found.push(Figure {
            file: format!("liberty_{name}.png"),
            corner: name.clone(),
            title: format!("Liberty against ngspice at {name}: signoff's arcs items"),
            axis: "error, table outside the ngspice span (%)".into(),
            note: format!("Every delay and slew item of signoff's arcs check at {name}, on grid points and between them. {swapped} An item passes within 5% or 2 ps, so a short delay can pass at a large share. A bin holds its lower edge."),
            panels: vec![Series::of("on grid points", &errors.grid)?, Series::of("between grid points", &errors.between)?],
        });
    }

    // tt against the kit
    let entries = read_reference(&project.build.join(REFERENCE_CSV))?;
    let (errors, constraints) = reference_errors(&entries)?;
    let read = median_magnitude(&errors).context("the reference file holds no delay or slew")?;
    ensure!((read - median).abs() <= MEDIAN_POINTS, "the median error of {REFERENCE_CSV} is {read:.4}%, and signoff reports {median:.4}%");
    found.push(Figure {
        file: "reference_tt.png".into(),
        corner: "tt".into(),
        title: "tt against the kit's tt_025C_1v80 tables: signoff's reference entries".into(),
        axis: "error, (table - kit) / kit (%)".into(),
        note: format!(
            "Every delay and slew entry of build/signoff/dose-trace/models/reference.tt.csv ({}), whose median magnitude is {read:.2}%. The {constraints} setup, hold and pulse-width entries are left out, as signoff does not judge them. A bin holds its lower edge.",
            errors.len()
        ),
        panels: vec![Series::of("delays and slews", &errors)?],
    });
    Ok(found)
}

/// Draws every figure into build/reports, copies it beside the summary and gives the bin
/// counts as tables.
pub fn section(text: &mut String, project: &Project, record: &BuildRecord, items: &[ArcItem], pending: &Pending, median: f64) -> Result<()> {
    load_font()?;
    let figures = figures(project, record, items, pending, median)?;
    let folder = project.build.join(FOLDER);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let beside = project.root.join("reports");
    std::fs::create_dir_all(&beside).with_context(|| format!("cannot make {}", beside.display()))?;
    for figure in &figures {
        let file = folder.join(&figure.file);
        draw(figure, &file)?;
        std::fs::copy(&file, beside.join(&figure.file)).with_context(|| format!("cannot copy {} to {}", file.display(), beside.display()))?;
    }

    writeln!(text, "\n## Error histograms\n")?;
    writeln!(text, "`cargo run --release -- report` bins the errors of the same run and draws each histogram as a PNG file in build/reports, copied beside this summary. Every histogram has the same bins in percent. A bin holds its lower edge and not its upper one, and the outer bins hold every error below -20% and every error of 20% and above. Each row gives the count in every bin, which adds up to its items.\n")?;
    let mut header = "| Corner | Figures | Items |".to_string();
    let mut rule = "|---|---|---|".to_string();
    for bin in 0..BINS {
        header.push_str(&format!(" {} |", label(bin)));
        rule.push_str("---|");
    }
    header.push_str(" Picture |");
    rule.push_str("---|");
    for (prefix, heading) in [("paths_", "Paths and stages, STA against SPICE"), ("liberty_", "Liberty against ngspice"), ("reference_", "tt against the kit")] {
        writeln!(text, "### {heading}\n")?;
        writeln!(text, "{header}\n{rule}")?;
        let chosen: Vec<&Figure> = figures.iter().filter(|figure| figure.file.starts_with(prefix)).collect();
        for figure in &chosen {
            for series in &figure.panels {
                let counts: Vec<String> = series.histogram.counts.iter().map(usize::to_string).collect();
                writeln!(text, "| {} | {} | {} | {} | {} |", figure.corner, series.label, series.histogram.total(), counts.join(" | "), figure.file)?;
            }
        }
        writeln!(text)?;
        for figure in &chosen {
            writeln!(text, "{}: {}\n", figure.file, figure.note)?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("dose-trace-histogram-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn item(name: &str, table: f64, low: f64, high: f64) -> ArcItem {
        let parts: Vec<&str> = name.split('/').collect();
        let text = format!("the table gives {table} ps at slew 809.8 ps (a straight ramp), load 224.3 fF, Z starting at 1.8 V; ngspice {low} ps");
        ArcItem { cell: parts[0].into(), corner: parts[1].into(), name: name.into(), between: name.ends_with("/between"), table_ps: table, ngspice_ps: (low, high), text }
    }

    #[test]
    fn bins_add_up_to_the_items() {
        let errors = [-1e9, -20.0, -7.5, -0.0, 0.0, 0.3, 4.99, 12.0, 20.0, 1e9, -3.0, 1.0];
        let histogram = Histogram::of(&errors).unwrap();
        assert_eq!(histogram.total(), errors.len());
        assert_eq!(histogram.counts[0], 1);
        assert_eq!(histogram.counts[BINS - 1], 2);
        assert!(Histogram::of(&[1.0, f64::NAN]).is_err());
        assert_eq!(Histogram::of(&[]).unwrap().total(), 0);
    }

    #[test]
    fn an_error_on_an_edge_falls_in_one_bin() {
        for (at, edge) in EDGES.iter().enumerate() {
            let histogram = Histogram::of(&[*edge]).unwrap();
            assert_eq!(histogram.total(), 1);
            assert_eq!(histogram.counts[at + 1], 1, "{edge}% belongs to {}", label(at + 1));
            assert_eq!(bin(edge - 1e-9).unwrap(), at);
        }
        assert_eq!(label(3), "[-5, -2)");
        assert_eq!(bin(5.0).unwrap(), bin(9.99).unwrap());
    }

    #[test]
    fn tool_rows_give_way_to_the_stand_in() {
        let pending = Pending::parse("dose-trace:arcs:sky130_fd_sc_hd__ebufn_4/*/delay/*  tool: the deck load differs; the stand-in ebufn_4_z judges it\n").unwrap();
        let mut between = item("sky130_fd_sc_hd__ebufn_4/tt/delay/TE_B-Z~neg/rise/between", 250.0, 360.0, 361.0);
        between.text = "the table gives 250.0 ps at slew 313 ps (a straight ramp), load 194.8 fF, Z starting at 0 V; ngspice 360.0 ps".into();
        let items = [
            item("sky130_fd_sc_hd__ebufn_4/tt/delay/TE_B-Z~neg/rise", 248.9, 361.9, 361.9),
            between,
            item("sky130_fd_sc_hd__ebufn_4/tt/slew/A-Z/rise", 30.0, 30.0, 30.0),
            item("sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall/between", 103.0, 100.0, 100.0),
            item("sky130_fd_sc_hd__inv_1/tt_tid1/delay/A-Y/fall", 50.0, 100.0, 100.0),
        ];
        let point = |table: &str, slew: f64, load: f64, error: f64, between: bool| serde_json::json!({"table": table, "slew_ps": slew, "index_2_ff": load, "error_pct": error, "between": between});
        let verdict = serde_json::json!({"corners": {"tt": {"points": [
            point("cell_rise TE_B-Z (three_state_enable)", 809.8, 224.3, 1.5, false),
            point("cell_rise TE_B-Z (three_state_enable)", 313.0, 194.8, -2.45, true),
            point("cell_rise TE_B-Z (three_state_enable)", 500.0, 100.0, -0.5, false),
            point("cell_rise A-Z (combinational)", 809.8, 224.3, 0.5, false),
        ]}}});
        let errors = liberty_errors(&items, "tt", &pending, &verdict).unwrap();
        assert_eq!(errors.swapped, 2);
        assert_eq!(errors.grid, vec![1.5, 0.0]);
        assert_eq!(errors.between, vec![-2.45, 3.0]);
        assert_eq!(Histogram::of(&errors.between).unwrap().counts[bin(-31.2).unwrap()], 0);

        // a point off by more than signoff's rounding, and one the verdict lacks
        let shifted = serde_json::json!({"corners": {"tt": {"points": [point("cell_rise TE_B-Z (three_state_enable)", 811.0, 224.3, 1.5, false), point("cell_rise TE_B-Z (three_state_enable)", 313.0, 194.8, -2.45, true)]}}});
        assert!(format!("{:#}", liberty_errors(&items, "tt", &pending, &shifted).unwrap_err()).contains("holds 0 points"));
        let rounded = serde_json::json!({"corners": {"tt": {"points": [point("cell_rise TE_B-Z (three_state_enable)", 810.5, 224.3, 1.5, false), point("cell_rise TE_B-Z (three_state_enable)", 313.0, 194.8, -2.45, true)]}}});
        assert_eq!(liberty_errors(&items, "tt", &pending, &rounded).unwrap().swapped, 2);
        let missing = serde_json::json!({"corners": {"tt": {"points": [point("cell_fall A-Z (combinational)", 809.8, 224.3, 1.0, false)]}}});
        assert!(liberty_errors(&items, "tt", &pending, &missing).is_err());
        assert!(liberty_errors(&items, "tt", &pending, &serde_json::json!({"corners": {}})).is_err());
        assert_eq!(stand_in_table("sky130_fd_sc_hd__ebufn_4/tt_tid2/slew/TE_B-Z~neg/fall/between").unwrap(), "fall_transition TE_B-Z");
    }

    #[test]
    fn a_missing_or_garbled_stand_in_verdict_fails() {
        let folder = scratch("verdict");
        std::fs::create_dir_all(folder.join(STAND_INS)).unwrap();
        let record = BuildRecord { id: "1-2".into(), ..BuildRecord::default() };
        let name = format!("{STAND_INS}/{STAND_IN_VERDICT}");
        assert!(verdict(&folder, &name, &record).is_err());
        std::fs::write(folder.join(&name), "{\"build\": \"1-2\", \"passed\": tr").unwrap();
        assert!(verdict(&folder, &name, &record).is_err());
        std::fs::write(folder.join(&name), serde_json::json!({"build": "1-2", "passed": true, "corners": {"tt": {"points": [{"table": "cell_rise A-Z (combinational)", "slew_ps": 5.0, "index_2_ff": 11.23, "error_pct": "small", "between": false}]}}}).to_string()).unwrap();
        let read = verdict(&folder, &name, &record).unwrap();
        assert!(format!("{:#}", stand_in_figures(&read, "tt").unwrap_err()).contains("has no error_pct"));
        assert!(stand_in_figures(&read, "tt_tid1").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_or_garbled_reference_file_fails() {
        let folder = scratch("reference");
        let file = folder.join("reference.tt.csv");
        assert!(read_reference(&file).is_err());
        let header = "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n";
        std::fs::write(&file, format!("{header}x,A-Y,combinational,cell_rise,0 0,11.0,10.0\r\nx,CLK-D,setup_rising,rise_constraint,0 0,5.0,4.0\r\n")).unwrap();
        let (errors, constraints) = reference_errors(&read_reference(&file).unwrap()).unwrap();
        assert!((errors[0] - 10.0).abs() < 1e-9 && errors.len() == 1 && constraints == 1);
        for garbled in [
            "",
            "cell,arc,timing_type,table,index,own_ps\nx,A-Y,combinational,cell_rise,0 0,11.0\n",
            "cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,combinational,cell_rise,0 0,11.0\n",
            "cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,combinational,cell_rise,0 0,eleven,10.0\n",
            "cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,combinational,cell_sideways,0 0,11.0,10.0\n",
            "cell,arc,timing_type,table,index,own_ps,kit_ps\n",
        ] {
            std::fs::write(&file, garbled).unwrap();
            assert!(read_reference(&file).is_err(), "{garbled}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_or_garbled_path_record_fails() {
        let folder = scratch("paths");
        let file = folder.join("tt.json");
        assert!(path_errors(&file).is_err());
        std::fs::write(&file, "{\"corner\": \"tt\", \"cases\": [").unwrap();
        assert!(path_errors(&file).is_err());
        std::fs::write(&file, serde_json::json!({"corner": "tt", "library": "x", "cases": [], "checks": [], "sta_runs": 0, "spice_runs": 0, "core_seconds": 0.0}).to_string()).unwrap();
        assert!(format!("{:#}", path_errors(&file).unwrap_err()).contains("holds no case"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_figure_is_drawn_and_a_missing_font_fails() {
        assert!(format!("{:#}", read_font(Path::new("/no/such/DejaVuSans.ttf")).unwrap_err()).contains("fonts-dejavu-core"));
        let folder = scratch("figure");
        let file = folder.join("paths_tt.png");
        let figure = Figure {
            file: "paths_tt.png".into(),
            corner: "tt".into(),
            title: "Paths and stages at tt".into(),
            axis: "error (%)".into(),
            panels: vec![Series::of("paths (tied)", &[-3.2, 1.9]).unwrap()],
            note: "Two figures.".into(),
        };
        draw(&figure, &file).unwrap();
        assert!(std::fs::read(&file).unwrap().starts_with(b"\x89PNG"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn median_in_both_orders() {
        assert_eq!(median_magnitude(&[-9.0, 1.0, 3.0]), Some(3.0));
        assert_eq!(median_magnitude(&[3.0, 1.0, -9.0]), Some(3.0));
        assert_eq!(median_magnitude(&[4.0, -2.0, 1.0, 8.0]), Some(3.0));
        assert_eq!(median_magnitude(&[]), None);
    }
}
