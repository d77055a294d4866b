use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use dose_trace::liberty::{render, write_library};
use dose_trace::liberty::model::{
    Cell, Constraint, Corner, Flop, InputPin, Library, OutputPin, Sequential, Table, Timing, TimingSense, TimingType,
};

const SLEWS: [f64; 3] = [1e-11, 1.224745e-10, 1.5e-9];
const LOADS: [f64; 4] = [5e-16, 3.565333e-15, 2.54232e-14, 1.81284e-13];

/// Every table of the sample gets its own values, so a table that lands in the wrong place is visible.
fn table(serial: usize) -> Table {
    let values = (0..SLEWS.len())
        .map(|row| {
            (0..LOADS.len())
                .map(|column| (serial * 100 + row * 10 + column + 20) as f64 * 1e-12)
                .collect()
        })
        .collect();
    Table {
        slews: SLEWS.to_vec(),
        loads: LOADS.to_vec(),
        values,
    }
}

fn arc(related_pin: &str, sense: TimingSense, serial: usize) -> Timing {
    Timing {
        related_pin: related_pin.into(),
        timing_sense: sense,
        timing_type: TimingType::Combinational,
        cell_rise: table(serial * 4),
        cell_fall: table(serial * 4 + 1),
        rise_transition: table(serial * 4 + 2),
        fall_transition: table(serial * 4 + 3),
        condition: None,
        rise_waveforms: None,
        fall_waveforms: None,
    }
    .with_straight_waveforms()
}

fn input(name: &str, rise: f64, fall: f64) -> InputPin {
    InputPin {
        name: name.into(),
        rise_capacitance: rise,
        fall_capacitance: fall,
    }
}

fn sample() -> Library {
    let inverter = Cell {
        sequential: None,
        name: "sky130_fd_sc_hd__inv_1".into(),
        area: 3.7536,
        inputs: vec![input("A", 2.39e-15, 2.214e-15)],
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "!A".into(),
            three_state: None,
            capacitance: None,
            max_capacitance: 1.81284e-13,
            timing: vec![arc("A", TimingSense::NegativeUnate, 0)],
        }],
    };
    let and_or = Cell {
        sequential: None,
        name: "sky130_fd_sc_hd__a21oi_1".into(),
        area: 5.0048,
        inputs: vec![
            input("A1", 2.41e-15, 2.28e-15),
            input("A2", 2.35e-15, 2.52e-15),
            input("B1", 2.37e-15, 2.2e-15),
        ],
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "(!A1&!B1) | (!A2&!B1)".into(),
            three_state: None,
            capacitance: None,
            max_capacitance: 1.20e-13,
            timing: vec![
                arc("A1", TimingSense::NegativeUnate, 1),
                arc("A2", TimingSense::NegativeUnate, 2),
                arc("B1", TimingSense::NegativeUnate, 3),
            ],
        }],
    };
    Library {
        corner: Corner {
            name: "tt_tid3".into(),
            process: "tt".into(),
            vdd: 1.8,
            temperature: 25.0,
            densities: BTreeMap::from([
                ("nfet_01v8".to_string(), (1e12, 4e11, 1e11)),
                ("pfet_01v8_hvt".to_string(), (1e12, 4e11, 0.0)),
            ]),
        },
        cells: vec![inverter, and_or],
    }
}

fn scratch(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty_read").join(test);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Whether a tool passed, and its whole output. A tool that cannot be started fails the test.
fn outcome(command: &mut Command) -> (bool, String) {
    let output = command
        .output()
        .unwrap_or_else(|error| panic!("cannot run {command:?}: {error}"));
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output.status.success(), text)
}

/// the whole output of a tool that must pass
fn run(command: &mut Command) -> String {
    let (passed, text) = outcome(command);
    assert!(passed, "{command:?} failed:\n{text}");
    text
}

fn complaints(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|line| line.to_lowercase().contains("warning") || line.to_lowercase().contains("error"))
        .collect()
}

fn write_sample(test: &str) -> PathBuf {
    let path = scratch(test).join("dose_trace__tt_tid3.lib");
    write_library(&sample(), &path).unwrap();
    path
}

