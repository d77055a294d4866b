use std::collections::BTreeMap;
use std::path::PathBuf;

use dose_trace::path::lef::{Layer, read_layer, read_layers};
use dose_trace::path::spef::{Branch, Parasitics, Terminal, Wire, check, read, totals, write};

mod common;
use common::source;

fn nominal_lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
}

fn layers() -> BTreeMap<String, Layer> {
    read_layers(&nominal_lef()).unwrap()
}

fn port(name: &str, input: bool) -> Terminal {
    Terminal::Port { name: name.into(), input }
}

fn pin(instance: &str, pin: &str, output: bool) -> Terminal {
    Terminal::Pin { instance: instance.into(), pin: pin.into(), output }
}

fn wire(net: &str, length_um: f64, layer: &str, driver: Terminal, sink: Terminal) -> Wire {
    Wire { net: net.into(), length_um, layer: layer.into(), width_um: 0.14, driver, sinks: vec![sink], branches: vec![] }
}

/// in -> u1 -> n1 -> u2 -> out, two buffers in a chain
fn chain() -> Vec<Wire> {
    vec![
        wire("in", 20.0, "met1", port("in", true), pin("u1", "A", false)),
        wire("n1", 30.0, "met1", pin("u1", "X", true), pin("u2", "A", false)),
        wire("out", 45.0, "met2", pin("u2", "X", true), port("out", false)),
    ]
}

fn written() -> String {
    write("chain", &chain(), &layers(), 10.0).unwrap()
}

#[track_caller]
fn close(value: f64, wanted: f64) {
    assert!((value - wanted).abs() <= 1e-12 * wanted.abs(), "{value} against {wanted}");
}

#[track_caller]
fn fails<T: std::fmt::Debug>(result: anyhow::Result<T>, says: &str) {
    let error = format!("{:#}", result.expect_err("passed"));
    assert!(error.contains(says), "no \"{says}\" in: {error}");
}

/// the text with the number that ends the first line under `prefix` in one section of one net changed
fn edit(text: &str, net: &str, section: &str, prefix: &str, change: impl Fn(f64) -> f64) -> String {
    let mut inside = (false, "");
    let mut done = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        if line.starts_with("*D_NET") {
            inside = (line.starts_with(net), "*D_NET");
        } else if line.starts_with('*') && !line.contains(' ') {
            inside.1 = line;
        }
        if inside == (true, section) && line.starts_with(prefix) && !done {
            let (head, value) = line.rsplit_once(' ').unwrap();
            lines.push(format!("{head} {}", change(value.parse().unwrap())));
            done = true;
        } else {
            lines.push(line.to_string());
        }
    }
    assert!(done, "no line {prefix} under {section} of {net}");
    lines.join("\n") + "\n"
}

fn net<'a>(parasitics: &'a mut Parasitics, name: &str) -> &'a mut dose_trace::path::spef::NetParasitics {
    parasitics.nets.iter_mut().find(|net| net.net == name).unwrap()
}

#[test]
fn met1_by_hand() {
    // met1 of the nominal tech LEF
    let met1 = Layer { rpersq_ohm: 0.125, cpersqdist_pf_um2: 25.7784e-6, edge_pf_um: 40.567e-6, width_um: 0.14 };
    let (resistance, capacitance) = totals(&chain()[1], &met1);

    // 0.125 * 30 / 0.14
    close(resistance, 26.785714285714285);
    // 25.7784e-6 * 0.14 * 30 + 40.567e-6 * 2 * (0.14 + 30) = 1.0826928e-4 + 2.44537876e-3
    close(capacitance, 2.55364804e-3);
}

#[test]
fn nominal_lef_layers() {
    let layers = layers();
    assert_eq!(layers["met1"], Layer { rpersq_ohm: 0.125, cpersqdist_pf_um2: 25.7784e-6, edge_pf_um: 40.567e-6, width_um: 0.14 });
    assert_eq!(layers["met2"], Layer { rpersq_ohm: 0.125, cpersqdist_pf_um2: 16.9423e-6, edge_pf_um: 37.759e-6, width_um: 0.14 });
    assert_eq!(layers.keys().collect::<Vec<_>>(), ["li1", "met1", "met2", "met3", "met4", "met5"]);
    assert_eq!(read_layer(&nominal_lef(), "met2").unwrap(), layers["met2"]);
}

#[test]
fn lef_faults() {
    fails(read_layers(&source().join("tests/cases/path/absent.tlef")), "cannot read");

    // only the complete layer is read, and the others fail when asked for
    let case = source().join("tests/cases/path/incomplete.tlef");
    let layers = read_layers(&case).unwrap();
    assert_eq!(layers.keys().collect::<Vec<_>>(), ["met1"]);
    fails(read_layer(&case, "met2"), "no EDGECAPACITANCE");
    fails(read_layer(&case, "met3"), "RESISTANCE RPERSQ 0.0.47 is not a number");
    fails(read_layer(&case, "via"), "no routing layer via");
    let on_met2 = wire("n1", 30.0, "met2", pin("u1", "X", true), pin("u2", "A", false));
    fails(write("chain", &[on_met2], &layers, 10.0), "layer met2");
}

