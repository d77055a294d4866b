use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::{DoseFile, Polarity};

pub const KIT_PREFIX: &str = "sky130_fd_pr__";
pub const COPY_SUFFIX: &str = "__tid";

/// continuations joined
#[derive(Debug, Clone)]
pub struct Netlist {
    pub lines: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub device: String,
    pub parameters: Vec<(String, String)>,
}

/// numbers or deck expressions
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Form {
    Numeric,
    Expression,
}

impl Netlist {
    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
        Self::parse(&text).with_context(|| format!("netlist {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Self> {
        let mut lines: Vec<String> = Vec::new();
        for raw in text.lines() {
            let line = raw.trim_end();
            if let Some(rest) = line.strip_prefix('+') {
                let Some(last) = lines.iter_mut().rev().find(|line| !line.starts_with('*') && !line.trim().is_empty()) else {
                    bail!("continuation line with nothing before it: {line}");
                };
                last.push(' ');
                last.push_str(rest.trim());
            } else {
                lines.push(line.to_string());
            }
        }
        let netlist = Netlist { lines };
        if netlist.subcircuit().is_none() {
            bail!("no .subckt line");
        }
        if !netlist.lines.iter().any(|line| line.trim().to_lowercase().starts_with(".ends")) {
            bail!("no .ends line");
        }
        Ok(netlist)
    }

    /// first .subckt
    pub fn subcircuit(&self) -> Option<(String, Vec<String>)> {
        self.lines.iter().find_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (words.first()?.to_lowercase() == ".subckt" && words.len() >= 2)
                .then(|| (words[1].to_string(), words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect()))
        })
    }

    pub fn nets(&self) -> BTreeSet<String> {
        let mut nets = BTreeSet::new();
        for line in &self.lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.first().map(|word| word.chars().next().unwrap_or(' ').to_ascii_lowercase()) {
                Some('x') => {
                    let positional: Vec<&str> = words[1..].iter().copied().take_while(|word| !word.contains('=')).collect();
                    nets.extend(positional.iter().take(positional.len().saturating_sub(1)).map(|word| word.to_string()))
                }
                Some('c') | Some('r') | Some('v') | Some('i') if words.len() >= 3 => nets.extend(words[1..3].iter().map(|word| word.to_string())),
                Some('.') if words[0].eq_ignore_ascii_case(".subckt") => {
                    nets.extend(words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()))
                }
                _ => {}
            }
        }
        nets
    }

    pub fn transistors(&self) -> Result<Vec<Transistor>> {
        self.lines.iter().filter_map(|line| transistor(line).transpose()).collect()
    }

    /// kit device types, without the prefix
    pub fn device_types(&self) -> Result<BTreeSet<String>> {
        Ok(self.transistors()?.into_iter().map(|transistor| transistor.device).collect())
    }

    /// the modified copy
    pub fn modify(&self, dose: &DoseFile, point: &str, form: Form) -> Result<String> {
        let nets = self.nets();
        let mut out = Vec::new();
        for line in &self.lines {
            let Some(device) = transistor(line)? else {
                out.push(line.clone());
                continue;
            };
            let entry = dose.device(&device.device)?;
            let shift = dose.shift(point, &device.device)?;
            let gate = format!("tid_g_{}", device.name);
            if nets.contains(&gate) {
                bail!("net {gate} already exists, so the gate source of {} cannot be added", device.name);
            }
            let (volts, mulu0) = match form {
                Form::Numeric => (number(shift.gate_volts), number(shift.mulu0)),
                Form::Expression => (format!("{{-dv_{}}}", device.device), format!("{{mu_{}}}", device.device)),
            };
            let parameters = join(&device.parameters);
            out.push(format!(
                "{} {} {gate} {} {} {KIT_PREFIX}{}{COPY_SUFFIX} {parameters} mulu0={mulu0}",
                device.name, device.drain, device.source, device.bulk, device.device
            ));
            out.push(format!("vtid_{} {gate} {} {volts}", device.name, device.gate));

            let Some(sidewall) = &entry.sidewall else { continue };
            if entry.polarity != Polarity::N {
                bail!("device {}: a sidewall transistor is for NMOS types only", device.name);
            }
            let length = device
                .parameters
                .iter()
                .find(|(key, _)| key.eq_ignore_ascii_case("l"))
                .map(|(_, value)| value.clone())
                .with_context(|| format!("device {} has no l=", device.name))?;
            let edge = format!("tid_sw_{}", device.name);
            if nets.contains(&edge) {
                bail!("net {edge} already exists, so the sidewall of {} cannot be added", device.name);
            }
            let volts = match form {
                Form::Numeric => number(shift.sidewall_gate_volts.unwrap_or(-sidewall.v_sw0)),
                Form::Expression => format!("{{-(vsw0_{0}+dvsw_{0})}}", device.device),
            };
            out.push(format!(
                "{}_sw {} {edge} {} {} {KIT_PREFIX}{}{COPY_SUFFIX} w={} l={length} mulu0={mulu0}",
                device.name, device.drain, device.source, device.bulk, device.device, number(sidewall.width_um)
            ));
            out.push(format!("vtid_sw_{} {edge} {} {volts}", device.name, device.gate));
        }
        Ok(out.join("\n") + "\n")
    }
}