#[test]
fn opensta_reads_sample() {
    let sample = sample();
    let library = scratch("opensta").join("dose_trace__tt_tid3.lib");
    write_library(&sample, &library).unwrap();
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty_read.tcl");
    let text = run(Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("LIBERTY_FILE", &library)
        .current_dir(library.parent().unwrap()));
    assert!(complaints(&text).is_empty(), "OpenSTA complained:\n{text}");

    let mut expected = vec![
        "library dose_trace__tt_tid3".to_string(),
        "cells sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_1".to_string(),
    ];
    for cell in &sample.cells {
        for pin in &cell.inputs {
            let short = cell.name.trim_start_matches("sky130_fd_sc_hd__");
            expected.push(format!(
                "capacitance {short}/{} {:.6}",
                pin.name,
                pin.rise_capacitance * 1e12
            ));
        }
    }
    let printed: Vec<&str> = text.lines().map(str::trim).collect();
    for line in &expected {
        assert!(
            printed.contains(&line.as_str()),
            "OpenSTA did not print \"{line}\":\n{text}"
        );
    }

    // a rising input comes first and every arc is negative unate
    let mut lookups = Vec::new();
    for cell in &sample.cells {
        for arc in &cell.outputs[0].timing {
            for table in [
                &arc.cell_fall,
                &arc.fall_transition,
                &arc.cell_rise,
                &arc.rise_transition,
            ] {
                lookups.push(format!("{:.4}", table.values[1][1] * 1e9));
            }
        }
    }
    let reported: Vec<&str> = printed
        .iter()
        .filter_map(|line| line.strip_prefix("Delay = ").or_else(|| line.strip_prefix("Slew = ")))
        .collect();
    assert_eq!(reported, lookups, "OpenSTA table lookups:\n{text}");
}

#[test]
fn yosys_reads_sample() {
    let library = write_sample("yosys");
    let script = format!(
        "read_liberty -lib {}; select -assert-mod-count 2 =A:blackbox; \
         select -assert-count 2 =sky130_fd_sc_hd__inv_1/w:*; select -assert-count 4 =sky130_fd_sc_hd__a21oi_1/w:*",
        library.display()
    );
    let text = run(Command::new("yosys").args(["-q", "-p", &script]));
    assert!(complaints(&text).is_empty(), "Yosys complained:\n{text}");
}

const CLOCK_SLEWS: [f64; 3] = [1e-11, 4.2e-10, 1.5e-9];
const DATA_SLEWS: [f64; 3] = [1.2e-11, 3.3e-10, 1.4e-9];
const PULSE_SLEWS: [f64; 3] = [1e-11, 6e-10, 1.5e-9];

/// Clock slew by data slew, each value its own; a hold table is negative.
fn constraint_table(serial: usize, sign: f64) -> Table {
    let values = (0..CLOCK_SLEWS.len())
        .map(|row| {
            (0..DATA_SLEWS.len())
                .map(|column| sign * (serial * 100 + row * 10 + column + 20) as f64 * 1e-12)
                .collect()
        })
        .collect();
    Table {
        slews: CLOCK_SLEWS.to_vec(),
        loads: DATA_SLEWS.to_vec(),
        values,
    }
}

fn flop_sample() -> Library {
    let mut constraints = vec![Constraint {
        pin: "CLK".into(),
        related_pin: "CLK".into(),
        timing_type: TimingType::MinPulseWidth,
        rise_constraint: Table::one_axis(PULSE_SLEWS.to_vec(), vec![2.1e-10, 2.6e-10, 3.3e-10]),
        fall_constraint: Table::one_axis(PULSE_SLEWS.to_vec(), vec![2.4e-10, 2.9e-10, 3.7e-10]),
    }];
    for (number, pin) in ["D", "SCD", "SCE"].into_iter().enumerate() {
        for (offset, timing_type, sign) in [(0, TimingType::SetupRising, 1.0), (2, TimingType::HoldRising, -1.0)] {
            constraints.push(Constraint {
                pin: pin.into(),
                related_pin: "CLK".into(),
                timing_type,
                rise_constraint: constraint_table(number * 4 + offset, sign),
                fall_constraint: constraint_table(number * 4 + offset + 1, sign),
            });
        }
    }
    let mut clock_to_output = arc("CLK", TimingSense::NonUnate, 0);
    clock_to_output.timing_type = TimingType::RisingEdge;
    let flop = Cell {
        name: "sky130_fd_sc_hd__sdfxtp_1".into(),
        area: 24.5,
        inputs: vec![
            input("CLK", 1.81e-15, 1.72e-15),
            input("D", 1.73e-15, 1.64e-15),
            input("SCD", 1.87e-15, 1.76e-15),
            input("SCE", 3.52e-15, 3.21e-15),
        ],
        outputs: vec![OutputPin {
            name: "Q".into(),
            function: "IQ".into(),
            three_state: None,
            capacitance: None,
            max_capacitance: 1.81284e-13,
            timing: vec![clock_to_output],
        }],
        sequential: Some(Sequential {
            ff: Flop {
                state: "IQ".into(),
                inverted: "IQ_N".into(),
                clocked_on: "CLK".into(),
                next_state: "(D&!SCE) | (SCD&SCE)".into(),
            },
            clocks: vec!["CLK".into()],
            nextstate_type: BTreeMap::from([
                ("D".to_string(), "data".to_string()),
                ("SCD".to_string(), "scan_in".to_string()),
                ("SCE".to_string(), "scan_enable".to_string()),
            ]),
            constraints,
        }),
    };
    Library {
        cells: vec![flop],
        ..sample()
    }
}

