use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use dose_trace::liberty::write_library;
use dose_trace::liberty::model::{
    Cell, Constraint, Corner, Flop, InputPin, Library, OutputPin, Sequential, Table, Timing, TimingSense, TimingType,
};
use dose_trace::flow::synth::{Mapping, RECORD, map, map_corners};

mod common;
use common::copy_folder;

const SLEWS: [f64; 2] = [1e-11, 1.5e-9];
const LOADS: [f64; 3] = [5e-16, 1e-14, 1.8e-13];
const OUTPUTS: [&str; 5] = ["X", "Y", "Z", "COUT", "SUM"];

fn table(start: f64) -> Table {
    Table {
        slews: SLEWS.to_vec(),
        loads: LOADS.to_vec(),
        values: (0..SLEWS.len())
            .map(|row| {
                (0..LOADS.len())
                    .map(|column| start * (1.0 + row as f64 + 2.0 * column as f64))
                    .collect()
            })
            .collect(),
    }
}

fn arc(related_pin: &str, sense: TimingSense, delay: f64) -> Timing {
    Timing {
        related_pin: related_pin.into(),
        timing_sense: sense,
        timing_type: TimingType::Combinational,
        cell_rise: table(delay * 1.2),
        cell_fall: table(delay),
        rise_transition: table(delay * 1.5),
        fall_transition: table(delay * 1.1),
        condition: None,
        rise_waveforms: None,
        fall_waveforms: None,
    }
    .with_straight_waveforms()
}

fn cell(name: &str, area: f64, inputs: &[&str], function: &str, sense: TimingSense, delay: f64) -> Cell {
    Cell {
        sequential: None,
        name: format!("sky130_fd_sc_hd__{name}"),
        area,
        inputs: inputs
            .iter()
            .map(|pin| InputPin {
                name: pin.to_string(),
                rise_capacitance: 2.4e-15,
                fall_capacitance: 2.3e-15,
            })
            .collect(),
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: function.into(),
            three_state: None,
            capacitance: None,
            max_capacitance: 1.8e-13,
            timing: inputs.iter().map(|pin| arc(pin, sense, delay)).collect(),
        }],
    }
}

fn inverter() -> Cell {
    cell("inv_1", 3.7536, &["A"], "!A", TimingSense::NegativeUnate, 3e-11)
}

fn nand() -> Cell {
    cell("nand2_1", 3.7536, &["A", "B"], "!(A&B)", TimingSense::NegativeUnate, 4e-11)
}

fn and_or_invert() -> Cell {
    cell(
        "a21oi_1",
        5.0048,
        &["A1", "A2", "B1"],
        "!((A1&A2) | B1)",
        TimingSense::NegativeUnate,
        6e-11,
    )
}

fn buffer() -> Cell {
    let mut buffer = cell("buf_8", 15.0144, &["A"], "A", TimingSense::PositiveUnate, 9e-11);
    buffer.outputs[0].name = "X".into();
    buffer
}

// Z floats while TE_B is high
fn three_state_buffer() -> Cell {
    let mut buffer = cell("ebufn_4", 16.2656, &["A", "TE_B"], "A", TimingSense::PositiveUnate, 1.1e-10);
    let output = &mut buffer.outputs[0];
    output.name = "Z".into();
    output.three_state = Some("TE_B".into());
    output.capacitance = Some([4.1e-16, 3.9e-16]);
    output.timing = vec![
        arc("A", TimingSense::PositiveUnate, 1.1e-10),
        Timing { timing_type: TimingType::ThreeStateEnable, ..arc("TE_B", TimingSense::NegativeUnate, 1.3e-10) },
        Timing {
            timing_type: TimingType::ThreeStateDisable,
            rise_transition: Table::scalar(2e-11),
            fall_transition: Table::scalar(2e-11),
            condition: None,
            rise_waveforms: None,
            fall_waveforms: None,
            ..arc("TE_B", TimingSense::PositiveUnate, 9e-11)
        },
    ];
    buffer
}

fn constraint_table(start: f64) -> Table {
    Table {
        slews: SLEWS.to_vec(),
        loads: SLEWS.to_vec(),
        values: vec![vec![start, start * 1.4], vec![start * 1.8, start * 2.1]],
    }
}

