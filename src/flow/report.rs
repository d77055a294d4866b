use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use serde_json::Value;

use super::pending::{NAME, PENDING, Pending, glob};
use super::project::{Project, library_file};
use super::record::{BuildRecord, Status};

pub const REPORT_JSON: &str = "build/signoff/dose-trace/report.json";

/// one arcs item
#[derive(Debug, Clone, PartialEq)]
pub struct ArcItem {
    pub cell: String,
    pub corner: String,
    pub name: String,
    pub between: bool,
    pub table_ps: f64,
    pub ngspice_ps: (f64, f64),
    /// signoff's words on the item, which name its slew and load
    pub text: String,
}

impl ArcItem {
    /// ps and percent outside the span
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
            text: item.get("text").and_then(Value::as_str).unwrap_or_default().to_string(),
        });
    }
    Ok(found)
}

/// largest share
pub fn worst<'a>(items: impl Iterator<Item = &'a ArcItem>) -> Option<&'a ArcItem> {
    items.max_by(|a, b| a.error().1.abs().total_cmp(&b.error().1.abs()))
}

fn sha256(path: &Path) -> Result<String> {
    let output = std::process::Command::new("sha256sum").arg(path).output().context("cannot run sha256sum")?;
    if !output.status.success() {
        bail!("sha256sum failed on {}", path.display());
    }
    let text = String::from_utf8_lossy(&output.stdout);
    Ok(text.split_whitespace().next().context("sha256sum printed nothing")?.to_string())
}

/// The last full build and signoff's report of exactly that build. report.json names no commit,
/// so the hashes of the files it read tie it to the build.
pub fn judged_build(project: &Project) -> Result<(BuildRecord, Value)> {
    judge(&project.build, &project.root.join(REPORT_JSON))
}

fn judge(build: &Path, report_path: &Path) -> Result<(BuildRecord, Value)> {
    let record = BuildRecord::read(build)?;
    record.complete()?;
    let text = std::fs::read_to_string(report_path).with_context(|| format!("cannot read {}; run signoff first", report_path.display()))?;
    let report: Value = serde_json::from_str(&text).with_context(|| format!("cannot read {}", report_path.display()))?;
    let inputs = report.get("inputs").and_then(Value::as_object).context("report.json lists no inputs")?;

    // files judged
    let mut libraries = Vec::new();
    let mut netlists = Vec::new();
    for name in inputs.keys() {
        if let Some(corner) = name.strip_prefix("build/lib/dose_trace__").and_then(|rest| rest.strip_suffix(".lib")) {
            libraries.push(corner.to_string());
        } else if let Some(rest) = name.strip_prefix("build/netlists/") {
            netlists.push(rest.to_string());
        }
    }
    let mut written: Vec<String> = record.corners.iter().filter(|corner| library_file(build, corner).is_file()).cloned().collect();
    written.sort();
    libraries.sort();
    if libraries != written {
        bail!("signoff judged the libraries of {} and the build wrote those of {}", libraries.join(", "), written.join(", "));
    }
    let mut expected: Vec<String> = record.corners.iter().flat_map(|corner| record.cells.iter().map(move |cell| format!("{corner}/{cell}.sp"))).collect();
    expected.sort();
    netlists.sort();
    if netlists != expected {
        bail!("signoff judged the netlists {} and the build wrote {}", netlists.join(", "), expected.join(", "));
    }

    // hashes
    for corner in &written {
        let name = format!("build/lib/dose_trace__{corner}.lib");
        let judged = inputs.get(&name).and_then(Value::as_str).with_context(|| format!("report.json has no hash of {name}"))?;
        if sha256(&library_file(build, corner))? != judged {
            bail!("{name} changed after signoff read it; run signoff again");
        }
    }
    Ok((record, report))
}

/// arcs items under a 'tool:' row of the pending list, whose own stand-in judges them instead
pub fn on_tool_rows(pending: &Pending, name: &str) -> bool {
    pending.rows.iter().any(|row| {
        glob(&row.name, NAME) && row.check == "arcs" && row.reason.starts_with("tool:") && row.item.as_deref().is_some_and(|item| glob(item, name))
    })
}

/// an own check's verdict file, which must name this build
pub(super) fn verdict(build: &Path, name: &str, record: &BuildRecord) -> Result<Value> {
    let path = build.join(name);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}; run the check first", path.display()))?;
    let value: Value = serde_json::from_str(&text).with_context(|| format!("cannot read {}", path.display()))?;
    let judged = value.get("build").and_then(Value::as_str).with_context(|| format!("{} names no build", path.display()))?;
    if judged != record.id {
        bail!("{} judged build {judged}, not the build {} that signoff judged", path.display(), record.id);
    }
    match value.get("passed").and_then(Value::as_bool) {
        Some(true) => Ok(value),
        Some(false) => bail!("{} says the check failed", path.display()),
        None => bail!("{} says neither pass nor fail", path.display()),
    }
}

fn number(value: &Value, pointer: &str, place: &str) -> Result<f64> {
    value.pointer(pointer).and_then(Value::as_f64).with_context(|| format!("{place} has no number at {pointer}"))
}