#[test]
fn opensta_reads_flop() {
    let sample = flop_sample();
    let library = scratch("opensta_flop").join("dose_trace__tt_tid3.lib");
    write_library(&sample, &library).unwrap();
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty_read_flop.tcl");
    let text = run(Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("LIBERTY_FILE", &library)
        .current_dir(library.parent().unwrap()));
    assert!(complaints(&text).is_empty(), "OpenSTA complained:\n{text}");

    // a setup time is printed as the required time's negative step
    let constraints = &sample.cells[0].sequential.as_ref().unwrap().constraints;
    let mut expected = Vec::new();
    for pin in ["D", "SCD", "SCE"] {
        let group = |kind: TimingType| constraints.iter().find(|group| group.pin == pin && group.timing_type == kind).unwrap();
        let (setup, hold) = (group(TimingType::SetupRising), group(TimingType::HoldRising));
        for (setup_table, hold_table) in [(&setup.rise_constraint, &hold.rise_constraint), (&setup.fall_constraint, &hold.fall_constraint)] {
            expected.push(format!("{:.4} library setup time", -setup_table.values[1][2] * 1e9));
            expected.push(format!("{:.4} library hold time", hold_table.values[1][2] * 1e9));
        }
    }
    expected.push(format!("{:.4} required pulse width (high)", constraints[0].rise_constraint.values[1][0] * 1e9));
    expected.push(format!("{:.4} required pulse width (low)", constraints[0].fall_constraint.values[1][0] * 1e9));
    let reported: Vec<String> = text
        .lines()
        .filter(|line| line.contains("library setup time") || line.contains("library hold time") || line.contains("required pulse width"))
        .map(|line| {
            // a setup or hold line also holds the required time
            let mut words: Vec<&str> = line.split_whitespace().collect();
            if words[1].parse::<f64>().is_ok() {
                words.remove(1);
            }
            words.join(" ")
        })
        .collect();
    assert_eq!(reported, expected, "OpenSTA checks:\n{text}");
}

#[test]
fn yosys_reads_flop() {
    let library = scratch("yosys_flop").join("dose_trace__tt_tid3.lib");
    write_library(&flop_sample(), &library).unwrap();
    let script = format!(
        "read_liberty -lib {}; select -assert-mod-count 1 =A:blackbox; select -assert-count 5 =sky130_fd_sc_hd__sdfxtp_1/w:*",
        library.display()
    );
    let text = run(Command::new("yosys").args(["-q", "-p", &script]));
    assert!(complaints(&text).is_empty(), "Yosys complained:\n{text}");
}

#[test]
fn bad_tables_write_nothing() {
    let folder = scratch("bad_tables");
    let mut cases: Vec<(&str, Library, &str)> = Vec::new();

    let mut library = sample();
    library.cells[1].outputs[0].timing[2].fall_transition.values[2][3] = f64::NAN;
    cases.push((
        "nan",
        library,
        "a21oi_1 pin Y arc from B1 fall_transition value [2][3] is NaN",
    ));

    let mut library = sample();
    library.cells[0].outputs[0].timing[0].cell_fall.values[1].pop();
    cases.push(("shape", library, "row 1 has 3 values for 4 loads"));

    let mut library = sample();
    library.cells[1].outputs[0].timing[1].cell_rise.slews.reverse();
    cases.push(("decreasing", library, "index_1 is not strictly increasing at point 1"));

    let mut library = sample();
    library.cells[0].outputs[0].timing[0].rise_transition.values[0][0] = -1e-18;
    cases.push(("negative", library, "rise_transition value [0][0] is negative"));

    let mut library = sample();
    library.cells.clear();
    cases.push(("empty", library, "corner tt_tid3 has no cells"));

    let mut library = sample();
    library.cells[1].inputs[2].name.clear();
    cases.push(("unnamed", library, "a pin of cell sky130_fd_sc_hd__a21oi_1 has no name"));

    for (name, library, message) in cases {
        let path = folder.join(format!("{name}.lib"));
        let error = format!("{:#}", write_library(&library, &path).expect_err(name));
        assert!(error.contains(message), "{name}: {error}");
        assert!(!path.exists(), "{name}: {} was written", path.display());
        assert!(!path.with_extension("partial").exists(), "{name}: partial file left");
    }
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0);
}

