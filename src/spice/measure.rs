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

/// "name = number" lines of the names asked for
pub fn parse_measures(text: &str, expected: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for line in text.lines() {
        let lower = line.to_lowercase();
        if let Some(word) = ERRORS.iter().find(|word| lower.contains(*word)) {
            bail!("ngspice reported '{word}': {}", line.trim());
        }
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !expected.iter().any(|wanted| wanted.eq_ignore_ascii_case(name)) {
            continue;
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().with_context(|| format!("cannot read the value of {name}: {}", line.trim()))?;
        if !value.is_finite() {
            bail!("{name} is not a finite number: {}", line.trim());
        }
        values.insert(name.to_lowercase(), value);
    }
    let missing: Vec<&String> = expected.iter().filter(|name| !values.contains_key(&name.to_lowercase())).collect();
    if !missing.is_empty() {
        let shown: Vec<&str> = missing.iter().take(4).map(|name| name.as_str()).collect();
        bail!("{} measures did not trigger or were not printed, among them {}", missing.len(), shown.join(", "));
    }
    Ok(values)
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
        let values = parse_measures(text, &names(&["r1_d1", "r1_e1"])).unwrap();
        assert_eq!(values["r1_d1"], 3.851486e-11);
        assert_eq!(values.len(), 2);
    }

    #[test]
    fn missing_failed_and_garbled_measures_fail() {
        assert!(parse_measures("r1_d1 = 1e-11\n", &names(&["r1_d1", "r1_d2"])).is_err());
        assert!(parse_measures("r1_d1 = 1e-11\nError: measure  r1_d2  :  out of interval\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("r1_d1 = 1.2.3e-11\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("r1_d1 = nan\n", &names(&["r1_d1"])).is_err());
        assert!(parse_measures("doAnalyses: TRAN:  Timestep too small\n", &[]).is_err());
        assert!(parse_measures("", &names(&["r1_d1"])).is_err());
    }
}
