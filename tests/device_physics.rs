use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use dose_trace::dose::devices;
use dose_trace::dose::netlist::{Form, Netlist};
use dose_trace::dose::{self, DoseFile};

const NGSPICE_TIMEOUT: Duration = Duration::from_secs(300);
const SPICEINIT: &str = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n";
const NFET: &str = "nfet_01v8";
const PFET: &str = "pfet_01v8_hvt";
const SWEEP_STEP: f64 = 1e-3;

// any of these in the ngspice output fails the run, because ngspice exits with 0 after most errors
const PROBLEMS: [&str; 10] = ["error", "fatal", "abort", "unable", "unknown", "no such", "not found", "singular", "too small", "failed"];

struct Pair {
    kit: f64,
    modified: f64,
}

impl Pair {
    fn shift(&self) -> f64 {
        self.modified - self.kit
    }
}

// run folders

// the process id keeps two cargo test runs of this file apart, and a failed test leaves its folder behind
struct RunFolder(PathBuf);

impl RunFolder {
    fn new(test: &str) -> Self {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("device_physics").join(format!("{test}_{}", std::process::id()));
        match std::fs::remove_dir_all(&folder) {
            Ok(()) => {}
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
            Err(error) => panic!("cannot clear {}: {error}", folder.display()),
        }
        std::fs::create_dir_all(&folder).unwrap();
        RunFolder(folder)
    }
}

impl std::ops::Deref for RunFolder {
    type Target = Path;

    fn deref(&self) -> &Path {
        &self.0
    }
}

impl Drop for RunFolder {
    fn drop(&mut self) {
        if !std::thread::panicking() {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }
}

fn committed_dose() -> DoseFile {
    DoseFile::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config/dose.toml")).unwrap()
}

fn sidewall_dose() -> DoseFile {
    DoseFile::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/dose_sidewall.toml")).unwrap()
}

fn set_densities(file: &mut DoseFile, change: impl Fn(&mut dose::Densities)) {
    for entries in file.point.values_mut() {
        entries.values_mut().for_each(&change);
    }
}

fn models(folder: &Path, title: &str, types: &[&str]) -> String {
    let types: Vec<String> = types.iter().map(|name| name.to_string()).collect();
    let copies = folder.join("devices.spice");
    let library = devices::model_library().unwrap();
    let files = devices::section_files(&library, "tt").unwrap();
    let kit = types.iter().map(|name| (name.clone(), devices::find_subcircuit(&files, &format!("sky130_fd_pr__{name}")).unwrap())).collect();
    std::fs::write(&copies, devices::render_models("tt", &types, &kit).unwrap()).unwrap();
    format!("* {title}\n.lib \"{}\" tt\n.include \"{}\"\n", library.display(), copies.display())
}

fn one_transistor(name: &str, device: &str, width: f64, length: f64, dose: &DoseFile, point: &str) -> String {
    let text = format!(".subckt {name} d g s b\nX0 d g s b sky130_fd_pr__{device} w={width} l={length}\n.ends {name}\n");
    Netlist::parse(&text).unwrap().modify(dose, point, Form::Numeric).unwrap()
}

// ngspice

fn simulate(folder: &Path, deck: &str) -> String {
    std::fs::write(folder.join(".spiceinit"), SPICEINIT).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let stdout = File::create(folder.join("deck.out")).unwrap();
    let stderr = File::create(folder.join("deck.err")).unwrap();
    let mut child = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder)
        .stdin(Stdio::null())
        .stdout(stdout)
        .stderr(stderr)
        .spawn()
        .unwrap_or_else(|error| panic!("cannot start ngspice: {error}"));

    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > NGSPICE_TIMEOUT {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("ngspice ran longer than {NGSPICE_TIMEOUT:?} on {}", folder.display());
        }
        std::thread::sleep(Duration::from_millis(50));
    };

    let stdout = std::fs::read_to_string(folder.join("deck.out")).unwrap();
    let stderr = std::fs::read_to_string(folder.join("deck.err")).unwrap();
    assert!(status.success(), "ngspice exited with {status} on {}\n{stderr}", folder.display());
    assert!(stdout.contains("Compatibility modes selected: hs a"), "ngspice did not read {}/.spiceinit", folder.display());
    for line in stdout.lines().chain(stderr.lines()) {
        let lower = line.to_lowercase();
        assert!(!PROBLEMS.iter().any(|word| lower.contains(word)), "ngspice reported a problem in {}: {line}", folder.display());
    }
    stdout
}

// printed values

