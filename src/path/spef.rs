use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;

use super::lef::Layer;

/// read-back totals must agree with the hand figures to 1%
pub const CHECK_BOUND: f64 = 0.01;
/// a *D_NET total may differ from the sum of its *CAP lines by this share
pub const TOTAL_BOUND: f64 = 1e-6;
const DATE: &str = "not recorded";

/// one routed wire, straight and on one layer
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub net: String,
    pub length_um: f64,
    pub layer: String,
    pub width_um: f64,
    pub driver: Terminal,
    pub sinks: Vec<Terminal>,
    /// further drivers of a bus, each on a ladder of its own from the driver's end
    pub branches: Vec<Branch>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Branch {
    pub terminal: Terminal,
    pub length_um: f64,
}

/// a top-level port, or a pin of an instance, named as in the structural Verilog
#[derive(Debug, Clone, PartialEq)]
pub enum Terminal {
    Port { name: String, input: bool },
    Pin { instance: String, pin: String, output: bool },
}

impl Terminal {
    /// the node name with the delimiter :
    pub fn node(&self) -> String {
        match self {
            Terminal::Port { name, .. } => name.clone(),
            Terminal::Pin { instance, pin, .. } => format!("{instance}:{pin}"),
        }
    }

    fn direction(&self) -> &'static str {
        match self {
            Terminal::Port { input: true, .. } | Terminal::Pin { output: false, .. } => "I",
            Terminal::Port { input: false, .. } | Terminal::Pin { output: true, .. } => "O",
        }
    }

    /// whether the terminal drives its net
    fn drives(&self) -> bool {
        matches!(self, Terminal::Port { input: true, .. } | Terminal::Pin { output: true, .. })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Parasitics {
    pub nets: Vec<NetParasitics>,
}

/// one *D_NET with every name resolved through *NAME_MAP
#[derive(Debug, Clone, PartialEq)]
pub struct NetParasitics {
    pub net: String,
    pub total_pf: f64,
    pub connections: Vec<String>,
    pub caps: Vec<(String, f64)>,
    pub resistors: Vec<(String, String, f64)>,
}

/// one net's read-back totals against the hand figures, with each share read over hand
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct NetCheck {
    pub net: String,
    pub read_ohm: f64,
    pub hand_ohm: f64,
    pub read_pf: f64,
    pub hand_pf: f64,
    pub resistance_share: f64,
    pub capacitance_share: f64,
}

/// a wire's resistance in ohm from its driver to its sink and its capacitance in pF with its
/// branches, by hand
pub fn totals(wire: &Wire, layer: &Layer) -> (f64, f64) {
    let branches: f64 = wire.branches.iter().map(|branch| layer.capacitance_pf(branch.length_um, wire.width_um)).sum();
    (layer.resistance_ohm(wire.length_um, wire.width_um), layer.capacitance_pf(wire.length_um, wire.width_um) + branches)
}

fn layer_of<'a>(wire: &Wire, layers: &'a BTreeMap<String, Layer>) -> Result<&'a Layer> {
    layers.get(&wire.layer).with_context(|| {
        format!("net {} is on layer {}, which is not among the complete routing layers read from the tech LEF", wire.net, wire.layer)
    })
}

/// the one sink of a wire
fn sink(wire: &Wire) -> Result<&Terminal> {
    match wire.sinks.as_slice() {
        [sink] => Ok(sink),
        sinks => bail!("net {} has {} sinks, and only a wire with exactly one sink can be written as a ladder", wire.net, sinks.len()),
    }
}

fn segments(length_um: f64, segment_um: f64) -> usize {
    // a length that is a whole number of segments can divide to just above that number
    ((length_um / segment_um) * (1.0 - 1e-12)).ceil().max(1.0) as usize
}