#[test]
fn limits_just_inside_pass() {
    let mut library = sample();
    library.cells[0].outputs[0].timing[0].rise_transition.values[0][0] = 0.0;
    library.cells[0].outputs[0].timing[0].cell_rise.slews[0] = 0.0;
    assert!(render(&library).is_ok());
}

#[test]
fn units_by_hand() {
    let mut library = sample();
    library.cells[0].outputs[0].timing[0].cell_rise.values[2][3] = 1.234e-10;
    library.cells[0].inputs[0].rise_capacitance = 2.5e-15;
    library.cells[0].inputs[0].fall_capacitance = 2.5e-15;
    let text = render(&library).unwrap();
    assert!(text.contains("\"0.04, 0.041, 0.042, 0.1234\");"), "{text}");
    assert!(text.contains("rise_capacitance : 0.0025;"));
    assert!(text.contains("fall_capacitance : 0.0025;"));
    assert!(text.contains("index_1 (\"0.01, 0.1224745, 1.5\");"));
    assert!(text.contains("index_2 (\"0.0005, 0.003565333, 0.0254232, 0.181284\");"));
}

/// Runs `dose-trace compare` from the checkout and returns whether it passed and what it printed.
fn compare(first: &Path, second: &Path) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_dose-trace"));
    command
        .arg("compare")
        .arg(first)
        .arg(second)
        .current_dir(env!("CARGO_MANIFEST_DIR"));
    outcome(&mut command)
}

#[test]
fn compare_with_the_kit() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit");
    let kit = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let kit_text = std::fs::read_to_string(&kit)
        .unwrap_or_else(|error| panic!("cannot read the kit's library {}: {error}", kit.display()));
    let kit_cells = kit_text
        .lines()
        .filter(|line| line.trim_start().starts_with("cell (\"sky130_fd_sc_hd__"))
        .count();
    assert!(kit_cells > 100, "{} holds {kit_cells} cells", kit.display());
    let own = write_sample("compare_kit");

    // both cells of the sample are read from the kit, whose other cells are left out
    for (first, second, left_out) in [
        (&kit, &own, format!("left out {} of the first file and 0 of the second", kit_cells - 2)),
        (&own, &kit, format!("left out 0 of the first file and {} of the second", kit_cells - 2)),
    ] {
        let (passed, text) = compare(first, second);
        assert!(passed, "compare failed:\n{text}");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 2, "{text}");
        assert_eq!(lines[0], format!("compared 2 cells both files hold, and {left_out}"));
        let (values, rest) = lines[1]
            .split_once(" values compared; largest difference ")
            .unwrap_or_else(|| panic!("no difference in {text}"));
        let values: usize = values.parse().unwrap_or_else(|_| panic!("no count in {text}"));
        // both capacitances of four inputs, two max_capacitance values and a point at least of each of 16 tables
        assert!(values >= 8 + 2 + 16, "{text}");
        let (_, place) = rest.split_once("% at ").unwrap_or_else(|| panic!("no place in {text}"));
        assert!(
            place.starts_with("sky130_fd_sc_hd__inv_1 ") || place.starts_with("sky130_fd_sc_hd__a21oi_1 "),
            "{text}"
        );
    }

    // a kit cell with a clear arc, which the reader does not model, is named with its group's line
    let mut library = sample();
    library.cells[1].name = "sky130_fd_sc_hd__dfrtp_1".into();
    let path = scratch("compare_kit_flop").join("dose_trace__tt_tid3.lib");
    write_library(&library, &path).unwrap();
    let (passed, text) = compare(&kit, &path);
    assert!(!passed, "compare passed:\n{text}");
    let found = text
        .lines()
        .find_map(|line| line.trim().strip_prefix("cell sky130_fd_sc_hd__dfrtp_1 pin Q arc from RESET_B at line "))
        .unwrap_or_else(|| panic!("no arc named in:\n{text}"));
    assert!(text.contains(&format!("Liberty file {}", kit.display())), "{text}");
    let (line, reason) = found.split_once(": ").unwrap_or_else(|| panic!("no reason in {found}"));
    assert_eq!(reason, "unknown timing_type clear");
    let line: usize = line.parse().unwrap_or_else(|_| panic!("no line in {found}"));
    let opening = kit_text.lines().nth(line - 1).unwrap_or_else(|| panic!("the kit has no line {line}"));
    assert!(opening.trim_start().starts_with("timing ("), "line {line} is {opening:?}");
    // the group ends at the brace indented as its opening line
    let closing = format!("{}}}", &opening[..opening.len() - opening.trim_start().len()]);
    let group: Vec<&str> = kit_text.lines().skip(line).take_while(|text| *text != closing).collect();
    assert!(group.iter().any(|text| text.trim() == "timing_type : \"clear\";"), "{group:?}");
}
