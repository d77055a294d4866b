use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::{Expression, FlopEntry};
use crate::liberty::model::{Condition, TimingSense, TimingType};

/// sensitising side states
#[derive(Debug, Clone, PartialEq)]
pub struct ArcStates {
    pub input: String,
    pub output: String,
    pub sense: TimingSense,
    pub kind: TimingType,
    /// Side states, each giving both output edges of a combinational arc. A three-state arc has
    /// one empty state here, and its side states in `levels`.
    pub states: Vec<BTreeMap<String, bool>>,
    /// three-state arcs: the side state under which the output is high while driven, and the one
    /// under which it is low
    pub levels: Option<[BTreeMap<String, bool>; 2]>,
}

fn check_pins(output: &str, what: &str, expression: &Expression, inputs: &[String]) -> Result<()> {
    for pin in expression.pins() {
        if !inputs.contains(&pin) {
            bail!("{what} of {output} names {pin}, which is no input of the cell");
        }
    }
    Ok(())
}

/// every assignment of the pins
fn assignments(pins: &[&String]) -> Vec<BTreeMap<String, bool>> {
    (0..(1usize << pins.len()))
        .map(|code| pins.iter().enumerate().map(|(bit, pin)| ((*pin).clone(), code >> (pins.len() - 1 - bit) & 1 == 1)).collect())
        .collect()
}

/// Combinational arcs from the truth table. Where the output has a three_state condition, only
/// side states that leave it driven count.
pub fn derive_arcs(output: &str, function: &str, inputs: &[String]) -> Result<Vec<ArcStates>> {
    derive_driven_arcs(output, function, None, inputs)
}