fn number(value: f64) -> String {
    if value == 0.0 { "0".into() } else { format!("{value:.9e}") }
}

fn join(parameters: &[(String, String)]) -> String {
    parameters.iter().map(|(key, value)| format!("{key}={value}")).collect::<Vec<_>>().join(" ")
}

/// kit transistor call
pub fn transistor(line: &str) -> Result<Option<Transistor>> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let Some(first) = words.first() else { return Ok(None) };
    if first.starts_with(['m', 'M']) && words.iter().any(|word| word.to_lowercase().contains(KIT_PREFIX)) {
        bail!("{first} is a bare MOSFET card, which the modifier does not take: {line}");
    }
    if !first.starts_with(['x', 'X']) {
        return Ok(None);
    }
    let positional: Vec<&str> = words.iter().copied().take_while(|word| !word.contains('=')).collect();
    let Some(model) = positional.last() else { return Ok(None) };
    let Some(device) = model.strip_prefix(KIT_PREFIX) else { return Ok(None) };
    if !device.contains("fet") {
        return Ok(None);
    }
    if positional.len() != 6 {
        bail!("transistor {first} has {} nodes, not 4: {line}", positional.len() - 2);
    }
    let mut parameters = Vec::new();
    for word in &words[positional.len()..] {
        let Some((key, value)) = word.split_once('=') else {
            bail!("transistor {first}: cannot read parameter {word}");
        };
        if key.is_empty() || value.is_empty() {
            bail!("transistor {first}: cannot read parameter {word}");
        }
        parameters.push((key.to_string(), value.to_string()));
    }
    Ok(Some(Transistor {
        name: first.to_string(),
        drain: positional[1].into(),
        gate: positional[2].into(),
        source: positional[3].into(),
        bulk: positional[4].into(),
        device: device.to_string(),
        parameters,
    }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dose() -> DoseFile {
        DoseFile::read(Path::new("config/dose.toml")).unwrap()
    }

    #[test]
    fn every_transistor_gets_a_source_and_mulu0() {
        let netlist = Netlist::read(Path::new("tests/fixtures/sky130_fd_sc_hd__a21oi_1.spice")).unwrap();
        let text = netlist.modify(&dose(), "tt_tid3", Form::Numeric).unwrap();
        assert_eq!(text.matches("__tid ").count(), 6);
        assert_eq!(text.lines().filter(|line| line.starts_with("vtid_")).count(), 6);
        assert!(text.contains("X0 a_199_47 tid_g_X0 Y VNB sky130_fd_pr__nfet_01v8__tid "));
        assert!(text.contains("vtid_X0 tid_g_X0 A1 1.924"));
        assert!(text.contains("mulu0=7.575757"));
        assert!(text.contains("Cw0 A1 A2 9.123e-17"));
        assert!(text.contains(".ends sky130_fd_sc_hd__a21oi_1"));
    }

    #[test]
    fn zero_dose_writes_zero_sources() {
        let netlist = Netlist::read(Path::new("tests/fixtures/sky130_fd_sc_hd__a21oi_1.spice")).unwrap();
        let text = netlist.modify(&dose(), "tt", Form::Numeric).unwrap();
        assert!(text.contains("vtid_X0 tid_g_X0 A1 0\n"));
        assert!(text.contains("mulu0=1.000000000e0"));
    }

    #[test]
    fn expression_form_names_parameters() {
        let netlist = Netlist::read(Path::new("tests/fixtures/sky130_fd_sc_hd__a21oi_1.spice")).unwrap();
        let text = netlist.modify(&dose(), "tt_tid3", Form::Expression).unwrap();
        assert!(text.contains("vtid_X1 tid_g_X1 A2 {-dv_pfet_01v8_hvt}"));
        assert!(text.contains("mulu0={mu_nfet_01v8}"));
    }

    #[test]
    fn continuation_lines_and_other_device_types() {
        let netlist = Netlist::read(Path::new("tests/cases/mixed_oxide.spice")).unwrap();
        let types = netlist.device_types().unwrap();
        assert!(types.contains("nfet_01v8_lvt") && types.contains("nfet_g5v0d10v5"));
        let text = netlist.modify(&dose(), "tt_tid1", Form::Numeric).unwrap();
        assert!(text.contains("sky130_fd_pr__nfet_g5v0d10v5__tid ad=0.2 as=0.2 w=0.75 l=0.5 mulu0="));
        let thin = dose().shift("tt_tid1", "nfet_01v8_lvt").unwrap().gate_volts;
        let thick = dose().shift("tt_tid1", "nfet_g5v0d10v5").unwrap().gate_volts;
        assert!(thick > 2.0 * thin);
    }

    #[test]
    fn device_type_without_entry_fails() {
        let netlist = Netlist::read(Path::new("tests/cases/unknown_device.spice")).unwrap();
        let error = format!("{:#}", netlist.modify(&dose(), "tt", Form::Numeric).unwrap_err());
        assert!(error.contains("pfet_01v8_lvt has no entry"), "{error}");
    }

    #[test]
    fn missing_and_garbled_netlists_fail() {
        assert!(Netlist::read(Path::new("tests/cases/no_such_cell.spice")).is_err());
        assert!(Netlist::parse("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n").is_err());
        assert!(Netlist::parse("+ w=1\n.subckt x a\n.ends\n").is_err());
        let broken = Netlist::parse(".subckt x a b\nX0 a b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n").unwrap();
        assert!(broken.modify(&dose(), "tt", Form::Numeric).is_err());
        let garbled = Netlist::parse(".subckt x a b\nX0 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=\n.ends\n").unwrap();
        assert!(garbled.modify(&dose(), "tt", Form::Numeric).is_err());
        let bare = Netlist::parse(".subckt x a b\nM0 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n").unwrap();
        assert!(bare.modify(&dose(), "tt", Form::Numeric).is_err());
    }

    #[test]
    fn sidewall_device_in_parallel() {
        let dose = DoseFile::read(Path::new("tests/cases/dose_sidewall.toml")).unwrap();
        let netlist = Netlist::read(Path::new("tests/fixtures/sky130_fd_sc_hd__a21oi_1.spice")).unwrap();
        let text = netlist.modify(&dose, "tt_tid3", Form::Numeric).unwrap();
        assert!(text.contains("X0_sw a_199_47 tid_sw_X0 Y VNB sky130_fd_pr__nfet_01v8__tid w=4.2"));
        assert!(text.contains(" l=0.15 mulu0="));
        assert_eq!(text.matches("_sw ").count(), 3);
        let before = netlist.modify(&dose, "tt", Form::Numeric).unwrap();
        assert!(before.contains("vtid_sw_X0 tid_sw_X0 A1 -4.0"));
    }
}
