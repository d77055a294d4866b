use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::netlist::{COPY_SUFFIX, KIT_PREFIX};

// the combined library loads several times faster than libs.tech/ngspice
pub fn model_library() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        bail!("the kit's model library {} is missing", path.display());
    }
    Ok(path)
}

/// files of a library section
pub fn section_files(library: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let text = std::fs::read_to_string(library).with_context(|| format!("cannot read {}", library.display()))?;
    let mut inside = false;
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".lib", name] if *name == section => inside = true,
            [".endl", ..] if inside => return Ok(found),
            [".include", file] if inside => walk(&library.parent().unwrap().join(file.trim_matches(['"', '\''])), &mut found)?,
            [".lib", file, name] if inside => {
                found.extend(section_files(&library.parent().unwrap().join(file.trim_matches(['"', '\''])), name)?)
            }
            _ => {}
        }
    }
    bail!("section {section} is not in {}", library.display())
}

fn walk(path: &Path, found: &mut Vec<PathBuf>) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    found.push(path.to_path_buf());
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [".include", file] = words.as_slice() {
            walk(&path.parent().unwrap().join(file.trim_matches(['"', '\''])), found)?;
        }
    }
    Ok(())
}

pub fn find_subcircuit(files: &[PathBuf], name: &str) -> Result<String> {
    for file in files {
        let text = std::fs::read_to_string(file)?;
        let mut copy: Option<Vec<&str>> = None;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if copy.is_none() && words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
                copy = Some(Vec::new());
            }
            if let Some(lines) = copy.as_mut() {
                lines.push(line);
                if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".ends")) {
                    return Ok(lines.join("\n") + "\n");
                }
            }
        }
        if copy.is_some() {
            bail!("{name} in {} has no .ends", file.display());
        }
    }
    bail!("the kit's models have no subcircuit {name}")
}

/// renamed copy passing mulu0 inward
pub fn mobility_copy(text: &str, name: &str) -> Result<String> {
    let copy_name = format!("{name}{COPY_SUFFIX}");
    let mut out = Vec::new();
    let mut devices = 0;
    let mut parameters = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().copied().unwrap_or("");
        if first.eq_ignore_ascii_case(".subckt") {
            out.push(line.replacen(name, &copy_name, 1));
        } else if first.eq_ignore_ascii_case(".ends") {
            out.push(format!(".ends {copy_name}"));
        } else if first.eq_ignore_ascii_case(".param") && !parameters {
            parameters = true;
            out.push(format!(".param mulu0 = 1 {}", line.trim_start()[6..].trim_start()));
        } else if first.starts_with(['m', 'M']) {
            devices += 1;
            out.push(format!("{line} mulu0 = {{mulu0}}"));
        } else {
            out.push(line.to_string());
        }
    }
    if devices != 1 {
        bail!("{name} holds {devices} MOSFET cards, not one, so mulu0 cannot be passed through");
    }
    if !parameters {
        bail!("{name} has no .param line to take mulu0");
    }
    Ok(out.join("\n") + "\n")
}

/// bins in metres
pub fn bins(text: &str) -> Vec<[f64; 4]> {
    let mut found = Vec::new();
    let mut current: BTreeMap<&str, f64> = BTreeMap::new();
    for line in text.lines() {
        if line.trim_start().to_lowercase().starts_with(".model") {
            current.clear();
        }
        let words: Vec<&str> = line.split(|c: char| c.is_whitespace() || c == '=').filter(|word| !word.is_empty()).collect();
        for pair in words.windows(2) {
            if let key @ ("lmin" | "lmax" | "wmin" | "wmax") = pair[0].to_lowercase().as_str() {
                if let Ok(value) = pair[1].parse::<f64>() {
                    let key: &str = match key {
                        "lmin" => "lmin",
                        "lmax" => "lmax",
                        "wmin" => "wmin",
                        _ => "wmax",
                    };
                    current.insert(key, value);
                    if current.len() == 4 {
                        found.push([current["lmin"], current["lmax"], current["wmin"], current["wmax"]]);
                        current.clear();
                    }
                }
            }
        }
    }
    found
}

pub fn in_bins(bins: &[[f64; 4]], width_um: f64, length_um: f64) -> bool {
    let (w, l) = (width_um * 1e-6, length_um * 1e-6);
    let slack = 1e-12;
    bins.iter().any(|[lmin, lmax, wmin, wmax]| l >= lmin - slack && l <= lmax + slack && w >= wmin - slack && w <= wmax + slack)
}

/// toxe in nm
pub fn kit_tox_nm(text: &str) -> Option<f64> {
    let at = text.find("toxe")?;
    let rest = text[at + 4..].trim_start().strip_prefix('=')?.trim_start().trim_start_matches('{');
    let end = rest.find(|c: char| !(c.is_ascii_digit() || matches!(c, '.' | 'e' | 'E' | '-' | '+'))).unwrap_or(rest.len());
    let bytes = rest[..end].as_bytes();
    let cut = (1..bytes.len()).find(|&at| matches!(bytes[at], b'+' | b'-') && !matches!(bytes[at - 1], b'e' | b'E')).unwrap_or(bytes.len());
    let number = &rest[..cut];
    number.parse::<f64>().ok().map(|metres| metres * 1e9)
}

/// mobility copies for one process corner, from the kit's subcircuit of each type
pub fn render_models(process: &str, types: &[String], kit: &BTreeMap<String, String>) -> Result<String> {
    let mut text = format!("* mobility-capable copies of the kit's devices at process corner {process}, written by dose-trace\n");
    for name in types {
        let subcircuit = kit.get(name).with_context(|| format!("no kit subcircuit of {name} was read"))?;
        text.push_str(&mobility_copy(subcircuit, &format!("{KIT_PREFIX}{name}"))?);
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn copy_passes_mulu0() {
        let kit = ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+\n.param  l = 1 w = 1\nMsky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}\n+ delvto = 0\n.model nshort_model.1 nmos\n+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7\n+ wmax = 5.5E-7 toxe = 4.148E-9\n.ends sky130_fd_pr__nfet_01v8\n";
        let copy = mobility_copy(kit, "sky130_fd_pr__nfet_01v8").unwrap();
        assert!(copy.starts_with(".subckt  sky130_fd_pr__nfet_01v8__tid  d g s b"));
        assert!(copy.contains(".param mulu0 = 1 l = 1 w = 1"));
        assert!(copy.contains("w = {w} mulu0 = {mulu0}\n+ delvto = 0"));
        assert!(copy.ends_with(".ends sky130_fd_pr__nfet_01v8__tid\n"));
        let found = bins(kit);
        assert_eq!(found, vec![[1.5e-7, 1.8e-7, 4.2e-7, 5.5e-7]]);
        assert!(in_bins(&found, 0.42, 0.15) && in_bins(&found, 0.55, 0.18));
        assert!(!in_bins(&found, 0.41, 0.15) && !in_bins(&found, 0.56, 0.15) && !in_bins(&found, 0.5, 0.181));
        assert!((kit_tox_nm(kit).unwrap() - 4.148).abs() < 1e-9);
        assert!(mobility_copy(&kit.replace("Msky130", "* Msky130"), "sky130_fd_pr__nfet_01v8").is_err());
    }

    #[test]
    fn oxide_thickness_with_a_mismatch_term() {
        let text = "+ toxe = {4.148e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)}\n";
        assert!((kit_tox_nm(text).unwrap() - 4.148).abs() < 1e-9);
    }
}
