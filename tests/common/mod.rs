use std::path::Path;
use std::process::Output;

#[allow(dead_code)]
pub fn source() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// stdout and stderr of a command
#[allow(dead_code)]
pub fn said(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// what a command that had to fail said, which must hold each of `says`
#[allow(dead_code)]
#[track_caller]
pub fn fails(output: &Output, says: &[&str]) -> String {
    let text = said(output);
    assert!(!output.status.success(), "the command passed:\n{text}");
    for words in says {
        assert!(text.contains(words), "no \"{words}\" in:\n{text}");
    }
    text
}

#[allow(dead_code)]
pub fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// the method of config/cells.toml, for tests that build a Setup by hand
#[allow(dead_code)]
pub fn method(options: &str) -> dose_trace::cell::Method {
    dose_trace::cell::Method {
        options: options.into(),
        step_fraction: 0.00625,
        slew_points: 7,
        slew_min_ns: 0.005,
        slew_max_ns: 1.5,
        load_points: 7,
        load_min_pf: 0.0005,
        max_transition_ns: 1.5,
        capacitance_slew_ns: 0.05,
    }
}

/// one cell's .subckt to .ends from the kit's schematic netlists
#[allow(dead_code)]
pub fn kit_subcircuit(cell: &str) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    let text = std::fs::read_to_string(Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")).unwrap();
    let start = text.find(&format!(".subckt {cell} ")).unwrap_or_else(|| panic!("the kit has {cell}"));
    let end = start + text[start..].find(".ends").unwrap() + ".ends".len();
    text[start..end].to_string()
}