/// a SPEF name without escapes: a word, optionally with one bus index as name[3]
fn plain_name(name: &str) -> bool {
    let base = match name.strip_suffix(']').and_then(|rest| rest.split_once('[')) {
        Some((base, index)) if !index.is_empty() && index.bytes().all(|byte| byte.is_ascii_digit()) => base,
        Some(_) => return false,
        None => name,
    };
    base.bytes().next().is_some_and(|byte| byte.is_ascii_alphabetic() || byte == b'_')
        && base.bytes().all(|byte| byte.is_ascii_alphanumeric() || byte == b'_')
}

fn check_wire(wire: &Wire, layers: &BTreeMap<String, Layer>) -> Result<()> {
    let net = &wire.net;
    let layer = layer_of(wire, layers)?;
    let sink = sink(wire)?;
    ensure!(wire.length_um.is_finite() && wire.length_um > 0.0, "net {net} is {} um long", wire.length_um);
    ensure!(wire.width_um.is_finite() && wire.width_um > 0.0, "net {net} is {} um wide", wire.width_um);
    ensure!(
        wire.width_um >= layer.width_um * (1.0 - 1e-9),
        "net {net} is {} um wide, narrower than the {} um WIDTH of {}",
        wire.width_um,
        layer.width_um,
        wire.layer
    );

    // names as the structural Verilog spells them
    let mut names = vec![net.as_str()];
    for terminal in [&wire.driver, sink] {
        match terminal {
            Terminal::Port { name, .. } => {
                ensure!(name == net, "port {name} is on net {net}, but a port's net carries the port's name");
                names.push(name);
            }
            Terminal::Pin { instance, pin, .. } => names.extend([instance.as_str(), pin.as_str()]),
        }
    }
    for name in names {
        ensure!(plain_name(name), "net {net}: the name \"{name}\" would need escapes in SPEF");
    }

    ensure!(wire.driver.drives(), "net {net} is driven from {}, which is not a driver", wire.driver.node());
    ensure!(!sink.drives(), "net {net} has {} as its sink, which is a driver", sink.node());
    for branch in &wire.branches {
        ensure!(branch.length_um.is_finite() && branch.length_um > 0.0, "net {net}: the branch to {} is {} um long", branch.terminal.node(), branch.length_um);
        let Terminal::Pin { instance, pin, output: true } = &branch.terminal else { bail!("net {net}: a branch ends at {}, which is no driver pin of an instance", branch.terminal.node()) };
        for name in [instance, pin] {
            ensure!(plain_name(name), "net {net}: the name \"{name}\" would need escapes in SPEF");
        }
    }
    Ok(())
}

