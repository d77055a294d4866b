use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use dose_trace::cell::{CellEntry, FlopEntry};
use dose_trace::dose::devices;
use dose_trace::grid::Grid;
use dose_trace::procedure::{self, Bound, Record, Setup};

mod common;

fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("flop_store").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

/// the kit's schematic netlist of sdfxtp_1, with the gates of the stage before Q tied low
fn stuck_netlist(out: &Path) -> PathBuf {
    let cell = common::kit_subcircuit("sky130_fd_sc_hd__sdfxtp_1");
    let stuck: Vec<String> = cell
        .lines()
        .map(|line| {
            // the inverter that drives Q's stage: its input no longer follows the slave latch
            if (line.starts_with("X3 ") || line.starts_with("X22 ")) && line.contains(" a_1349_413# ") {
                line.replacen(" a_1349_413# ", " VGND ", 1)
            } else {
                line.to_string()
            }
        })
        .collect();
    assert_eq!(stuck.iter().filter(|line| line.contains(" VGND ") && (line.starts_with("X3 ") || line.starts_with("X22 "))).count(), 2);
    let path = out.join("sdfxtp_1_stuck.spice");
    std::fs::write(&path, stuck.join("\n") + "\n").unwrap();
    path
}

// A flop whose output never follows its latch must fail with a message that says so, not with a
// missing measure or a window too short.
#[test]
fn a_flop_that_never_stores_fails_clearly() {
    let out = folder("stuck");
    let method = common::method("method=gear reltol=1e-3");
    let entry = CellEntry {
        outputs: BTreeMap::from([("Q".to_string(), "IQ".to_string())]),
        drive_kohm: 4.0,
        inner_delay_ps: 300.0,
        three_state: BTreeMap::new(),
        pull_kohm: None,
        ff: Some(FlopEntry {
            state: "IQ".into(),
            inverted: "IQ_N".into(),
            clocked_on: "CLK".into(),
            next_state: "(D&!SCE) | (SCD&SCE)".into(),
            related_pin_transition_ns: vec![0.01, 0.5, 1.5],
            constrained_pin_transition_ns: vec![0.01, 0.2, 1.5],
            constraint_step_ps: 5.0,
        }),
        nextstate_type: BTreeMap::from([("D".into(), "data".into()), ("SCD".into(), "scan_in".into()), ("SCE".into(), "scan_enable".into())]),
        options: None,
        reset: false,
    };
    // the schematic netlist names the kit's devices, so the device file is empty
    let devices = out.join("devices.spice");
    std::fs::write(&devices, "* none\n").unwrap();
    let setup = Setup {
        method: &method,
        name: "sky130_fd_sc_hd__sdfxtp_1".into(),
        entry: &entry,
        corner: "tt".into(),
        process: "tt".into(),
        vdd: 1.8,
        temperature: 25.0,
        library: devices::model_library().unwrap(),
        devices,
        netlist: stuck_netlist(&out),
        template: PathBuf::from("decks/flip_flop.sp"),
        commands: PathBuf::from("decks/runs.cmd"),
        folder: out.join("runs"),
        area: 26.2752,
        grids: BTreeMap::from([("Q".to_string(), Grid { slews: vec![10e-12, 1.5e-9], loads: vec![0.5e-15, 100e-15] })]),
        released: BTreeMap::new(),
        bound: Bound { percent: 5.0, seconds: 2e-12 },
        board: None,
    };
    let mut record = Record::default();
    let error = format!("{:#}", procedure::measure(&setup, "stuck", &[(0, 0, 10e-12, 2e-15)], &mut record).unwrap_err());
    assert!(error.contains("did not store the level"), "{error}");
    assert_eq!(record.runs, 2);
}
