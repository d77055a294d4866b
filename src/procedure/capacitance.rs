use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::{Point, Ports, Record, Setup};
use crate::cell::ArcStates;
use crate::grid::geometric;
use crate::liberty::model::{InputPin, TimingType};
use crate::spice::{Run, Session};

/// charge runs
pub(super) fn pin_runs(setup: &Setup, ports: &Ports, arcs: &[ArcStates]) -> Result<(Vec<Run>, BTreeMap<String, String>)> {
    let mut runs = Vec::new();
    let mut probes = BTreeMap::new();
    for input in &ports.inputs {
        // an input with no combinational arc is a three-state enable
        // a flop's inputs turn over with its clock low, by its rising_edge arc
        if let Some((_, arc)) = arcs.iter().enumerate().find(|(_, arc)| arc.kind == TimingType::RisingEdge) {
            let tag = format!("c{}", probes.len());
            let point = Point::at(setup.method.capacitance_slew_ns * 1e-9, setup.grids[&arc.output].loads[0]);
            runs.extend(super::flip_flop::charge_pair(setup, ports, &tag, arc, input, point)?);
            probes.insert(input.clone(), tag);
            continue;
        }
        let combinational = arcs.iter().enumerate().find(|(_, arc)| &arc.input == input && arc.kind == TimingType::Combinational);
        let (index, arc) = combinational.or_else(|| arcs.iter().enumerate().find(|(_, arc)| &arc.input == input)).with_context(|| format!("{} has no arc from {input}", setup.name))?;
        let point = Point::at(setup.method.capacitance_slew_ns * 1e-9, setup.grids[&arc.output].loads[0]);
        let tag = format!("c{index}");
        if arc.kind == TimingType::Combinational {
            runs.extend(setup.edge_pair(ports, &tag, arc, &arc.states[0], point, true)?);
        } else {
            runs.extend(super::three_state::charge_pair(setup, ports, &tag, arc, point)?);
        }
        probes.insert(input.clone(), tag);
    }
    Ok((runs, probes))
}

/// charge over swing
pub(super) fn pins(setup: &Setup, ports: &Ports, probes: &BTreeMap<String, String>, values: &BTreeMap<String, f64>) -> Result<Vec<InputPin>> {
    let mut inputs = Vec::new();
    for input in &ports.inputs {
        let tag = probes.get(input).with_context(|| format!("{} pin {input} has no capacitance run", setup.name))?;
        let get = |what: &str| values.get(&format!("{tag}_{what}")).copied().with_context(|| format!("no {tag}_{what}"));
        let (rise, fall) = (get("q1")?.abs() / setup.vdd, get("q2")?.abs() / setup.vdd);
        if !(rise > 0.0 && fall > 0.0) {
            bail!("{} pin {input}: capacitance from charge is not positive", setup.name);
        }
        inputs.push(InputPin { name: input.clone(), rise_capacitance: rise, fall_capacitance: fall });
    }
    Ok(inputs)
}

/// first crossing, linear
pub fn crossing(ladder: &[f64], values: &[f64], target: f64) -> Result<f64> {
    if ladder.len() != values.len() || ladder.len() < 2 {
        bail!("the ladder has {} loads and {} values", ladder.len(), values.len());
    }
    if values[0] >= target {
        bail!("the slew is already {:.4e} s at the lightest load {:.4e} F, above the target {target:.4e} s", values[0], ladder[0]);
    }
    for at in 1..ladder.len() {
        if values[at] >= target {
            let share = (target - values[at - 1]) / (values[at] - values[at - 1]);
            return Ok(ladder[at - 1] + share * (ladder[at] - ladder[at - 1]));
        }
    }
    bail!("the slew stays below {target:.4e} s up to the heaviest load {:.4e} F", ladder[ladder.len() - 1])
}

/// Five loads from a guess / 1.2 to a guess * 1.2, about 9.5% apart.
pub fn narrow_ladder(guess: f64) -> Vec<f64> {
    geometric(guess / 1.2, guess * 1.2, 5)
}