/// an IEEE 1481 SPEF file with each wire as a pi ladder of equal segments
pub fn write(design: &str, wires: &[Wire], layers: &BTreeMap<String, Layer>, segment_um: f64) -> Result<String> {
    ensure!(plain_name(design), "the design name \"{design}\" would need escapes in SPEF");
    ensure!(segment_um.is_finite() && segment_um > 0.0, "the segment length is {segment_um} um");
    let mut nets = BTreeSet::new();
    for wire in wires {
        check_wire(wire, layers)?;
        ensure!(nets.insert(wire.net.as_str()), "net {} is given twice", wire.net);
    }

    // one index per name, so a port and its net share one
    let mut index = BTreeMap::new();
    let mut order = Vec::new();
    let mut map = |name: &str| {
        if !index.contains_key(name) {
            order.push(name.to_string());
            index.insert(name.to_string(), order.len());
        }
    };
    for wire in wires {
        map(&wire.net);
    }
    let mut ports = Vec::new();
    for wire in wires {
        for terminal in std::iter::once(&wire.driver).chain(&wire.sinks) {
            if let Terminal::Port { name, .. } = terminal {
                map(name);
                ports.push(terminal);
            }
        }
    }
    for wire in wires {
        for terminal in std::iter::once(&wire.driver).chain(&wire.sinks).chain(wire.branches.iter().map(|branch| &branch.terminal)) {
            if let Terminal::Pin { instance, .. } = terminal {
                map(instance);
            }
        }
    }
    let node = |terminal: &Terminal| match terminal {
        Terminal::Port { name, .. } => format!("*{}", index[name]),
        Terminal::Pin { instance, pin, .. } => format!("*{}:{pin}", index[instance]),
    };

    // header
    let mut text = String::new();
    writeln!(text, "*SPEF \"IEEE 1481-1998\"")?;
    writeln!(text, "*DESIGN \"{design}\"")?;
    writeln!(text, "*DATE \"{DATE}\"")?;
    writeln!(text, "*VENDOR \"dose-trace\"")?;
    writeln!(text, "*PROGRAM \"dose-trace\"")?;
    writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"))?;
    writeln!(text, "*DESIGN_FLOW \"PIN_CAP NONE\" \"NETLIST_TYPE_VERILOG\"")?;
    writeln!(text, "*DIVIDER /")?;
    writeln!(text, "*DELIMITER :")?;
    writeln!(text, "*BUS_DELIMITER [ ]")?;
    writeln!(text, "*T_UNIT 1 NS")?;
    writeln!(text, "*C_UNIT 1 PF")?;
    writeln!(text, "*R_UNIT 1 OHM")?;
    writeln!(text, "*L_UNIT 1 HENRY")?;

    writeln!(text, "\n*NAME_MAP\n")?;
    for (serial, name) in order.iter().enumerate() {
        writeln!(text, "*{} {name}", serial + 1)?;
    }

    writeln!(text, "\n*PORTS\n")?;
    for port in &ports {
        writeln!(text, "{} {}", node(port), port.direction())?;
    }

    // one ladder per net, and one per branch from the driver's end
    for wire in wires {
        let sink = sink(wire)?;
        let layer = layer_of(wire, layers)?;
        let net = index[&wire.net];
        let mut ladders = vec![(wire.length_um, node(sink))];
        ladders.extend(wire.branches.iter().map(|branch| (branch.length_um, node(&branch.terminal))));
        let mut caps: BTreeMap<String, f64> = BTreeMap::new();
        let mut order: Vec<String> = Vec::new();
        let mut resistors = Vec::new();
        let mut serial = 0;
        for (length_um, end) in ladders {
            let count = segments(length_um, segment_um);
            let mut nodes = vec![node(&wire.driver)];
            for _ in 1..count {
                serial += 1;
                nodes.push(format!("*{net}:{serial}"));
            }
            nodes.push(end);
            let segment_ohm = layer.resistance_ohm(length_um, wire.width_um) / count as f64;
            let segment_pf = layer.capacitance_pf(length_um, wire.width_um) / count as f64;
            for pair in nodes.windows(2) {
                for name in pair {
                    if !caps.contains_key(name) {
                        order.push(name.clone());
                    }
                    *caps.entry(name.clone()).or_default() += segment_pf / 2.0;
                }
                resistors.push((pair[0].clone(), pair[1].clone(), segment_ohm));
            }
        }

        writeln!(text, "\n*D_NET *{net} {}", order.iter().map(|name| caps[name]).sum::<f64>())?;
        writeln!(text, "\n*CONN")?;
        for terminal in std::iter::once(&wire.driver).chain(std::iter::once(sink)).chain(wire.branches.iter().map(|branch| &branch.terminal)) {
            let kind = if matches!(terminal, Terminal::Port { .. }) { "*P" } else { "*I" };
            writeln!(text, "{kind} {} {}", node(terminal), terminal.direction())?;
        }
        writeln!(text, "\n*CAP")?;
        for (serial, name) in order.iter().enumerate() {
            writeln!(text, "{} {name} {}", serial + 1, caps[name])?;
        }
        writeln!(text, "\n*RES")?;
        for (serial, (from, to, ohms)) in resistors.iter().enumerate() {
            writeln!(text, "{} {from} {to} {ohms}", serial + 1)?;
        }
        writeln!(text, "*END")?;
    }
    Ok(text)
}

