use std::collections::BTreeMap;

use super::Run;

/// why a measure is missing
pub fn explain(runs: &[Run], values: &BTreeMap<String, f64>, name: &str) -> String {
    let Some(run) = runs.iter().find(|run| run.expected.iter().any(|known| known.eq_ignore_ascii_case(name))) else {
        return format!("{name} was not printed");
    };
    let Some(end) = run.end.as_ref().filter(|end| !end.measure.eq_ignore_ascii_case(name)) else {
        return format!("{name} ({}) was not printed", run.name);
    };
    let window = end.window * 1e12;
    match values.get(&end.measure.to_lowercase()) {
        None => format!("{name} ({}) did not trigger, and the level of {} at the end of the {window:.1} ps window was not printed either", run.name, end.pin),
        Some(volts) if (volts - end.final_volts).abs() <= 0.1 * end.swing => {
            format!("{name} ({}) did not trigger, although {} ended the {window:.1} ps window at {volts:.3} V, near its final {:.3} V", run.name, end.pin, end.final_volts)
        }
        Some(volts) => format!(
            "{name} ({}) did not trigger because the {window:.1} ps window ended first, with {} at {volts:.3} V on its way to {:.3} V",
            run.name, end.pin, end.final_volts
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::End;

    fn falling_run() -> Run {
        Run {
            name: "t_1: A rise to Y fall".into(),
            sources: vec![],
            loads: vec![],
            print_step: String::new(),
            stop: String::new(),
            max_step: String::new(),
            measures: vec![],
            expected: vec!["t_d1".into(), "t_s1".into(), "t_e1".into()],
            optional: Vec::new(),
            origin: None,
            end: Some(End { measure: "t_e1".into(), pin: "Y".into(), window: 512.3e-12, final_volts: 0.0, swing: 1.8 }),
        }
    }

    #[test]
    fn a_short_window_is_named() {
        let runs = [falling_run()];
        let values = BTreeMap::from([("t_e1".to_string(), 1.2)]);
        let text = explain(&runs, &values, "t_d1");
        assert!(text.contains("window ended first") && text.contains("512.3 ps") && text.contains("Y at 1.200 V"), "{text}");

        // an output that did arrive is no short window
        let values = BTreeMap::from([("t_e1".to_string(), 0.05)]);
        let text = explain(&runs, &values, "t_d1");
        assert!(text.contains("although Y ended") && !text.contains("ended first"), "{text}");

        assert!(explain(&runs, &BTreeMap::new(), "t_d1").contains("was not printed either"));
        assert!(explain(&runs, &BTreeMap::new(), "t_e1").contains("was not printed"));
        assert!(explain(&runs, &BTreeMap::new(), "z_d1").contains("z_d1 was not printed"));
    }
}
