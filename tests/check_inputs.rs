use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{copy_folder, fails, kit_subcircuit, source};

const EBUFN: &str = "sky130_fd_sc_hd__ebufn_4";
const CORNERS: [&str; 2] = ["tt", "tt_tid3"];
const REPORT: &str = "build/signoff/dose-trace/report.json";
const STARTED: &str = "fake-bin/started";

fn case(name: &str) -> PathBuf {
    source().join("tests/cases/check_inputs").join(name)
}

// A copy of the project tree with every file the stand-in reads at tt and tt_tid3, outside the
// repository. The Liberty files are the ebufn_4 samples of lib/, the netlists are the kit's
// schematic, and report.json is written by hand with one of signoff's points at each corner.
struct Tree {
    root: PathBuf,
}

impl Tree {
    fn new(test: &str) -> Tree {
        let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("check_inputs").join(test);
        if root.exists() {
            std::fs::remove_dir_all(&root).unwrap();
        }
        for folder in ["config", "decks", "signoff"] {
            copy_folder(&source().join(folder), &root.join(folder));
        }
        let tree = Tree { root };

        // build
        std::fs::create_dir_all(tree.path("build/lib")).unwrap();
        std::fs::create_dir_all(tree.path("build/models/tt")).unwrap();
        std::fs::copy(case("characterisation.json"), tree.path("build/characterisation.json")).unwrap();
        std::fs::write(tree.path("build/models/tt/devices.spice"), "* placeholder, which the fake ngspice never loads\n").unwrap();
        for corner in CORNERS {
            std::fs::copy(source().join(format!("lib/{EBUFN}__{corner}.lib")), tree.path(&format!("build/lib/dose_trace__{corner}.lib"))).unwrap();
            std::fs::create_dir_all(tree.path(&format!("build/netlists/{corner}"))).unwrap();
            std::fs::write(tree.path(&format!("build/netlists/{corner}/{EBUFN}.sp")), kit_subcircuit(EBUFN) + "\n").unwrap();
        }

        // signoff's report of exactly these files
        let mut report: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(case("report_arcs.json")).unwrap()).unwrap();
        let mut inputs = serde_json::Map::new();
        for corner in CORNERS {
            for file in [format!("build/lib/dose_trace__{corner}.lib"), format!("build/netlists/{corner}/{EBUFN}.sp")] {
                inputs.insert(file.clone(), sha256(&tree.path(&file)).into());
            }
        }
        report["inputs"] = inputs.into();
        std::fs::create_dir_all(tree.path(REPORT).parent().unwrap()).unwrap();
        std::fs::write(tree.path(REPORT), serde_json::to_string_pretty(&report).unwrap()).unwrap();

        // the fake goes first on PATH under the name ngspice
        std::fs::create_dir_all(tree.path("fake-bin")).unwrap();
        std::fs::copy(case("ngspice_records_start"), tree.path("fake-bin/ngspice")).unwrap();
        tree
    }

    fn run(&self, arguments: &[&str]) -> Output {
        let path = std::env::var("PATH").unwrap();
        Command::new(env!("CARGO_BIN_EXE_dose-trace"))
            .args(arguments)
            .current_dir(&self.root)
            .env("TMPDIR", "/tmp")
            .env("PATH", format!("{}:{path}", self.path("fake-bin").display()))
            .output()
            .unwrap()
    }

    fn path(&self, relative: &str) -> PathBuf {
        self.root.join(relative)
    }

    fn starts(&self) -> usize {
        std::fs::read_to_string(self.path(STARTED)).map_or(0, |text| text.lines().count())
    }

    fn verdict(&self) -> PathBuf {
        self.path("build/stand-ins/ebufn_4_z.json")
    }

    // a passing verdict of an earlier run, which every run must remove first
    fn old_verdict(&self) {
        std::fs::create_dir_all(self.verdict().parent().unwrap()).unwrap();
        std::fs::write(self.verdict(), r#"{"build": "1-2", "passed": true}"#).unwrap();
    }
}

fn sha256(path: &Path) -> String {
    let output = Command::new("sha256sum").arg(path).output().unwrap();
    assert!(output.status.success(), "sha256sum failed on {}", path.display());
    String::from_utf8_lossy(&output.stdout).split_whitespace().next().unwrap().to_string()
}

#[track_caller]
fn refused_before_any_run(tree: &Tree, says: &[&str]) {
    tree.old_verdict();
    let text = fails(&tree.run(&["stand-in"]), &[&["started no run on build 1-2 and wrote no verdict"], says].concat());
    assert_eq!(tree.starts(), 0, "ngspice was started:\n{text}");
    assert!(!tree.verdict().exists(), "a verdict was left:\n{text}");
    assert!(!tree.path("build/stand-ins/ebufn_4_z").exists(), "run folders were made:\n{text}");
}

// the same tree with its report.json in place starts ngspice at every corner
#[test]
fn complete_inputs_reach_ngspice_on_the_workers_given() {
    let tree = Tree::new("complete");
    tree.old_verdict();
    let text = fails(&tree.run(&["--jobs", "1", "stand-in"]), &["on 1 worker\n", "stand-in ebufn_4_z failed on build 1-2"]);
    assert_eq!(tree.starts(), 2, "{text}");
    let verdict = std::fs::read_to_string(tree.verdict()).unwrap();
    assert!(verdict.contains("\"passed\": false") && verdict.contains("\"build\": \"1-2\""), "{verdict}");

    // no more workers than corners
    std::fs::remove_file(tree.path(STARTED)).unwrap();
    fails(&tree.run(&["--jobs", "8", "stand-in"]), &["on 2 workers\n"]);
    assert_eq!(tree.starts(), 2);
}

#[test]
fn missing_report_fails_before_any_run() {
    let tree = Tree::new("missing_report");
    std::fs::remove_file(tree.path(REPORT)).unwrap();
    refused_before_any_run(&tree, &["build/signoff/dose-trace/report.json; run signoff first", "No such file"]);
}

#[test]
fn garbled_report_fails_before_any_run() {
    let tree = Tree::new("garbled_report");
    std::fs::copy(case("report_garbled.json"), tree.path(REPORT)).unwrap();
    refused_before_any_run(&tree, &["build/signoff/dose-trace/report.json does not parse as JSON", "EOF while parsing"]);
}

#[test]
fn unreadable_report_fails_before_any_run() {
    let tree = Tree::new("unreadable_report");
    // a folder in its place fails to read even for root, which ignores file modes
    std::fs::remove_file(tree.path(REPORT)).unwrap();
    std::fs::create_dir(tree.path(REPORT)).unwrap();
    refused_before_any_run(&tree, &["cannot read", "report.json; run signoff first"]);
}

#[test]
fn report_of_other_files_fails_before_any_run() {
    let tree = Tree::new("other_files");
    let library = tree.path("build/lib/dose_trace__tt_tid3.lib");
    let text = std::fs::read_to_string(&library).unwrap();
    std::fs::write(&library, text + "\n").unwrap();
    refused_before_any_run(&tree, &["build/lib/dose_trace__tt_tid3.lib is not the file signoff judged; run signoff on this build"]);

    std::fs::remove_file(&library).unwrap();
    refused_before_any_run(&tree, &["dose_trace__tt_tid3.lib is missing; run the build first"]);
}