fn number(word: &str, line: &str) -> f64 {
    let value: f64 = word.parse().unwrap_or_else(|_| panic!("cannot read a number from {word:?} in {line:?}"));
    assert!(value.is_finite(), "{line}");
    value
}

fn scalar(output: &str, name: &str) -> f64 {
    let found: Vec<f64> = output
        .lines()
        .filter_map(|line| match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            [key, "=", value] if *key == name => Some(number(value, line)),
            _ => None,
        })
        .collect();
    assert_eq!(found.len(), 1, "expected one printed value of {name}, found {found:?}");
    found[0]
}

// columns printed between "begin TAG" and "end TAG", sweep first
fn table(output: &str, tag: &str, columns: &[&str], rows: usize) -> Vec<Vec<f64>> {
    let begin = format!("begin {tag}");
    let end = format!("end {tag}");
    let mut lines = output.lines().skip_while(|line| line.trim() != begin);
    assert!(lines.next().is_some(), "no table {tag} in the ngspice output");

    let mut header = None;
    let mut values: Vec<Vec<f64>> = vec![Vec::new(); columns.len() + 1];
    let mut closed = false;
    for line in lines.by_ref() {
        if line.trim() == end {
            closed = true;
            break;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"Index") {
            assert!(header.is_none(), "table {tag} is printed in more than one page");
            header = Some(words[2..].to_vec());
            continue;
        }
        let Some(index) = words.first().and_then(|word| word.parse::<usize>().ok()) else { continue };
        assert!(header.is_some(), "table {tag} has a row before its header: {line}");
        assert_eq!(index, values[0].len(), "table {tag} skips a row at {line}");
        assert_eq!(words.len(), columns.len() + 2, "table {tag} row has the wrong number of values: {line}");
        for (column, word) in values.iter_mut().zip(&words[1..]) {
            column.push(number(word, line));
        }
    }
    assert!(closed, "table {tag} is not closed");
    assert_eq!(header.as_deref(), Some(columns), "table {tag} has other columns");
    assert_eq!(values[0].len(), rows, "table {tag} has the wrong number of rows");
    values
}

fn crossing(sweep: &[f64], current: &[f64], target: f64) -> f64 {
    let above: Vec<bool> = current.iter().map(|value| *value >= target).collect();
    let changes = above.windows(2).filter(|pair| pair[0] != pair[1]).count();
    assert!(!above[0] && above[above.len() - 1], "the sweep does not cross {target:e} A (from {:e} to {:e})", current[0], current[current.len() - 1]);
    assert_eq!(changes, 1, "the current crosses {target:e} A more than once");
    let at = above.iter().position(|value| *value).unwrap();
    let (low, high) = (current[at - 1], current[at]);
    assert!(low > 0.0, "current below the crossing is not positive: {low:e}");
    let fraction = (target.ln() - low.ln()) / (high.ln() - low.ln());
    sweep[at - 1] + fraction * (sweep[at] - sweep[at - 1])
}

// threshold

fn sweep_rows(start: f64, stop: f64) -> usize {
    ((stop - start) / SWEEP_STEP).round() as usize + 1
}

// pmos thresholds come back as negative V_gs
fn thresholds(test: &str, nmos: &str, pmos: Option<&str>) -> (Pair, Option<Pair>) {
    let folder = RunFolder::new(test);
    let types: &[&str] = if pmos.is_some() { &[NFET, PFET] } else { &[NFET] };
    let mut deck = models(&folder, "constant-current threshold of kit and modified devices", types);
    deck.push_str(nmos);
    deck.push_str(pmos.unwrap_or(""));
    deck.push_str(
        "vg g 0 0
vdn dn 0 0.1
vkn dn dkn 0
xkn dkn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vmn dn dmn 0
xmn dmn g 0 0 dut_n
",
    );
    let mut columns = vec!["i(vkn)", "i(vmn)"];
    if pmos.is_some() {
        // the pmos gate follows -vg so that one sweep covers both polarities
        deck.push_str(
            "egp gp 0 g 0 -1
vdp dp 0 -0.1
vkp dp dkp 0
xkp dkp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vmp dp dmp 0
xmp dmp gp 0 0 dut_p
",
        );
        columns.extend(["i(vkp)", "i(vmp)"]);
    }
    let (start, stop) = (0.0, 1.2);
    deck.push_str(&format!(
        ".control\nset numdgt=12\nset width=1000\nset height=100000\nset nobreak\ndc vg {start} {stop} {SWEEP_STEP}\necho begin sweep\nprint {}\necho end sweep\n.endc\n.end\n",
        columns.join(" ")
    ));

    let output = simulate(&folder, &deck);
    let values = table(&output, "sweep", &columns, sweep_rows(start, stop));
    let target = 100e-9 * 1.0 / 0.15;
    let nmos = Pair { kit: crossing(&values[0], &values[1], target), modified: crossing(&values[0], &values[2], target) };
    let pmos = pmos.map(|_| {
        let kit: Vec<f64> = values[3].iter().map(|value| -value).collect();
        let modified: Vec<f64> = values[4].iter().map(|value| -value).collect();
        Pair { kit: -crossing(&values[0], &kit, target), modified: -crossing(&values[0], &modified, target) }
    });
    (nmos, pmos)
}