#[derive(Clone, Copy, PartialEq)]
enum Section {
    Header,
    NameMap,
    Ports,
    Nets,
}

#[derive(Clone, Copy, PartialEq)]
enum NetSection {
    Start,
    Conn,
    Cap,
    Res,
}

struct Reader {
    names: BTreeMap<usize, String>,
    delimiter: char,
}

impl Reader {
    fn resolve(&self, text: &str, line: usize) -> Result<String> {
        let Some(rest) = text.strip_prefix('*') else { return Ok(text.to_string()) };
        let (digits, suffix) = match rest.find(self.delimiter) {
            Some(at) => (&rest[..at], &rest[at..]),
            None => (rest, ""),
        };
        let index: usize = digits.parse().with_context(|| format!("line {line}: {text} is not a name-map index"))?;
        let Some(name) = self.names.get(&index) else { bail!("line {line}: *{index} is not in *NAME_MAP") };
        Ok(format!("{name}{suffix}"))
    }
}

fn number(text: &str, line: usize) -> Result<f64> {
    let value: f64 = text.parse().with_context(|| format!("line {line}: {text} is not a number"))?;
    ensure!(value.is_finite(), "line {line}: {text} is not a finite number");
    Ok(value)
}

fn unquote(text: &str) -> &str {
    text.trim_matches('"')
}

fn check_units(units: &BTreeMap<&str, (f64, String)>) -> Result<()> {
    for (key, unit) in [("*T_UNIT", "NS"), ("*C_UNIT", "PF"), ("*R_UNIT", "OHM")] {
        match units.get(key) {
            Some((scale, name)) if *scale == 1.0 && name == unit => {}
            Some((scale, name)) => bail!("{key} is {scale} {name}, and only 1 {unit} is read"),
            None => bail!("the header has no {key}"),
        }
    }
    Ok(())
}

