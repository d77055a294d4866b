use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Deserialize;

pub mod arcs;
pub mod function;

pub use arcs::{ArcStates, condition, derive_arcs, derive_driven_arcs, derive_flop_arcs, derive_three_state_arcs, state_of};
pub use function::Expression;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Method {
    pub options: String,
    pub step_fraction: f64,
    pub slew_points: usize,
    pub slew_min_ns: f64,
    pub slew_max_ns: f64,
    pub load_points: usize,
    pub load_min_pf: f64,
    pub max_transition_ns: f64,
    pub capacitance_slew_ns: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub outputs: BTreeMap<String, String>,
    pub drive_kohm: f64,
    /// slow inner stages
    #[serde(default)]
    pub inner_delay_ps: f64,
    /// output pin to its three_state condition, under which it floats
    #[serde(default)]
    pub three_state: BTreeMap<String, String>,
    /// pull resistor of the three_state_disable measure
    pub pull_kohm: Option<f64>,
    /// a flip-flop's state and its clock
    pub ff: Option<FlopEntry>,
    /// data input to its nextstate_type
    #[serde(default)]
    pub nextstate_type: BTreeMap<String, String>,
    /// ngspice options of this cell's decks, in place of the method's
    pub options: Option<String>,
    /// rebuild the circuit before each run, for a cell with an inner node whose operating
    /// point follows the run before it
    #[serde(default)]
    pub reset: bool,
}

/// Liberty's ff group, with the grid and search of its constraints
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlopEntry {
    pub state: String,
    pub inverted: String,
    pub clocked_on: String,
    pub next_state: String,
    /// index_1 of the setup, hold and min_pulse_width tables: the clock pin's slews
    pub related_pin_transition_ns: Vec<f64>,
    /// index_2 of the setup and hold tables: the data pin's slews
    pub constrained_pin_transition_ns: Vec<f64>,
    /// maximum time step of the constraint runs
    pub constraint_step_ps: f64,
}

impl FlopEntry {
    /// the one pin of clocked_on
    pub fn clock(&self) -> Result<String> {
        match Expression::parse(&self.clocked_on)? {
            Expression::Pin(pin) => Ok(pin),
            _ => bail!("clocked_on \"{}\" must name one pin, as only a rising edge of a pin is characterised", self.clocked_on),
        }
    }

    /// inputs of next_state
    pub fn data(&self) -> Result<Vec<String>> {
        Ok(Expression::parse(&self.next_state)?.pins())
    }
}

const NEXTSTATE_TYPES: [&str; 3] = ["data", "scan_in", "scan_enable"];

fn check_flop(name: &str, entry: &CellEntry) -> Result<()> {
    let Some(ff) = &entry.ff else {
        if !entry.nextstate_type.is_empty() {
            bail!("{name} has a nextstate_type but no ff group");
        }
        return Ok(());
    };
    for (what, word) in [("state", &ff.state), ("inverted", &ff.inverted)] {
        if word.is_empty() || !word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("{name}: the ff {what} variable \"{word}\" is no name");
        }
    }
    if ff.state == ff.inverted {
        bail!("{name}: the ff group names {} twice", ff.state);
    }
    let clock = ff.clock().with_context(|| format!("{name} ff clocked_on"))?;
    let data = ff.data().with_context(|| format!("{name} ff next_state"))?;
    if data.contains(&clock) || data.contains(&ff.state) || data.contains(&ff.inverted) {
        bail!("{name}: next_state \"{}\" names the clock or the state", ff.next_state);
    }
    for (pin, kind) in &entry.nextstate_type {
        if !data.contains(pin) {
            bail!("{name}: nextstate_type names {pin}, which next_state does not use");
        }
        if !NEXTSTATE_TYPES.contains(&kind.as_str()) {
            bail!("{name}: nextstate_type {kind} of {pin} is none of {}", NEXTSTATE_TYPES.join(", "));
        }
    }
    for (pin, function) in &entry.outputs {
        if function != &ff.state && function != &ff.inverted {
            bail!("{name}: output {pin} has the function \"{function}\", and a flip-flop's outputs are {} or {}", ff.state, ff.inverted);
        }
    }
    for (what, slews) in [("related_pin_transition_ns", &ff.related_pin_transition_ns), ("constrained_pin_transition_ns", &ff.constrained_pin_transition_ns)] {
        if slews.len() < 2 || slews.iter().any(|slew| !(*slew > 0.0 && slew.is_finite())) || slews.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{name}: {what} must hold two or more rising slews above zero");
        }
    }
    if !(ff.constraint_step_ps > 0.0 && ff.constraint_step_ps <= 50.0) {
        bail!("{name}: constraint_step_ps must lie above 0 and at most 50");
    }
    if !entry.three_state.is_empty() {
        bail!("{name}: a flip-flop with a three-state output is not characterised");
    }
    Ok(())
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellsFile {
    pub method: Method,
    /// cells and corners of the committed Liberty samples in lib/
    #[serde(default)]
    pub sample: Sample,
    /// the receiver of the ECSM playback
    pub playback: Option<PlaybackEntry>,
    pub cell: BTreeMap<String, CellEntry>,
}