// Q loads D on the rising CLK while SCE is low, and SCD while it is high
fn scan_flop() -> Cell {
    let mut flop = cell("sdfxtp_1", 26.2752, &["CLK", "D", "SCD", "SCE"], "IQ", TimingSense::NonUnate, 3.1e-10);
    let output = &mut flop.outputs[0];
    output.name = "Q".into();
    output.timing = vec![Timing { timing_type: TimingType::RisingEdge, ..arc("CLK", TimingSense::NonUnate, 3.1e-10) }];

    // setup and hold tables of clock slew by data slew
    let window = |pin: &str, timing_type: TimingType, value: f64| Constraint {
        pin: pin.into(),
        related_pin: "CLK".into(),
        timing_type,
        rise_constraint: constraint_table(value),
        fall_constraint: constraint_table(value * 1.3),
    };
    let mut constraints = Vec::new();
    for pin in ["D", "SCD", "SCE"] {
        constraints.push(window(pin, TimingType::SetupRising, 1.2e-10));
        constraints.push(window(pin, TimingType::HoldRising, 4e-11));
    }
    constraints.push(Constraint {
        pin: "CLK".into(),
        related_pin: "CLK".into(),
        timing_type: TimingType::MinPulseWidth,
        rise_constraint: Table::one_axis(SLEWS.to_vec(), vec![1.9e-10, 2.6e-10]),
        fall_constraint: Table::one_axis(SLEWS.to_vec(), vec![3.4e-10, 4.1e-10]),
    });

    flop.sequential = Some(Sequential {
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
    });
    flop
}

fn every_cell() -> Vec<Cell> {
    vec![inverter(), nand(), and_or_invert(), buffer(), three_state_buffer(), scan_flop()]
}

fn library(cells: Vec<Cell>) -> Library {
    Library {
        corner: Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temperature: 25.0,
            densities: BTreeMap::from([("nfet_01v8".to_string(), (0.0, 0.0, 0.0))]),
        },
        cells,
    }
}

fn synth() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("synth")
}

