use std::collections::BTreeMap;

use super::model::{Cell, Condition, Constraint, Corner, Flop, InputPin, Library, OutputPin, Sequential, Table, Timing, TimingSense, TimingType};

pub const CLOCK_SLEWS: [f64; 3] = [1e-11, 4.2e-10, 1.5e-9];
pub const DATA_SLEWS: [f64; 3] = [1.2e-11, 3.3e-10, 1.4e-9];
pub const PULSE_SLEWS: [f64; 3] = [1e-11, 6e-10, 1.5e-9];
const LOADS: [f64; 3] = [5e-16, 1.1e-14, 1.6e-13];

// every value differs, so a table read into the wrong place shows
fn value(serial: usize, row: usize, column: usize) -> f64 {
    (serial * 100 + row * 10 + column + 1) as f64 * 1.001e-12
}

fn grid(slews: &[f64], columns: &[f64], serial: usize, sign: f64) -> Table {
    Table {
        slews: slews.to_vec(),
        loads: columns.to_vec(),
        values: (0..slews.len()).map(|row| (0..columns.len()).map(|column| sign * value(serial, row, column)).collect()).collect(),
    }
}

fn pulse(serial: usize) -> Table {
    Table::one_axis(PULSE_SLEWS.to_vec(), (0..PULSE_SLEWS.len()).map(|row| value(serial, row, 0)).collect())
}

/// sdfxtp_1 with made-up numbers; hold values are negative
pub fn flop() -> Library {
    let input = |name: &str, rise: f64, fall: f64| InputPin { name: name.into(), rise_capacitance: rise, fall_capacitance: fall };
    let mut constraints = Vec::new();
    for (number, pin) in ["D", "SCD", "SCE"].into_iter().enumerate() {
        for (offset, timing_type, sign) in [(0, TimingType::SetupRising, 1.0), (2, TimingType::HoldRising, -1.0)] {
            let serial = 10 + number * 4 + offset;
            constraints.push(Constraint {
                pin: pin.into(),
                related_pin: "CLK".into(),
                timing_type,
                rise_constraint: grid(&CLOCK_SLEWS, &DATA_SLEWS, serial, sign),
                fall_constraint: grid(&CLOCK_SLEWS, &DATA_SLEWS, serial + 1, sign),
            });
        }
    }
    constraints.insert(
        0,
        Constraint {
            pin: "CLK".into(),
            related_pin: "CLK".into(),
            timing_type: TimingType::MinPulseWidth,
            rise_constraint: pulse(30),
            fall_constraint: pulse(31),
        },
    );
    let arc = Timing {
        related_pin: "CLK".into(),
        timing_sense: TimingSense::NonUnate,
        timing_type: TimingType::RisingEdge,
        cell_rise: grid(&CLOCK_SLEWS, &LOADS, 1, 1.0),
        cell_fall: grid(&CLOCK_SLEWS, &LOADS, 2, 1.0),
        rise_transition: grid(&CLOCK_SLEWS, &LOADS, 3, 1.0),
        fall_transition: grid(&CLOCK_SLEWS, &LOADS, 4, 1.0),
        condition: None,
        rise_waveforms: None,
        fall_waveforms: None,
    }
    .with_straight_waveforms();
    Library {
        corner: Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temperature: 25.0,
            densities: BTreeMap::from([("nfet_01v8".into(), (0.0, 0.0, 0.0))]),
        },
        cells: vec![Cell {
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
                max_capacitance: 1.7e-13,
                timing: vec![arc],
            }],
            sequential: Some(Sequential {
                ff: Flop { state: "IQ".into(), inverted: "IQ_N".into(), clocked_on: "CLK".into(), next_state: "(D&!SCE) | (SCD&SCE)".into() },
                clocks: vec!["CLK".into()],
                nextstate_type: BTreeMap::from([("D".into(), "data".into()), ("SCD".into(), "scan_in".into()), ("SCE".into(), "scan_enable".into())]),
                constraints,
            }),
        }],
    }
}

/// The states of a21oi_1's B1 to Y arc (A1 and A2 not both high), each with its own serial.
pub const A21OI_STATES: [(&str, &str, usize); 3] =
    [("!A1&!A2", "A1 == 1'b0 && A2 == 1'b0", 40), ("!A1&A2", "A1 == 1'b0 && A2 == 1'b1", 44), ("A1&!A2", "A1 == 1'b1 && A2 == 1'b0", 48)];

/// a21oi_1 with made-up numbers and its B1 to Y arc split into three state groups beside the
/// unconditional group, whose tables exceed every state's at every point; A1 and A2 keep one
/// unconditional group each
pub fn split() -> Library {
    let mut library = flop();
    let input = |name: &str| InputPin { name: name.into(), rise_capacitance: 2.3e-15, fall_capacitance: 2.4e-15 };
    let timing = |pin: &str, serial: usize, condition: Option<Condition>| {
        Timing {
            related_pin: pin.into(),
            timing_sense: TimingSense::NegativeUnate,
            timing_type: TimingType::Combinational,
            cell_rise: grid(&DATA_SLEWS, &LOADS, serial, 1.0),
            cell_fall: grid(&DATA_SLEWS, &LOADS, serial + 1, 1.0),
            rise_transition: grid(&DATA_SLEWS, &LOADS, serial + 2, 1.0),
            fall_transition: grid(&DATA_SLEWS, &LOADS, serial + 3, 1.0),
            condition,
            rise_waveforms: None,
            fall_waveforms: None,
        }
        .with_straight_waveforms()
    };
    let mut arcs = vec![timing("A1", 60, None), timing("A2", 64, None), timing("B1", 70, None)];
    for (when, sdf_cond, serial) in A21OI_STATES {
        arcs.push(timing("B1", serial, Some(Condition { when: when.into(), sdf_cond: sdf_cond.into() })));
    }
    library.cells = vec![Cell {
        name: "sky130_fd_sc_hd__a21oi_1".into(),
        area: 5.0048,
        inputs: vec![input("A1"), input("A2"), input("B1")],
        outputs: vec![OutputPin { name: "Y".into(), function: "!((A1&A2) | B1)".into(), three_state: None, capacitance: None, max_capacitance: 1.6e-13, timing: arcs }],
        sequential: None,
    }];
    library
}