fn oxide_charge_only() -> DoseFile {
    let mut file = committed_dose();
    set_densities(&mut file, |densities| densities.dn_it = 0.0);
    file
}

fn expected_shift(file: &DoseFile, device: &str) -> f64 {
    dose::threshold_shift(file.device(device).unwrap().tox_nm, file.densities("tt_tid3", device).unwrap().dn_ot)
}

#[test]
fn threshold_shift_matches_the_oxide_charge() {
    let file = oxide_charge_only();
    let nmos = one_transistor("dut_n", NFET, 1.0, 0.15, &file, "tt_tid3");
    let pmos = one_transistor("dut_p", PFET, 1.0, 0.15, &file, "tt_tid3");
    let (nmos, pmos) = thresholds("threshold", &nmos, Some(&pmos));

    for (polarity, device, pair) in [("nmos", NFET, nmos), ("pmos", PFET, pmos.unwrap())] {
        let expected = expected_shift(&file, device);
        assert!(expected < -0.19, "{device} dV {expected}");
        let shift = pair.shift();
        println!(
            "{polarity} threshold {:.6} V kit, {:.6} V modified, shift {shift:.6} V, dV {expected:.6} V, error {:.1} uV",
            pair.kit,
            pair.modified,
            (shift - expected) * 1e6
        );
        assert!((shift - expected).abs() < 2e-3, "{polarity} shift {shift} V against dV {expected} V");
    }
}

#[test]
fn threshold_check_catches_a_flipped_gate_source() {
    let file = oxide_charge_only();
    let good = one_transistor("dut_n", NFET, 1.0, 0.15, &file, "tt_tid3");
    let volts = file.shift("tt_tid3", NFET).unwrap().gate_volts;
    let mut flipped_lines = 0;
    let flipped: String = good
        .lines()
        .map(|line| match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            [name, internal, gate, value] if name.starts_with("vtid_") => {
                assert!((number(value, line) - volts).abs() < 1e-9, "{line}");
                flipped_lines += 1;
                format!("{name} {internal} {gate} {:e}\n", -volts)
            }
            _ => format!("{line}\n"),
        })
        .collect();
    assert_eq!(flipped_lines, 1, "{good}");

    let (nmos, _) = thresholds("flipped", &flipped, None);
    let expected = expected_shift(&file, NFET);
    let shift = nmos.shift();
    println!(
        "flipped nmos threshold {:.6} V kit, {:.6} V modified, shift {shift:.6} V, dV {expected:.6} V",
        nmos.kit, nmos.modified
    );
    assert!((shift - expected).abs() >= 2e-3, "a flipped gate source passed the threshold check: shift {shift} V");
    assert!((shift + expected).abs() < 2e-3, "a flipped gate source should move the threshold by -dV, not {shift} V");
}

// mobility