/// the nets of a SPEF file in pF and ohm
pub fn read(text: &str) -> Result<Parasitics> {
    let mut reader = Reader { names: BTreeMap::new(), delimiter: ':' };
    let mut units = BTreeMap::new();
    let mut section = Section::Header;
    let mut nets = Vec::new();
    let mut open: Option<(NetParasitics, NetSection, usize)> = None;
    let mut units_checked = false;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split("//").next().unwrap_or_default();
        let words: Vec<&str> = content.split_whitespace().collect();
        let Some(&first) = words.first() else { continue };
        let unread = || format!("line {line}: cannot read \"{}\"", content.trim());

        // inside a *D_NET
        if let Some((net, part, start)) = open.as_mut() {
            match first {
                "*CONN" if words.len() == 1 && *part == NetSection::Start => *part = NetSection::Conn,
                "*CAP" if words.len() == 1 && matches!(*part, NetSection::Start | NetSection::Conn) => *part = NetSection::Cap,
                "*RES" if words.len() == 1 && *part != NetSection::Res => *part = NetSection::Res,
                "*END" if words.len() == 1 => {
                    let sum: f64 = net.caps.iter().map(|(_, value)| value).sum();
                    ensure!(
                        (net.total_pf - sum).abs() <= TOTAL_BOUND * net.total_pf.abs().max(sum.abs()),
                        "line {start}: *D_NET {} gives {} pF, but its *CAP lines add to {sum} pF",
                        net.net,
                        net.total_pf
                    );
                    nets.extend(open.take().map(|(net, _, _)| net));
                }
                "*P" | "*I" if *part == NetSection::Conn && words.len() >= 3 && matches!(words[2], "I" | "O" | "B") => {
                    let name = reader.resolve(words[1], line)?;
                    if first == "*I" {
                        ensure!(name.contains(reader.delimiter), "line {line}: *I {name} is not an instance pin");
                    }
                    net.connections.push(name);
                }
                _ if *part == NetSection::Cap && words.len() == 3 && first.parse::<usize>().is_ok() => {
                    let node = reader.resolve(words[1], line)?;
                    net.caps.push((node, number(words[2], line)?));
                }
                _ if *part == NetSection::Res && words.len() == 4 && first.parse::<usize>().is_ok() => {
                    let from = reader.resolve(words[1], line)?;
                    let to = reader.resolve(words[2], line)?;
                    net.resistors.push((from, to, number(words[3], line)?));
                }
                "*D_NET" => bail!("line {line}: *D_NET starts before the *END of net {}", net.net),
                _ => bail!("{} in *D_NET {}", unread(), net.net),
            }
            continue;
        }

        match (first, words.len()) {
            ("*T_UNIT" | "*C_UNIT" | "*R_UNIT" | "*L_UNIT", 3) if section == Section::Header => {
                units.insert(first, (number(words[1], line)?, words[2].to_ascii_uppercase()));
            }
            ("*DELIMITER", 2) if section == Section::Header => {
                let mut characters = words[1].chars();
                match (characters.next(), characters.next()) {
                    (Some(character), None) => reader.delimiter = character,
                    _ => bail!(unread()),
                }
            }
            ("*SPEF" | "*DESIGN" | "*DATE" | "*VENDOR" | "*PROGRAM" | "*VERSION" | "*DESIGN_FLOW" | "*DIVIDER" | "*BUS_DELIMITER", _)
                if section == Section::Header => {}
            ("*NAME_MAP", 1) if section == Section::Header => section = Section::NameMap,
            ("*PORTS", 1) if matches!(section, Section::Header | Section::NameMap) => section = Section::Ports,
            ("*D_NET", 3) => {
                section = Section::Nets;
                let net = reader.resolve(words[1], line)?;
                let total_pf = number(words[2], line)?;
                open = Some((NetParasitics { net, total_pf, connections: Vec::new(), caps: Vec::new(), resistors: Vec::new() }, NetSection::Start, line));
            }
            (_, 2) if section == Section::NameMap => {
                let index: usize = first
                    .strip_prefix('*')
                    .and_then(|digits| digits.parse().ok())
                    .with_context(|| format!("line {line}: {first} is not a name-map index"))?;
                ensure!(reader.names.insert(index, unquote(words[1]).to_string()).is_none(), "line {line}: *{index} is mapped twice");
            }
            (_, count) if section == Section::Ports && count >= 2 && matches!(words[1], "I" | "O" | "B") => {
                reader.resolve(first, line)?;
            }
            _ => bail!(unread()),
        }

        // units are due before the first section
        if section != Section::Header && !units_checked {
            check_units(&units)?;
            units_checked = true;
        }
    }

    if let Some((net, _, start)) = open {
        bail!("line {start}: *D_NET {} has no *END", net.net);
    }
    check_units(&units)?;
    Ok(Parasitics { nets })
}

/// the resistors on the way from one node to another in a tree, as indices
fn path(resistors: &[(String, String, f64)], from: &str, to: &str) -> Option<Vec<usize>> {
    let mut reached: BTreeMap<&str, Option<(usize, &str)>> = BTreeMap::from([(from, None)]);
    let mut front = vec![from];
    while let Some(node) = front.pop() {
        for (serial, (one, other, _)) in resistors.iter().enumerate() {
            let next = if one == node {
                other.as_str()
            } else if other == node {
                one.as_str()
            } else {
                continue;
            };
            if !reached.contains_key(next) {
                reached.insert(next, Some((serial, node)));
                front.push(next);
            }
        }
    }
    let mut way = Vec::new();
    let mut node = to;
    while let Some((serial, previous)) = *reached.get(node)? {
        way.push(serial);
        node = previous;
    }
    Some(way)
}