fn scratch(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("yosys_map").join(test);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn map_with(test: &str, cells: Vec<Cell>) -> (PathBuf, anyhow::Result<Mapping>) {
    let folder = scratch(test);
    let path = folder.join("dose_trace__tt.lib");
    write_library(&library(cells), &path).unwrap();
    let run = folder.join("run");
    let mapping = map(&synth(), &path, &run);
    (run, mapping)
}

/// Checks that Yosys itself stopped in abc, so a missing tool or an empty report cannot pass as a refusal.
fn assert_abc_refuses(test: &str, cells: Vec<Cell>) {
    let message = format!("{:#}", map_with(test, cells).1.expect_err("mapping should fail"));
    assert!(message.contains("yosys failed (exit status: 1)"), "{message}");
    assert!(message.contains("ERROR: ABC"), "{message}");
    assert!(
        message.contains("abc stops or crashes on a library without an inverter"),
        "{message}"
    );
}

/// (cell type, instance, pin to net) of every instance in a netlist of write_verilog -noattr
fn instances(netlist: &str) -> Vec<(String, String, BTreeMap<String, String>)> {
    let mut found = Vec::new();
    let mut lines = netlist.lines().map(str::trim);
    while let Some(line) = lines.next() {
        let Some(head) = line.strip_suffix(" (") else { continue };
        let Some((kind, name)) = head.split_once(' ') else { continue };
        let mut pins = BTreeMap::new();
        for pin in lines.by_ref().take_while(|line| *line != ");") {
            let pin = pin.trim_end_matches(',').strip_prefix('.').unwrap_or_else(|| panic!("unparsed pin line \"{pin}\""));
            let (pin, net) = pin.strip_suffix(')').and_then(|pin| pin.split_once('(')).unwrap_or_else(|| panic!("unparsed pin line \"{pin}\""));
            assert!(pins.insert(pin.to_string(), net.to_string()).is_none(), "pin {pin} of {name} connected twice");
        }
        found.push((kind.to_string(), name.to_string(), pins));
    }
    found
}

#[test]
fn small_design_maps_to_test_library() {
    let cells = every_cell();
    let areas: BTreeMap<String, f64> = cells.iter().map(|cell| (cell.name.clone(), cell.area)).collect();
    let (run, mapping) = map_with("four_cells", cells);
    let mapping = mapping.unwrap();

    assert!(mapping.cells > 0, "{mapping:?}");
    assert_eq!(mapping.by_cell.values().sum::<usize>(), mapping.cells, "{mapping:?}");
    for name in mapping.by_cell.keys() {
        assert!(
            areas.contains_key(name),
            "{name} is not in the test library: {mapping:?}"
        );
    }
    assert!(mapping.by_cell.contains_key("sky130_fd_sc_hd__inv_1"), "{mapping:?}");
    assert_eq!(mapping.by_cell.get("sky130_fd_sc_hd__sdfxtp_1"), Some(&4), "{mapping:?}");
    let summed: f64 = mapping
        .by_cell
        .iter()
        .map(|(name, count)| areas[name] * *count as f64)
        .sum();
    assert!(
        (mapping.area - summed).abs() < 1e-4,
        "chip area {} against {summed}",
        mapping.area
    );

    let netlist = std::fs::read_to_string(run.join("mapped.v")).unwrap();
    assert!(netlist.contains("module adder_mux("), "{netlist}");
    assert!(!netlist.contains("\\$_"), "{netlist}");
}

#[test]
fn bus_maps_to_three_state_buffers() {
    let (run, mapping) = map_with("bus", every_cell());
    let mapping = mapping.unwrap();
    assert_eq!(mapping.by_cell.get("sky130_fd_sc_hd__ebufn_4"), Some(&2), "{mapping:?}");

    let netlist = std::fs::read_to_string(run.join("mapped.v")).unwrap();
    let found = instances(&netlist);
    let buffers: Vec<_> = found.iter().filter(|(kind, ..)| kind == "sky130_fd_sc_hd__ebufn_4").collect();
    assert_eq!(buffers.len(), 2, "{netlist}");

    // one net, two data signals, and each enable through its own inverter
    let mut enables = Vec::new();
    let mut data = Vec::new();
    for (_, name, pins) in &buffers {
        assert_eq!(pins.keys().collect::<Vec<_>>(), ["A", "TE_B", "Z"], "{name}");
        assert_eq!(pins["Z"], "bus", "{netlist}");
        data.push(pins["A"].clone());
        let drivers: Vec<_> = found
            .iter()
            .filter(|(_, _, driven)| driven.iter().any(|(pin, net)| OUTPUTS.contains(&pin.as_str()) && *net == pins["TE_B"]))
            .collect();
        assert_eq!(drivers.len(), 1, "TE_B of {name} on {} has drivers {drivers:?}", pins["TE_B"]);
        let (kind, inverter, inverted) = drivers[0];
        assert_eq!(kind, "sky130_fd_sc_hd__inv_1", "TE_B of {name} is driven by {inverter}");
        assert_eq!(inverted["Y"], pins["TE_B"]);
        enables.push(inverted["A"].clone());
    }
    enables.sort();
    assert_eq!(enables, ["drive[0]", "drive[1]"], "{netlist}");
    assert_ne!(data[0], data[1], "{netlist}");
}

#[test]
fn register_maps_to_scan_flops() {
    let (run, mapping) = map_with("register", every_cell());
    mapping.unwrap();

    let netlist = std::fs::read_to_string(run.join("mapped.v")).unwrap();
    assert!(!netlist.contains("DFF"), "{netlist}");
    let found = instances(&netlist);
    let flops: Vec<_> = found.iter().filter(|(kind, ..)| kind == "sky130_fd_sc_hd__sdfxtp_1").collect();
    assert_eq!(flops.len(), 4, "{netlist}");

    // scan held off, and each bit of y from its own flop
    let mut outputs = Vec::new();
    for (_, name, pins) in &flops {
        assert_eq!(pins.keys().collect::<Vec<_>>(), ["CLK", "D", "Q", "SCD", "SCE"], "{name}");
        assert_eq!(pins["CLK"], "clock", "{netlist}");
        assert_eq!(pins["SCE"], "1'h0", "{netlist}");
        assert_eq!(pins["SCD"], "1'h0", "{netlist}");
        assert!(!pins["D"].starts_with("1'"), "D of {name} is tied: {netlist}");
        outputs.push(pins["Q"].clone());
    }
    outputs.sort();
    assert_eq!(outputs, ["y[0]", "y[1]", "y[2]", "y[3]"], "{netlist}");
}

#[test]
fn library_without_scan_flop_does_not_map() {
    let (run, mapping) = map_with("no_sdfxtp", vec![inverter(), nand(), and_or_invert(), buffer(), three_state_buffer()]);
    let message = format!("{:#}", mapping.expect_err("mapping should fail"));
    assert!(message.contains("yosys failed (exit status: 1)"), "{message}");
    assert!(
        message.contains("ERROR: Module `\\sky130_fd_sc_hd__sdfxtp_1' referenced in module `\\adder_mux'"),
        "{message}"
    );
    assert!(message.contains("mapped onto sky130_fd_sc_hd__sdfxtp_1, which the library must hold"), "{message}");
    assert!(!run.join("stat.txt").exists() && !run.join("mapped.v").exists());
}

#[test]
fn library_without_three_state_buffer_does_not_map() {
    let (run, mapping) = map_with("no_ebufn", vec![inverter(), nand(), and_or_invert(), buffer(), scan_flop()]);
    let message = format!("{:#}", mapping.expect_err("mapping should fail"));
    assert!(message.contains("yosys failed (exit status: 1)"), "{message}");
    assert!(
        message.contains("ERROR: Module `\\sky130_fd_sc_hd__ebufn_4' referenced in module `\\adder_mux'"),
        "{message}"
    );
    assert!(message.contains("mapped onto sky130_fd_sc_hd__ebufn_4, which the library must hold"), "{message}");
    assert!(!run.join("stat.txt").exists() && !run.join("mapped.v").exists());
}

#[test]
fn buffer_alone_does_not_map() {
    assert_abc_refuses("buffer_only", vec![buffer()]);
}

#[test]
fn library_without_inverter_does_not_map() {
    assert_abc_refuses("no_inverter", vec![nand(), and_or_invert(), buffer()]);
}

// the first three characterised cells hold no two-input gate that abc can use
#[test]
fn characterised_three_cells_do_not_map() {
    assert_abc_refuses("three_cells", vec![inverter(), and_or_invert(), buffer()]);
}

#[test]
fn missing_three_state_map_fails() {
    let folder = scratch("no_tribuf_map");
    copy_folder(&synth(), &folder.join("synth"));
    std::fs::remove_file(folder.join("synth/tribuf_map.v")).unwrap();
    let path = folder.join("dose_trace__tt.lib");
    write_library(&library(every_cell()), &path).unwrap();
    let message = format!("{:#}", map(&folder.join("synth"), &path, &folder.join("run")).unwrap_err());
    assert!(message.contains("tribuf_map.v does not exist"), "{message}");
}

#[test]
fn missing_flop_map_fails() {
    let folder = scratch("no_flop_map");
    copy_folder(&synth(), &folder.join("synth"));
    std::fs::remove_file(folder.join("synth/flop_map.v")).unwrap();
    let path = folder.join("dose_trace__tt.lib");
    write_library(&library(every_cell()), &path).unwrap();
    let message = format!("{:#}", map(&folder.join("synth"), &path, &folder.join("run")).unwrap_err());
    assert!(message.contains("flop_map.v does not exist"), "{message}");
}

#[test]
fn every_corner_is_mapped_and_recorded() {
    let build = scratch("corners");
    write_library(&library(every_cell()), &build.join("lib/dose_trace__tt.lib")).unwrap();
    let mapped = map_corners(&synth(), &build, &["tt".to_string()]).unwrap();
    assert_eq!(mapped.keys().collect::<Vec<_>>(), ["tt"]);
    let record: BTreeMap<String, Mapping> =
        serde_json::from_str(&std::fs::read_to_string(build.join(RECORD)).unwrap()).unwrap();
    assert_eq!(record, mapped);

    // a corner without a library fails the whole command and leaves no record
    let message = format!("{:#}", map_corners(&synth(), &build, &["tt".to_string(), "tt_tid1".to_string()]).unwrap_err());
    assert!(message.contains("did not map at tt_tid1"), "{message}");
    assert!(!build.join(RECORD).exists());
}

// the binary maps the design of the tree it runs in, never the one it was compiled from
#[test]
fn synth_in_a_copied_tree_maps_that_tree_design() {
    let tree = scratch("copied_tree");
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    for folder in ["config", "signoff", "synth"] {
        copy_folder(&source.join(folder), &tree.join(folder));
    }
    let cases = source.join("tests/cases/build");
    std::fs::copy(cases.join("one_corner.limits.toml"), tree.join("signoff/dose-trace.limits.toml")).unwrap();
    std::fs::copy(cases.join("small_nand.v"), tree.join("synth/small.v")).unwrap();
    write_library(&library(vec![inverter(), nand(), and_or_invert(), buffer()]), &tree.join("build/lib/dose_trace__tt.lib")).unwrap();

    // yosys keeps its history out of HOME
    let home = tree.join("home");
    std::fs::create_dir_all(&home).unwrap();
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_dose-trace")).arg("synth").current_dir(&tree).env("TMPDIR", "/tmp").env("HOME", &home).env_remove("XDG_STATE_HOME").output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{text}");
    assert!(std::fs::read_dir(&home).unwrap().next().is_none(), "yosys wrote into HOME");
    let record: BTreeMap<String, Mapping> = serde_json::from_str(&std::fs::read_to_string(tree.join("build").join(RECORD)).unwrap()).unwrap();
    assert_eq!(record["tt"].cells, 1, "{record:?}");
    assert_eq!(record["tt"].by_cell.keys().collect::<Vec<_>>(), ["sky130_fd_sc_hd__nand2_1"]);
}