pub fn derive_driven_arcs(output: &str, function: &str, three_state: Option<&str>, inputs: &[String]) -> Result<Vec<ArcStates>> {
    let expression = Expression::parse(function)?;
    check_pins(output, "function", &expression, inputs)?;
    let condition = three_state.map(Expression::parse).transpose()?;
    if let Some(condition) = &condition {
        check_pins(output, "three_state", condition, inputs)?;
    }
    let mut arcs = Vec::new();
    for input in inputs {
        let sides: Vec<&String> = inputs.iter().filter(|other| *other != input).collect();
        let mut by_sense: BTreeMap<TimingSense, Vec<BTreeMap<String, bool>>> = BTreeMap::new();
        for code in 0..(1usize << sides.len()) {
            let mut levels: BTreeMap<String, bool> =
                sides.iter().enumerate().map(|(bit, pin)| ((*pin).clone(), code >> (sides.len() - 1 - bit) & 1 == 1)).collect();
            levels.insert(input.clone(), false);
            let low = expression.eval(&levels)?;
            let floats_low = match &condition {
                Some(condition) => condition.eval(&levels)?,
                None => false,
            };
            levels.insert(input.clone(), true);
            let high = expression.eval(&levels)?;
            let floats_high = match &condition {
                Some(condition) => condition.eval(&levels)?,
                None => false,
            };
            if low == high || floats_low || floats_high {
                continue;
            }
            levels.remove(input);
            let sense = if high { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
            by_sense.entry(sense).or_default().push(levels);
        }
        for (sense, states) in by_sense {
            arcs.push(ArcStates { input: input.clone(), output: output.to_string(), sense, kind: TimingType::Combinational, states, levels: None });
        }
    }
    Ok(arcs)
}

/// Liberty's `when` and `sdf_cond` of one side state of a combinational arc, in pin order
/// ("A1&!A2" and "A1 == 1'b1 && A2 == 1'b0"). The state must sensitise the arc in its sense, so a
/// state under which the output does not follow the input that way is refused.
pub fn condition(function: &str, input: &str, sense: TimingSense, state: &BTreeMap<String, bool>) -> Result<Condition> {
    let expression = Expression::parse(function)?;
    if state.is_empty() {
        bail!("the arc from {input} has no side input to name in a when condition");
    }
    if state.contains_key(input) {
        bail!("a side state of the arc from {input} names {input} itself");
    }
    let pins = expression.pins();
    for pin in state.keys().chain(std::iter::once(&input.to_string())) {
        if !pins.contains(pin) {
            bail!("the function \"{function}\" does not use {pin}");
        }
    }
    let mut levels = state.clone();
    levels.insert(input.to_string(), false);
    let low = expression.eval(&levels)?;
    levels.insert(input.to_string(), true);
    let high = expression.eval(&levels)?;
    let follows = match sense {
        TimingSense::PositiveUnate => !low && high,
        TimingSense::NegativeUnate => low && !high,
        TimingSense::NonUnate => false,
    };
    if !follows {
        bail!("under {} the function \"{function}\" does not make the output follow {input} as {}", describe_levels(state), sense.liberty());
    }
    let when = state.iter().map(|(pin, level)| if *level { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&");
    let sdf_cond = state.iter().map(|(pin, level)| format!("{pin} == 1'b{}", u8::from(*level))).collect::<Vec<_>>().join(" && ");
    Ok(Condition { when, sdf_cond })
}

fn describe_levels(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

/// The side state that a when condition written by `condition` names.
pub fn state_of(when: &str) -> Result<BTreeMap<String, bool>> {
    let mut state = BTreeMap::new();
    for term in when.split('&') {
        let (name, level) = match term.trim().strip_prefix('!') {
            Some(name) => (name, false),
            None => (term.trim(), true),
        };
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("cannot read the term \"{term}\" of when \"{when}\"");
        }
        if state.insert(name.to_string(), level).is_some() {
            bail!("when \"{when}\" names {name} twice");
        }
    }
    Ok(state)
}

/// Enable and disable arcs of a three-state output, from each input of its condition. The
/// enabling edge gives the enable arc's sense (negative_unate where the input falls to drive the
/// output), and the disable arc has the other sense, as Liberty reads them. The function must not
/// depend on such an input, and each output level must come from one side state.
pub fn derive_three_state_arcs(output: &str, function: &str, three_state: &str, inputs: &[String]) -> Result<Vec<ArcStates>> {
    let expression = Expression::parse(function)?;
    check_pins(output, "function", &expression, inputs)?;
    let condition = Expression::parse(three_state)?;
    check_pins(output, "three_state", &condition, inputs)?;
    let mut arcs = Vec::new();
    for input in condition.pins() {
        let sides: Vec<&String> = inputs.iter().filter(|other| **other != input).collect();
        // (level, state) where the input's edge turns the output between floating and driven
        let mut driven: Vec<(bool, BTreeMap<String, bool>)> = Vec::new();
        let mut enabling: Option<bool> = None;
        for mut state in assignments(&sides) {
            state.insert(input.clone(), false);
            let (floats_low, level_low) = (condition.eval(&state)?, expression.eval(&state)?);
            state.insert(input.clone(), true);
            let (floats_high, level_high) = (condition.eval(&state)?, expression.eval(&state)?);
            if floats_low == floats_high {
                continue;
            }
            if level_low != level_high {
                bail!("{output}: its function depends on {input}, which also turns it off, and such an arc is not derived");
            }
            // the edge that drives the output: a rise where it floats with the input low
            let rise = floats_low;
            if enabling.is_some_and(|known| known != rise) {
                bail!("{output}: {input} enables it on a rising edge in one side state and a falling one in another");
            }
            enabling = Some(rise);
            state.remove(&input);
            driven.push((level_low, state));
        }
        let Some(rise) = enabling else { continue };
        let pick = |level: bool| -> Result<BTreeMap<String, bool>> {
            let mut found = driven.iter().filter(|(known, _)| *known == level).map(|(_, state)| state.clone());
            let first = found.next().with_context(|| format!("{output} is never {} while {input} drives it", if level { "high" } else { "low" }))?;
            if found.next().is_some() {
                bail!("{output}: more than one side state drives it {} under {input}, and three-state arcs take one", if level { "high" } else { "low" });
            }
            Ok(first)
        };
        let levels = [pick(true)?, pick(false)?];
        let (enable, disable) = if rise {
            (TimingSense::PositiveUnate, TimingSense::NegativeUnate)
        } else {
            (TimingSense::NegativeUnate, TimingSense::PositiveUnate)
        };
        for (kind, sense) in [(TimingType::ThreeStateEnable, enable), (TimingType::ThreeStateDisable, disable)] {
            arcs.push(ArcStates {
                input: input.clone(),
                output: output.to_string(),
                sense,
                kind,
                states: vec![BTreeMap::new()],
                levels: Some(levels.clone()),
            });
        }
    }
    Ok(arcs)
}

/// The rising_edge arc from a flip-flop's clock to an output of its state. Its levels are the
/// data inputs at the judged edge, [output high, output low], through the data path: every
/// scan_enable input low, the data inputs at the stored level and the scan inputs at the other.
pub fn derive_flop_arcs(output: &str, function: &str, ff: &FlopEntry, nextstate_type: &BTreeMap<String, String>, inputs: &[String]) -> Result<Vec<ArcStates>> {
    let clock = ff.clock()?;
    let next = Expression::parse(&ff.next_state)?;
    check_pins(output, "next_state", &next, inputs)?;
    if !inputs.contains(&clock) {
        bail!("clocked_on of {output} names {clock}, which is no input of the cell");
    }
    let inverted = if function == ff.state {
        false
    } else if function == ff.inverted {
        true
    } else {
        bail!("{output} has the function {function}, which is neither {} nor {}", ff.state, ff.inverted);
    };
    let data = next.pins();
    let kind = |pin: &String| nextstate_type.get(pin).map_or("data", String::as_str);
    let mut levels = Vec::new();
    for high in [true, false] {
        let stored = high != inverted;
        let state: BTreeMap<String, bool> = data
            .iter()
            .map(|pin| {
                let level = match kind(pin) {
                    "scan_enable" => false,
                    "scan_in" => !stored,
                    _ => stored,
                };
                (pin.clone(), level)
            })
            .collect();
        if next.eval(&state)? != stored {
            bail!("{output}: next_state \"{}\" does not store {} through its data inputs with scan_enable low", ff.next_state, u8::from(stored));
        }
        levels.push(state);
    }
    Ok(vec![ArcStates {
        input: clock,
        output: output.to_string(),
        sense: TimingSense::NonUnate,
        kind: TimingType::RisingEdge,
        states: vec![BTreeMap::new()],
        levels: Some([levels[0].clone(), levels[1].clone()]),
    }])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    #[test]
    fn a21oi_arcs_by_hand() {
        let arcs = derive_arcs("Y", "!((A1&A2) | B1)", &names(&["A1", "A2", "B1"])).unwrap();
        assert_eq!(arcs.len(), 3);
        assert!(arcs.iter().all(|arc| arc.sense == TimingSense::NegativeUnate));
        let a1 = &arcs[0];
        assert_eq!(a1.input, "A1");
        assert_eq!(a1.states, vec![state(&[("A2", true), ("B1", false)])]);
        let b1 = &arcs[2];
        assert_eq!(
            b1.states,
            vec![state(&[("A1", false), ("A2", false)]), state(&[("A1", false), ("A2", true)]), state(&[("A1", true), ("A2", false)])]
        );
    }

    #[test]
    fn buffer_and_inverter_senses() {
        let buffer = derive_arcs("X", "A", &names(&["A"])).unwrap();
        assert_eq!(buffer[0].sense, TimingSense::PositiveUnate);
        assert_eq!(buffer[0].states, vec![BTreeMap::new()]);
        let inverter = derive_arcs("Y", "!A", &names(&["A"])).unwrap();
        assert_eq!(inverter[0].sense, TimingSense::NegativeUnate);
    }

    #[test]
    fn both_senses_of_a_select_and_a_sum() {
        let mux = derive_arcs("Y", "!((A0&!S) | (A1&S))", &names(&["A0", "A1", "S"])).unwrap();
        let select: Vec<_> = mux.iter().filter(|arc| arc.input == "S").collect();
        assert_eq!(select.len(), 2);
        assert_eq!(select[0].sense, TimingSense::PositiveUnate);
        assert_eq!(select[0].states, vec![state(&[("A0", true), ("A1", false)])]);
        assert_eq!(select[1].sense, TimingSense::NegativeUnate);
        assert_eq!(select[1].states, vec![state(&[("A0", false), ("A1", true)])]);
        let sum = derive_arcs("SUM", "A ^ B ^ CIN", &names(&["A", "B", "CIN"])).unwrap();
        assert_eq!(sum.len(), 6);
        let carry = derive_arcs("COUT", "(A&B) | (A&CIN) | (B&CIN)", &names(&["A", "B", "CIN"])).unwrap();
        assert!(carry.iter().all(|arc| arc.sense == TimingSense::PositiveUnate && arc.states.len() == 2));
    }

    #[test]
    fn three_state_arcs_of_an_inverted_enable() {
        let inputs = names(&["A", "TE_B"]);
        let driven = derive_driven_arcs("Z", "A", Some("TE_B"), &inputs).unwrap();
        assert_eq!(driven.len(), 1);
        assert_eq!((driven[0].input.as_str(), driven[0].sense, driven[0].kind), ("A", TimingSense::PositiveUnate, TimingType::Combinational));
        assert_eq!(driven[0].states, vec![state(&[("TE_B", false)])]);
        let arcs = derive_three_state_arcs("Z", "A", "TE_B", &inputs).unwrap();
        assert_eq!(arcs.len(), 2);
        assert_eq!((arcs[0].kind, arcs[0].sense), (TimingType::ThreeStateEnable, TimingSense::NegativeUnate));
        assert_eq!((arcs[1].kind, arcs[1].sense), (TimingType::ThreeStateDisable, TimingSense::PositiveUnate));
        for arc in &arcs {
            assert_eq!(arc.input, "TE_B");
            assert_eq!(arc.levels, Some([state(&[("A", true)]), state(&[("A", false)])]));
        }
        // an active-high enable turns both senses round
        let high = derive_three_state_arcs("Z", "A", "!TE", &names(&["A", "TE"])).unwrap();
        assert_eq!((high[0].sense, high[1].sense), (TimingSense::PositiveUnate, TimingSense::NegativeUnate));
    }

    #[test]
    fn three_state_conditions_that_fail() {
        let inputs = names(&["A", "TE_B"]);
        assert!(derive_three_state_arcs("Z", "A", "TE_B &", &inputs).is_err());
        assert!(derive_three_state_arcs("Z", "A", "EN", &inputs).unwrap_err().to_string().contains("names EN"));
        assert!(derive_driven_arcs("Z", "A", Some("(TE_B"), &inputs).is_err());
        // the function depends on the pin that turns the output off
        assert!(derive_three_state_arcs("Z", "A & TE_B", "TE_B", &inputs).is_err());
        // two side states drive the output high
        assert!(derive_three_state_arcs("Z", "A | B", "TE_B", &names(&["A", "B", "TE_B"])).is_err());
    }

    fn when_of(function: &str, input: &str, sense: TimingSense, pairs: &[(&str, bool)]) -> Result<(String, String)> {
        condition(function, input, sense, &state(pairs)).map(|found| (found.when, found.sdf_cond))
    }

    #[test]
    fn conditions_of_every_split_cell_state() {
        let (negative, positive) = (TimingSense::NegativeUnate, TimingSense::PositiveUnate);
        // a21oi_1 B1 over its three states, each side input at either level
        let a21oi = "!((A1&A2) | B1)";
        assert_eq!(when_of(a21oi, "B1", negative, &[("A1", false), ("A2", false)]).unwrap(), ("!A1&!A2".into(), "A1 == 1'b0 && A2 == 1'b0".into()));
        assert_eq!(when_of(a21oi, "B1", negative, &[("A1", false), ("A2", true)]).unwrap(), ("!A1&A2".into(), "A1 == 1'b0 && A2 == 1'b1".into()));
        assert_eq!(when_of(a21oi, "B1", negative, &[("A1", true), ("A2", false)]).unwrap(), ("A1&!A2".into(), "A1 == 1'b1 && A2 == 1'b0".into()));
        // mux2i_2 A0 with A1 at either level
        let mux = "(!A0&!S) | (!A1&S)";
        assert_eq!(when_of(mux, "A0", negative, &[("A1", false), ("S", false)]).unwrap(), ("!A1&!S".into(), "A1 == 1'b0 && S == 1'b0".into()));
        assert_eq!(when_of(mux, "A0", negative, &[("A1", true), ("S", false)]).unwrap(), ("A1&!S".into(), "A1 == 1'b1 && S == 1'b0".into()));
        assert_eq!(when_of(mux, "A1", negative, &[("A0", true), ("S", true)]).unwrap(), ("A0&S".into(), "A0 == 1'b1 && S == 1'b1".into()));
        // fa_1 A to COUT and to SUM in both senses
        let carry = "(A&B) | (A&CIN) | (B&CIN)";
        assert_eq!(when_of(carry, "A", positive, &[("B", false), ("CIN", true)]).unwrap(), ("!B&CIN".into(), "B == 1'b0 && CIN == 1'b1".into()));
        assert_eq!(when_of(carry, "A", positive, &[("B", true), ("CIN", false)]).unwrap(), ("B&!CIN".into(), "B == 1'b1 && CIN == 1'b0".into()));
        let sum = "A ^ B ^ CIN";
        assert_eq!(when_of(sum, "A", positive, &[("B", true), ("CIN", true)]).unwrap().0, "B&CIN");
        assert_eq!(when_of(sum, "A", positive, &[("B", false), ("CIN", false)]).unwrap().0, "!B&!CIN");
        assert_eq!(when_of(sum, "A", negative, &[("B", true), ("CIN", false)]).unwrap().1, "B == 1'b1 && CIN == 1'b0");
        // every derived state of these cells gives a condition that reads back to it
        for (output, function, inputs) in [("Y", a21oi, vec!["A1", "A2", "B1"]), ("Y", mux, vec!["A0", "A1", "S"]), ("COUT", carry, vec!["A", "B", "CIN"]), ("SUM", sum, vec!["A", "B", "CIN"])] {
            for arc in derive_arcs(output, function, &names(&inputs)).unwrap() {
                for side in &arc.states {
                    let found = condition(function, &arc.input, arc.sense, side).unwrap();
                    assert_eq!(&state_of(&found.when).unwrap(), side);
                }
            }
        }
    }

    #[test]
    fn conditions_the_function_forbids_fail() {
        let a21oi = "!((A1&A2) | B1)";
        // A1 = A2 = 1 holds Y low whatever B1 does
        let message = format!("{:#}", when_of(a21oi, "B1", TimingSense::NegativeUnate, &[("A1", true), ("A2", true)]).unwrap_err());
        assert!(message.contains("does not make the output follow B1"), "{message}");
        // a sense the state does not give, a stranger pin, the input itself, no side input
        assert!(when_of("A ^ B ^ CIN", "A", TimingSense::NegativeUnate, &[("B", true), ("CIN", true)]).is_err());
        assert!(when_of(a21oi, "B1", TimingSense::NegativeUnate, &[("A1", false), ("C1", false)]).unwrap_err().to_string().contains("does not use C1"));
        assert!(when_of(a21oi, "B1", TimingSense::NegativeUnate, &[("B1", false), ("A1", false)]).is_err());
        assert!(when_of("!A", "A", TimingSense::NegativeUnate, &[]).is_err());
        assert!(state_of("A1&&A2").is_err());
        assert!(state_of("A1&!A1").is_err());
    }

    #[test]
    fn function_naming_a_stranger_fails() {
        assert!(derive_arcs("Y", "!(A & C)", &names(&["A", "B"])).is_err());
    }
}