fn words<'a>(value: &'a Value, pointer: &str, place: &str) -> Result<&'a str> {
    value.pointer(pointer).and_then(Value::as_str).with_context(|| format!("{place} has no text at {pointer}"))
}

/// worst arc error of some items, as a table row
fn worst_row(text: &mut String, label: &str, chosen: &[&ArcItem]) -> Result<()> {
    match worst(chosen.iter().copied()) {
        Some(item) => {
            let (picoseconds, percent) = item.error();
            writeln!(text, "| {label} | {} | {percent:+.2}% ({picoseconds:+.2} ps) | {} |", chosen.len(), item.name)?;
        }
        None => writeln!(text, "| {label} | 0 | none | |")?,
    }
    Ok(())
}

/// three-state outputs and the own checks
fn own_checks(text: &mut String, project: &Project, record: &BuildRecord, standing: &[&ArcItem], report: &Value, items: &[&ArcItem]) -> Result<()> {
    let build = &project.build;
    let stand_in = verdict(build, "stand-ins/ebufn_4_z.json", record)?;
    let disable = verdict(build, "checks/disable.json", record)?;
    let capacitance = verdict(build, "checks/capacitance.json", record)?;

    writeln!(text, "## ebufn_4
")?;
    writeln!(text, "Z's own capacitance with the driver off is part of every Z index_2, and each run's load capacitor is index_2 less it. signoff's arcs deck loads Z with index_2 alone, so its ebufn_4 Z delay and slew items stand in signoff/pending as 'tool:' rows. The stand-in ebufn_4_z (`cargo run --release -- stand-in`) runs every Z delay and slew table of the A to Z and the TE_B to Z enable arcs at every corner, on every grid point and at the centre of every grid cell, with the load of index_2 less that capacitance read from the written Liberty file, and must pass within 5% or 2 ps. It also runs signoff's own points with index_2 alone, where it must match signoff's ngspice within 1%.\n")?;
    writeln!(text, "| Corner | Z capacitance rise, fall (fF) | signoff on the grid | signoff between | stand-in on the grid | stand-in between |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for corner in &project.corners {
        let name = corner.name.as_str();
        let job = record.jobs.iter().find(|job| job.corner == name && job.cell == "sky130_fd_sc_hd__ebufn_4").with_context(|| format!("the build has no ebufn_4 job at {name}"))?;
        let own = job.record.driver_off_capacitance_pf.get("Z").with_context(|| format!("the ebufn_4 job at {name} recorded no driver-off capacitance"))?;
        let mut cells = Vec::new();
        for between in [false, true] {
            let chosen: Vec<&ArcItem> = standing.iter().copied().filter(|item| item.corner == name && item.between == between && item.cell == "sky130_fd_sc_hd__ebufn_4").collect();
            cells.push(match worst(chosen.iter().copied()) {
                Some(item) => {
                    let (picoseconds, percent) = item.error();
                    format!("{percent:+.2}% ({picoseconds:+.2} ps) at {}, {} items", item.name.split('/').skip(2).collect::<Vec<_>>().join("/"), chosen.len())
                }
                None => "none".into(),
            });
        }
        for part in ["grid", "between"] {
            let place = format!("the stand-in's corner {name}");
            let pointer = format!("/corners/{name}/{part}");
            let error = number(&stand_in, &format!("{pointer}/error_pct"), &place)?;
            let picoseconds = number(&stand_in, &format!("{pointer}/error_ps"), &place)?;
            cells.push(format!("{error:+.2}% ({picoseconds:+.2} ps), {}", words(&stand_in, &format!("{pointer}/table"), &place)?));
        }
        writeln!(text, "| {name} | {:.3}, {:.3} | {} |", own[0] * 1e3, own[1] * 1e3, cells.join(" | "))?;
    }
    let matched = "the stand-in's match with signoff";
    writeln!(
        text,
        "\nThe stand-in's runs at signoff's points differ from signoff's ngspice by at most {:.2}% ({}).\n",
        number(&stand_in, "/worst_match/off_pct", matched)?,
        words(&stand_in, "/worst_match/name", matched)?
    )?;

    writeln!(text, "The three_state_disable tables (TE_B at 50% to Z moved 10% of the swing from its driven level through the pull resistor) are not simulated by signoff. `cargo run --release -- check-disable` runs each edge again at one grid point at tt and tt_tid3: an own deck with the same definition must agree within 5% or 2 ps, and the table must lie between the instant the clamped driver can no longer hold the moved level and that instant plus R times index_2.\n")?;
    writeln!(text, "| Corner | Table | Slew (ns) | index_2 (fF) | Table (ps) | Second run (ps) | Clamp (ps) | Lag (ps) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let corners = disable.get("corners").and_then(Value::as_array).context("checks/disable.json has no corners")?;
    for corner in corners {
        let name = words(corner, "/corner", "checks/disable.json")?;
        let figures = corner.get("figures").and_then(Value::as_array).with_context(|| format!("checks/disable.json at {name} has no figures"))?;
        for figure in figures {
            let place = format!("checks/disable.json at {name}");
            writeln!(
                text,
                "| {name} | {} | {:.4} | {:.3} | {:.2} | {:.2} | {:.2} | {:.2} |",
                words(figure, "/table", &place)?,
                number(figure, "/slew_ns", &place)?,
                number(figure, "/index_2_pf", &place)? * 1e3,
                number(figure, "/table_ps", &place)?,
                number(figure, "/pull_ps", &place)?,
                number(figure, "/clamp_ps", &place)?,
                number(figure, "/lag_ps", &place)?
            )?;
        }
    }

    constraint_checks(text, verdict(build, "checks/constraints.json", record)?, report, items)?;
    constraint_points(text, verdict(build, "checks/constraint_points.json", record)?)?;
    playback(text, verdict(build, "checks/playback.json", record)?)?;
    side_states(text, record, verdict(build, "checks/groups.json", record)?)?;

    writeln!(text, "\n## Capacitance checks\n")?;
    writeln!(text, "`cargo run --release -- check-capacitance` holds every written pin capacitance at tt and tt_tid3 to a charge run at ten times the slew (bound 1%), Z's driver-off capacitance also to an AC sweep (bound 4%), and every max_capacitance at every corner to the output slew at that load and the largest index_1 slew (within 5% of max_transition).\n")?;
    writeln!(text, "| Check | Worst error | Bound | Figure |")?;
    writeln!(text, "|---|---|---|---|")?;
    for check in ["charge", "sweep", "max_capacitance"] {
        let place = format!("checks/capacitance.json worst {check}");
        let pointer = format!("/worst/{check}");
        writeln!(
            text,
            "| {check} | {:+.2}% | {:.0}% | {} at {} pin {} {} |",
            100.0 * number(&capacitance, &format!("{pointer}/error"), &place)?,
            100.0 * number(&capacitance, &format!("{pointer}/bound"), &place)?,
            words(&capacitance, &format!("{pointer}/cell"), &place)?.trim_start_matches("sky130_fd_sc_hd__"),
            words(&capacitance, &format!("{pointer}/corner"), &place)?,
            words(&capacitance, &format!("{pointer}/pin"), &place)?,
            words(&capacitance, &format!("{pointer}/edge"), &place)?
        )?;
    }
    writeln!(text)?;
    Ok(())
}

/// the ECSM playback's worst points by corner
fn playback(text: &mut String, played: Value) -> Result<()> {
    let place = "checks/playback.json";
    writeln!(text, "\n## ECSM playback\n")?;
    writeln!(
        text,
        "`cargo run --release -- playback` plays every delay table's ECSM waveforms back in ngspice at its four corners and centre and at three points between grid points, among them the middle of the last interval of both axes. In each run the cell drives its table load alone and a unity-gain copy of its output drives a {} with {:.1} fF, and the waveform read back from the written Liberty file drives an identical {} through a PWL source placed from the driver input's 50% point. Both receivers' output arrival from that point and their slew must agree within 5% or 2 ps; the share is the larger error over that bound. The reference driver's own 50% time and slew at table points must stay within 0.5% (or 0.1 ps) of the written waveform.\n",
        words(&played, "/receiver", place)?.trim_start_matches("sky130_fd_sc_hd__"),
        number(&played, "/receiver_load_ff", place)?,
        words(&played, "/receiver", place)?.trim_start_matches("sky130_fd_sc_hd__")
    )?;
    writeln!(text, "| Corner | Points | Worst at table points | Worst between points | Driver against the written waveform |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    let jobs = played.get("jobs").and_then(Value::as_array).with_context(|| format!("{place} has no jobs"))?;
    let corners = played.get("worst").and_then(Value::as_array).with_context(|| format!("{place} has no worst figures"))?;
    for corner in corners {
        let name = words(corner, "/corner", place)?;
        let mut count = 0;
        for job in jobs.iter().filter(|job| job.get("corner").and_then(Value::as_str) == Some(name)) {
            count += job.get("figures").and_then(Value::as_array).with_context(|| format!("{place} has a job with no figures"))?.len();
        }
        let mut cells = Vec::new();
        for part in ["stored", "between"] {
            let figure = corner.get(part).with_context(|| format!("{place} at {name} has no {part} figure"))?;
            let place = format!("{place} at {name} {part}");
            cells.push(format!(
                "{:.2} of the bound: {} {} {} at {:.4} ns, {:.2} fF, arrival {:.2} against {:.2} ps, slew {:.2} against {:.2} ps",
                number(figure, "/share", &place)?,
                words(figure, "/cell", &place)?.trim_start_matches("sky130_fd_sc_hd__"),
                words(figure, "/arc", &place)?,
                words(figure, "/edge", &place)?,
                number(figure, "/slew_ns", &place)?,
                number(figure, "/load_pf", &place)? * 1e3,
                number(figure, "/playback_arrival_ps", &place)?,
                number(figure, "/reference_arrival_ps", &place)?,
                number(figure, "/playback_slew_ps", &place)?,
                number(figure, "/reference_slew_ps", &place)?
            ));
        }
        cells.push(format!(
            "{:+.3} ps, slew {:+.3} ps at most, {:.2} of the bound",
            number(corner, "/driver_delay_change_ps", place)?,
            number(corner, "/driver_slew_change_ps", place)?,
            number(corner, "/driver_share", place)?
        ));
        writeln!(text, "| {name} | {count} | {} |", cells.join(" | "))?;
    }
    Ok(())
}

/// the arcs split into state groups, by corner, and OpenSTA's arrivals through them
fn side_states(text: &mut String, record: &BuildRecord, groups: Value) -> Result<()> {
    writeln!(text, "\n## Side states\n")?;
    writeln!(text, "Every side state of an arc runs on the whole grid. The unconditional group takes at each point the state with the largest delay, and that state's transition and waveform. A state more than 5% or 2 ps from the unconditional group anywhere on the grid, in delay or transition, splits the arc into one group per state with `when` and `sdf_cond` beside the unconditional group. The share is the largest difference of a state from the unconditional group over the bound around the state's own value.\n")?;
    writeln!(text, "| Corner | Cell | Arc | Split | States | Farthest state | Share | Figure |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for job in record.jobs.iter().filter(|job| job.status == Status::Passed) {
        for arc in &job.record.side_states {
            let farthest = arc.farthest().with_context(|| format!("{} at {}: the record lists {} with no state", job.cell, job.corner, arc.arc))?;
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {:.2} | {}: {:.2} ps against {:.2} ps |",
                job.corner,
                job.cell.trim_start_matches("sky130_fd_sc_hd__"),
                arc.arc,
                if arc.split { "yes" } else { "no" },
                arc.states.len(),
                farthest.when,
                farthest.share,
                farthest.figure,
                farthest.state_ps,
                farthest.unconditional_ps
            )?;
        }
    }
    let place = "checks/groups.json";
    let figures = groups.get("figures").and_then(Value::as_array).with_context(|| format!("{place} has no figures"))?;
    writeln!(text, "\n`cargo run --release -- check-groups` times each split arc through a one-instance design in OpenSTA at the grid point of each output edge where its states' delays lie farthest apart: with the conditional arcs' default on, unheld and with each state held by set_case_analysis; with `sta_cond_default_arcs_enabled 0` and each state held; and so again after read_sdf of the SDF file that OpenSTA wrote for that state, with the plain IOPATH ahead of the COND entries. Each arrival must equal the group's delay within 0.1% or 0.01 ps, and the slew the largest transition of the groups enabled. {} cases, all passed.\n", figures.len())?;
    writeln!(text, "| Corner | Cell | Run | Cases | Largest delay apart (ps) |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    let mut rows: BTreeMap<(String, String, String), (usize, f64)> = BTreeMap::new();
    for figure in figures {
        let key = (words(figure, "/corner", place)?.to_string(), words(figure, "/cell", place)?.trim_start_matches("sky130_fd_sc_hd__").to_string(), words(figure, "/mode", place)?.to_string());
        let apart = (number(figure, "/sta_delay_ps", place)? - number(figure, "/table_delay_ps", place)?).abs();
        let row = rows.entry(key).or_insert((0, 0.0));
        row.0 += 1;
        row.1 = row.1.max(apart);
    }
    for ((corner, cell, mode), (count, apart)) in rows {
        writeln!(text, "| {corner} | {cell} | {mode} | {count} | {apart:.4} |")?;
    }
    Ok(())
}

/// the second runs of the written constraint tables
fn constraint_checks(text: &mut String, checked: Value, report: &Value, items: &[&ArcItem]) -> Result<()> {
    writeln!(text, "\n## sdfxtp_1\n")?;
    writeln!(text, "| Points | Clock to Q items | Worst error | Item |")?;
    writeln!(text, "|---|---|---|---|")?;
    for (label, between) in [("on the grid", false), ("between grid points", true)] {
        let chosen: Vec<&ArcItem> = items.iter().copied().filter(|item| item.cell == "sky130_fd_sc_hd__sdfxtp_1" && item.between == between && item.name.contains("/CLK-Q/")).collect();
        worst_row(text, label, &chosen)?;
    }
    match report.pointer("/figures/kit_median_error_tt_constraints_pct").and_then(Value::as_f64) {
        Some(median) => writeln!(text, "\nThe median error of the tt setup, hold and pulse-width tables against the kit's tt_025C_1v80 tables is {median:.1}% (signoff's kit_median_error_tt_constraints_pct), which no bound of the specification judges. The kit's bounds come from its own definition of a violation, which is not the 10% pushout used here.\n")?,
        None => writeln!(text, "\nsignoff's report.json gives no kit_median_error_tt_constraints_pct, so the tt constraints are not compared with the kit's tables here.\n")?,
    }
    writeln!(text, "`cargo run --release -- check-constraints` runs every written setup_rising, hold_rising and min_pulse_width table at its centre point (the middle clock and data slew of its grid) at the written bound plus and less 5% (or 2 ps). Every side state must store with clock to Q within 10% of its settled value above the bound, and one must fail or push out past 10% below it. The columns give the pushout of each side state.\n")?;
    writeln!(text, "| Corner | Table | Slews (ns) | Bound (ps) | Margin (ps) | Above | Below |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    let jobs = checked.get("jobs").and_then(Value::as_array).context("checks/constraints.json has no jobs")?;
    for job in jobs {
        let corner = words(job, "/corner", "checks/constraints.json")?;
        let tables = job.get("tables").and_then(Value::as_array).with_context(|| format!("checks/constraints.json at {corner} has no tables"))?;
        for table in tables {
            let place = format!("checks/constraints.json at {corner}");
            let shown = |side: &str| -> Result<String> {
                let outcomes = table.get(side).and_then(Value::as_array).with_context(|| format!("{place} has no {side}"))?;
                Ok(outcomes
                    .iter()
                    .map(|outcome| match outcome.get("pushout_pct").and_then(Value::as_f64) {
                        Some(pushout) => format!("{pushout:+.1}%"),
                        None => "no edge".into(),
                    })
                    .collect::<Vec<_>>()
                    .join(", "))
            };
            let slews = slews_column(table, "", &place)?;
            writeln!(
                text,
                "| {corner} | {} | {slews} | {:.1} | {:.1} | {} | {} |",
                words(table, "/table", &place)?,
                number(table, "/written_ps", &place)?,
                number(table, "/margin_ps", &place)?,
                shown("above")?,
                shown("below")?
            )?;
        }
    }
    Ok(())
}

/// the clock slew, and the data slew where the table has one, of a constraint figure under `at`
fn slews_column(figure: &Value, at: &str, place: &str) -> Result<String> {
    let clock = number(figure, &format!("{at}/clock_slew_ns"), place)?;
    Ok(match figure.pointer(&format!("{at}/data_slew_ns")).and_then(Value::as_f64) {
        Some(data) => format!("{clock}, {data}"),
        None => format!("{clock}"),
    })
}

/// the bounds found with the master latch's phases doubled, against the written tables
fn constraint_points(text: &mut String, checked: Value) -> Result<()> {
    let place = "checks/constraint_points.json";
    let points = checked.get("points").and_then(Value::as_array).with_context(|| format!("{place} has no points"))?;
    ensure!(!points.is_empty(), "{place} holds no point");
    let low = number(&points[0], "/low_ns", place)?;
    let kept = number(&points[0], "/kept_ns", place)?;
    writeln!(text, "\n`cargo run --release -- check-constraint-points` finds the bound at each point of config/constraint_points.toml with the characteriser's bisection, but with {low:.2} ns of low clock before the judged rise and {kept:.2} ns from the clock fall to the constrained edge, twice the characteriser's, and holds the written table to it, bilinear between grid points, within 5% or 2 ps.\n")?;
    writeln!(text, "| Corner | Table | Slews (ns) | Direct (ps) | Written (ps) | Share of the bound |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for point in points {
        let slews = slews_column(point, "/point", place)?;
        let listed = if point.get("listed").and_then(Value::as_bool) == Some(true) { " (listed miss)" } else { "" };
        writeln!(
            text,
            "| {} | {} {} {} | {slews} | {:.1} | {:.1} | {:.2}{listed} |",
            words(point, "/point/corner", place)?,
            words(point, "/point/pin", place)?,
            words(point, "/point/timing_type", place)?,
            words(point, "/point/table", place)?,
            number(point, "/direct_ps", place)?,
            number(point, "/written_ps", place)?,
            number(point, "/share", place)?
        )?;
    }
    Ok(())
}

pub fn summary(project: &Project) -> Result<()> {
    let root = &project.root;
    let (record, report) = judged_build(project)?;
    let verdict_text = report.get("verdict").and_then(Value::as_str).context("report.json has no verdict")?;
    let pending = Pending::read(&root.join(PENDING))?;
    let all = arc_items(&report)?;
    let (standing, items): (Vec<&ArcItem>, Vec<&ArcItem>) = all.iter().partition(|item| on_tool_rows(&pending, &item.name));
    let commit = record.commit.clone().context("the build was not run in a git checkout, so its figures name no commit")?;
    let median = report
        .pointer("/figures/kit_median_error_tt_extracted_pct")
        .and_then(Value::as_f64)
        .context("report.json has no kit median error for tt (figures/kit_median_error_tt_extracted_pct)")?;

    let mut text = String::new();
    writeln!(text, "# Summary\n")?;
    writeln!(
        text,
        "The figures below come from `cargo run --release -- build`, `cargo run --release -- synth`, `signoff run signoff/dose-trace.toml` and the project's own commands on that build (`paths`, `stand-in`, `check-capacitance`, `check-disable`, `check-constraints`, `check-constraint-points`, `playback`, `check-groups`) on commit {commit} (the commit the build recorded), and were written by `cargo run --release -- report`. The sign-off verdict of that run was {verdict_text}.\n"
    )?;
    writeln!(text, "Arc errors are signoff's arcs items: the table against fresh ngspice runs at one grid point and one point between grid points for each arc and edge. An error is how far the table lies outside the span of ngspice values over the side states tried, so a value inside the span counts as zero. On the grid the table and signoff's run simulate the same point, so an on-grid error comes from how the two runs simulate and measure, not from interpolation. The corner tables leave out the {} items under 'tool:' rows of signoff/pending, which the ebufn_4 section gives with the stand-in that judges them.\n", standing.len())?;
    writeln!(text, "The median error of the zero-dose corner tt against the kit's tt_025C_1v80 tables is {median:.2}% (bound 10%). The dose corners are not compared with the kit.\n")?;
    let mapped = read_mapping(&project.build)?;
    writeln!(text, "## Yosys mapping\n")?;
    writeln!(text, "synth/small.v (module adder_mux, a 4-bit adder feeding a multiplexer and a register, and a three-state bus of two drivers) mapped by `cargo run --release -- synth` with `abc -liberty` onto each written library; `stat -liberty` gives the cells and the area, and every cell comes from the library.\n")?;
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
        let built: Vec<String> = record
            .jobs
            .iter()
            .filter(|job| job.corner == corner.name)
            .map(|job| {
                let cell = job.cell.trim_start_matches("sky130_fd_sc_hd__");
                match job.status {
                    Status::Passed => cell.to_string(),
                    _ => format!("{cell} (left out)"),
                }
            })
            .collect();
        writeln!(text, "Cells: {}.\n", built.join(", "))?;
        writeln!(text, "| Points | Items | Worst arc error | Item |")?;
        writeln!(text, "|---|---|---|---|")?;
        for (label, between) in [("on the grid", false), ("between grid points", true)] {
            let chosen: Vec<&ArcItem> = items.iter().copied().filter(|item| item.corner == corner.name && item.between == between).collect();
            worst_row(&mut text, label, &chosen)?;
        }
        writeln!(text)?;
    }
    own_checks(&mut text, project, &record, &standing, &report, &items)?;
    paths(&mut text, project)?;
    super::histogram::section(&mut text, project, &record, &all, &pending, median)?;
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

    #[test]
    fn the_slews_column_gives_the_data_slew_only_where_there_is_one() {
        let setup = serde_json::json!({ "point": { "clock_slew_ns": 0.45, "data_slew_ns": 0.055 } });
        assert_eq!(slews_column(&setup, "/point", "p").unwrap(), "0.45, 0.055");
        let pulse = serde_json::json!({ "clock_slew_ns": 1.25 });
        assert_eq!(slews_column(&pulse, "", "p").unwrap(), "1.25");
        assert!(slews_column(&setup, "", "p").unwrap_err().to_string().contains("no number at /clock_slew_ns"));
        assert!(slews_column(&serde_json::json!({ "clock_slew_ns": "0.45" }), "", "p").is_err());
    }

    fn item(table: f64, low: f64, high: f64) -> ArcItem {
        ArcItem { cell: "c".into(), corner: "tt".into(), name: "c/tt/delay/A-Y/rise".into(), between: false, table_ps: table, ngspice_ps: (low, high), text: String::new() }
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
    fn items_under_tool_rows_are_set_apart() {
        let pending = Pending::parse(
            "dose-trace:arcs:x/*/delay/*  tool: the deck differs; the stand-in s judges it\ndose-trace:arcs:y/*/slew/*  not built yet: y\n",
        )
        .unwrap();
        assert!(on_tool_rows(&pending, "x/tt/delay/A-Z/rise"));
        assert!(on_tool_rows(&pending, "x/tt_tid3/delay/TE_B-Z~neg/fall/between"));
        assert!(!on_tool_rows(&pending, "x/tt/slew/A-Z/rise"));
        assert!(!on_tool_rows(&pending, "y/tt/slew/A-Y/rise"));
        assert!(!on_tool_rows(&Pending::default(), "x/tt/delay/A-Z/rise"));
    }

    #[test]
    fn own_verdicts_must_judge_this_build_and_pass() {
        let folder = std::env::temp_dir().join(format!("dose-trace-verdict-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("checks")).unwrap();
        let record = BuildRecord { id: "1-2".into(), ..BuildRecord::default() };
        let write = |value: Value| std::fs::write(folder.join("checks/x.json"), value.to_string()).unwrap();
        write(serde_json::json!({"build": "1-2", "passed": true, "worst": 3}));
        assert_eq!(verdict(&folder, "checks/x.json", &record).unwrap()["worst"], 3);
        for (value, says) in [
            (serde_json::json!({"build": "1-3", "passed": true}), "judged build 1-3"),
            (serde_json::json!({"build": "1-2", "passed": false}), "the check failed"),
            (serde_json::json!({"build": "1-2"}), "neither pass nor fail"),
            (serde_json::json!({"passed": true}), "names no build"),
        ] {
            write(value);
            let message = format!("{:#}", verdict(&folder, "checks/x.json", &record).unwrap_err());
            assert!(message.contains(says), "{message}");
        }
        assert!(verdict(&folder, "checks/none.json", &record).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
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

    #[test]
    fn report_must_judge_exactly_this_build() {
        use crate::flow::record::{Job, Status};
        use crate::procedure::Record;

        let folder = std::env::temp_dir().join(format!("dose-trace-judge-{}", std::process::id()));
        let build = folder.join("build");
        std::fs::create_dir_all(build.join("lib")).unwrap();
        let job = |cell: &str, corner: &str| Job { cell: cell.into(), corner: corner.into(), status: Status::Passed, error: None, pending: None, record: Record::default() };
        let record = BuildRecord {
            id: "1-2".into(),
            cells: vec!["inv".into()],
            corners: vec!["tt".into(), "tt_tid3".into()],
            jobs: vec![job("inv", "tt"), job("inv", "tt_tid3")],
            ..BuildRecord::default()
        };
        record.write(&build).unwrap();
        for corner in ["tt", "tt_tid3"] {
            std::fs::write(build.join(format!("lib/dose_trace__{corner}.lib")), format!("library (\"dose_trace__{corner}\") {{\n}}\n")).unwrap();
        }
        let hash = |corner: &str| sha256(&build.join(format!("lib/dose_trace__{corner}.lib"))).unwrap();
        let report = folder.join("report.json");
        let write = |inputs: Value| std::fs::write(&report, serde_json::json!({"verdict": "OPEN", "inputs": inputs}).to_string()).unwrap();
        let good = serde_json::json!({
            "build/lib/dose_trace__tt.lib": hash("tt"),
            "build/lib/dose_trace__tt_tid3.lib": hash("tt_tid3"),
            "build/netlists/tt/inv.sp": "x",
            "build/netlists/tt_tid3/inv.sp": "x",
            "build/models/tt/devices.spice": "x",
        });
        write(good.clone());
        assert_eq!(judge(&build, &report).unwrap().0.id, "1-2");

        let refused = |inputs: Value, says: &str| {
            write(inputs);
            let message = format!("{:#}", judge(&build, &report).unwrap_err());
            assert!(message.contains(says), "{message}");
        };
        let mut other = good.clone();
        other["build/lib/dose_trace__tt.lib"] = Value::from(hash("tt_tid3"));
        refused(other, "dose_trace__tt.lib changed after signoff read it");
        let mut fewer = good.clone();
        fewer.as_object_mut().unwrap().remove("build/lib/dose_trace__tt_tid3.lib");
        refused(fewer, "judged the libraries of tt and the build wrote those of tt, tt_tid3");
        let mut more = good.clone();
        more["build/netlists/tt/nand.sp"] = Value::from("x");
        refused(more, "judged the netlists");
        refused(serde_json::json!(null), "lists no inputs");
        std::fs::remove_file(&report).unwrap();
        assert!(format!("{:#}", judge(&build, &report).unwrap_err()).contains("run signoff first"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

/// the path tables from build/paths, and the faults' P2 figures from build/faults where
/// tests/faults/figures.sh has left them
fn paths(text: &mut String, project: &Project) -> Result<()> {
    use super::paths::{read_report, shift, worst_stage};
    use crate::path::timing::Handling;

    let mut reports = Vec::new();
    for corner in &project.corners {
        reports.push(read_report(&project.build.join("paths").join(format!("{}.json", corner.name)))?);
    }
    writeln!(text, "\n## Paths\n")?;
    writeln!(text, "`cargo run --release -- paths` timed each path in OpenSTA 3.1.0 (delay calculator dmp_ceff_elmore) on the corner's library and the path's SPEF, and at transistor level in ngspice from the expression-form extractions with the wires read back from the same SPEF. The figure is (STA - SPICE) / SPICE of the arrival at the end, which is the output port of P1, P2 and P4, the capture flop's D of P3 (max) and its SCD of P5 (min), and its bound is 10%. A launch named by a pin is timed through that pin's edge: the flop's Q of P3 and P5 after the clock's rising edge, and the bus driver's Z of P4 after TE_B falls. Tied is the gated figure, with the arcs from held inputs disabled. Plain is OpenSTA as it stands, whose slew merge from held inputs the tied figure removes, and it is not gated. The worst stage is the one whose delay lies farthest from its transistor-level delay.\n")?;
    writeln!(text, "| Path | Sides | Launch | Corner | STA tied (ps) | STA plain (ps) | SPICE (ps) | Tied | Plain | Worst stage |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    let mut checks = Vec::new();
    for report in &reports {
        for case in &report.cases {
            let get = |handling: Handling| case.outcomes.iter().find(|outcome| outcome.handling == handling).with_context(|| format!("{} has no {} figure", case.path, handling.name()));
            let (tied, plain) = (get(Handling::Tied)?, get(Handling::Plain)?);
            let stage = worst_stage(case).map_or("none".to_string(), |stage| format!("{} {} {} to {} {:+.2}%", stage.instance, stage.cell.trim_start_matches("sky130_fd_sc_hd__"), stage.input, stage.output, stage.percent));
            writeln!(text, "| {} | {} | {} | {} | {:.1} | {:.1} | {:.1} | {:+.2}% | {:+.2}% | {stage} |", case.path, case.sides.name(), case.launch_label(), report.corner, tied.sta_ps, plain.sta_ps, tied.spice_ps, tied.percent, plain.percent)?;
        }
        checks.extend(report.checks.iter().cloned());
    }

    writeln!(text, "\nThe other sides were also timed with sta_cond_default_arcs_enabled off, where OpenSTA 3.1.0 drops the single group of an arc that the build did not split in a cell with split arcs:\n")?;
    writeln!(text, "| Path | Launch | Corner | STA (ps) | Figure |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for report in &reports {
        for case in report.cases.iter().filter(|case| case.defaults_off.is_some()) {
            let off = case.defaults_off.as_ref().expect("filtered");
            match (off.sta_ps, off.percent) {
                (Some(sta), Some(percent)) => writeln!(text, "| {} | {} | {} | {sta:.1} | {percent:+.2}% |", case.path, case.launch_label(), report.corner)?,
                _ => writeln!(text, "| {} | {} | {} | none | {} |", case.path, case.launch_label(), report.corner, off.note)?,
            }
        }
    }

    writeln!(text, "\nShift of each path's arrival from tt, in STA (tied) and in SPICE:\n")?;
    let doses: Vec<&str> = project.corners.iter().map(|corner| corner.name.as_str()).filter(|name| *name != "tt").collect();
    let mut header = "| Path | Sides | Launch |".to_string();
    let mut rule = "|---|---|---|".to_string();
    for dose in &doses {
        header.push_str(&format!(" {dose} STA | {dose} SPICE |"));
        rule.push_str("---|---|");
    }
    writeln!(text, "{header}\n{rule}")?;
    let baseline = reports.iter().find(|report| report.corner == "tt").context("no paths at tt")?;
    for case in &baseline.cases {
        let end = |report: &super::paths::CornerReport| -> Result<(f64, f64)> {
            let found = report.cases.iter().find(|other| other.path == case.path && other.sides == case.sides && other.launch == case.launch).with_context(|| format!("{} has no {} case at {}", case.path, case.launch_label(), report.corner))?;
            let tied = found.outcomes.iter().find(|outcome| outcome.handling == Handling::Tied).context("no tied figure")?;
            Ok((tied.sta_ps, tied.spice_ps))
        };
        let (sta_tt, spice_tt) = end(baseline)?;
        let mut row = format!("| {} | {} | {} |", case.path, case.sides.name(), case.launch_label());
        for dose in &doses {
            let report = reports.iter().find(|report| report.corner == *dose).context("no paths at a dose corner")?;
            let (sta, spice) = end(report)?;
            row.push_str(&format!(" {:+.1}% | {:+.1}% |", shift(sta, sta_tt)?, shift(spice, spice_tt)?));
        }
        writeln!(text, "{row}")?;
    }

    writeln!(text, "\nSecond checks of the same run:\n")?;
    writeln!(text, "| Check | Cases | Passed | Farthest |")?;
    writeln!(text, "|---|---|---|---|")?;
    let mut names: Vec<String> = checks.iter().map(|check| check.name.split(" of ").next().unwrap_or("").to_string()).collect();
    names.dedup();
    names.sort();
    names.dedup();
    for name in names {
        let chosen: Vec<_> = checks.iter().filter(|check| check.name.split(" of ").next() == Some(name.as_str())).collect();
        let passed = chosen.iter().filter(|check| check.passed).count();
        let farthest = chosen.iter().map(|check| ((check.found - check.expected) / check.expected).abs() * 100.0).fold(0.0, f64::max);
        writeln!(text, "| {name} | {} | {passed} | {farthest:.4}% |", chosen.len())?;
    }

    writeln!(text, "\n## Faults\n")?;
    let mut found = Vec::new();
    for name in ["nmos_dv_sign", "mobility_multiplied"] {
        let path = project.build.join("faults").join(format!("{name}.json"));
        if path.is_file() {
            found.push((name, read_report(&path)?));
        }
    }
    if found.is_empty() {
        writeln!(text, "No fault figures: build/faults holds none, because tests/faults/figures.sh was not run on this build.")?;
        return Ok(());
    }
    writeln!(text, "tests/faults/figures.sh applied each fault's patch to a copy of the tree and its build and ran its [[fault]] command there (P2's arcs rebuilt at tt_tid3, then P2 timed on that library). The transistor-level runs do not use the Rust dose model, so they are the clean path's.\n")?;
    writeln!(text, "| Fault | Sides | Launch | STA (ps) | SPICE (ps) | Figure |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (name, report) in &found {
        for case in &report.cases {
            let tied = case.outcomes.iter().find(|outcome| outcome.handling == Handling::Tied).context("no tied figure")?;
            writeln!(text, "| {name} | {} | {} | {:.1} | {:.1} | {:+.2}% |", case.sides.name(), case.launch_label(), tied.sta_ps, tied.spice_ps, tied.percent)?;
        }
    }
    Ok(())
}
