use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use dose_trace::cell::CellsFile;
use dose_trace::dose::DoseFile;
use dose_trace::dose::devices;
use dose_trace::path::config::{Edge, Launch, PATHS, PathsFile, Sides, TimedPath};
use dose_trace::path::spef;
use dose_trace::path::truth::{Case, Conditions, Truth};

mod common;

fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("path_truth").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn outputs(cell: &str) -> Option<Vec<String>> {
    CellsFile::read(Path::new("config/cells.toml")).unwrap().outputs(cell)
}

fn committed(name: &str) -> TimedPath {
    let file = PathsFile::read(Path::new(PATHS)).unwrap();
    file.paths(Path::new("."), &outputs).unwrap().into_iter().find(|path| path.name == name).unwrap()
}

/// The path at tt on the kit's schematic netlists, which name the kit's devices, with the wires
/// of its own SPEF; `change` edits a cell's netlist first.
fn run(path: &TimedPath, out: &Path, cases: &[Case], change: &dyn Fn(&str, String) -> String) -> anyhow::Result<()> {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    let layers = dose_trace::path::lef::read_layers(&Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")).unwrap();
    let wires = dose_trace::flow::paths::path_wires(path, &|cell| outputs(cell).unwrap_or_default()).unwrap();
    let spef_file = out.join(format!("{}.spef", path.name));
    std::fs::write(&spef_file, spef::write(&path.name, &wires, &layers, 5.0).unwrap()).unwrap();
    let parasitics = spef::read(&std::fs::read_to_string(&spef_file).unwrap()).unwrap();

    let mut netlists = Vec::new();
    let cells: std::collections::BTreeSet<&str> = path.design.instances.iter().map(|instance| instance.cell.as_str()).collect();
    for cell in cells {
        let file = out.join(format!("{cell}.spice"));
        std::fs::write(&file, change(cell, common::kit_subcircuit(cell)) + "\n").unwrap();
        netlists.push((cell.to_string(), file));
    }
    let devices = out.join("devices.spice");
    std::fs::write(&devices, "* none\n").unwrap();
    let dose = DoseFile::read(Path::new("config/dose.toml")).unwrap();
    let truth = Truth {
        path,
        conditions: Conditions { corner: "tt".into(), process: "tt".into(), vdd: 1.8, temperature: 25.0, options: "method=gear reltol=1e-3".into() },
        dose: &dose,
        root: Path::new("."),
        library: devices::model_library().unwrap(),
        devices,
        netlists,
        spef: spef_file,
        parasitics,
    };
    truth.run(&out.join("spice"), cases, false).map(|_| ())
}

fn edges(path: &TimedPath, launch: &Launch) -> Vec<(String, Edge)> {
    path.pins().into_iter().map(|pin| {
        let edge = match pin.as_str() {
            "clk" | "u1/CLK" | "te_b" | "u1/TE_B" => launch.edge,
            _ => launch.named_edge(),
        };
        (pin, edge)
    }).collect()
}

// The launch edge finds D at the level that the history stored, so Q keeps it.
#[test]
fn a_flop_launch_that_does_not_store_fails_clearly() {
    let path = committed("P5");
    let stored = path.entry.launch.iter().find(|launch| launch.named_edge() == Edge::Rise).unwrap().clone();
    let mut unchanged = stored.clone();
    unchanged.held.insert("u1_D".into(), 0);
    unchanged.history = vec![BTreeMap::from([("clk".to_string(), 0), ("u1_D".to_string(), 0)]), BTreeMap::from([("clk".to_string(), 1)]), BTreeMap::from([("clk".to_string(), 0)])];
    let flop = Some("u1/Q".to_string());
    let cases = [
        Case { launch: &stored, sides: Sides::Held, edges: edges(&path, &stored), sta_end: 3.2e-10, flop: flop.clone() },
        Case { launch: &unchanged, sides: Sides::Held, edges: edges(&path, &unchanged), sta_end: 3.2e-10, flop },
    ];
    let error = format!("{:#}", run(&path, &folder("unstored"), &cases, &|_, text| text).unwrap_err());
    assert!(error.contains("u1/Q ends at") && error.contains("so the launch clock edge did not store a new level in u1"), "{error}");

    // the committed launch alone passes
    run(&path, &folder("stored"), &cases[..1], &|_, text| text).unwrap();
}

// Both drivers of the bus are stubs whose enable never turns on, so Z floats.
#[test]
fn a_bus_whose_driver_floats_fails() {
    let path = committed("P4");
    let launch = path.entry.launch.iter().find(|launch| launch.named_edge() == Edge::Rise).unwrap();
    let cases = [Case { launch, sides: Sides::Held, edges: edges(&path, launch), sta_end: 2.8e-10, flop: None }];
    let stub = |cell: &str, text: String| -> String {
        if cell != "sky130_fd_sc_hd__ebufn_4" {
            return text;
        }
        let lines: Vec<String> = text.lines().map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                // the enable's NMOS gates held low and its PMOS gates held high
                [name, drain, "a_214_47#", source, bulk, rest @ ..] if name.starts_with('X') => format!("{name} {drain} VGND {source} {bulk} {}", rest.join(" ")),
                [name, drain, "TE_B", source, "VPB", device, rest @ ..] if name.starts_with('X') && device.contains("pfet") && (drain.contains("320") || source.contains("320")) => format!("{name} {drain} VPWR {source} VPB {device} {}", rest.join(" ")),
                _ => line.to_string(),
            }
        }).collect();
        assert_eq!(lines.iter().filter(|line| line.contains(" VGND ") && line.contains("nfet") && line.contains("a_393_47#") && !line.contains("a_214_47#")).count(), 4);
        lines.join("\n")
    };
    let error = format!("{:#}", run(&path, &folder("floating"), &cases, &stub).unwrap_err());
    assert!(error.contains("u1/Z") && error.contains("not within 10%"), "{error}");
}