#[test]
fn round_trip() {
    let text = written();
    assert_eq!(text, written());
    let parasitics = read(&text).unwrap();

    let n1 = &parasitics.nets[1];
    assert_eq!(n1.net, "n1");
    assert_eq!(n1.connections, ["u1:X", "u2:A"]);
    let nodes: Vec<&str> = n1.caps.iter().map(|(node, _)| node.as_str()).collect();
    assert_eq!(nodes, ["u1:X", "n1:1", "n1:2", "u2:A"]);
    assert_eq!(n1.resistors.len(), 3);
    close(n1.caps[0].1 * 2.0, n1.caps[1].1);
    assert_eq!(parasitics.nets[2].caps.len(), 6);
    assert_eq!(parasitics.nets[0].connections, ["in", "u1:A"]);

    let checks = check(&parasitics, &chain(), &layers()).unwrap();
    assert_eq!(checks.len(), 3);
    for item in &checks {
        assert!((item.resistance_share - 1.0).abs() < 1e-9 && (item.capacitance_share - 1.0).abs() < 1e-9, "{item:?}");
    }
    close(checks[1].hand_ohm, 26.785714285714285);
    close(checks[1].hand_pf, 2.55364804e-3);
}

#[test]
fn edited_values_fail() {
    let text = written();
    let layers = layers();

    let doubled = edit(&text, "*D_NET *2 ", "*RES", "2 ", |value| value * 2.0);
    fails(check(&read(&doubled).unwrap(), &chain(), &layers), "net n1");

    // the total follows the halved cap, or read refuses the file first
    let halved = edit(&text, "*D_NET *2 ", "*CAP", "4 ", |value| value / 2.0);
    fails(read(&halved), "*CAP lines add to");
    let removed = read(&text).unwrap().nets[1].caps[3].1 / 2.0;
    let halved = edit(&halved, "*D_NET *2 ", "*D_NET", "*D_NET", |value| value - removed);
    fails(check(&read(&halved).unwrap(), &chain(), &layers), "pF read");

    // just past the bound, and just inside it
    for (scale, passes) in [(1.011, false), (0.989, false), (1.009, true), (0.991, true)] {
        let mut parasitics = read(&text).unwrap();
        for resistor in &mut net(&mut parasitics, "out").resistors {
            resistor.2 *= scale;
        }
        assert_eq!(check(&parasitics, &chain(), &layers).is_ok(), passes, "resistance scaled by {scale}");

        let mut parasitics = read(&text).unwrap();
        for cap in &mut net(&mut parasitics, "in").caps {
            cap.1 *= scale;
        }
        assert_eq!(check(&parasitics, &chain(), &layers).is_ok(), passes, "capacitance scaled by {scale}");
    }

    // a net on one side only
    let mut parasitics = read(&text).unwrap();
    parasitics.nets.pop();
    fails(check(&parasitics, &chain(), &layers), "no parasitics were read for nets out");
    fails(check(&read(&text).unwrap(), &chain()[..2], &layers), "no wire gives: out");
}

#[test]
fn garbled_spef_fails() {
    let text = written();
    fails(read(&text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")), "*C_UNIT is 1 FF");
    fails(read(&text.replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")), "*R_UNIT is 1 KOHM");
    fails(read(&text[..text.rfind("*END").unwrap()]), "has no *END");
    fails(read(&text.replacen("*END\n", "", 1)), "before the *END");
    fails(read(&text.replace("*2:1 ", "*99:1 ")), "*99 is not in *NAME_MAP");
    fails(read(&text.replacen("*RES\n", "*RES\nhalf a resistor\n", 1)), "cannot read \"half a resistor\"");
    fails(read(&text.replacen("*RES\n", "*RES\n1 *1 *1:1 0.5:0.6\n", 1)), "0.5:0.6 is not a number");
}

#[test]
fn two_sinks_fail() {
    let mut wires = chain();
    wires[1].sinks.push(pin("u3", "A", false));
    fails(write("chain", &wires, &layers(), 10.0), "net n1 has 2 sinks");
}


/// u1 drives a bus that u2, disabled, shares, and u3 receives
fn bus() -> Wire {
    let mut bus = wire("bus", 60.0, "met2", pin("u1", "Z", true), pin("u3", "A", false));
    bus.branches.push(Branch { terminal: pin("u2", "Z", true), length_um: 30.0 });
    bus
}

#[test]
fn a_bus_branch_by_hand() {
    let text = write("bus", &[bus()], &layers(), 10.0).unwrap();
    let parasitics = read(&text).unwrap();
    let net = &parasitics.nets[0];
    assert_eq!(net.connections, ["u1:Z", "u3:A", "u2:Z"]);
    // six trunk and three branch segments from u1:Z
    assert_eq!(net.resistors.len(), 9);
    assert_eq!(net.caps.len(), 9 + 1);
    assert!(net.resistors.iter().any(|(from, to, _)| from == "u1:Z" && to == "bus:6"));
    assert!(net.resistors.iter().any(|(_, to, _)| to == "u2:Z"));

    let checks = check(&parasitics, &[bus()], &layers()).unwrap();
    // 0.125 * 60 / 0.14 to the sink, and both ladders' area and edge capacitance on met2
    close(checks[0].hand_ohm, 53.57142857142857);
    close(checks[0].read_ohm, 53.57142857142857);
    close(checks[0].hand_pf, 0.007031238020000001);
    close(checks[0].read_pf, checks[0].hand_pf);

    // a doubled branch resistor, and a branch that ends at an input
    let doubled = edit(&text, "*D_NET *1 ", "*RES", "9 ", |ohms| 2.0 * ohms);
    fails(check(&read(&doubled).unwrap(), &[bus()], &layers()), "the branch to u2:Z reads");
    let mut wrong = bus();
    wrong.branches[0].terminal = pin("u2", "A", false);
    fails(write("bus", &[wrong], &layers(), 10.0), "no driver pin");
    let mut short = bus();
    short.branches[0].length_um = 0.0;
    fails(write("bus", &[short], &layers(), 10.0), "is 0 um long");
}