#[test]
fn mobility_matches_an_altered_kit_device() {
    let mut file = committed_dose();
    set_densities(&mut file, |densities| densities.dn_ot = 0.0);
    let mulu0_n = file.shift("tt_tid3", NFET).unwrap().mulu0;
    let mulu0_p = file.shift("tt_tid3", PFET).unwrap().mulu0;
    assert!((mulu0_n - dose::mobility_factor(8e-13, 4e11)).abs() < 1e-12);

    let folder = RunFolder::new("mobility");
    let mut deck = models(&folder, "linear-region current of kit, altered kit and modified devices", &[NFET, PFET]);
    deck.push_str(&one_transistor("dut_n", NFET, 1.0, 0.15, &file, "tt_tid3"));
    deck.push_str(&one_transistor("dut_p", PFET, 1.0, 0.15, &file, "tt_tid3"));
    deck.push_str(&format!(
        "vgn gn 0 1.8
vdn dn 0 0.1
vkn dn dkn 0
xkn dkn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
van dn dan 0
xan dan gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vmn dn dmn 0
xmn dmn gn 0 0 dut_n
vgp gp 0 -1.8
vdp dp 0 -0.1
vkp dp dkp 0
xkp dkp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vap dp dap 0
xap dap gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vmp dp dmp 0
xmp dmp gp 0 0 dut_p
.control
set numdgt=12
alter @m.xan.msky130_fd_pr__nfet_01v8[mulu0] = {mulu0_n:.12e}
alter @m.xap.msky130_fd_pr__pfet_01v8_hvt[mulu0] = {mulu0_p:.12e}
op
let kit_n = i(vkn)
let altered_n = i(van)
let modified_n = i(vmn)
let kit_p = -i(vkp)
let altered_p = -i(vap)
let modified_p = -i(vmp)
print kit_n
print altered_n
print modified_n
print kit_p
print altered_p
print modified_p
.endc
.end
"
    ));

    let output = simulate(&folder, &deck);
    for (polarity, mulu0) in [("n", mulu0_n), ("p", mulu0_p)] {
        let kit = scalar(&output, &format!("kit_{polarity}"));
        let altered = scalar(&output, &format!("altered_{polarity}"));
        let modified = scalar(&output, &format!("modified_{polarity}"));
        assert!(kit > 0.0 && altered > 0.0 && modified > 0.0, "{kit} {altered} {modified}");
        let against_altered = modified / altered;
        let against_kit = modified / kit;
        println!(
            "{polarity}mos mulu0 {mulu0:.6}: kit {kit:.6e} A, altered {altered:.6e} A, modified {modified:.6e} A, modified/altered {against_altered:.9}, modified/kit {against_kit:.6}"
        );
        assert!((against_altered - 1.0).abs() < 5e-3, "{polarity}mos modified/altered {against_altered}");
        assert!(against_kit > 0.6 && against_kit < 0.95, "{polarity}mos modified/kit {against_kit}");
    }
}

// sidewall

// the sidewall transistor is moved onto its own drain port dsw
fn sidewall_probe(name: &str, dose: &DoseFile, point: &str) -> String {
    let text = format!(".subckt {name} d dsw g s b\nX0 d g s b sky130_fd_pr__{NFET} w=1 l=0.15\n.ends {name}\n");
    let modified = Netlist::parse(&text).unwrap().modify(dose, point, Form::Numeric).unwrap();
    let mut moved = 0;
    let probe: String = modified
        .lines()
        .map(|line| {
            let mut words: Vec<&str> = line.split_whitespace().collect();
            if words.first() == Some(&"X0_sw") {
                assert_eq!(words[1], "d", "{line}");
                words[1] = "dsw";
                moved += 1;
            }
            words.join(" ") + "\n"
        })
        .collect();
    assert_eq!(moved, 1, "{modified}");
    probe
}

#[test]
fn sidewall_threshold_follows_field_oxide_charge() {
    // mulu0 also goes on the sidewall transistor, so interface traps are switched off here
    let mut file = sidewall_dose();
    set_densities(&mut file, |densities| densities.dn_it = 0.0);
    let sidewall = file.device(NFET).unwrap().sidewall.clone().unwrap();
    let points = ["tt", "tt_tid3"];

    let folder = RunFolder::new("sidewall");
    let mut deck = models(&folder, "sidewall transistor threshold and off current", &[NFET]);
    for point in points {
        deck.push_str(&sidewall_probe(&format!("side_{point}"), &file, point));
    }
    deck.push_str(&format!(
        "vg g 0 0
vdd dd 0 0.1
vk dd dk 0
xk dk g 0 0 sky130_fd_pr__nfet_01v8 w={} l=0.15
",
        sidewall.width_um
    ));
    for point in points {
        deck.push_str(&format!("vsw_{point} dd dsw_{point} 0\nx{point} dd dsw_{point} g 0 0 side_{point}\n"));
    }
    let columns: Vec<String> = ["i(vk)".to_string()].into_iter().chain(points.map(|point| format!("i(vsw_{point})"))).collect();
    let columns: Vec<&str> = columns.iter().map(String::as_str).collect();
    let (start, stop) = (-1.5, 1.5);
    deck.push_str(&format!(
        ".control
set numdgt=12
set width=1000
set height=100000
set nobreak
dc vg {start} {stop} {SWEEP_STEP}
echo begin sweep
print {}
echo end sweep
alter vg dc = 0
alter vdd dc = 1.8
op
{}
.endc
.end
",
        columns.join(" "),
        points.map(|point| format!("let off_{point} = i(vsw_{point})\nprint off_{point}")).join("\n")
    ));

    let output = simulate(&folder, &deck);
    let values = table(&output, "sweep", &columns, sweep_rows(start, stop));
    let target = 100e-9 * sidewall.width_um / 0.15;
    let kit = crossing(&values[0], &values[1], target);
    println!("kit nfet_01v8 w={} l=0.15 threshold {kit:.6} V", sidewall.width_um);
    let mut failures = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let measured = crossing(&values[0], &values[index + 2], target);
        let dn_sw = file.densities(point, NFET).unwrap().dn_sw;
        let expected = kit + sidewall.v_sw0 + dose::threshold_shift(sidewall.tox_field_nm, dn_sw);
        println!("sidewall at {point}: threshold {measured:.6} V, expected {expected:.6} V, error {:.1} uV", (measured - expected) * 1e6);
        if (measured - expected).abs() >= 5e-3 {
            failures.push(format!("{point}: {measured} V against {expected} V"));
        }
    }
    assert!(failures.is_empty(), "sidewall thresholds off by 5 mV or more: {failures:?}");

    // at tt this reads about 1.8 pA, which is mostly gmin (1e-12 S) across the drain junction
    let off: Vec<f64> = points.iter().map(|point| scalar(&output, &format!("off_{point}"))).collect();
    println!("sidewall current at V_gs = 0, V_ds = 1.8 V: {:.6e} A at tt, {:.6e} A at tt_tid3", off[0], off[1]);
    assert!(off[0] >= 0.0 && off[1] > off[0], "sidewall current does not rise with density: {off:?}");
}