/// Where the slew reaches max_transition, for each output. An output with a guess from screening
/// gets a narrow ladder around it; one without, or whose crossing lies outside its narrow ladder,
/// gets a 13-point ladder from a quarter to four times an estimate from its drive.
pub(super) fn max_capacitance(
    setup: &Setup,
    ports: &Ports,
    session: &mut Session,
    record: &mut Record,
    arcs: &[ArcStates],
    guesses: &BTreeMap<String, f64>,
) -> Result<BTreeMap<String, f64>> {
    let target = setup.method.max_transition_ns * 1e-9;
    let estimate = target / (1.386 * setup.entry.drive_kohm * 1e3);
    // loads are totals, so a pin's own capacitance bounds the ladder from below
    let wide = |pin: &str| {
        let own = setup.released.get(pin).map_or(0.0, |released| released.own[0].max(released.own[1]));
        geometric((estimate / 4.0).max(1.5 * own), estimate * 4.0, 13)
    };
    let arcs: Vec<ArcStates> = arcs.iter().filter(|arc| matches!(arc.kind, TimingType::Combinational | TimingType::RisingEdge)).cloned().collect();
    let first: BTreeMap<String, Vec<f64>> =
        ports.outputs.iter().map(|pin| (pin.clone(), guesses.get(pin).map_or_else(|| wide(pin), |guess| narrow_ladder(*guess)))).collect();
    let crossings = search(setup, ports, session, record, &arcs, &first, "m")?;
    let mut found = BTreeMap::new();
    let mut again = BTreeMap::new();
    for (pin, crossing) in crossings {
        match crossing {
            Ok(farads) => {
                found.insert(pin, farads);
            }
            Err(_) if guesses.contains_key(&pin) => {
                let ladder = wide(&pin);
                again.insert(pin, ladder);
            }
            Err(error) => return Err(error.context(format!("{} pin {pin}", setup.name))),
        }
    }
    if !again.is_empty() {
        for (pin, crossing) in search(setup, ports, session, record, &arcs, &again, "w")? {
            found.insert(pin.clone(), crossing.with_context(|| format!("{} pin {pin}, after the narrow ladder missed", setup.name))?);
        }
    }
    for (pin, farads) in &found {
        record.max_capacitance_pf.insert(pin.clone(), farads * 1e12);
    }
    Ok(found)
}

/// one batch of ladders, a crossing or its error by output
fn search(
    setup: &Setup,
    ports: &Ports,
    session: &mut Session,
    record: &mut Record,
    arcs: &[ArcStates],
    ladders: &BTreeMap<String, Vec<f64>>,
    prefix: &str,
) -> Result<BTreeMap<String, Result<f64>>> {
    let slew = setup.method.slew_max_ns * 1e-9;
    let target = setup.method.max_transition_ns * 1e-9;
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let Some(ladder) = ladders.get(&arc.output) else { continue };
        for (step, load) in ladder.iter().enumerate() {
            // check-capacitance loads every output at its max_capacitance at once, so the search does too
            let point = Point { alike: true, ..Point::at(slew, *load) };
            runs.extend(setup.pair(ports, &format!("{prefix}{index}_{step}"), arc, &arc.states[0], point, false)?);
        }
    }
    let values = setup.simulate(session, ports, "max_capacitance search", runs, record)?;
    let mut found = BTreeMap::new();
    for (output, ladder) in ladders {
        let mut worst = vec![0.0f64; ladder.len()];
        for (index, arc) in arcs.iter().enumerate().filter(|(_, arc)| &arc.output == output) {
            for (step, value) in worst.iter_mut().enumerate() {
                let edges = setup.edges(&values, &format!("{prefix}{index}_{step}"), arc)?;
                *value = value.max(edges.rise_slew).max(edges.fall_slew);
            }
        }
        found.insert(output.clone(), crossing(ladder, &worst, target));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossing_of_a_ladder() {
        let ladder = [1.0, 2.0, 4.0];
        assert_eq!(crossing(&ladder, &[0.5, 1.0, 2.0], 1.5).unwrap(), 3.0);
        assert_eq!(crossing(&ladder, &[0.5, 1.5, 2.0], 1.5).unwrap(), 2.0);
        assert!(crossing(&ladder, &[1.5, 1.6, 2.0], 1.5).is_err());
        assert!(crossing(&ladder, &[0.5, 1.0, 1.4999], 1.5).is_err());
        assert!(crossing(&ladder, &[0.5, 1.0], 1.5).is_err());
    }

    #[test]
    fn narrow_ladder_spans_a_fifth_each_way() {
        let ladder = narrow_ladder(1e-13);
        assert_eq!(ladder.len(), 5);
        assert!((ladder[0] - 1e-13 / 1.2).abs() < 1e-25 && (ladder[2] - 1e-13).abs() < 1e-25 && (ladder[4] - 1.2e-13).abs() < 1e-25);
    }

}