/// every wire's read-back R and C against its hand figures
pub fn check(parasitics: &Parasitics, wires: &[Wire], layers: &BTreeMap<String, Layer>) -> Result<Vec<NetCheck>> {
    let mut read = BTreeMap::new();
    for net in &parasitics.nets {
        ensure!(read.insert(net.net.as_str(), net).is_none(), "net {} is read twice", net.net);
    }
    let mut wanted = BTreeSet::new();
    for wire in wires {
        ensure!(wanted.insert(wire.net.as_str()), "net {} is given twice", wire.net);
    }
    let extra: Vec<&str> = read.keys().filter(|net| !wanted.contains(*net)).copied().collect();
    ensure!(extra.is_empty(), "the parasitics hold nets that no wire gives: {}", extra.join(", "));
    let missing: Vec<&str> = wanted.iter().filter(|net| !read.contains_key(*net)).copied().collect();
    ensure!(missing.is_empty(), "no parasitics were read for nets {}", missing.join(", "));

    let within = |share: f64| (share - 1.0).abs() <= CHECK_BOUND;
    let mut checks = Vec::new();
    let mut failures = Vec::new();
    for wire in wires {
        let net = read[wire.net.as_str()];
        let sink = sink(wire)?;
        let (hand_ohm, hand_pf) = totals(wire, layer_of(wire, layers)?);
        let (from, to) = (wire.driver.node(), sink.node());
        for terminal in [&from, &to] {
            ensure!(net.connections.contains(terminal), "net {}: {terminal} is not among its *CONN entries", wire.net);
        }

        // every resistor lies between the driver and the sink or on a branch, each by hand
        let Some(way) = path(&net.resistors, &from, &to) else { bail!("net {}: no resistor path joins {from} and {to}", wire.net) };
        let mut placed = way.len();
        for branch in &wire.branches {
            let end = branch.terminal.node();
            ensure!(net.connections.contains(&end), "net {}: {end} is not among its *CONN entries", wire.net);
            let Some(limb) = path(&net.resistors, &from, &end) else { bail!("net {}: no resistor path joins {from} and {end}", wire.net) };
            ensure!(limb.iter().all(|serial| !way.contains(serial)), "net {}: the branch to {end} shares resistors with the way to {to}", wire.net);
            let read: f64 = limb.iter().map(|&serial| net.resistors[serial].2).sum();
            let hand = layer_of(wire, layers)?.resistance_ohm(branch.length_um, wire.width_um);
            if !within(read / hand) {
                failures.push(format!("net {}: the branch to {end} reads {read} ohm, {hand} ohm by hand", wire.net));
            }
            placed += limb.len();
        }
        ensure!(
            placed == net.resistors.len(),
            "net {}: {} of its {} resistors are off the path from {from} to {to} and its branches",
            wire.net,
            net.resistors.len() - placed,
            net.resistors.len()
        );

        let read_ohm: f64 = way.iter().map(|&serial| net.resistors[serial].2).sum();
        let read_pf: f64 = net.caps.iter().map(|(_, value)| value).sum();
        let item = NetCheck {
            net: wire.net.clone(),
            read_ohm,
            hand_ohm,
            read_pf,
            hand_pf,
            resistance_share: read_ohm / hand_ohm,
            capacitance_share: read_pf / hand_pf,
        };
        if !within(item.resistance_share) {
            failures.push(format!("net {}: {read_ohm} ohm read, {hand_ohm} ohm by hand ({:.2}%)", wire.net, item.resistance_share * 100.0));
        }
        if !within(item.capacitance_share) {
            failures.push(format!("net {}: {read_pf} pF read, {hand_pf} pF by hand ({:.2}%)", wire.net, item.capacitance_share * 100.0));
        }
        checks.push(item);
    }
    ensure!(failures.is_empty(), "parasitics differ from the hand figures by more than {}%:\n{}", CHECK_BOUND * 100.0, failures.join("\n"));
    Ok(checks)
}