// zero dose

#[test]
fn zero_dose_cell_keeps_the_kit_delays() {
    let dose = committed_dose();
    let fixture = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/sky130_fd_sc_hd__a21oi_1.spice");
    let original = std::fs::read_to_string(&fixture).unwrap();
    let netlist = Netlist::read(&fixture).unwrap();
    let types: Vec<String> = netlist.device_types().unwrap().into_iter().collect();
    assert_eq!(types, [NFET, PFET]);
    let cell = "sky130_fd_sc_hd__a21oi_1";
    let modified = netlist.modify(&dose, "tt", Form::Numeric).unwrap().replace(cell, "a21oi_zero_dose");
    assert!(!modified.contains(cell));

    // a 100 ps 20-80% slew is a 166.7 ps full-swing ramp
    let ramp = 100e-12 / 0.6;
    let (rise_at, fall_at) = (1e-9, 3e-9);
    let folder = RunFolder::new("zero_dose");
    let types: Vec<&str> = types.iter().map(String::as_str).collect();
    let mut deck = models(&folder, "a21oi_1 A1 to Y delays, extracted and zero-dose netlists", &types);
    deck.push_str(&original);
    deck.push_str(&modified);
    deck.push_str(&format!(
        "vpwr vpwr 0 1.8
va1 a1 0 pwl(0 0 {rise_at:e} 0 {:e} 1.8 {fall_at:e} 1.8 {:e} 0)
xkit a1 vpwr 0 0 0 vpwr vpwr ykit {cell}
ckit ykit 0 5f
xzero a1 vpwr 0 0 0 vpwr vpwr yzero a21oi_zero_dose
czero yzero 0 5f
.control
set numdgt=12
tran 1p 5n 0 1p
meas tran fall_kit trig v(a1) val=0.9 rise=1 targ v(ykit) val=0.9 fall=1
meas tran rise_kit trig v(a1) val=0.9 fall=1 targ v(ykit) val=0.9 rise=1
meas tran fall_zero trig v(a1) val=0.9 rise=1 targ v(yzero) val=0.9 fall=1
meas tran rise_zero trig v(a1) val=0.9 fall=1 targ v(yzero) val=0.9 rise=1
echo values
print fall_kit
print rise_kit
print fall_zero
print rise_zero
.endc
.end
",
        rise_at + ramp,
        fall_at + ramp
    ));

    let output = simulate(&folder, &deck);
    let values = output.split_once("\nvalues\n").expect("no values marker in the ngspice output").1;
    for edge in ["rise", "fall"] {
        let kit = scalar(values, &format!("{edge}_kit"));
        let zero = scalar(values, &format!("{edge}_zero"));
        assert!(kit > 0.0 && zero > 0.0, "{edge}: {kit} {zero}");
        let ratio = zero / kit;
        println!("a21oi_1 A1 to Y {edge}: extracted {:.4} ps, zero-dose {:.4} ps, ratio {ratio:.9}", kit * 1e12, zero * 1e12);
        assert!((ratio - 1.0).abs() < 2e-3, "{edge} delay ratio {ratio}");
    }
}