/// The cell that the ECSM playback drives from the reference driver's copied output and from the
/// waveform, a cell of the file with one input and one output, and its load.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PlaybackEntry {
    pub receiver: String,
    pub receiver_load_ff: f64,
}

#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
}

impl CellsFile {
    /// the output pins of a cell, none where the file lacks it
    pub fn outputs(&self, cell: &str) -> Option<Vec<String>> {
        self.cell.get(cell).map(|entry| entry.outputs.keys().cloned().collect())
    }

    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read cell file {}", path.display()))?;
        let file: CellsFile = toml::from_str(&text).with_context(|| format!("cell file {}", path.display()))?;
        let method = &file.method;
        if !(method.step_fraction > 0.0 && method.step_fraction < 0.1) {
            bail!("{}: step_fraction must lie between 0 and 0.1", path.display());
        }
        if method.slew_points < 2 || method.load_points < 2 || !(method.slew_min_ns > 0.0 && method.slew_max_ns > method.slew_min_ns) {
            bail!("{}: the grid needs two or more points on each axis and rising slews", path.display());
        }
        for cell in &file.sample.cells {
            if !file.cell.contains_key(cell) {
                bail!("{}: the sample names {cell}, which is not in the file", path.display());
            }
        }
        if let Some(playback) = &file.playback {
            let entry = file.cell.get(&playback.receiver).with_context(|| format!("{}: the playback receiver {} is not in the file", path.display(), playback.receiver))?;
            if entry.outputs.len() != 1 || entry.ff.is_some() || !entry.three_state.is_empty() {
                bail!("{}: the playback receiver {} must be a combinational cell with one output", path.display(), playback.receiver);
            }
            if !(playback.receiver_load_ff > 0.0 && playback.receiver_load_ff.is_finite()) {
                bail!("{}: the playback receiver_load_ff must lie above zero", path.display());
            }
        }
        for (name, entry) in &file.cell {
            if !(entry.drive_kohm > 0.0) {
                bail!("{}: {name} needs a drive_kohm above zero", path.display());
            }
            if !(entry.inner_delay_ps >= 0.0 && entry.inner_delay_ps.is_finite()) {
                bail!("{}: {name} has an inner_delay_ps below zero", path.display());
            }
            for (pin, function) in &entry.outputs {
                Expression::parse(function).with_context(|| format!("{name} pin {pin}"))?;
            }
            check_flop(name, entry).with_context(|| format!("{}", path.display()))?;
            for (pin, condition) in &entry.three_state {
                if !entry.outputs.contains_key(pin) {
                    bail!("{}: {name} has a three_state condition for {pin}, which is no output", path.display());
                }
                Expression::parse(condition).with_context(|| format!("{}: {name} pin {pin} three_state", path.display()))?;
            }
            match (entry.three_state.is_empty(), entry.pull_kohm) {
                (true, None) => {}
                (true, Some(_)) => bail!("{}: {name} has a pull_kohm but no three_state output", path.display()),
                (false, None) => bail!("{}: {name} has a three_state output and needs the pull_kohm of its disable measure", path.display()),
                (false, Some(kohm)) if !(kohm > 0.0 && kohm.is_finite()) => bail!("{}: {name} needs a pull_kohm above zero", path.display()),
                (false, Some(_)) => {}
            }
        }
        Ok(file)
    }
}

