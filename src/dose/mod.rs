use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Deserialize;

pub mod devices;
pub mod netlist;

pub const CHARGE: f64 = 1.602176634e-19;
pub const EPSILON_0: f64 = 8.8541878128e-12;
pub const EPSILON_OX: f64 = 3.9;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum Polarity {
    #[serde(rename = "n")]
    N,
    #[serde(rename = "p")]
    P,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sidewall {
    pub width_um: f64,
    pub tox_field_nm: f64,
    pub v_sw0: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub polarity: Polarity,
    pub tox_nm: f64,
    pub alpha_cm2: f64,
    pub sidewall: Option<Sidewall>,
}

#[derive(Debug, Clone, Copy, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Densities {
    pub dn_ot: f64,
    pub dn_it: f64,
    #[serde(default)]
    pub dn_sw: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DoseFile {
    pub device: BTreeMap<String, Device>,
    pub point: BTreeMap<String, BTreeMap<String, Densities>>,
}

/// per device and point
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shift {
    pub gate_volts: f64,
    pub mulu0: f64,
    pub sidewall_gate_volts: Option<f64>,
}

/// dV = -(q / C_ox) dN_ot
pub fn threshold_shift(tox_nm: f64, dn_ot: f64) -> f64 {
    let cox = EPSILON_OX * EPSILON_0 / (tox_nm * 1e-9);
    -CHARGE * dn_ot * 1e4 / cox
}

/// mu / mu0 = 1 / (1 + alpha dN_it)
pub fn mobility_factor(alpha_cm2: f64, dn_it: f64) -> f64 {
    1.0 / (1.0 + alpha_cm2 * dn_it)
}

impl Device {
    pub fn shift(&self, densities: &Densities) -> Shift {
        let dv = threshold_shift(self.tox_nm, densities.dn_ot);
        let sidewall_gate_volts = self.sidewall.as_ref().map(|sidewall| {
            let dv_sw = threshold_shift(sidewall.tox_field_nm, densities.dn_sw);
            -(sidewall.v_sw0 + dv_sw)
        });
        Shift {
            gate_volts: -dv,
            mulu0: mobility_factor(self.alpha_cm2, densities.dn_it),
            sidewall_gate_volts,
        }
    }
}

impl DoseFile {
    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read dose file {}", path.display()))?;
        Self::parse(&text).with_context(|| format!("dose file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Self> {
        let file: DoseFile = toml::from_str(text)?;
        file.validate()?;
        Ok(file)
    }

    fn validate(&self) -> Result<()> {
        if self.device.is_empty() {
            bail!("no [device.*] entry");
        }
        if self.point.is_empty() {
            bail!("no [point.*] entry");
        }
        for (name, device) in &self.device {
            if !(device.tox_nm.is_finite() && device.tox_nm > 0.0) {
                bail!("device {name}: tox_nm must be above zero, not {}", device.tox_nm);
            }
            if !(device.alpha_cm2.is_finite() && device.alpha_cm2 >= 0.0) {
                bail!("device {name}: alpha_cm2 must not be negative, not {}", device.alpha_cm2);
            }
            if let Some(sidewall) = &device.sidewall {
                if device.polarity != Polarity::N {
                    bail!("device {name}: a sidewall transistor is for NMOS types only");
                }
                if !(sidewall.tox_field_nm.is_finite() && sidewall.tox_field_nm > 0.0) {
                    bail!("device {name}: sidewall tox_field_nm must be above zero, not {}", sidewall.tox_field_nm);
                }
                if !(sidewall.width_um.is_finite() && sidewall.width_um > 0.0) {
                    bail!("device {name}: sidewall width_um must be above zero, not {}", sidewall.width_um);
                }
                if !sidewall.v_sw0.is_finite() || sidewall.v_sw0 < 0.0 {
                    bail!("device {name}: sidewall v_sw0 must not be negative, not {}", sidewall.v_sw0);
                }
            }
        }
        for (point, entries) in &self.point {
            for name in self.device.keys() {
                if !entries.contains_key(name) {
                    bail!("point {point} has no densities for device type {name}");
                }
            }
            for (name, densities) in entries {
                let Some(device) = self.device.get(name) else {
                    bail!("point {point} names device type {name}, which has no [device.{name}] entry");
                };
                for (label, value) in [("dn_ot", densities.dn_ot), ("dn_it", densities.dn_it), ("dn_sw", densities.dn_sw)] {
                    if !value.is_finite() || value < 0.0 {
                        bail!("point {point}, device {name}: {label} must not be negative, not {value}");
                    }
                }
                if densities.dn_sw > 0.0 && device.sidewall.is_none() {
                    bail!("point {point}, device {name}: dn_sw is set but the device type has no sidewall entry");
                }
            }
        }
        Ok(())
    }

    pub fn device(&self, name: &str) -> Result<&Device> {
        self.device
            .get(name)
            .with_context(|| format!("device type {name} has no entry in the dose file"))
    }

    pub fn densities(&self, point: &str, device: &str) -> Result<Densities> {
        let entries = self.point.get(point).with_context(|| format!("dose point {point} is not in the dose file"))?;
        entries
            .get(device)
            .copied()
            .with_context(|| format!("dose point {point} has no densities for device type {device}"))
    }

    pub fn shift(&self, point: &str, device: &str) -> Result<Shift> {
        Ok(self.device(device)?.shift(&self.densities(point, device)?))
    }

    /// raw inputs as .param lines
    pub fn parameters(&self, point: &str) -> Result<Vec<String>> {
        let mut lines = Vec::new();
        for (name, device) in &self.device {
            let densities = self.densities(point, name)?;
            lines.push(format!(
                ".param tox_{name}={:e} alpha_{name}={:e} dn_ot_{name}={:e} dn_it_{name}={:e}",
                device.tox_nm, device.alpha_cm2, densities.dn_ot, densities.dn_it
            ));
            if let Some(sidewall) = &device.sidewall {
                lines.push(format!(
                    ".param tox_sw_{name}={:e} vsw0_{name}={:e} dn_sw_{name}={:e}",
                    sidewall.tox_field_nm, sidewall.v_sw0, densities.dn_sw
                ));
            }
        }
        Ok(lines)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[device.nfet_01v8]
polarity = "n"
tox_nm = 4.148
alpha_cm2 = 8e-13
[device.nfet_01v8.sidewall]
width_um = 0.42
tox_field_nm = 300
v_sw0 = 0.4
[device.pfet_01v8_hvt]
polarity = "p"
tox_nm = 4.23
alpha_cm2 = 8e-13
[point.tt]
nfet_01v8 = { dn_ot = 0.0, dn_it = 0.0 }
pfet_01v8_hvt = { dn_ot = 0.0, dn_it = 0.0 }
[point.tt_tid3]
nfet_01v8 = { dn_ot = 1e12, dn_it = 4e11, dn_sw = 1e11 }
pfet_01v8_hvt = { dn_ot = 1e12, dn_it = 4e11 }
"#;

    #[test]
    fn threshold_shift_by_hand() {
        // 3.9 * 8.854e-12 / 4.148e-9 = 8.3247e-3 F/m2, 1.602e-19 * 1e16 / 8.3247e-3 = 0.19246 V
        let dv = threshold_shift(4.148, 1e12);
        assert!((dv + 0.19246).abs() < 1e-4, "{dv}");
        assert!((threshold_shift(8.296, 1e12) - 2.0 * dv).abs() < 1e-12);
        assert_eq!(threshold_shift(4.148, 0.0), 0.0);
    }

    #[test]
    fn mobility_factor_by_hand() {
        assert!((mobility_factor(8e-13, 4e11) - 1.0 / 1.32).abs() < 1e-12);
        assert!(mobility_factor(8e-13, 4e11) < 1.0);
        assert_eq!(mobility_factor(8e-13, 0.0), 1.0);
    }

    #[test]
    fn gate_source_sign_is_the_same_for_both_polarities() {
        let file = DoseFile::parse(GOOD).unwrap();
        let n = file.shift("tt_tid3", "nfet_01v8").unwrap();
        let p = file.shift("tt_tid3", "pfet_01v8_hvt").unwrap();
        assert!(n.gate_volts > 0.19 && n.gate_volts < 0.2);
        // thicker oxide, larger shift for the same density
        assert!(p.gate_volts > n.gate_volts && p.gate_volts < 0.2);
    }

    #[test]
    fn sidewall_source_rises_with_density() {
        // 300 nm field oxide at 1e11 cm^-2: dV_sw = -1.392 V, so -(0.4 - 1.392) = +0.992 V
        let file = DoseFile::parse(GOOD).unwrap();
        let before = file.shift("tt", "nfet_01v8").unwrap().sidewall_gate_volts.unwrap();
        let after = file.shift("tt_tid3", "nfet_01v8").unwrap().sidewall_gate_volts.unwrap();
        assert!((before + 0.4).abs() < 1e-12);
        assert!((after - 0.992).abs() < 2e-3, "{after}");
    }

    #[track_caller]
    fn fails(text: &str, says: &str) {
        let error = format!("{:#}", DoseFile::parse(text).unwrap_err());
        assert!(error.contains(says), "{error}");
    }

    #[test]
    fn limits_of_the_dose_file() {
        fails(&GOOD.replace("dn_ot = 1e12, dn_it = 4e11, dn_sw", "dn_ot = -1e-30, dn_it = 4e11, dn_sw"), "dn_ot must not be negative");
        fails(&GOOD.replace("dn_it = 4e11 }\n", "dn_it = -1.0 }\n"), "dn_it must not be negative");
        fails(&GOOD.replace("tox_nm = 4.148", "tox_nm = 0.0"), "tox_nm must be above zero");
        fails(&GOOD.replace("tox_nm = 4.148", "tox_nm = -4.148"), "tox_nm must be above zero");
        fails(&GOOD.replace("tox_field_nm = 300", "tox_field_nm = 0"), "tox_field_nm must be above zero");
        fails(&GOOD.replace("alpha_cm2 = 8e-13\n[point.tt]", "alpha_cm2 = -8e-13\n[point.tt]"), "alpha_cm2");
        assert!(DoseFile::parse(&GOOD.replace("tox_nm = 4.148", "tox_nm = 1e-9")).is_ok());
    }

    #[test]
    fn missing_and_garbled_entries() {
        fails(&GOOD.replace("pfet_01v8_hvt = { dn_ot = 1e12, dn_it = 4e11 }", ""), "no densities for device type pfet_01v8_hvt");
        fails(&GOOD.replace("polarity = \"n\"", "polarity = \"x\""), "polarity");
        fails(&GOOD.replace("dn_ot = 0.0, dn_it = 0.0 }\npfet", "dn_ot = 0.0 }\npfet"), "dn_it");
        fails("[device.nfet_01v8\n", "");
        fails(&format!("{GOOD}\nextra = 1\n"), "extra");
        let file = DoseFile::parse(GOOD).unwrap();
        assert!(format!("{:#}", file.shift("tt", "nfet_01v8_lvt").unwrap_err()).contains("no entry"));
        assert!(DoseFile::read(Path::new("tests/cases/no_such_dose.toml")).is_err());
    }

    #[test]
    fn sidewall_on_pmos_is_refused() {
        let text = GOOD.replace("[device.pfet_01v8_hvt]\npolarity = \"p\"\ntox_nm = 4.23\nalpha_cm2 = 8e-13",
            "[device.pfet_01v8_hvt]\npolarity = \"p\"\ntox_nm = 4.23\nalpha_cm2 = 8e-13\n[device.pfet_01v8_hvt.sidewall]\nwidth_um = 0.42\ntox_field_nm = 300\nv_sw0 = 0.4");
        fails(&text, "NMOS types only");
    }

    #[test]
    fn committed_dose_file_reads() {
        let file = DoseFile::read(Path::new("config/dose.toml")).unwrap();
        for name in ["nfet_01v8", "nfet_01v8_lvt", "special_nfet_01v8", "pfet_01v8_hvt", "nfet_g5v0d10v5"] {
            file.device(name).unwrap();
        }
        let shift = file.shift("tt_tid3", "nfet_01v8").unwrap();
        assert!((shift.gate_volts - 0.19246).abs() < 1e-4);
        assert!((shift.mulu0 - 0.757576).abs() < 1e-5);
    }
}
