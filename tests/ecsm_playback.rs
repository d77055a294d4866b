use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use dose_trace::cell::CellEntry;
use dose_trace::dose::devices;
use dose_trace::grid::Grid;
use dose_trace::procedure::ecsm::{self, Receiver, Wiring};
use dose_trace::procedure::{self, Bound, Edges, Record, Setup};

const DRIVER: &str = "sky130_fd_sc_hd__a21oi_1";
const RECEIVER: &str = "sky130_fd_sc_hd__inv_1";

fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ecsm_playback").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

mod common;

/// one cell of the kit's schematic netlists
fn kit_cell(cell: &str, out: &Path) -> PathBuf {
    let path = out.join(format!("{cell}.spice"));
    std::fs::write(&path, common::kit_subcircuit(cell) + "\n").unwrap();
    path
}

fn entry(function: &str, drive_kohm: f64) -> CellEntry {
    CellEntry {
        outputs: BTreeMap::from([("Y".to_string(), function.to_string())]),
        drive_kohm,
        inner_delay_ps: 0.0,
        three_state: BTreeMap::new(),
        pull_kohm: None,
        ff: None,
        nextstate_type: BTreeMap::new(),
        options: None,
        reset: false,
    }
}

fn within(found: f64, alone: f64, share: f64) -> bool {
    (found - alone).abs() <= share * alone.abs()
}

// Design review finding 6: a21oi_1 from A1 at 10 ps and 0.5 fF. Its output copied to an inv_1
// through the unity-gain source must give the driver's own edges within 0.5%; the same inv_1
// on the output itself loads it, and the rising edge slows by a fifth or more.
#[test]
fn the_copy_leaves_the_driver_alone() {
    let out = folder("isolation");
    let method = common::method("method=gear reltol=1e-3 klu");
    let driver = entry("!((A1&A2) | B1)", 15.0);
    // the kit's netlists name the kit's devices, so the device file is empty
    let devices = out.join("devices.spice");
    std::fs::write(&devices, "* none\n").unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut setup = Setup {
        method: &method,
        name: DRIVER.into(),
        entry: &driver,
        corner: "tt".into(),
        process: "tt".into(),
        vdd: 1.8,
        temperature: 25.0,
        library: devices::model_library().unwrap(),
        devices,
        netlist: root.join("tests/fixtures/sky130_fd_sc_hd__a21oi_1.spice"),
        template: root.join("decks/combinational.sp"),
        commands: root.join("decks/runs.cmd"),
        folder: out.join("runs"),
        area: 5.0048,
        grids: BTreeMap::from([("Y".to_string(), Grid { slews: vec![10e-12, 1.5e-9], loads: vec![0.5e-15, 100e-15] })]),
        released: BTreeMap::new(),
        bound: Bound { percent: 5.0, seconds: 2e-12 },
        board: None,
    };
    let arcs = procedure::arcs_of(&setup).unwrap();
    let arc = arcs.iter().position(|arc| arc.input == "A1").unwrap();
    let points = [(arc, 0, 10e-12, 0.5e-15)];
    let mut record = Record::default();
    let alone: Edges = procedure::measure(&setup, "alone", &points, &mut record).unwrap()[0].edges;

    let receiver = Receiver::new(RECEIVER, &entry("!A", 8.0), &kit_cell(RECEIVER, &out), 2.4e-15).unwrap();
    setup.template = root.join(ecsm::TEMPLATE);
    let copied = ecsm::reference_edges(&setup, &receiver, Wiring::Copied, &points, &mut record).unwrap()[0];
    let loaded = ecsm::reference_edges(&setup, &receiver, Wiring::Loaded, &points, &mut record).unwrap()[0];

    for (name, edges) in [("alone", alone), ("copied", copied), ("loaded", loaded)] {
        eprintln!("{name}: rise {:.3} ps, slew {:.3} ps; fall {:.3} ps, slew {:.3} ps", edges.rise_delay * 1e12, edges.rise_slew * 1e12, edges.fall_delay * 1e12, edges.fall_slew * 1e12);
    }
    let figures = |edges: Edges| [edges.rise_delay, edges.rise_slew, edges.fall_delay, edges.fall_slew];
    for (name, (found, own)) in ["rise delay", "rise slew", "fall delay", "fall slew"].iter().zip(figures(copied).into_iter().zip(figures(alone))) {
        assert!(within(found, own, 0.005), "{name}: {:.3} ps with the copy, {:.3} ps alone", found * 1e12, own * 1e12);
    }
    assert!(loaded.rise_slew > 1.2 * alone.rise_slew, "the loaded rise slew {:.2} ps against {:.2} ps alone", loaded.rise_slew * 1e12, alone.rise_slew * 1e12);
    assert!(!within(loaded.rise_delay, alone.rise_delay, 0.05), "the loaded rise delay {:.2} ps against {:.2} ps alone", loaded.rise_delay * 1e12, alone.rise_delay * 1e12);
    assert_eq!(record.processes, 3);
}