/// LEF area in um^2
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read {}", lef.display()))?;
    let start = text
        .find(&format!("MACRO {cell}\n"))
        .with_context(|| format!("{} has no MACRO {cell}", lef.display()))?;
    let rest = &text[start..];
    let end = rest.find(&format!("END {cell}")).unwrap_or(rest.len());
    for line in rest[..end].lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["SIZE", width, "BY", height, ..] = words.as_slice() {
            let width: f64 = width.parse().with_context(|| format!("{cell}: cannot read SIZE {width}"))?;
            let height: f64 = height.parse().with_context(|| format!("{cell}: cannot read SIZE {height}"))?;
            return Ok(width * height);
        }
    }
    bail!("MACRO {cell} in {} has no SIZE", lef.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cell_file_limits() {
        let folder = std::env::temp_dir().join(format!("dose-trace-cells-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("cells.toml");
        let method = "[method]\noptions = \"\"\nstep_fraction = 0.00625\nslew_points = 7\nslew_min_ns = 0.005\nslew_max_ns = 1.5\nload_points = 7\nload_min_pf = 0.0005\nmax_transition_ns = 1.5\ncapacitance_slew_ns = 0.05\n";
        let read = |cell: &str| {
            std::fs::write(&path, format!("{method}\n[cell.x]\noutputs = {{ Y = \"!A\" }}\n{cell}")).unwrap();
            CellsFile::read(&path).map_err(|error| format!("{error:#}"))
        };
        assert_eq!(read("drive_kohm = 8\n").unwrap().cell["x"].inner_delay_ps, 0.0);
        assert_eq!(read("drive_kohm = 8\ninner_delay_ps = 0\n").unwrap().cell["x"].inner_delay_ps, 0.0);
        assert!(read("drive_kohm = 8\ninner_delay_ps = -0.001\n").unwrap_err().contains("inner_delay_ps below zero"));
        assert!(read("drive_kohm = 0\n").unwrap_err().contains("drive_kohm above zero"));
        assert!(read("drive_kohm = 8\ninner = 1\n").is_err());
        assert!(read("drive_kohm = \"8\"\n").is_err());

        // a three-state output
        let three = |rest: &str| read(&format!("drive_kohm = 8\nthree_state = {{ Y = \"EN\" }}\n{rest}"));
        assert_eq!(three("pull_kohm = 10\n").unwrap().cell["x"].pull_kohm, Some(10.0));
        assert!(three("").unwrap_err().contains("needs the pull_kohm"));
        assert!(three("pull_kohm = 0\n").unwrap_err().contains("pull_kohm above zero"));
        assert!(read("drive_kohm = 8\npull_kohm = 10\n").unwrap_err().contains("no three_state output"));
        assert!(read("drive_kohm = 8\nthree_state = { Y = \"EN &\" }\npull_kohm = 10\n").unwrap_err().contains("three_state"));
        assert!(read("drive_kohm = 8\nthree_state = { Q = \"EN\" }\npull_kohm = 10\n").unwrap_err().contains("Q, which is no output"));

        // a flop
        let ff = "ff = { state = \"IQ\", inverted = \"IQ_N\", clocked_on = \"CLK\", next_state = \"(D&!SCE) | (SCD&SCE)\", related_pin_transition_ns = [0.01, 0.5, 1.5], constrained_pin_transition_ns = [0.01, 0.2, 1.5], constraint_step_ps = 5 }";
        let flop = |group: &str, rest: &str| {
            std::fs::write(&path, format!("{method}\n[cell.x]\noutputs = {{ Q = \"IQ\" }}\ndrive_kohm = 4\n{group}\n{rest}")).unwrap();
            CellsFile::read(&path).map_err(|error| format!("{error:#}"))
        };
        let types = "nextstate_type = { D = \"data\", SCD = \"scan_in\", SCE = \"scan_enable\" }\n";
        let read = flop(ff, types).unwrap();
        assert_eq!(read.cell["x"].ff.as_ref().unwrap().clock().unwrap(), "CLK");
        assert!(flop(&ff.replace("\"CLK\"", "\"CLK & EN\""), types).unwrap_err().contains("must name one pin"));
        assert!(flop(&ff.replace("(D&!SCE) | (SCD&SCE)", "(D&!SCE) | (SCD&"), types).unwrap_err().contains("next_state"));
        assert!(flop(&ff.replace("(D&!SCE) | (SCD&SCE)", "D & CLK"), types).unwrap_err().contains("names the clock or the state"));
        assert!(flop(&ff.replace("\"IQ_N\"", "\"IQ\""), types).unwrap_err().contains("names IQ twice"));
        assert!(flop(&ff.replace("\"IQ_N\"", "\"IQ N\""), types).unwrap_err().contains("is no name"));
        assert!(flop(&ff.replace("[0.01, 0.5, 1.5]", "[0.5, 0.01]"), types).unwrap_err().contains("related_pin_transition_ns must hold two or more rising slews"));
        assert!(flop(&ff.replace("[0.01, 0.2, 1.5]", "[0.01, 0.2, 0.2]"), types).unwrap_err().contains("constrained_pin_transition_ns must hold two or more rising slews"));
        assert!(flop(&ff.replace("[0.01, 0.2, 1.5]", "[0.01]"), types).unwrap_err().contains("constrained_pin_transition_ns must hold two"));
        assert!(flop(&ff.replace("[0.01, 0.5, 1.5]", "[0, 0.5]"), types).unwrap_err().contains("related_pin_transition_ns must hold"));
        assert!(flop(&ff.replace(", constrained_pin_transition_ns = [0.01, 0.2, 1.5]", ""), types).is_err());
        assert!(flop(&ff.replace("constraint_step_ps = 5", "constraint_step_ps = 0"), types).unwrap_err().contains("constraint_step_ps"));
        assert!(flop(&ff.replace(", constraint_step_ps = 5", ""), types).is_err());
        assert!(flop(ff, &types.replace("scan_in", "scan")).unwrap_err().contains("none of data, scan_in, scan_enable"));
        assert!(flop(ff, &types.replace("SCD =", "RESET =")).unwrap_err().contains("RESET, which next_state does not use"));
        assert!(flop("", types).unwrap_err().contains("nextstate_type but no ff group"));
        std::fs::write(&path, format!("{method}\n[cell.x]\noutputs = {{ Q = \"!IQ\" }}\ndrive_kohm = 4\n{ff}\n")).unwrap();
        assert!(format!("{:#}", CellsFile::read(&path).unwrap_err()).contains("a flip-flop's outputs are IQ or IQ_N"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn area_from_the_kit_lef() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
        let lef = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        let area = lef_area(&lef, "sky130_fd_sc_hd__a21oi_1").unwrap();
        assert!((area - 1.84 * 2.72).abs() < 1e-9, "{area}");
        assert!(lef_area(&lef, "nokit__inv_1").is_err());
    }
}
