use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::Expression;
use crate::liberty::model::TimingSense;

/// sensitising side states
#[derive(Debug, Clone, PartialEq)]
pub struct ArcStates {
    pub input: String,
    pub output: String,
    pub sense: TimingSense,
    pub states: Vec<BTreeMap<String, bool>>,
}

/// arcs from the truth table
pub fn derive_arcs(output: &str, function: &str, inputs: &[String]) -> Result<Vec<ArcStates>> {
    let expression = Expression::parse(function)?;
    for pin in expression.pins() {
        if !inputs.contains(&pin) {
            bail!("function of {output} names {pin}, which is no input of the cell");
        }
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
            levels.insert(input.clone(), true);
            let high = expression.eval(&levels)?;
            if low == high {
                continue;
            }
            levels.remove(input);
            let sense = if high { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
            by_sense.entry(sense).or_default().push(levels);
        }
        for (sense, states) in by_sense {
            arcs.push(ArcStates { input: input.clone(), output: output.to_string(), sense, states });
        }
    }
    Ok(arcs)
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
    fn function_naming_a_stranger_fails() {
        assert!(derive_arcs("Y", "!(A & C)", &names(&["A", "B"])).is_err());
    }
}
