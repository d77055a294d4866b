use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

// ngspice exits with 0 after most errors, so any of these fails the run
const ERRORS: [&str; 9] = [
    "error",
    "timestep too small",
    "aborted",
    "could not find a valid modelname",
    "unable to open",
    "no such command",
    "singular matrix",
    "undefined parameter",
    "too few parameters",
];

/// found and missing
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Measured {
    pub values: BTreeMap<String, f64>,
    pub missing: Vec<String>,
}

// ngspice says "Error: measure NAME ...: out of interval" of a measure that did not trigger
fn untriggered(line: &str) -> Option<String> {
    let lower = line.trim().to_lowercase();
    let rest = lower.strip_prefix("error: measure")?;
    if !lower.ends_with("out of interval") {
        return None;
    }
    rest.split_whitespace().next().map(str::to_string)
}

/// "name = number" lines
pub fn parse_measures(text: &str, expected: &[String]) -> Result<Measured> {
    let wanted = |name: &str| expected.iter().any(|known| known.eq_ignore_ascii_case(name));
    let mut values = BTreeMap::new();
    for line in text.lines() {
        if let Some(name) = untriggered(line)
            && wanted(&name)
        {
            continue;
        }
        let lower = line.to_lowercase();
        if let Some(word) = ERRORS.iter().find(|word| lower.contains(*word)) {
            bail!("ngspice reported '{word}': {}", line.trim());
        }
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !wanted(name) {
            continue;
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().with_context(|| format!("cannot read the value of {name}: {}", line.trim()))?;
        if !value.is_finite() {
            bail!("{name} is not a finite number: {}", line.trim());
        }
        values.insert(name.to_lowercase(), value);
    }
    let missing = expected.iter().filter(|name| !values.contains_key(&name.to_lowercase())).cloned().collect();
    Ok(Measured { values, missing })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn reads_measure_lines() {
        let text = "r1_d1                =  3.851486e-11 targ=  5.351486e-11 trig=  1.500000e-11\nr1_e1 = 1.799826e+00\nother = 4\n";
        let found = parse_measures(text, &names(&["r1_d1", "r1_e1"])).unwrap();
        assert_eq!(found.values["r1_d1"], 3.851486e-11);
        assert_eq!(found.values.len(), 2);
        assert!(found.missing.is_empty());
    }

    #[test]
    fn measures_that_did_not_trigger_are_missing() {
        let text = "Error: measure  r1_d2  trig(TARG) : out of interval\n meas tran r1_d2 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!\nr1_d1 = 1e-11\n";
        let found = parse_measures(text, &names(&["r1_d1", "r1_d2", "r1_e2"])).unwrap();
        assert_eq!(found.missing, names(&["r1_d2", "r1_e2"]));
        assert_eq!(found.values.len(), 1);
    }

    #[test]
    fn errors_and_garbled_values_fail() {
        // a measure nobody asked for that fails is an error of the deck
        assert!(parse_measures("r1_d1 = 1e-11\nError: measure  r9_d2  :  out of interval\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("Error: measure  r1_d1  : no such vector v(x)\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("r1_d1 = 1.2.3e-11\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("r1_d1 = nan\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("doAnalyses: TRAN:  Timestep too small\n", &[]).is_err());
        assert_eq!(parse_measures("", &names(&["r1_d1"])).unwrap().missing, names(&["r1_d1"]));
    }
}
